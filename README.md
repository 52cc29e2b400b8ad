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

Each integrator Ik is one fully differential two-stage OTA (folded-cascode pfet input stage, common-source second stage, Miller compensation with a nulling resistor, continuous-time resistive common-mode feedback) with a binary capacitor bank on each side. The switch in series with every capacitor branch is the integrator's phase lead, which cancels the OTA's excess phase. Its gate rail vlead comes from a replica loop in the bias block: one switch unit, centred on the OTAs' own output common mode (sensed on I2-I5's outputs), is held at a drop made mostly of the loop amplifier's built-in offset, which rises with temperature as the OTAs' 1/gm does, and partly of a poly resistor, so the lead follows the OTAs' speed over process, temperature and supply. The ladder's resistors and signs come from `design/ladder.tcl`.

The OTA (xschem/ota.sch): supplies at top and bottom, the signal left to right from the input pair to the
outputs on the right edge, the bias from ib and the CMFB in areas of their own, the reason for each
size beside its device. The picture is drawn by xschem in batch from that schematic (`make
schematic-plot`, which xschem/plot.py turns from xschem's SVG into this PNG):

![OTA schematic](doc/ota_schematic.png)

## Results

Every figure below is from the filter with the **drawn OTA, extracted** (Magic, fingers merged, every parasitic capacitor kept) in all six integrators; intcap, bias, lvlshift and bitdrive are **schematics** (netlisted from xschem, with estimated loads for the banks and the wiring between cells). The figures are those of the whole run at 4725349 (`signoff run signoff/cascodeladder.toml`, build/signoff/cascodeladder/report.json), except the vlead rows, which come from `signoff sim signoff/cascodeladder.toml tran|stab --corner ... --samples 0` at 674fcca after the bias cell's wake fix (a4a6162) and its replica of eight units. Only SIGNOFF PASS is signed off; this state is SIGNOFF OPEN. The clean-clone `.ci/run` at 61428ac (3060 s) met and missed the same rows; its figures after the bias changes: edge 9.92-10.25 MHz, psrr 50.7 dB, lead_pm 78.2 deg, lead_settle -1.68 to +1.03 mV, headroom_mismatch 29.9 mV, edge_mismatch 9.86-10.39 MHz (3 outside), offset -19.3 / +29.0 mV.

| row | limit | figure | where | status |
|---|---|---|---|---|
| edge (after trim) | 9.7 to 10.3 MHz | 9.93 to 10.25 | five corners (10.25 at ff_cold) | met |
| edge_code8 | 9.5 to 10.5 MHz | 9.56 | tt | met |
| atten20 | at least 45 dB | 53.95 | ff_cold, worst | met |
| noise | at most 450 uVrms | 394.1 | ss_hot | met |
| psrr | at least 40 dB | 53.4 | ss_hot seed 2, worst of 8 seeds at 5 corners | met |
| wake | at most 2 us | 1.54 (4725349); 1.38 to 1.41 (674fcca) | ss_cold | met |
| pd_current | at most 1 uA | 0.030 | ff_hot | met |
| power | at most 25 mW | 18.25 | tt | met |
| func_tt / func | -0.5 to 0.5 dB | 0.19 / 0.20 | tt / ss_hot | met |
| stab_dm | at least 60 deg | 67.3 | ff_hot | met |
| stab_cm | at least 45 deg | 49.3 | ff_hot | met |
| startup | at most 50 mV | 14.1 | ss_cold | met |
| headroom | at least 0 mV | 58.9 | ss_cold | met |
| ripple (stretch) | at most 1.5 dB | 1.44 | ss_hot, worst | met |
| edge_slow_room (project) | 9.7 to 10.3 MHz | 9.85 | slow, 1.62 V, 27 C | met |
| lead_pm (project) | at least 60 deg | 78.2 (674fcca) | ff_hot; 80.3 at ff_cold, 97.9 at ss_cold (tt, ss_hot not rerun) | met |
| lead_pm_slow_high_vdd (project) | at least 60 deg | 97.0 (674fcca) | slow, -40 C, 1.98 V | met |
| lead_settle (project) | within 5 mV | -1.68 to +1.03 (674fcca) | vlead at I6's release, five corners | met |
| trim_step (project) | at most 3% | 2.71 | ss_hot | met |
| edge / atten20 at slow, -40 C, 1.98 V (project) | 9.7 to 10.3 MHz / 45 dB | 10.10 / 54.8 | | met |
| edge / atten20 at fast, 85 C, 1.62 V (project) | 9.7 to 10.3 MHz / 45 dB | 9.96 / 56.2 | | met |
| ripple at those two crossings (stretch) | at most 1.5 dB | 1.08 / 1.58 | | missed at fast, 1.62 V (stretch) |
| edge at slow, 27 C, 1.98 V and fast, 27 C, 1.62 V (project) | 9.7 to 10.3 MHz | 9.81 / 9.99 | | met |
| headroom_mismatch (project) | at least 0 mV | 43.1 | ss_cold seed 4 | met |
| edge_mismatch (project) | 9.7 to 10.3 MHz | 9.86 to 10.41 | 3 of 16 outside, all ff_cold at code 15 | missed |
| offset (project) | within 10 mV, 3 sigma | -29.4 / +25.0 | tt, 8 seeds | missed |
| model_edge, im3, seq_* | | | | not built yet |

The drawn OTA alone (signoff/ota.toml): DRC 0, LVS match, ota_pm met at the five corners.

What is not met or not built yet is listed, with its reason, in signoff/pending, which CI prints.

## Using it

Simulate the filter at typical (the response after trim, then the wake-up from power-down with a 1 MHz tone):

    make typical

Sweep the tone's phase at I1's release over four phases at the five corners, which rewrites doc/wake_phases.md:

    make wake-phases

Refit the trim law: the ac bench's trim tables at the five corners, fitted by design/trim_fit.tcl, which rewrites doc/trim_fit.md with the three margins and the bank's sizes for the best law:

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
