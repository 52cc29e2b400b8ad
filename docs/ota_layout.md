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
