# The OTA's layout

layout/ota.tcl draws the OTA of xschem/ota.sch in Magic with the kit's device generators
(`make layout`, in batch; the GDS goes to build/layout/ota.gds, never into git). Its header
lists the matching as drawn. docs/ota_layout.png is drawn from that GDS by layout/plot.py
(`make layout-plot`).

![OTA layout](ota_layout.png)

## Checks and figures

From `signoff run signoff/ota.toml -v` on the layout branch (the script of this commit):

| item | result |
|---|---|
| drc (KLayout deck and Magic's rules) | no violation |
| lvs | 52 devices and 12 ports match |
| pex | 1740 fF of wiring capacitance ("c"; no wire resistance) |
| ota.area_um2 | 15730 (114.0 x 138.0 um), reported, not bound |
| fault ota_layout_missing_via | caught by lvs (zp and zn open at the Miller capacitors' top plates) |
| ota_pm | see below; open while intcap and bias are schematics |

ota_loop on the extracted OTA, with intcap and bias as schematics and the integrator's
estimated wire loads still in place (`signoff sim signoff/ota.toml ota_loop --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`), beside the same bench on the OTA's schematic
(`... --schematic`):

| corner | pm_deg extracted | ugf_mhz extracted | pm_deg schematic |
|---|---|---|---|
| tt | 74.3 | 235 | 83.1 |
| ss_cold | 79.9 | 279 | 90.2 |
| ss_hot | 76.2 | 189 | 84.9 |
| ff_cold | 71.2 | 317 | 80.7 |
| ff_hot | 67.6 | 218 | 75.4 |

Every run found one unity crossing. The extracted OTA loses 8 to 10 deg against its schematic.
The signoff run holds the row open ("bias, intcap has no layout yet"): only the OTA is drawn.

## Extracted wiring at the OTA's pins

Summed from build/signoff/ota/netlists/ota.spice (the extraction of the run above), total
capacitance on each net and the part of it to vssa:

| net | total fF | to vssa fF |
|---|---|---|
| inp / inn | 40.0 / 36.1 | 3.4 / 3.2 |
| outp / outn | 174.3 / 174.3 | 53.4 / 54.4 |
| o1p / o1n | 70.8 / 71.9 | 17.2 / 12.2 |
| zp / zn | 69.8 / 58.9 | 9.0 / 4.4 |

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

From `signoff run signoff/ota.toml --only drc,lvs,pex` with the merged netlist: drc no
violation, lvs "52 devices and 12 ports match", pex 1740 fF of wiring; `--only faults`: the
missing-via fault is still caught by lvs. `signoff sim signoff/ota.toml ota_loop --corner tt`
gives pm 73.69 deg and ugf 233.5 MHz on the merged netlist, and the same to the last printed
digit on Magic's own (the same command on a copy of signoff/ota.toml whose `extracted` names
build/extracted/ota.spice; 2.7 s against 5.1 s).

## The drawn OTA in the filter (not yet in signoff/cascodeladder.toml)

`signoff sim COPY ac --corner tt -j 2`, where COPY is signoff/cascodeladder.toml with the
OTA's [[cell]] (layout build/layout/ota.gds, extracted build/extracted/ota_merged.spice):

| row | schematic | drawn OTA, merged | drawn OTA, Magic's own |
|---|---|---|---|
| edge (MHz, code picked by the trim) | 9.997 | 10.111 | 10.111 |
| edge_code8 (MHz, 9.5 to 10.5) | 9.519 | 7.429, missed | 7.429, missed |
| atten20 (dB, at least 45) | 54.57 | 36.60, missed | 36.60, missed |
| ripple (dB, at most 1.5) | 1.230 | 1.185 | 1.185 |

The merged and Magic's own netlists agree to ten digits. Every operating point of the drawn
OTA's run still needs true gmin stepping (17 of 17; the schematic's complete in dynamic gmin
stepping). Wall time of the command (its two runs, tt and tt at 27 C, side by side), on this
shared machine at a load average of 11 to 12 on 8 cores, one after another:

| netlist, deck | wall | cpu | gmin notes |
|---|---|---|---|
| schematic, benches/ac.sp | 24 s | 46 s | dynamic, completed |
| Magic's own (earlier, load not noted) | 6 min 10 s | 12 min 6 s | true, 17 of 17 |
| merged, benches/ac.sp | 60 s | 100 s | true, 17 of 17 |
| merged, with `.option klu` | 48 s | 90 s | true, 17 of 17 |
| merged, with a .nodeset of the schematic's operating point | 41 s | 78 s | true, 8 of 17 |
| merged, both | 19 s | 35 s | none |

The last three are scratch copies of benches/ac.sp; the circuit is unchanged. The .nodeset
holds the 379 circuit nodes (under xdut) of the schematic filter's operating point at tt, code
8; with KLU it must leave out the fixture's nodes that only sources drive (cm_drive), which
KLU cannot give a nodeset ("KLU mode cannot create a new element"), and the run aborts. KLU and
the .nodeset each alone give the rows above to every printed digit; both together give edge
10.099 MHz (10.111 without): the operating points differ by 45 uV at most (within ngspice's
tolerance), and the filter's sensitivity to its common mode (below) turns that into 0.1%.

The cause of the missed rows, found by putting the schematic's devices into the extracted
netlist one group at a time (one ac at code 8 each): the CMFB diodes MDC and MDX, drawn as two
3.6 um fingers each (CDDC) where the schematic has one 7.2 um finger. The narrower fingers
move the diode against the 7 um sink fingers, and the output common mode rises by 15 mV
(0.7287 against 0.7136 V). With only those two devices back at one 7.2 um finger the edge at
code 8 returns to 9.50 MHz; the schematic with them as drawn gives 7.33 MHz. The filter itself
is that sensitive to the OTAs' output common mode: the schematic with the OTAs' CM reference
raised 5 mV gives 7.77 MHz at code 8, 15 mV gives 7.37 MHz. The parasitic capacitors are not
the cause (the merged netlist without them gives 7.32 MHz), nor the OTA's differential gain
(73.6 dB at 10 kHz and 29.0 dB at 10 MHz in I1, both netlists).
