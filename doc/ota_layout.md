# The OTA's layout

layout/ota.tcl draws the OTA of xschem/ota.sch in Magic with the kit's device generators
(`make layout`, in batch; the GDS goes to build/layout/ota.gds, never into git). Its header
lists the matching as drawn. doc/ota_layout.png is drawn from that GDS by layout/plot.py
(`make layout-plot`).

![OTA layout](ota_layout.png)

## Checks and figures

From `signoff run signoff/ota.toml --only drc,lvs,pex -v` and `--only faults -v` on the layout
branch (the script of this commit, the CMFB diodes MDC and MDX one 7.2 um finger each):

| item | result |
|---|---|
| drc (KLayout deck and Magic's rules) | no violation |
| lvs | 52 devices and 12 ports match |
| pex | 1741 fF of wiring capacitance ("c"; no wire resistance) |
| ota.area_um2 | 15730 (114.0 x 138.0 um), reported, not bound |
| fault ota_layout_missing_via | caught by lvs (zp and zn open at the Miller capacitors' top plates) |
| ota_pm | see below; open while intcap and bias are schematics |

ota_loop on the extracted OTA (merged, below), with intcap and bias as schematics and the
integrator's estimated wire loads still in place (`signoff sim signoff/ota.toml ota_loop
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`, 6 s wall), beside the same bench on the OTA's
schematic (`... --schematic`, from the earlier drawing; the schematic has not changed):

| corner | pm_deg extracted | ugf_mhz extracted | pm_deg schematic |
|---|---|---|---|
| tt | 74.9 | 235 | 83.1 |
| ss_cold | 80.5 | 280 | 90.2 |
| ss_hot | 76.9 | 190 | 84.9 |
| ff_cold | 71.8 | 318 | 80.7 |
| ff_hot | 68.2 | 218 | 75.4 |

Every run found one unity crossing. The extracted OTA loses 8 to 10 deg against its schematic.
The signoff run holds the row open ("bias, intcap has no layout yet"): only the OTA is drawn.

## Extracted wiring at the OTA's pins

Summed from build/extracted/ota.spice (`make extracted`, the drawing of this commit), total
wiring capacitance on each net and the part of it to vssa:

| net | total fF | to vssa fF |
|---|---|---|
| inp / inn | 40.4 / 36.1 | 3.4 / 3.2 |
| outp / outn | 174.0 / 173.7 | 53.1 / 55.8 |
| o1p / o1n | 70.6 / 71.0 | 17.6 / 12.3 |
| zp / zn | 69.9 / 58.9 | 9.2 / 4.4 |

The halves differ by up to 11 fF (zp against zn, beside 1.2 pF Miller capacitors) and 4 fF at
the inputs (beside 3.4 pF of integrating capacitance at code 15): the metal3 trunks stand in
columns picked one net after another, not mirrored about the centre.

## The netlist the benches simulate

Magic's extraction (`signoff extract`) gives every finger its own instance: 306 MOS fingers,
21 resistor segments, 4 MIM capacitors and 492 wiring capacitors. `make extracted` runs
layout/merge_fingers.tcl on it: fingers with the same model, w and l, the same gate and bulk
and the same drain/source pair in either order become one instance with m = mult = fingers
and the fingers' mean ad/as/pd/ps (each finger turned to the kept drain/source order, so each
net keeps its junction area and perimeter). Every capacitor, resistor and MIM line is kept.
The result, build/extracted/ota_merged.spice, has 52 MOS instances; signoff/ota.toml names it
as the OTA's `extracted` netlist. tests/merge_fingers.test checks the merge on a netlist with
known answers (a turned finger, the scale suffix Magic writes, pairs that must stay apart).

mult is the kit's own mismatch area (delvto divides by sqrt(l*w*mult)): with m = mult = 30
one draw has the spread of thirty fingers' own draws. tests/merge_fingers.test checks it on
thirty fingers of the input pair's pfet_01v8_lvt (w 10, l 0.35; tt_mm, 0.7 V of gate drive,
0.9 V across, seeds 0 to 79): drain current spread 14.9 uA as thirty instances, 15.4 uA merged
with m = mult = 30 (ratio 1.03), 87 uA with m = 30 alone (5.84, about sqrt(30)).

On the earlier drawing (diodes CDDC), from `signoff run signoff/ota.toml --only drc,lvs,pex` with the merged netlist: drc no
violation, lvs "52 devices and 12 ports match", pex 1740 fF of wiring; `--only faults`: the
missing-via fault is still caught by lvs. `signoff sim signoff/ota.toml ota_loop --corner tt`
gives pm 73.69 deg and ugf 233.5 MHz on the merged netlist, and the same to the last printed
digit on Magic's own (the same command on a copy of signoff/ota.toml whose `extracted` names
build/extracted/ota.spice; 2.7 s against 5.1 s).

## The CMFB diodes

The error amplifier's diode loads MDC and MDX are drawn as the schematic has them, one 7.2 um
finger each (l 1), in the sinks' row: `aAABBb|CD|bBBAAa`, the two diodes side by side on a
shared source at the centre of the sinks MSP and MSN they mirror into, with a dummy sink
finger each side of them so that the sinks' inner fingers keep a neighbour as their outer ones
do. MBA alone is still drawn as two half-width fingers about MBD.

An earlier drawing had MDC and MDX as two 3.6 um fingers each (`aAABBBBAAa|CDDC`). The finger
width sets the diode's threshold against the 7 um sink fingers: with the half-width fingers the
output common mode stood 15 mV high (0.7287 against 0.7136 V at tt), and the filter's lead,
a gate rail set against a replica centred on vcm, follows the output common mode at about 0.1
dB per mV. In the filter at tt that drawing gave edge_code8 7.43 MHz (9.5 to 10.5) and atten20
36.6 dB (at least 45), against 9.52 MHz and 54.6 dB of the schematic at that time. Putting only
those two devices back at one 7.2 um finger in the extracted netlist gave 9.50 MHz at code 8;
the schematic with them as then drawn gave 7.33 MHz. The parasitic capacitors were not the
cause (the merged netlist without them gave 7.32 MHz), nor the OTA's differential gain.

## The drawn OTA in the filter (not yet in signoff/cascodeladder.toml)

`signoff sim COPY ac --corner C -j 2`, where COPY is a scratch copy of
signoff/cascodeladder.toml with the OTA's [[cell]] added (layout build/layout/ota.gds,
extracted build/extracted/ota_merged.spice), beside `signoff sim signoff/cascodeladder.toml ac
--corner C -j 2` (the schematic), both on this commit. edge_code8 binds at tt only; the other
rows at every corner. The output common mode is I1's, (o1p + o1n)/2, from an operating point
at code 8 of each run's own deck (the ac deck's circuit with an `op` in place of its control
section); vcm is the bias cell's reference.

| row | tt schematic | tt drawn | ss_cold schematic | ss_cold drawn | ff_hot schematic | ff_hot drawn |
|---|---|---|---|---|---|---|
| edge (MHz, 9.7 to 10.3) | 9.913 | 9.964 | 10.217 | 9.744 | 9.993 | 10.017 |
| edge_code8 (MHz, 9.5 to 10.5 at tt) | 9.524 | 9.572 | 7.767 | 7.793 | 12.319 | 12.355 |
| atten20 (dB, at least 45) | 56.01 | 56.04 | 54.95 | 58.01 | 56.05 | 56.06 |
| ripple (dB, at most 1.5) | 1.036 | 1.249 | 1.529, missed | 1.927, missed | 1.529, missed | 1.818, missed |
| I1 output common mode (V) | 0.7135 | 0.7137 | 0.6317 | 0.6301 | 0.7909 | 0.7922 |
| vcm (V) | 0.7149 | 0.7148 | 0.6443 | 0.6443 | 0.7856 | 0.7855 |

With the diodes as the schematic has them the drawn OTA's output common mode stands within
1.6 mV of the schematic's at the three corners, and at tt every row meets. The ripple row
misses at ss_cold and ff_hot on the schematic too (1.529 dB); the drawn OTA adds 0.3 to 0.4 dB
there, and 0.2 dB at tt, which is still met. Each command also runs its corner's rows at 27 C,
at vdda 1.62 and 1.98 V and over 8 mismatch seeds. The same rows miss on the schematic and the
drawn OTA at each of the three corners, none on the drawn OTA alone: offset (3 sigma 24 to 28
mV, at most 10), ripple_fast_low_vdd (tt 1.718 and 2.136 dB, ss_cold 1.529 and 1.927, ff_hot
3.288 and 3.654), edge_slow_high_vdd at ss_cold (8.79 and 8.94 MHz) and ripple_slow_high_vdd
at ff_hot (1.529 and 1.818 dB).

Every operating point of these runs completed in dynamic gmin stepping, the drawn OTA's as the
schematic's (the earlier drawing needed true gmin stepping in all 17). Wall time of each
command (12 ngspice runs a corner, two at a time; this shared machine at a load average of 2
to 4 on 8 cores):

| corner | schematic wall / cpu | drawn wall / cpu |
|---|---|---|
| tt | 7 min 42 s / 14 min 55 s | 12 min 24 s / 24 min 6 s |
| ss_cold | 6 min 56 s / 13 min 43 s | 10 min 34 s / 21 min 3 s |
| ff_hot | 5 min 26 s / 10 min 48 s | 8 min 58 s / 17 min 49 s |

The merged netlist, KLU and a .nodeset: on the earlier drawing, one ac command at tt (then two
runs) took 60 s on the merged netlist and 6 min 10 s on Magic's own, with the same figures to
ten digits; `.option klu` and a .nodeset of the schematic's operating point (379 nodes under
xdut, less the fixture nodes only sources drive, which KLU cannot take) each kept every printed
digit and together brought it to 19 s, with edge 10.099 against 10.111 MHz, the operating
points 45 uV apart. Those were scratch copies of benches/ac.sp and were not rerun here.
