# Design review

The plan was reviewed before any circuit existed. Each finding below names the test or run that answers it and where it stands at this commit. The benches are in benches/, and `signoff run signoff/cascodeladder.toml` runs them at the five corners.

| id | failing case | severity | fix | test or run | status |
|---|---|---|---|---|---|
| R1 | The OTA's excess phase (1.3 to 2.9 deg over corners) peaks the Q = 8 pair, and a fixed lead over- or under-compensates at the ends | high | Lead from the on-resistance of the lvt switch in series with every capacitor branch, one time constant in every branch so that it does not move with the code; the switch gates sit on vlead, which a replica loop in the bias block holds at a poly resistor's conductance | ac bench prints each code's edge and last peak above the DC gain (trim_edge_mhz_codeN, trim_peak_db_codeN) at each corner | Last peak at the selected code 0.99 to 1.53 dB over the five corners, never sunk below the DC gain; ff_hot stands 0.33 dB over the 0.2 deg band (ripple 1.53 dB, the stretch row), because the switch conductance and the OTA part at the fast, hot corner |
| R2 | Finite wt lowers each integrator's gain; the trim law must reach ff_cold | high | Resistors predistorted by 1 + sum(G)/(C wt) (design/ladder.tcl); trim law C(k) = Cref (0.63 + 0.05 k) | ac bench trim table at every corner; rows edge and edge_code8 | edge met at every corner (worst 9.72 MHz at ss_cold, code 4), edge_code8 9.66 MHz; code 15 reaches ff_cold (9.98 MHz); the law is not re-fitted yet, so ss_cold lands 2.8% from its nearest code |
| R3 | The CMFB loop cannot be probed once the OTA is one cell | medium | cmo and cmi are separate OTA pins, joined in the integrator through a 0 V source and a 0 A source | stab bench, CM loop of each OTA in place | stab_cm 54.2 deg worst (I6, ff_hot, cmo-cmi break), met, with the corrected method of R13 |
| R4 | Noise budget short on its largest term | high | Cref 2.5 pF a side; the noise bench splits the ladder's and the transistors' shares | noise bench (benches/noise_shares.tcl prints the shares) | 391.3 uVrms at ss_hot, met: the ladder gives 309.9 and the transistors 238.9, above their 150 budget, mostly the flicker noise of the OTA's folding sinks |
| R5 | Wake-up budget and the worst tone phase | medium | Tone locked to the clock, peak at I1's release; precharge 8 cycles | tran bench (input_phase_at_release_deg, wake_us) | wake 1.44 us worst, met; `make wake-phases` (docs/wake_phases.md) confirms the peak as the worst phase, 1.44 us against 0.99 us at the zero crossings |
| R6 | Power-down current depends on history; floating CS gates | high | First-stage outputs clamped to vssa; bench current from its own supply | pd bench: settled transient from the active state and an operating point | 0.027 uA at ff_hot, met |
| R7 | A second stable state with the outputs high | high | CMFB sets the whole folding-sink current; vcm falls to vssa when off | startup bench: dead supply, and every OTA output at vdda and at vssa, shorted and released | 14.3 mV worst, met |
| R8 | headroom cannot be read through renumbered devices, and switches read negative | medium | One dump of every device, classified by its gate net inside its own leaf; switches, clamps and level shifters left out | headroom bench (benches/headroom.tcl) and tests/headroom.test | 15.1 mV at ss_cold, met (the vlead amplifier's tail is the worst device); the classifier's tests pass |
| R9 | The trim search cannot run where the sequencer holds every integrator shorted | high | The tran bench searches on a second circuit of the same netlist, in its own ngspice run, and gives the code to the transient | tran bench prints trim_code and tran_code | Runs at every corner |
| R10 | ready rises before the output is valid | medium | Settle count of 19 cycles after the last release | tran bench prints ready_err_pct | 0.31% worst, at five corners |
| R11 | A model without each integrator's phase misses the edge | high | Per-integrator tau and phase from block runs | model bench | Not built yet (listed) |
| R12 | The lead's own pole costs loop phase; the OTA needs margin before the lead | high | OTA sized for more than 72 deg before the lead | stab bench at the selected code, codes 0 and 15 printed beside it | stab_dm 75.2 deg worst (I6, ff_hot), met, with the corrected method of R13 |
| R15 | The MIM bottom plates sat on the switch side of intcap, which reaches the summing node, while the wire-load estimate put them on the output | medium | Bottom plate (second terminal) on the OTA output in every bank branch | netlist read: every cap_mim_m3_1 in build/xschem/intcap.spice has out as its second terminal | intcap done; the bias cell's Miller capacitor still has its bottom plate on the first stage's output (out1) and not on vlead, and is drawn 45 um square, above the kit's 30 um MIM limit |
| R16 | The trim law is squeezed three ways, and its slow-end half-step (3.26%) lets a die between two codes miss 3% | high | Law fitted by design/trim_fit.tcl from the five trim tables (C(0) = 0.710 Cref, unit 0.0421 Cref, fixed part in two plates); the fit finds the spread in the poly resistors and MIM corners, with the OTAs' finite wt worth about 0.5% of the range | tests/trim_fit.test (exact K/(C + a) tables), `make trimfit` (docs/trim_fit.md), project row trim_step at five corners | Margins positive but thin (docs/trim_fit.md); under mismatch the last lobe moves the edge by about 1%, more than the margins |
| S1 | A slow die at room temperature lies between the trim law's corner points | medium | Fit the law for the worst target over the whole range, not the five corners | Row edge_slow_room of signoff/cascodeladder.toml (slow, 1.62 V, 27 C) | 9.94 MHz at code 3, met; the law is not re-fitted for the whole range yet |

S1 comes from a second review of the plan. Nothing was simulated in either review; the statuses above come from the sign-off run of this commit.

## Review of the first circuit (R13-R19)

| id | failing case | fix | test or run | status |
|---|---|---|---|---|
| R13 | The stab bench's current ratio had the wrong sign (margins 20-40 deg high), it read only the first unity fall, and the cmo-cmi break leaves the ladder's CM path closed | Ti = -half/(1 + half); least margin over every unity crossing; a second CM break at the OTA outputs, both probes in phase | tests/margin.test (known-answer loops with finite source and load impedance, both probe orientations, against the ideal break); stab bench at five corners | Test passes (10 of 10); stab_dm 75.2 deg, stab_cm 54.2 deg worst (I6, ff_hot), met. The OTA's CM sense sits on the driver's side of the output break, so that break opens the ladder's path only (its loop gain peaks at -19 to -24 dB) |
| R14 | The vlead replica loop has no stability bench (30-46 deg in band) | Dominant pole on vlead, in the bias cell | stab bench: lead_pm_deg and lead_ugf_mhz, broken at the bias cell's replica_gate pin; project row lead_pm, at least 60 deg | Bench built; lead_pm 30.3 deg at ss_cold (5.0 MHz), 43.9 at tt, missed at every corner, and 21.0 deg at ss_cold with vdda 1.98 V (project row lead_pm_slow_high_vdd); the compensation is not made yet |
| R18 | The startup bench's operating point came through ngspice's transient fallback | Every case from 0 V on every node with the supplies ramped (uic); outputs held at a rail by switches until release | startup bench at five corners | No fallback note; cm_err_mv 14.3 mV worst (ss_cold), met |

The statuses of R13, R14 and R18, and the margins now given for R3 and R12, come from `signoff sim signoff/cascodeladder.toml stab --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` and the same for startup, on the schematic, not yet from a whole sign-off run. R15-R17 and R19 are not handled in this part of the work.
