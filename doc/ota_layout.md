# The OTA's layout

layout/ota.tcl draws the OTA of xschem/ota.sch in Magic with the kit's device generators
(`make layout`, in batch; the GDS goes to build/layout/ota.gds, never into git). Its header
says what the drawing does. doc/ota_layout.png is drawn from that GDS by layout/plot.py
(`make layout-plot`, from the script at commit a6044cf).

![OTA layout](ota_layout.png)

## The drawing

Every band's matched devices stand about one vertical axis, which all bands share; a band's
position follows from its devices' drawn sizes (the generator's bounding boxes), so a change of
size in the script's device table moves the drawing with it. From the bottom up:

| band | what stands there, left to right |
|---|---|
| capacitors | CCP, RZP, CSP, the sense resistors (P N N P segments between two dummies), CSN, RZN, CCN; bottom plates outward |
| nfets | bias mirror and pd switches (MNP innermost); M2P/M2N half; MCNP/MCNN half; sinks MSP/MSN with MDC/MDX at their centre; the mirrored halves; MNN, MNI; RDEG |
| p cascodes, error pair | MCPP/MCPN half; MES, MEV, MEV, MES in four abutted wells; the mirrored half |
| input pair | 30 + 30 fingers with a tail-tied dummy at each end |
| pfet loads | MBP; MTAIL, ML2P/ML2N, MEA/MEB and MLP/MLN groups about MBA, MBD and an MBD-sized dummy; the mirrored groups; MPB, MPC |
| pd switches | the pfet switches of every source |

Each nulling resistor stands on its Miller capacitor's inner side: its far end climbs to
metal4 and runs onto the capacitor's top plate, so zp and zn have no trunk. The first stage's
outputs land on the resistors' near ends, the outputs on the sense capacitors' bottom plates,
each on trunks mirrored about the axis. The two nets of every differential pair (inp/inn,
foldp/foldn, o1p/o1n, outp/outn, lp/ln, the error amplifier's nets and the loads' sources)
run on adjacent metal2 tracks with a track of the band's shield net (its well or supply) on
either side, and on metal3 trunks at equal distances either side of the axis.

Every guard ring has metal1 over the whole ring with contacts all round, tied at both ends to
its well's track; the device stubs cross the ring's top and bottom on metal2. A p-tap ring with
metal1 and contacts all round stands 1 um outside the input pair's n-tap ring (the stubs hop
both rings on one metal2 jumper) and is tied to vssa at both ends; another encloses the four
pfet bands and is tied to vssa along its bottom side (via1 every 4 um onto a vssa track on the
vssa trunk). MBA is drawn as the schematic has it, one 4 um finger (one 2 um finger before the resizing of a6044cf).

## Checks and figures

With the OTA resized for saturation at every corner (a6044cf: MBA 4/0.5, MBN and MBC 1.4/2, MBP
4/1.6, the sinks 44/0.8, the CMFB diodes 11.32/0.8, MES/MEV 160/0.35 in sixteen fingers, RDEG
8 um, the sense capacitors 14 x 14 um) the same script draws 143.0 x 175.1 um
(ota.area_um2 25095) with 2297 fF of wiring, DRC clean and LVS matched (52 devices, 12 ports,
`signoff run signoff/ota.toml --only drc,lvs,pex -v` at a7baf72), and layout/centroids.tcl
reads all 14 pairs at 0.000 um (the error pair now 16 + 16 fingers). The signal nets read
inp/inn 48.5/47.1 fF, foldp/foldn 116.1/113.0 fF and zp/zn 57.4/57.4 fF in the extraction, and
ota_pm 64.2 to 77.3 deg over the five corners (`signoff sim signoff/ota.toml ota_loop` at
a6044cf). The tables below are from commit b2242ec, the redraw with the sizes before.

From `signoff run signoff/ota.toml --only drc,lvs,pex -v` and `--only faults -v` at commit
b2242ec:

| item | result |
|---|---|
| drc (KLayout deck and Magic's rules) | no violation |
| lvs | 52 devices and 12 ports match |
| pex | 2099 fF of wiring capacitance ("c"; no wire resistance; 1741 fF before the redraw) |
| ota.area_um2 | 22178 (129.0 x 171.5 um; 15730 before the redraw), reported, not bound |
| fault ota_layout_missing_via | caught by lvs (zp and zn open between the nulling resistors and the Miller capacitors' top plates) |
| ota_pm | see below; open while intcap and bias are schematics |

`make unit` runs tests/layout_centroids.test, which runs layout/centroids.tcl on the
extraction (`make extracted`) and on its own known-answer cases. The check reads every
device's position from Magic's flat extraction, names the nodes by LVS, and holds each pair's
centroids within 0.05 um of each other (a mirrored pair: of the other's mirror image about
the input pair's axis). Its output at commit b2242ec:

| pair | kind | fingers | offset (um) | before the redraw (um) |
|---|---|---|---|---|
| input pair | centroid | 30 + 30 | 0.000 | 0.000 |
| error pair MES/MEV | centroid | 4 + 4 | 0.000 | 53.720 |
| error tails MEA/MEB | centroid | 4 + 4 | 0.000 | 0.000 |
| loads MLP/MLN | centroid | 5 + 5 | 0.000 | 0.696 |
| sinks MSP/MSN | centroid | 4 + 4 | 0.000 | 0.000 |
| cascodes MCNP/MCNN | centroid | 4 + 4 | 0.000 | 0.000 |
| cascodes MCPP/MCPN | centroid | 4 + 4 | 0.000 | 0.000 |
| second stage M2P/M2N | centroid | 10 + 10 | 0.000 | 0.000 |
| loads ML2P/ML2N | centroid | 20 + 20 | 0.000 | 0.000 |
| sense resistors | centroid | 8 + 8 segments | 0.000 | 0.000 |
| CMFB diodes MDC/MDX | mirror | 1 + 1 | 0.000 | 33.300 |
| Miller capacitors | mirror | 1 + 1 | 0.000 | 15.300 |
| nulling resistors | mirror | 1 + 1 | 0.000 | 63.130 |
| sense capacitors | mirror | 1 + 1 | 0.000 | 15.300 |

The last column is the same script on the drawing before the redraw (commit 2a86ba5), whose
mirrored pairs stood about the cell's centre rather than the input pair's axis.

ota_loop on the extracted OTA (merged, below), with intcap and bias as schematics and the
integrator's estimated wire loads still in place: `signoff sim signoff/ota.toml ota_loop
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` at commit b2242ec, beside the same command on
the drawing before the redraw (2a86ba5):

| corner | pm_deg | ugf_mhz | pm_deg before | ugf_mhz before |
|---|---|---|---|---|
| tt | 74.41 | 231.8 | 74.95 | 234.7 |
| ss_cold | 80.52 | 276.4 | 81.02 | 281.2 |
| ss_hot | 76.72 | 187.9 | 77.24 | 190.1 |
| ff_cold | 70.87 | 310.0 | 71.44 | 315.4 |
| ff_hot | 66.87 | 213.7 | 67.33 | 216.1 |

Every run found one unity crossing. The redraw costs 0.46 to 0.57 deg: the first stage's
outputs carry 14 to 16 fF more (their trunks now reach the nulling resistors in the bottom
band, and their tracks lie between shield tracks), the outputs 24 fF and the tail 18 fF. The
signoff run holds the row open ("bias, intcap has no layout yet"): only the OTA is drawn.

## Extracted wiring at the OTA's nets

Summed from build/extracted/ota.spice (`make extracted`): total wiring capacitance on each
net and the part of it to vssa, at commit b2242ec and before the redraw (2a86ba5):

| net | total fF | to vssa fF | total fF before | to vssa fF before |
|---|---|---|---|---|
| inp / inn | 48.5 / 47.2 | 6.2 / 5.2 | 40.4 / 36.1 | 3.4 / 3.2 |
| foldp / foldn | 112.4 / 109.3 | 15.7 / 12.7 | 115.6 / 106.9 | 8.5 / 8.4 |
| zp / zn | 57.4 / 57.4 | 2.6 / 2.7 | 69.9 / 58.9 | 9.2 / 4.4 |
| o1p / o1n | 86.2 / 84.6 | 38.0 / 34.6 | 70.6 / 71.0 | 17.6 / 12.3 |
| outp / outn | 197.9 / 198.9 | 70.8 / 73.3 | 174.0 / 173.7 | 53.1 / 55.8 |
| lp / ln | 49.5 / 49.5 | 3.1 / 3.3 | 42.4 / 40.2 | 2.5 / 3.0 |
| csa / csb | 91.7 / 96.3 | 29.0 / 31.8 | 64.1 / 57.8 | 16.5 / 17.5 |

On the nets of the signal path the halves now differ by at most 2.8% (inp/inn 1.3 fF,
foldp/foldn 3.1 fF, o1p/o1n 1.6 fF; zp/zn equal), against 17% (zp/zn), 12% (inp/inn) and 8%
(foldp/foldn) before. What remains is the order of a pair's two tracks: the stubs of the
track farther from the devices cross the other's (inp's cross inn's; foldn's cross foldp's in
both bands where they run). The error amplifier's sources differ by 4.6 fF, where RDEG's two
ends land on a drain and a gate track. The total wiring capacitance grew from 1741 to 2099 fF
(495 and 470 capacitors): the shield tracks, the fourth pfet band, the input pair's p-tap
ring and the longer trunks to the bottom band.

## The redrawn OTA in the filter

The drawn OTA stands in all six integrators of signoff/cascodeladder.toml. Each command below
was run at commit b2242ec and, as the baseline, on the drawing before the redraw (2a86ba5,
the same tree otherwise):

| row | limit | redrawn | before | command |
|---|---|---|---|---|
| edge (MHz) | 9.7 to 10.3 | 9.979 | 9.973 | `signoff sim signoff/cascodeladder.toml ac --corner tt -j 2` |
| edge_code8 (MHz) | 9.5 to 10.5 | 9.541 | 9.535 | same |
| atten20 (dB) | at least 45 | 55.99 | 55.99 | same |
| ripple (dB) | at most 1.5 | 1.301 | 1.252 | same |
| trim_step (%) | at most 3 | 2.768 | 2.767 | same |
| headroom (mV) | at least 0 | 60.31 | 60.41 | `signoff sim signoff/cascodeladder.toml headroom --corner ss_cold --samples 0 -j 2` |

The ripple rises 0.05 dB with the added wiring capacitance (the first stage's outputs and the
outputs above); the other rows move by less than 0.1%. Mismatch (the offset and headroom rows
over seeds) and the other corners were not run on the redrawn OTA.

## Sizes follow the device table

Positions come from the generators' bounding boxes, so the script needs no other change when
a size changes. In a scratch copy of commit f2b2c69 (the script of b2242ec), the schematic
(xschem/ota.sch) and the script's device table were both given MBN and MBC W 0.65 (L 2), MBP
L 1.6, MSP and MSN W 36 (nf 4), MDC and MDX W 9.26, MES and MEV W 60 (nf 4) and MBD W 6. There
`make netlist layout extracted` and `signoff run signoff/ota.toml --only drc,lvs -v` gave no
DRC violation, "52 devices and 12 ports match" and ota.area_um2 23245 (129.0 x 179.8 um), and
tests/layout_centroids.test held all 14 pairs at 0.000 um. That copy was not simulated.

## The netlist the benches simulate

Magic's extraction (`signoff extract`) gives every finger its own instance: 310 MOS fingers,
21 resistor segments, 4 MIM capacitors and 470 wiring capacitors at commit b2242ec. `make
extracted` runs layout/merge_fingers.tcl on it: fingers with the same model, w and l, the same
gate and bulk and the same drain/source pair in either order become one instance with m =
mult = fingers and the fingers' mean ad/as/pd/ps (each finger turned to the kept drain/source
order, so each net keeps its junction area and perimeter). Every capacitor, resistor and MIM
line is kept. The result, build/extracted/ota_merged.spice, has 52 MOS instances;
signoff/ota.toml names it as the OTA's `extracted` netlist. tests/merge_fingers.test checks the
merge on a netlist with known answers (a turned finger, the scale suffix Magic writes, pairs
that must stay apart).

mult is the kit's own mismatch area (delvto divides by sqrt(l*w*mult)): with m = mult = 30
one draw has the spread of thirty fingers' own draws. tests/merge_fingers.test checks it on
thirty fingers of the input pair's pfet_01v8_lvt (w 10, l 0.35; tt_mm, 0.7 V of gate drive,
0.9 V across, seeds 0 to 79): drain current spread 14.9 uA as thirty instances, 15.4 uA merged
with m = mult = 30 (ratio 1.03), 87 uA with m = 30 alone (5.84, about sqrt(30)).

On an earlier drawing (diodes CDDC), `signoff sim signoff/ota.toml ota_loop --corner tt` gave
pm 73.69 deg and ugf 233.5 MHz on the merged netlist, and the same to the last printed digit
on Magic's own (the same command on a copy of signoff/ota.toml whose `extracted` names
build/extracted/ota.spice; 2.7 s against 5.1 s).

## The CMFB diodes

The error amplifier's diode loads MDC and MDX are drawn as the schematic has them, one 7.2 um
finger each (l 1), in the sinks' row: `aAABBb|CD|bBBAAa`, the two diodes side by side on a
shared source at the centre of the sinks MSP and MSN they mirror into, with a dummy sink
finger each side of them so that the sinks' inner fingers keep a neighbour as their outer ones
do. MBA is likewise drawn as the schematic's one 2 um finger; before the redraw it stood as
two 1 um fingers about MBD, which passes LVS but falls in another model bin.

An earlier drawing had MDC and MDX as two 3.6 um fingers each (`aAABBBBAAa|CDDC`). The finger
width sets the diode's threshold against the 7 um sink fingers: with the half-width fingers the
output common mode stood 15 mV high (0.7287 against 0.7136 V at tt), and the filter's lead,
a gate rail set against a replica centred on vcm, follows the output common mode at about 0.1
dB per mV. In the filter at tt that drawing gave edge_code8 7.43 MHz (9.5 to 10.5) and atten20
36.6 dB (at least 45), against 9.52 MHz and 54.6 dB of the schematic at that time. Putting only
those two devices back at one 7.2 um finger in the extracted netlist gave 9.50 MHz at code 8;
the schematic with them as then drawn gave 7.33 MHz. The parasitic capacitors were not the
cause (the merged netlist without them gave 7.32 MHz), nor the OTA's differential gain.
