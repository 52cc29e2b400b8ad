Design review
=============


The plan was reviewed before any circuit existed. Each finding below names the test or run that answers it and where it stands at this commit. The benches are in benches/, and ``signoff run signoff/cascodeladder.toml`` runs them at the five corners.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R1
     - The OTA's excess phase (1.3 to 2.9 deg over corners) peaks the Q = 8 pair, and a fixed lead over- or under-compensates at the ends
     - high
     - Lead from the on-resistance of the lvt switch in series with every capacitor branch, one time constant in every branch so that it does not move with the code; the switch gates sit on vlead, which a replica loop in the bias block holds at a poly resistor's conductance
     - ac bench prints each code's edge and last peak above the DC gain (trim_edge_mhz_codeN, trim_peak_db_codeN) at each corner
     - Last peak at the selected code 0.99 to 1.53 dB over the five corners, never sunk below the DC gain; ff_hot stands 0.33 dB over the 0.2 deg band (ripple 1.53 dB, the stretch row), because the switch conductance and the OTA part at the fast, hot corner
   * - R2
     - Finite wt lowers each integrator's gain; the trim law must reach ff_cold
     - high
     - Resistors predistorted by 1 + sum(G)/(C wt) (design/ladder.tcl); trim law C(k) = Cref (0.63 + 0.05 k)
     - ac bench trim table at every corner; rows edge and edge_code8
     - edge 9.88-10.21 MHz at the five corners, edge_code8 9.51 MHz; code 15 reaches ff_cold (10.21 MHz); the law was re-fitted under R16 yet, so ss_cold lands 2.8% from its nearest code
   * - R3
     - The CMFB loop cannot be probed once the OTA is one cell
     - medium
     - cmo and cmi are separate OTA pins, joined in the integrator through a 0 V source and a 0 A source
     - stab bench, CM loop of each OTA in place
     - stab_cm 54.2 deg worst (ff_hot, cmo-cmi break), met, with the corrected method of R13
   * - R4
     - Noise budget short on its largest term
     - high
     - Cref 2.5 pF a side; the noise bench splits the ladder's and the transistors' shares
     - noise bench (benches/noise_shares.tcl prints the shares)
     - 386.3 uVrms at ss_hot, met: the ladder gives 305.4 and the transistors 236.4, above their 150 budget, mostly the flicker noise of the OTA's folding sinks
   * - R5
     - Wake-up budget and the worst tone phase
     - medium
     - Tone locked to the clock, peak at I1's release; precharge 8 cycles
     - tran bench (input_phase_at_release_deg, wake_us)
     - wake 1.49 us worst (ss_cold), met; ``make wake-phases`` (doc/wake_phases.md) confirms the peak as the worst phase, 1.44 us against 0.99 us at the zero crossings
   * - R6
     - Power-down current depends on history; floating CS gates
     - high
     - First-stage outputs clamped to vssa; bench current from its own supply
     - pd bench: settled transient from the active state and an operating point
     - 0.028 uA at ff_hot, met
   * - R7
     - A second stable state with the outputs high
     - high
     - CMFB sets the whole folding-sink current; vcm falls to vssa when off
     - startup bench: dead supply, and every OTA output at vdda and at vssa, shorted and released
     - 14.2 mV worst, met
   * - R8
     - headroom cannot be read through renumbered devices, and switches read negative
     - medium
     - One dump of every device, classified by its gate net inside its own leaf; switches, clamps and level shifters left out
     - headroom bench (benches/headroom.tcl) and tests/headroom.test
     - 58.8 mV at ss_cold, met (15.1 mV before R17); the classifier's tests pass (tests/headroom.test)
   * - R9
     - The trim search cannot run where the sequencer holds every integrator shorted
     - high
     - The tran bench searches on a second circuit of the same netlist, in its own ngspice run, and gives the code to the transient
     - tran bench prints trim_code and tran_code
     - Runs at every corner
   * - R10
     - ready rises before the output is valid
     - medium
     - Settle count of 19 cycles after the last release
     - tran bench prints ready_err_pct
     - 0.35% worst, at five corners
   * - R11
     - A model without each integrator's phase misses the edge
     - high
     - Per-integrator tau and phase from block runs
     - model bench (benches/model.tcl: each integrator's AC in its own resistor network at every code, I6 with the 1 pF load; tau, loss and lag fitted per integrator and code; tests/model_fit.test)
     - model_edge 0.09 to 0.18% at the five corners, met (clean-clone CI at 10d075c; doc/model.md)
   * - R12
     - The lead's own pole costs loop phase; the OTA needs margin before the lead
     - high
     - OTA sized for more than 72 deg before the lead
     - stab bench at the selected code, codes 0 and 15 printed beside it (since 2026-12-24 by the stab_ends bench, a run of its own beside it, with the vlead loop's rows lead_pm_ends)
     - stab_dm 74.5 deg worst (ff_hot), met, with the corrected method of R13
   * - R15
     - The MIM bottom plates sat on the switch side of intcap, which reaches the summing node, while the wire-load estimate put them on the output
     - medium
     - Bottom plate (second terminal) on the OTA output in every bank branch; the bias cell's Miller capacitor with its bottom plate on vlead, the driven node, in two 22.6 um plates
     - netlist read: every cap_mim_m3_1 in build/xschem/intcap.spice has out as its second terminal, and XC2 in build/xschem/bias.spice has vlead
     - Done in both cells (4b55810 for the bias cell)
   * - R16
     - The trim law is squeezed three ways, and its slow-end half-step (3.26%) lets a die between two codes miss 3%
     - high
     - Law fitted by design/trim_fit.tcl from the five trim tables (C(0) = 0.710 Cref, unit 0.0421 Cref, fixed part in two plates); the fit finds the spread in the poly resistors and MIM corners, and the offset that the OTAs' finite wt adds is the same at ss_hot and ff_cold (0.026 Cref)
     - tests/trim_fit.test (exact K/(C + a) tables), ``make trimfit`` (doc/trim_fit.md), project row trim_step at five corners
     - Margins 0.30% each at dbe92f0. Refit on the extracted OTA (doc/trim_fit.md, from the whole run of 4725349): the bank's law keeps 0.62 / 0.47 / 0.29%, the best refit would gain 0.05%, so the bank was not changed; trim_step 2.71% worst, met. Under mismatch the edge at ff_cold leaves the range at code 15 (edge_mismatch, pending; the law's room in doc/failures.md) Third attempt on edge_mismatch (cfe3c58): the law with scaled bits (bits 1 and 2 above binary, bit 3 just above bits 0-2, fixed part 17.14 units; design/trim_fit.tcl searches such laws, four margins typ 0.32, fast 2.09, slow 6.13, step 0.17%); the half-step row now from code 0; clean-clone CI at 10d075c: trim_step 2.82%, edge 9.75-10.10 MHz, edge_code8 9.54 MHz, edge_mismatch 9.77-10.23 MHz, all met.
   * - S1
     - A slow die at room temperature lies between the trim law's corner points
     - medium
     - Fit the law for the worst target over the whole range, not the five corners
     - Row edge_slow_room of signoff/cascodeladder.toml (slow, 1.62 V, 27 C)
     - 9.79 MHz, met; the law was re-fitted under R16 from the five corners' tables


S1 comes from a second review of the plan. Nothing was simulated in either review; the statuses above come from the clean-clone run of ``.ci/run`` at 71b5d7b (schematic filter) unless a row names another run.

Review of the first circuit (R13-R19)
-------------------------------------


.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - fix
     - test or run
     - status
   * - R13
     - The stab bench's current ratio had the wrong sign (margins 20-40 deg high), it read only the first unity fall, and the cmo-cmi break leaves the ladder's CM path closed
     - Ti = -half/(1 + half); least margin over every unity crossing; a second CM break at the OTA outputs, both probes in phase
     - tests/margin.test (known-answer loops with finite source and load impedance, both probe orientations, against the ideal break); stab bench at five corners
     - Test passes (10 of 10); stab_dm 74.5 deg, stab_cm 54.2 deg worst (ff_hot), met (.ci/run at 71b5d7b). The OTA's CM sense sits on the driver's side of the output break, so that break opens the ladder's path only (its loop gain peaks at -19 to -24 dB)
   * - R14
     - The vlead replica loop has no stability bench (30-46 deg in band)
     - Two-stage amplifier kept for its 55-64 dB of loop gain, pair degenerated on a split tail (160 um of res_high_po), nulling resistor, 2 pF Miller capacitor on vlead; three tries in doc/failures.md
     - stab bench: lead_pm_deg broken at the bias cell's replica_gate pin; project rows lead_pm and lead_pm_slow_high_vdd, at least 60 deg; tran bench: lead_err_mv at the first release, project row lead_settle
     - lead_pm 78.2 deg (ff_hot), 80.3 (ff_cold), 97.9 (ss_cold), 97.0 at slow, -40 C, 1.98 V; lead_settle -1.68 to +1.03 mV at the five corners, met, after the Miller capacitor was put behind a switch held at vdda in power-down (a4a6162; ``signoff sim ... tran`` and ``stab --samples 0`` at 674fcca; six attempts in doc/failures.md)
   * - R17
     - Headroom 15 mV at ss_cold, at the vlead amplifier's tail; after the replica of eight units 40.05 mV, at M16 under the pfet diode M17
     - Tail in two 10 uA halves of W 60 against the W 120 diode; lvt pair L 2 (W 40 each, M23 W 72 since R19); the replica loop's pfet mirror (M17-M20, M33) at half the current density in the same gate area, eight units of 5.66/2.83 (doc/failures.md, R17)
     - headroom bench at five corners; project row headroom_mismatch (8 seeds at ss_cold)
     - 60.41 mV at ss_cold, met and above the 50 mV asked (M16 105.7 mV; least now M22, M35, M22B at 60.4-60.8 mV), ``signoff sim signoff/cascodeladder.toml headroom --corner ss_cold --samples 0``; headroom_mismatch 29.86 mV at its worst seed (sample 2, the OTA's MBC in I5, not the bias cell), met, ``... headroom --corner ss_cold --samples 8 -j 2``; lead_settle, lead_pm, lead_pm_ends, stab, ac (tt, ff_cold) and startup rerun and met (figures and commands in doc/failures.md). 58.8 / 34.9 mV at 71b5d7b before the replica of eight units
   * - R18
     - The startup bench's operating point came through ngspice's transient fallback
     - Every case from 0 V on every node with the supplies ramped (uic); outputs held at a rail by switches until release
     - startup bench at five corners
     - No fallback note; cm_err_mv 14.3 mV worst (ss_cold), met
   * - R19
     - The lead followed only the poly resistors: slow at -40 C with 1.98 V sank the last lobe (atten20 40.9 dB), fast at 85 C with 1.62 V peaked it (ripple 3.15 dB); the ac bench's last peak read the first ripple peak
     - The replica centred on the OTAs' sensed output common mode (vcmr), most of its reference the vlead pair's built-in offset, which rises with temperature as the OTAs' 1/gm does; the last lobe measured by benches/lobe.inc
     - ac bench at five corners and project rows atten20, edge and ripple (stretch) at both supply crossings, and edge at both room-temperature crossings
     - Met: edge 9.88-10.21 MHz at the corners, 10.01 and 9.91 MHz at the supply crossings, 10.26 and 9.95 MHz at the room-temperature crossings, ripple at most 1.22 dB everywhere (.ci/run at 71b5d7b); attempts in doc/failures.md


The statuses of R13, R15, R17-R19 come from the clean-clone run of ``.ci/run`` at 71b5d7b (``signoff run signoff/cascodeladder.toml``, on the schematic filter), except where a row names another run; with the drawn OTA in the filter the whole run of 4725349 met the same rows (README). R15 and R16 stand in the first table.


Review of the drawn filter (R20-R27)
------------------------------------

The review of 8c458aa reran the whole CI on a clean clone and simulated the drawn filter where no row looks. R20-R22 were answered first, then the model held to the transistors (R23, R24, R27) follows.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R20
     - Slow process at 1.98 V: one die in eight (seed 3) loses its last ripple lobe, edge 8.80 MHz at -40 C and 8.21 MHz at 85 C, ripple 2.10 dB; the lobe moves 0.07-0.08 dB per mV of the switches' gate drive, which the seeds spread over about 30 mV
     - high
     - Shares of the gate drive's spread per device, then the spread or the sensitivity cut (larger devices where the shares are, more overdrive on the switches, or a fixed poly part of the lead)
     - project rows edge_mismatch_slow_high_vdd (ss_cold and ss_hot with vdd 1.98) and edge_mismatch_fast_low_vdd (ff_cold and ff_hot with vdd 1.62), 8 seeds each; design/lead_shares.tcl and its share table in doc/failures.md (tests/lead_shares.test)
     - Rows met: 9.72 to 10.26 MHz at the slow crossings and 9.84 to 10.23 MHz at the fast ones over 16 seeds each, on the redrawn OTA with the vlead amplifier's loads at twice their area and its degeneration halved (``signoff sim ... band --corner ss_cold,ss_hot --at vdd=1.98 --samples 8`` and ``ff_cold,ff_hot --at vdd=1.62`` at 978645f). 79% of the spread was in the vlead amplifier; the lobe's spread over the seeds fell from 0.48-0.69 to 0.21-0.27 dB (sd), but the shares predict 1.8 dB at 3 sigma against the 0.5 dB aimed at, open (five attempts in doc/failures.md). The ladder's resistors at four times their area were tried and not kept (they need the predistortion and the trim law refitted)
   * - R21
     - Saturation fails at slow, 85 C: the OTA's MBA -14.8 mV (-72 to -24 mV over 8 seeds), MBC 27.3 mV, MLP/MLN 35.1 mV; at ff_hot MEV/MES 15.3 mV (5.7 mV worst seed); MBA drawn as two 1 um fingers for the schematic's one of 2 um
     - high
     - 50 mV designed on every biased device at the five corners; MBA drawn as the schematic's device; the lead refit
     - project row headroom_corners; headroom_mismatch_slow_hot and headroom_mismatch_fast_hot (8 seeds at ss_hot and ff_hot)
     - Met on the redrawn, extracted OTA: at least 58.5 mV at the five corners (66.4 mV at ss_hot) and over 8 seeds 44.8 mV at ss_cold, 51.9 mV at ss_hot and 57.7 mV at ff_hot (``signoff sim signoff/cascodeladder.toml headroom`` at a6044cf); MBA drawn as one 4 um finger. The sizes and the attempts are in doc/failures.md
   * - R22
     - The drawn matching is short of the script's claims: MES/MEV 53.7 um apart, MLP/MLN centroids 0.70 um apart, the zp trunk 83 um against 6 um for zn, no substrate tie above the input pair, rings of li1 only
     - medium
     - MES/MEV abutted, MLP/MLN on one centroid, each nulling resistor beside its Miller capacitor, trunks mirrored, metal1 over every ring, a substrate ring around the pfet bands
     - tests/layout_centroids.test (layout/centroids.tcl reads every matched pair's centroid from Magic's flat extraction, with its known-answer cases); DRC, LVS; headroom and offset on the redrawn OTA
     - Done: all 14 pairs at 0.000 um, DRC 0, LVS match, 143.0 x 175.1 um with the new sizes; inp/inn 48.5/47.2 fF, foldp/foldn 112.4/109.3 fF, zp/zn 57.4/57.4 fF (before 40.4/36.1, 115.6/106.9 and 69.9/58.9); ota_pm 64.2 deg at ff_hot (a6044cf). The offset row stands open as before
   * - R23
     - The model's IM3 is 15.7 dB better than the transistors' (-93.4 against -77.7 dBc at tt, 4 and 5 MHz), and no single cubic holds at another level
     - medium
     - A transistor two-tone bench at tt in CI and the model's nonlinearity fitted to the whole filter
     - command bench im3_tran; project rows on the model's IM3 within 3 dB of the transistors'
     - Open, not started
   * - R24
     - A parameter file holds only at its own corner: the tt file reads the edge 3.35% high for a die at 1.62 V and 85 C, and a die trimmed at room temperature reads 9.66 MHz hot
     - medium
     - The model takes supply and temperature, interpolated over a grid of parameter files; the datasheet's drift table
     - make model-grid with its committed table of left-out points
     - Open, not started
   * - R25
     - The ota_pm pending row was marked as a fault of the sign-off command, which only does what it documents for a bench with undrawn cells
     - low
     - The row's reason says so, with its figure; it stays open until intcap and bias are drawn
     - signoff/pending, row ota:spec:ota_pm
     - Done: the row no longer starts with 'tool:' and gives today's figure, 64.2 deg at ff_hot (64.2-77.4 deg over the five corners, the redrawn OTA, clean-clone CI at 021c7e3)
   * - R26
     - The sequencer's self-checking bench ran around wake_seq, not around the model as the specification asks
     - medium
     - The bench instances cascodeladder_model and reads the shorts through the model's own signal (dut.short), with no new port; tb/seqbench.tcl writes the model a parameter file of ideal integrators from design/ladder.tcl (model::ideal_fits); new checks hold the model's pins to the power states: off gives vcm 0 and the outputs at the input's common mode within one model step, vcm is on whenever pd is low, and once ready the output is the inverted input within 1%
     - seqbench (rows seq_bench and seq_reset) around cascodeladder_model; the logic fault seq_sync_stage_dropped
     - Done: failures 0 and x_after_reset 0 (``signoff sim signoff/cascodeladder.toml seqbench --corner tt`` at a1296d3, 37 s of CPU); the fault seq_sync_stage_dropped gives 2038 failures; tests/model.test ideal-fits, ideal-fits-garbled and ideal-fits-short pass
   * - R27
     - Near the edge the transistors' IM3 is 25 dB worse than the model's band table (-52.3 dBc at tt for tones at 8 and 9 MHz)
     - medium
     - The model held at both tone pairs; the transistors' IM3 over the band in the datasheet; the OTAs' linearity at 10 MHz improved if a design change can
     - im3_tran at 4+5 and 8+9 MHz at tt; a stretch row near the edge
     - Open, not started

Review of the I/Q pair's plan (P1-P5)
-------------------------------------

The pair is not built yet. Its plan was fixed as below before any of it is drawn or simulated.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - P1
     - 40 dB of image rejection at 3 sigma fails from the ladder's resistors alone (37.4 dB at W 1.41 um)
     - high
     - The ladder's resistors at four times their area; the pair's mismatch shares quoted beside the 8-seed figure
     - iq bench rows at 8 seeds; the share table
     - Open: the resistors at four times their area were tried (doc/failures.md) and not kept; they need the ladder's predistortion to include their capacitance and the trim law refitted
   * - P2
     - The channel subcircuit holds the bias cell, so two instances cannot share one bias and one vlead
     - high
     - A channel core without bias; one bias cell with twelve ib outputs and one vlead for the pair
     - lead_pm, lead_pm_ends and lead_settle on the pair
     - Open, not started
   * - P3
     - A shared vlead leaves per-channel gate-drive terms (MES/MEV, MBD) worth 32-33 dB with the resistors
     - high
     - The unshared gate drive within about 2 mV at 3 sigma a channel
     - the pair's share table; iq rows
     - In part: the CMFB pair MES/MEV at four times its area (160/0.35), 2.1 mV sigma an OTA, about 4.4 mV at 3 sigma a channel from the matching constant; 2 mV would take about 19 times the first area, which the CM loop's margin does not allow with this sense network; MBD unchanged
   * - P4
     - One code for both channels: Q misses 3% once the channels' edges differ by 0.18% the wrong way
     - medium
     - The pair's code chosen from both channels' edges
     - pair edge rows at ss_hot and ff_cold, 8 seeds
     - Open, not started
   * - P5
     - The pair's runs and a model grid in CI would take it past 30 minutes
     - medium
     - The model's grid as a make target; the model's fault on a one-corner row; the pair's extra corners in a make target if needed
     - CI time printed
     - The model's fault now targets model_edge_tt (one corner); the rest open
