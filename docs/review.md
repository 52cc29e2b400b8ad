# Design review

The plan was reviewed before any circuit existed. Each finding below names the test or run that answers it and where it stands at this commit. The benches are in benches/, and `signoff run signoff/cascodeladder.toml` runs them at the five corners.

| id | failing case | severity | fix | test or run | status |
|---|---|---|---|---|---|
| R1 | The OTA's excess phase (1.3 to 2.9 deg over corners) peaks the Q = 8 pair, and a fixed lead over- or under-compensates at the ends | high | Lead from the on-resistance of the lvt switch in series with every capacitor branch, one time constant in every branch so that it does not move with the code; the switch gates sit on vlead, which a replica loop in the bias block holds at a poly resistor's conductance | ac bench prints each code's edge and last peak above the DC gain (trim_edge_mhz_codeN, trim_peak_db_codeN) at each corner | Last peak at the selected code 0.99 to 1.53 dB over the five corners, never sunk below the DC gain; ff_hot stands 0.33 dB over the 0.2 deg band (ripple 1.53 dB, the stretch row), because the switch conductance and the OTA part at the fast, hot corner |
| R2 | Finite wt lowers each integrator's gain; the trim law must reach ff_cold | high | Resistors predistorted by 1 + sum(G)/(C wt) (design/ladder.tcl); trim law C(k) = Cref (0.63 + 0.05 k) | ac bench trim table at every corner; rows edge and edge_code8 | edge 9.88-10.21 MHz at the five corners, edge_code8 9.51 MHz; code 15 reaches ff_cold (10.21 MHz); the law was re-fitted under R16 yet, so ss_cold lands 2.8% from its nearest code |
| R3 | The CMFB loop cannot be probed once the OTA is one cell | medium | cmo and cmi are separate OTA pins, joined in the integrator through a 0 V source and a 0 A source | stab bench, CM loop of each OTA in place | stab_cm 54.2 deg worst (ff_hot, cmo-cmi break), met, with the corrected method of R13 |
| R4 | Noise budget short on its largest term | high | Cref 2.5 pF a side; the noise bench splits the ladder's and the transistors' shares | noise bench (benches/noise_shares.tcl prints the shares) | 386.3 uVrms at ss_hot, met: the ladder gives 305.4 and the transistors 236.4, above their 150 budget, mostly the flicker noise of the OTA's folding sinks |
| R5 | Wake-up budget and the worst tone phase | medium | Tone locked to the clock, peak at I1's release; precharge 8 cycles | tran bench (input_phase_at_release_deg, wake_us) | wake 1.49 us worst (ss_cold), met; `make wake-phases` (docs/wake_phases.md) confirms the peak as the worst phase, 1.44 us against 0.99 us at the zero crossings |
| R6 | Power-down current depends on history; floating CS gates | high | First-stage outputs clamped to vssa; bench current from its own supply | pd bench: settled transient from the active state and an operating point | 0.028 uA at ff_hot, met |
| R7 | A second stable state with the outputs high | high | CMFB sets the whole folding-sink current; vcm falls to vssa when off | startup bench: dead supply, and every OTA output at vdda and at vssa, shorted and released | 14.2 mV worst, met |
| R8 | headroom cannot be read through renumbered devices, and switches read negative | medium | One dump of every device, classified by its gate net inside its own leaf; switches, clamps and level shifters left out | headroom bench (benches/headroom.tcl) and tests/headroom.test | 58.8 mV at ss_cold, met (15.1 mV before R17); the classifier's tests pass (tests/headroom.test) |
| R9 | The trim search cannot run where the sequencer holds every integrator shorted | high | The tran bench searches on a second circuit of the same netlist, in its own ngspice run, and gives the code to the transient | tran bench prints trim_code and tran_code | Runs at every corner |
| R10 | ready rises before the output is valid | medium | Settle count of 19 cycles after the last release | tran bench prints ready_err_pct | 0.35% worst, at five corners |
| R11 | A model without each integrator's phase misses the edge | high | Per-integrator tau and phase from block runs | model bench | Not built yet (listed) |
| R12 | The lead's own pole costs loop phase; the OTA needs margin before the lead | high | OTA sized for more than 72 deg before the lead | stab bench at the selected code, codes 0 and 15 printed beside it (since 2026-12-24 by the stab_ends bench, a run of its own beside it, with the vlead loop's rows lead_pm_ends) | stab_dm 74.5 deg worst (ff_hot), met, with the corrected method of R13 |
| R15 | The MIM bottom plates sat on the switch side of intcap, which reaches the summing node, while the wire-load estimate put them on the output | medium | Bottom plate (second terminal) on the OTA output in every bank branch; the bias cell's Miller capacitor with its bottom plate on vlead, the driven node, in two 22.6 um plates | netlist read: every cap_mim_m3_1 in build/xschem/intcap.spice has out as its second terminal, and XC2 in build/xschem/bias.spice has vlead | Done in both cells (4b55810 for the bias cell) |
| R16 | The trim law is squeezed three ways, and its slow-end half-step (3.26%) lets a die between two codes miss 3% | high | Law fitted by design/trim_fit.tcl from the five trim tables (C(0) = 0.710 Cref, unit 0.0421 Cref, fixed part in two plates); the fit finds the spread in the poly resistors and MIM corners, and the offset that the OTAs' finite wt adds is the same at ss_hot and ff_cold (0.026 Cref) | tests/trim_fit.test (exact K/(C + a) tables), `make trimfit` (docs/trim_fit.md), project row trim_step at five corners | Margins 0.30% each at dbe92f0. Refit on the extracted OTA (docs/trim_fit.md, from the whole run of 4725349): the bank's law keeps 0.62 / 0.47 / 0.29%, the best refit would gain 0.05%, so the bank was not changed; trim_step 2.71% worst, met. Under mismatch the edge at ff_cold leaves the range at code 15 (edge_mismatch, pending; the law's room in docs/failures.md) |
| S1 | A slow die at room temperature lies between the trim law's corner points | medium | Fit the law for the worst target over the whole range, not the five corners | Row edge_slow_room of signoff/cascodeladder.toml (slow, 1.62 V, 27 C) | 9.79 MHz, met; the law was re-fitted under R16 from the five corners' tables |

S1 comes from a second review of the plan. Nothing was simulated in either review; the statuses above come from the clean-clone run of `.ci/run` at 71b5d7b (schematic filter) unless a row names another run.

## Review of the first circuit (R13-R19)

| id | failing case | fix | test or run | status |
|---|---|---|---|---|
| R13 | The stab bench's current ratio had the wrong sign (margins 20-40 deg high), it read only the first unity fall, and the cmo-cmi break leaves the ladder's CM path closed | Ti = -half/(1 + half); least margin over every unity crossing; a second CM break at the OTA outputs, both probes in phase | tests/margin.test (known-answer loops with finite source and load impedance, both probe orientations, against the ideal break); stab bench at five corners | Test passes (10 of 10); stab_dm 74.5 deg, stab_cm 54.2 deg worst (ff_hot), met (.ci/run at 71b5d7b). The OTA's CM sense sits on the driver's side of the output break, so that break opens the ladder's path only (its loop gain peaks at -19 to -24 dB) |
| R14 | The vlead replica loop has no stability bench (30-46 deg in band) | Two-stage amplifier kept for its 55-64 dB of loop gain, pair degenerated on a split tail (160 um of res_high_po), nulling resistor, 2 pF Miller capacitor on vlead; three tries in docs/failures.md | stab bench: lead_pm_deg broken at the bias cell's replica_gate pin; project rows lead_pm and lead_pm_slow_high_vdd, at least 60 deg; tran bench: lead_err_mv at the first release, project row lead_settle | lead_pm 78.2 deg (ff_hot), 80.3 (ff_cold), 97.9 (ss_cold), 97.0 at slow, -40 C, 1.98 V; lead_settle -1.68 to +1.03 mV at the five corners, met, after the Miller capacitor was put behind a switch held at vdda in power-down (a4a6162; `signoff sim ... tran|stab --samples 0` at 674fcca; six attempts in docs/failures.md) |
| R17 | Headroom 15 mV at ss_cold, at the vlead amplifier's tail; after the replica of eight units 40.05 mV, at M16 under the pfet diode M17 | Tail in two 10 uA halves of W 60 against the W 120 diode; lvt pair L 2 (W 40 each, M23 W 72 since R19); the replica loop's pfet mirror (M17-M20, M33) at half the current density in the same gate area, eight units of 5.66/2.83 (docs/failures.md, R17) | headroom bench at five corners; project row headroom_mismatch (8 seeds at ss_cold) | 60.41 mV at ss_cold, met and above the 50 mV asked (M16 105.7 mV; least now M22, M35, M22B at 60.4-60.8 mV), `signoff sim signoff/cascodeladder.toml headroom --corner ss_cold --samples 0`; headroom_mismatch 29.86 mV at its worst seed (sample 2, the OTA's MBC in I5, not the bias cell), met, `... headroom --corner ss_cold --samples 8 -j 2`; lead_settle, lead_pm, lead_pm_ends, stab, ac (tt, ff_cold) and startup rerun and met (figures and commands in docs/failures.md). 58.8 / 34.9 mV at 71b5d7b before the replica of eight units |
| R18 | The startup bench's operating point came through ngspice's transient fallback | Every case from 0 V on every node with the supplies ramped (uic); outputs held at a rail by switches until release | startup bench at five corners | No fallback note; cm_err_mv 14.3 mV worst (ss_cold), met |
| R19 | The lead followed only the poly resistors: slow at -40 C with 1.98 V sank the last lobe (atten20 40.9 dB), fast at 85 C with 1.62 V peaked it (ripple 3.15 dB); the ac bench's last peak read the first ripple peak | The replica centred on the OTAs' sensed output common mode (vcmr), most of its reference the vlead pair's built-in offset, which rises with temperature as the OTAs' 1/gm does; the last lobe measured by benches/lobe.inc | ac bench at five corners and project rows atten20, edge and ripple (stretch) at both supply crossings, and edge at both room-temperature crossings | Met: edge 9.88-10.21 MHz at the corners, 10.01 and 9.91 MHz at the supply crossings, 10.26 and 9.95 MHz at the room-temperature crossings, ripple at most 1.22 dB everywhere (.ci/run at 71b5d7b); attempts in docs/failures.md |

The statuses of R13, R15, R17-R19 come from the clean-clone run of `.ci/run` at 71b5d7b (`signoff run signoff/cascodeladder.toml`, on the schematic filter), except where a row names another run; with the drawn OTA in the filter the whole run of 4725349 met the same rows (README). R15 and R16 stand in the first table.
