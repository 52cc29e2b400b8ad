# cascodeladder

cascodeladder is a hard-macro channel-select filter for one I or Q channel of a direct-conversion receiver on SKY130 (sky130A). It is a sixth-order, fully differential active-RC lowpass that realises the 1 dB-ripple Chebyshev function with its ripple-band edge at 10 MHz and 0 dB DC gain. The filter is a leapfrog simulation of a doubly terminated LC ladder with unequal terminations, chosen for its low in-band noise and low sensitivity (Kiela, Mamajev and Navickas, "Evaluation of Integrated Analog RC Filter Structures for Multistandard Transceivers", translated from Lithuanian). A 4-bit capacitor trim sets the edge, a power-down state turns the macro off, and a sequencer wakes it up in a defined order.

```
                 vcm (0.40 vdda)        code[3:0]      pd       clk  rst_n
                   ^                       |            |         |     |
  ibias 20 uA -> [bias] ----pd_a---------[level shifters]----[wake_seq]--> ready
                   | ib1..ib6                 | b[3:0]  | rst1..6   (vddd domain)
                   v                          v         v
  inp/inn --R--> [I1] <=> [I2] <=> [I3] <=> [I4] <=> [I5] <=> [I6] ==> outp/outn
  (100 ohm)       ^ Rs term                                   ^ RL term
                  each Ik: one OTA, two capacitor banks; neighbours coupled by res_high_po
```

Each integrator Ik is one fully differential two-stage OTA (folded-cascode pfet input stage, common-source second stage, Miller compensation with a nulling resistor, continuous-time resistive common-mode feedback) with a 4-bit capacitor bank on each side (bits of 1, 2.05, 4.22 and 7.37 units as drawn, scaled from binary). The switch in series with every capacitor branch is the integrator's phase lead, which cancels the OTA's excess phase. Its gate rail vlead comes from a replica loop in the bias block: one switch unit, centred on the OTAs' own output common mode (sensed on I2-I5's outputs), is held at a drop made mostly of the loop amplifier's built-in offset, which rises with temperature as the OTAs' 1/gm does, and partly of a poly resistor, so the lead follows the OTAs' speed over process, temperature and supply. The ladder's resistors and signs come from `design/ladder.tcl`.

The OTA (xschem/ota.sch): supplies at top and bottom, the signal left to right from the input pair to the
outputs on the right edge, the bias from ib and the CMFB in areas of their own, the reason for each
size beside its device. The picture is drawn by xschem in batch from that schematic (`make
schematic-plot`, which xschem/plot.py turns from xschem's SVG into this PNG):

![OTA schematic](doc/ota_schematic.png)

## Results

From the clean-clone CI at 021c7e3 (`.ci/run`, exit 0: `signoff run` on both configurations; 1243 s on eight cores, 8187 s of CPU). Only SIGNOFF PASS is signed off; both configurations print **SIGNOFF OPEN**, and what is open stands in signoff/pending with its reason. Source of each figure: **extracted** = the filter's transistors with the drawn OTA extracted by Magic (every parasitic capacitor) in all six integrators and the other cells (capacitor banks, bias, level shifters, bit drivers) as schematics with estimated wire loads; **model** = the real-number model with parameters from block runs at the same corner; **model / flow** for the sequencer = its RTL inside the real-number model in Icarus, and the RTL through the stock OpenROAD flow. Every row, with its spread and corner: doc/results.md (written by doc/results.py from the run's reports); the datasheet: doc/datasheet.md.

| row | limit | figure (worst) | where | source | status |
|---|---|---|---|---|---|
| edge (after trim) | 9.7 to 10.3 MHz | 9.77 to 10.12 | five corners | extracted | met |
| edge_code8 | 9.5 to 10.5 MHz | 9.55 | tt | extracted | met |
| atten20 | at least 45 dB | 54.9 | ff_cold | extracted | met |
| noise | at most 450 uVrms | 407.4 | ss_hot | extracted | met |
| psrr | at least 40 dB | 58.6 | ss_cold seed 8 of 8, five corners | extracted | met |
| wake | at most 2 us | 1.47 | ss_hot | extracted | met |
| pd_current | at most 1 uA | 0.031 | ff_hot, vddd 1.62 | extracted | met |
| power | at most 25 mW | 18.61 | tt | extracted | met |
| func_tt / func | -0.5 to 0.5 dB | 0.19 / 0.22 | tt / ss_hot | extracted | met |
| stab_dm / stab_cm | at least 60 / 45 deg | 64.0 / 53.7 | ff_hot | extracted | met |
| startup | at most 50 mV | 12.3 | ss_cold | extracted | met |
| headroom | at least 0 mV | 58.3 | ss_cold | extracted | met |
| model_edge | at most 3% | 0.30 (0.07 at tt, project row model_edge_tt) | ss_cold | model | met |
| im3 (stretch) | at most -60 dBc | -86.8 | ss_cold | model | met |
| seq_bench / seq_reset | 0 | 0 / 0 | | model, around the RTL sequencer | met |
| seq_route / seq_setup / seq_hold | 0 / >= 0 / >= 0 ns | 0 / 21.96 / 0.11 | slow and fast Liberty, 5% derate | flow | met |
| ripple (stretch) | at most 1.5 dB | 1.76 | ss_hot | extracted | missed (stretch) |
| ota_pm (ota configuration) | at least 60 deg | 64.2 | ff_hot | extracted OTA, intcap and bias schematics | open until intcap and bias are drawn (signoff holds a row with undrawn cells of its bench open) |
| project rows: edge_mismatch (at the corners and at both supply crossings), trim_step, lead_pm, lead_pm_ends, lead_settle, headroom_corners and headroom under mismatch, crossings of corners | see doc/results.md | 9.72-10.26 MHz; 2.83%; 66.1 / 66.0 deg; 0.86 mV; 51.3 mV (58.3 nominal); 9.80-10.17 MHz | | extracted | met |
| offset (project) | within 10 mV, 3 sigma | -24.6 / +24.4 | tt, 8 seeds | extracted | open (four attempts, doc/failures.md) |

The drawn OTA alone (signoff/ota.toml): DRC 0, LVS match (52 devices, 12 ports), 143.0 x 175.1 um (25095 um2), every matched pair's centroid on one axis (tests/layout_centroids.test).

## Using it

Simulate the filter at typical (the response after trim, then the wake-up from power-down with a 1 MHz tone):

    make typical

Sweep the tone's phase at I1's release over four phases at the five corners, which rewrites doc/wake_phases.md:

    make wake-phases

Refit the trim law: the ac bench's trim tables at the five corners, fitted by design/trim_fit.tcl, which rewrites doc/trim_fit.md with the four margins and the bank's sizes for the best law:

    make trimfit

Run the tests, as CI does (the ladder check, the measurement scripts' own tests, and the whole sign-off):

    make test

`.ci/run` installs what is missing, runs `make test` and prints signoff/pending.

## Sign-off

The project requires `signoff`, the sign-off command installed on this machine (`signoff help`). It runs the benches of signoff/cascodeladder.toml at the five corners of the locked limits (signoff/cascodeladder.limits.toml, an exact copy of the locked file) and holds each figure to the specification. Its last line decides: only SIGNOFF PASS is signed off. While open rows stand in signoff/pending, the last line reads SIGNOFF OPEN.

## Tools

ngspice 45 with its Icarus co-simulation (d_cosim, ivlng), xschem, Icarus Verilog 13 (the one ngspice's ivlng runs), tclsh, GNU make and the sky130A kit under PDK_ROOT.

## Layout of the repository

| folder | content |
|---|---|
| xschem/ | leaf cells: ota, intcap, bias, lvlshift, bitdrive; plot.py, which turns xschem's picture of the OTA into doc/ota_schematic.png |
| spice/ | hand-written levels above: integrator, cascodeladder, the sequencer's co-simulation wrapper |
| design/ | ladder synthesis (design/ladder.tcl) and the trim law's fit (design/trim_fit.tcl) |
| benches/ | ngspice decks and the two command benches (tran, headroom), the trim search |
| rtl/ | wake_seq.sv |
| signoff/ | the configuration, the locked limits' copy, the pending list |
| tests/ | tests of the measurement scripts, their cases |
| doc/ | design review table, design failures, the OTA's schematic and layout pictures and its layout notes |
