# Design failures

Each failure met while designing, with its cause and its fix. Figures name the run that showed them.

## Last ripple peak 2.2 dB above the DC gain at typical

The first ac run at typical (`signoff sim signoff/cascodeladder.toml ac --corner tt`, unit switch W = 0.79 um) put the last ripple peak 2.17 dB above the DC gain at code 1000, against the 1 dB of the Chebyshev function, and the ripple row read 2.17 dB.
The integrators' lead came from a switch time constant of 0.50 ns (the first guess from the OTA's nominal 300 MHz), while the OTA in place lags more than that because its feedback factor is below one and its second pole adds phase.
We shrank every bank switch by the same factor (unit W 0.64 um, Cfix switch 13 x 0.624 um), so each branch keeps one time constant, now about 0.62 ns.
The same run then gave 0.99 dB at every code from 5 to 15 and a ripple of 1.03 dB at the selected code.
A unit W of 0.58 um over-compensated: the peak fell to 0.97 dB and the edge at code 1000 dropped 2.6%, the first sign of the jump that a net lead causes.

## Second analysis in one ngspice process stops the sequencer

The co-simulated sequencer (d_cosim with Icarus) serves exactly one analysis a process: a second analysis, or an operating point before the transient, leaves its outputs at 0 with a warning about mismatched input counts, and two instances in one circuit crash ngspice.
The tran bench therefore runs its trim search as its own ngspice run on the released filter (a second circuit of the same netlist) and gives the chosen code to the transient's circuit, which runs one analysis only (benches/tran.tcl).
The same co-simulation starts its outputs at 0 at the operating point, so the transient begins with pd high and every integrator released for its first nanoseconds; the shorts rise within 4 ns of the start, long before pd falls at 200 ns.

## The switch lead over-compensated the slow corners

The first five-corner run (`signoff run signoff/cascodeladder.toml`, switches nfet_01v8 with their gates at vdda) read the edge at 4.36 MHz at ss_cold and 4.55 MHz at ss_hot, and atten20 at 41.2 dB at ss_cold.
At 1.62 V on the slow corner the switches' gate drive above vcm and the threshold is small, so their on-resistance was about three times its typical value and the lead exceeded the OTA's lag.
The last ripple peak then sank below the DC gain (0.65 to 0.8 dB above it, against the Chebyshev's 1 dB at the first peaks) and the last fall through the DC gain moved to the first ripple dip, as design review finding R1 foresaw; the fast corners went the other way (last peak 2.5 to 3.3 dB).
We moved the switches to nfet_01v8_lvt and drive their gates from a rail vlead instead of vdda.

A diode-connected replica that sets vlead from a bias current (switch conductance following sqrt(mobility x current), as the OTA's gm does) was tried first in scratch benches, with ideal current sources, and dropped: at L = 0.15 um the diode's saturated gm bears no fixed relation to a triode switch's conductance, and the current needed for a 1.1 dB last peak ranged 2.4 times over the corners.
The conductance that the corners need moves only about 13% either way, in the same direction as the poly resistors' conductance.
vlead therefore comes from a loop in the bias block that holds one switch unit, its channel centred on vcm, at the conductance of a res_high_po resistor carrying the same current.
The next five-corner run met every edge (worst 9.72 MHz at ss_cold) and put the last peak between 0.99 and 1.53 dB at the selected codes; ff_hot at 1.53 dB is the remaining miss of the ripple stretch row.

## Stab bench read every margin 20 to 40 deg high (design review R13)

The stab bench of d3649d4 read stab_dm 112.1 deg and stab_cm 74.0 deg worst. Its double-injection formula (benches/margin.inc) took the current ratio as Ti = half/(1 + half), where half is the current that the driver sends through the probe into the network per unit injected; with that sign the true ratio is -half/(1 + half). It also read only the first fall through unity gain, and the common-mode loop was broken only at cmo-cmi, which leaves the ladder's common-mode path (outputs, feedback network, input common mode, the input pair's tail) closed inside.
Fixed: Ti = -half/(1 + half); the least margin over every unity crossing, rising or falling, with the phase at each crossing from the interpolated real and imaginary parts; a second common-mode break at the OTA outputs, both probes in phase. tests/margin.test checks the method on two-pole, band-pass, lag-lead and resonant loops with finite source and load impedance, in both probe orientations, against the ideal break of the loop's controlled source (`tclsh tests/margin.test`, 10 of 10 pass).
After the fix, `signoff sim signoff/cascodeladder.toml stab --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` reads stab_dm 75.2 deg and stab_cm 54.2 deg worst, both at ff_hot on I6 (code 13), both met. The output break opens only the ladder's path: the OTA's own common-mode sense resistors sit inside the OTA on its output node, on the driver's side of the break, so the CMFB stays closed there. That return ratio peaks at -19.2 to -24.4 dB over the six integrators at the five corners' selected codes and never reaches one; the cmo-cmi break (CMFB open, ladder path closed) is the one that sets stab_cm.

## vlead replica loop at 30 deg of margin (design review R14)

The loop that holds vlead (replica switch, two-stage amplifier, 4 pF Miller capacitor in the bias cell) had no stability bench. The stab bench now breaks it at the replica's gate (the bias cell's replica_gate pin, joined to vlead through the probe in spice/cascodeladder.sp) at the selected code and at codes 0 and 15, and the project row lead_pm asks at least 60 deg.
The same five-corner run reads lead_pm_deg 43.9 deg at tt (3.46 MHz), 30.3 at ss_cold (5.00 MHz), 49.7 at ss_hot, 37.1 at ff_cold and 56.0 at ff_hot, each at code 15, which loads vlead with every bit driver: the row is missed at every corner. Inside the specified range it is worse still at the slow, cold end with the higher supply: `signoff sim signoff/cascodeladder.toml stab --corner ss_cold --at vdd=1.98` reads 21.0 deg at 6.22 MHz (code 15), so that point has a project row of its own (lead_pm_slow_high_vdd); fast at 85 C with 1.62 V reads 58.0 deg. Its crossing lies at 2.4 to 5.3 MHz, inside the passband. The compensation (dominant pole on vlead, the static rail) belongs to the bias cell, xschem/bias.sch, and is not made here.

Fix, in three tries on the bias cell. (1) At 492f870 a single-stage amplifier with its dominant pole on vlead met the margin (67 deg and more) and settled within 1.7 mV at release, but its loop gain of 26-38 dB left 1-5 mV of static error in the switches' gate drive, which at 0.1 dB per mV sank the slow corners' last lobe at 1.8 V; it was reverted. (2) Two stages kept for the loop gain (55-64 dB), the pair degenerated on a split tail, a nulling resistor and 4 pF of Miller capacitance: 66-78 deg, but slew-limited, vlead stood at 0.93 of its 1.42 V when I6 was released. (3) At 4b55810, 2 pF of Miller capacitance in two 22.6 um plates with the bottom plate on vlead: 63.6-78.6 deg at the five corners (stab bench, lead_pm), and the slew finishes in the precharge, but the stage overshoots (note "vlead not settled at the first release").
After the lead change of 7dc1bfd (note "The last lobe over the supply range") the pair's wider M23 and the larger replica drop raised the loop's gain: the whole run of 7dc1bfd read lead_pm 52.7 deg at ff_cold and 55.4 at ff_hot. The degeneration went from 70 to 160 um (984f64c): `signoff sim signoff/cascodeladder.toml stab --corner ff_cold,ff_hot,tt` on that netlist reads 67.7, 69.3 and 73.6 deg.
The wake fix (note "vlead not settled at the first release") then made C2 1.5 pF and RZ 55 um with a switch M38 in series: lead_pm 76.3-95.6 deg at the five corners.

## Startup bench's operating point only through the transient fallback (design review R18)

The startup bench of d3649d4 forced every OTA output to vdda with .ic at the operating point, and signoff printed the note of ngspice's transient fallback for it (design review R18). As the bench's comment records from the run that showed it, at ff_cold with the integrators released that operating point did not converge, and the fallback dropped the forcing: the outputs started at vcm, not at the rail.
Fixed: every case starts at 0 V on every node with both supplies ramping from 0 V in 1 us (tran with uic, no operating point). In cases 2 to 5 a switch holds every OTA output at a rail until 2 us and then opens; the bench prints each case's distance from vcm just before release (cm_held_mv_caseN, 1054 mV held at vdda and 714 mV at vssa at tt) to show the start state. `signoff sim signoff/cascodeladder.toml startup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` prints no fallback note and reads cm_err_mv 1.28 (tt), 14.3 (ss_cold), 2.79 (ss_hot), 2.38 (ff_cold) and 5.20 mV (ff_hot), met. The first version of the hold gave its gate a source with two equal time points in the dead-supply case (an ngspice warning); the release time now stays at 2 us in every case.

## Trim law squeezed at the slow end

The five-corner ac run of 6a11bae (`signoff sim signoff/cascodeladder.toml ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`) read a worst half-step of 3.26% (ss_cold, codes 2 and 3) over the codes that dies between ss_hot and ff_cold need, so a die midway between those codes misses 10 MHz by more than 3%.
The law C(k)/Cref = 0.63 + 0.05 k spent two codes below the slowest target (0.748 at ss_hot) and kept 3.0% of spare range at ff_cold.
design/trim_fit.tcl fits every corner's sixteen edges as K/(C(k) + a) and found the cause of the spread in the passives: K moves 1.41 times from ss_hot to ff_cold, which is what the poly resistors' corners and temperature coefficient give, and C moves with the MIM corners.
The OTAs' finite wt shows as the offset a, 0.021 to 0.025 Cref, worth about 0.5% of the range, and the fit's residuals (0.13% at most) leave no room for parasitics that move with the code.
Drawing the fixed part in one, two or four plates moves the least margin by 0.04%, through the MIM's edge growth at the cap corners.
We set the law to the fit's optimum and refitted it twice with `make trimfit`: 0.710 + 0.0421 k, a 105.2 fF unit, two fixed plates and the switches scaled with their capacitance (2.49 um units, whose Ron x W near threshold matches the 2.9 um replica's).
The run of dbe92f0 (`make trimfit`, doc/trim_fit.md) reads margins of 0.30% (code 1000 at typical), 0.30% (code 15 at ff_cold) and 0.30% (worst half-step 2.70%), positive but thin.
In that fit the OTAs' offset is 0.026 Cref at both ss_hot and ff_cold, so at the two ends the OTAs no longer add spread, and the room left is what 16 linear codes give for the passives' spread.

## Edge after trim under mismatch: the last lobe moves with each seed

The mismatch run of dbe92f0 (`signoff sim signoff/cascodeladder.toml ac --corner tt,ss_hot,ff_cold -j 2`, eight seeds) missed the edge_mismatch row twice.
At ss_hot, seed 1 sank the last lobe to 0.58 dB below the DC gain, so the edge fell to the dip before it (8.25 MHz at code 0, and no lower code exists).
At ff_cold, seed 4 raised the lobe to 1.56 dB and the edge to 10.36 MHz at code 15, the top code.
The same seeds do the same at typical (seed 1: lobe 0.87 dB below the DC gain), and the output common mode stays 67-79 dB below the differential output over the lobe's octave, so the common-mode path is not the coupling.

The switches conduct near threshold: one 2.9/0.15 lvt unit reads 11.4 kOhm at tt, and its on-resistance moves 1.7% per mV of gate drive (operating points of one device in a scratch deck).
The bias cell's replica is a single such unit, so its threshold mismatch (8.3 mV sigma from the kit's 5.5 mV um) and the vlead amplifier's offset move the switches' gate drive, vlead - vcm, for all six integrators at once.
Seed 1 put vlead 7.7 mV low and vcm 7.8 mV high at ss_hot, so the gate drive fell by 15 mV.
Diagnostic copies of that seed's deck at 6bfe0c3 (vlead forced by a source, not kept in the project) located the cause.
With vlead held at its nominal 1.335 V the lobe came back halfway, to +0.24 dB, because vcm still stood 7.8 mV high.
With vlead held and the bias cell's mismatch switched off it came back to 1.08 dB, the nominal 1.07 dB, while switching off the OTAs' mismatch instead left it at 0.16 dB and the bank's at 0.32 dB.
Without any mismatch, vlead 7.7 mV low alone took the lobe from 1.06 to 0.23 dB.
The lobe therefore follows the gate drive at about 0.11 dB per mV, and at this seed the bias cell sets all of it.
The trim's margins of 0.3% cannot absorb a 1% move of the edge, so this row stays missed until the replica loop holds the gate drive against mismatch (a replica of many units and an amplifier with a smaller offset) or the switches run at a larger gate drive.

### With the drawn OTA (4725349): two attempts on the replica, and the trim law's room

The whole run of 4725349 (`signoff run signoff/cascodeladder.toml`, the drawn OTA in all six integrators) read the row at 9.86 to 10.41 MHz, 3 of 16 outside, all three at ff_cold on code 15, the top code: code 15 gives 10.25 MHz there without mismatch, 0.5% inside the row's 10.3 MHz.
Scratch variants of the bias netlist (not kept as files) were run with `signoff sim ... ac --corner ff_cold --samples 8 -j 2`, and an operating-point deck for the sigma of vlead:
1. The replica as eight units in parallel (eight times its current, R1R and R2R eight in parallel, so that the vcm sense carries no net current), its current sources M17-M20 and M33 at W 4 L 4, M34 eight units: sigma of vlead 6.1 to 4.5 mV (8 seeds at ff_cold). Edges of seeds 1-6 at ff_cold: 10.258, 10.352, 10.011, 10.393, 10.270 and 10.291 MHz, two outside (seeds 2 and 4; the drawn OTA's whole run read 10.308, 10.311, 10.097 and 10.407 for seeds 1-4).
   A first try that scaled M18 and the replica but not M19 and R1R put 17.5 uA into the vcm sense and moved vlead 78 mV.
2. Attempt 1 with the amplifier's load pair M25/M26 at W 32 L 4 (the same W/L, four times the area): its mismatch reaches the input through the degenerated pair's low gm. Sigma of vlead 2.9 mV, of the amplifier's input (xa - xb) 5.4 to 3.4 mV. Edges of seeds 1-7: 10.221, 10.300, 10.179, 10.358, 10.281, 10.289 and 10.258 MHz, one outside (seed 4). Not kept: with the wake fix of the note "vlead not settled at the first release" the larger load pair's slower mirror left vlead 123 mV (ss_cold) and 211 mV (tt) off its settled value at I6's release (scratch wake bench, every integrator held shorted), against -1.3 and +1.1 mV without it. Attempt 1 is kept in xschem/bias.sch.

The trim law's room, an analysis with no change made (`tclsh design/trim_fit.tcl -runs` on the five tables of that run): the three margins are 0.62% (code 1000 at typical, 9.56 MHz against 9.5), 0.47% (code 15 at ff_cold) and 0.29% (the worst half-step, ss_hot codes 1-2, 2.71% against 3%).
With code 1000 held by the edge_code8 row, code 15's capacitance is C(8) + 7u, and the unit u is held by the slowest dies' half-step, which depends on u over their own capacitance alone. Spending both other margins on the fast end gains at most about 0.8%; a bit 2 of 4u + e (steps of u + e at codes 3-4 and 11-12, where the dies' capacitance is 10% larger) about 0.6% more.
The spread at ff_cold with attempt 2, about 0.5% sigma from seven seeds, needs 1.5% for three sigma.

### Third attempt: the trim law, scaled bits (kept)

Why a binary law runs out: code 1000 is held at typical by edge_code8, and bit 3 adds a constant, so codes 8-15 repeat the steps of codes 0-7 and code 15 is code 1000 plus bits 0-2. Bits 0-2 are also the steps that the slowest dies use at codes 0-4, where the half-step is near 3%; at the top of the range the same steps fall on 30-40% more capacitance and are far below it.
A scratch run of the five corners at 4c8d1c7 (`signoff sim signoff/cascodeladder.toml ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2`, the old bank) was fitted by design/trim_fit.tcl, whose step margin now takes the codes of dies from 1.5% slower than the slowest corner (the mismatch spread) to the fastest: the bank read 0.67 (typ), 0.52 (fast), 0.13% (step: 2.87% half-step at ss_hot codes 0-1); the best binary law with typ >= 0.3 and step >= 0.2 (0.702 + 0.0433 k) 1.28% fast; scaled bits 2.09% fast.
The change (xschem/intcap.sch): bit 1 two plates of 1.025 Cu and bit 2 four of 1.056 Cu, larger than binary because their steps (codes 1-2, 3-4) fall on more capacitance than step 0-1; bit 3 eight plates of 0.921 Cu (7.37 Cu), only 0.10 Cu above bits 0-2 (7.27 Cu), so that code 1000 lies just above code 0111, the whole range above code 1000 is bits 0-2 and code 0 falls at the slowest dies; the fixed part 17.14 Cu (two 21.28 um plates), Cu 107.2 fF (7.17 um). Every switch keeps two devices a plate with W in proportion to its capacitance, corrected for Ron x W (3.1% higher at 2.2 um than at 2.9 um near threshold, operating points of single devices at tt in a scratch deck): 2.35-2.66 um, the fixed part 29 x 2.94 um. A bank holds 3.40 pF of MIM (3.35 pF before), so the estimated bottom-plate load on the OTA output (70 fF, spice/integrator.sp) stands. Code 1000 still centres the filter within edge_code8: its capacitance is 1.051 Cref against 1.047 before. The ac bench's half-step row now starts at code 0, since the slowest dies lie between codes 0 and 1.

A first drawing (not kept) put bit 3 only 0.03 Cu above bits 0-2 (eight plates of 0.912 Cu) with the fixed part 17.21 Cu. `signoff sim signoff/cascodeladder.toml ac --corner ss_hot,ff_cold --samples 8 -j 2 --out build/signoff/em` read all 16 seeds inside (ss_hot 9.728-10.080 MHz, ff_cold 9.874-10.227 MHz), but at ff_cold code 1000 read above code 0111 (12.976 against 12.965 MHz). Fits of 1/f to the four bits on those tables put bit 3's weight in the filter 0.03 Cu below its plates' at ff_cold and bit 2's 0.2% above, where tt agrees with the plates within 0.02%. Bit 3 went to 0.10 Cu above bits 0-2 (0.085 Cu at the low cap setting) and the fixed part 8 fF down to hold code 1000; design/trim_fit.tcl keeps bit 3 at least 0.08 Cu above bits 0-2 at every cap setting.

The kept bank (cfe3c58):
- `make trimfit` (doc/trim_fit.md, the five corners and the rows' supply and temperature points): edge 9.970 (tt, code 6), 9.846 (ss_cold, 2), 9.746 (ss_hot, 1), 10.091 (ff_cold, 15) and 10.102 MHz (ff_hot, 13); edge_code8 9.532 MHz (9.567 before); trim_step 2.72-2.83%, worst at ss_hot (codes 0-15); atten20 54.88-57.64 dB; slow at 27 C 10.091, slow -40 C at 1.98 V 9.773, fast 85 C at 1.62 V 10.144, slow 27 C at 1.98 V 10.024, fast 27 C at 1.62 V 10.154 MHz. The ripple stretch row reads 1.550 dB at ss_hot (1.535 before) and 1.617 dB at fast 85 C with 1.62 V (1.610 before). The fit's margins: typ 0.32, fast 2.09, slow 6.13, step 0.17% (2.83% half-step at ss_hot codes 0-1).
- `signoff sim signoff/cascodeladder.toml ac --corner ss_hot,ff_cold --samples 8 -j 2 --out build/signoff/em`: edge_mismatch met, all 16 inside. ss_hot, seeds 1-8: 9.831, 9.852, 10.112 (code 0), 9.866, 9.776, 9.762, 9.768 and 9.789 MHz (code 1 but seed 3); ff_cold, all at code 15: 10.189, 10.211, 9.871, 10.226, 10.126, 10.112, 10.114 and 10.141 MHz. The highest, seed 4 at ff_cold, stands 0.72% inside 10.3 MHz (10.39-10.41 MHz before); the lowest, seed 6 at ss_hot, 0.64% inside 9.7 MHz.
- `signoff sim signoff/cascodeladder.toml noise --corner tt,ss_hot -j 2 --out build/signoff/em`: 339.9 uVrms at tt (code 6) and 389.1 uVrms at ss_hot (code 1; 394.1 in the whole run of 4725349).
- `signoff sim signoff/cascodeladder.toml stab --corner ff_hot -j 2 --out build/signoff/em` (code 13): stab_dm 67.19 deg, stab_cm 49.32 deg (67.3 and 49.3 in the whole run of 4725349), lead_pm 77.98 deg (code 15).

What it costs: the slowest corner's own die now lies between codes 0 and 1 (10.313 and 9.746 MHz), so ss_hot reads 2.5% under 10 MHz where it read 10.07 MHz at code 1 before, and the step margin is 0.17% where a die sits midway; code 1000 stands 0.32% inside its row; codes 0111 and 1000 lie 0.2-0.5% apart, one code of sixteen spent on the margin of bit 3. At ff_cold seed 3, whose last lobe sank to 0.21 dB, code 1000 reads 0.24% above 0111: its edge leaves the 1/C law there, and the search takes the nearest code either way.
Merged at 10d075c. Figures on the merge (`signoff sim signoff/cascodeladder.toml band --corner ss_hot,ff_cold --samples 8 -j 4` and `ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3` at e876443): edge_mismatch 9.77 to 10.23 MHz over the 16 seeds, met; edge 9.75 to 10.10 MHz at the five corners (9.75 at ss_hot, the thinnest), edge_code8 9.54 MHz at tt, trim_step 2.82%, atten20 54.9 dB worst, met; the stretch ripple row 1.62 dB at ss_hot (1.53 before), missed as before.
The clean-clone CI at 10d075c (`.ci/run`, the whole run) met the row; its figures are in doc/results.md.

## The last lobe under mismatch over the supply range (design review R20)

At 2a86ba5, eight seeds at the slow process with vdda 1.98 V read seed 3 at 8.80 MHz (-40 C) and 8.21 MHz (85 C), ripple 2.10 dB: a die whose switches' gate drive (vlead less their virtual grounds' common mode) stands low sinks the last lobe of every code alike, so the trim cannot help. The lobe moves 0.11 dB per mV of gate drive there (slow, 85 C, 1.98 V, code 0: 5 mV less took it from 1.02 to 0.46 dB).

### The gate drive's shares

`tclsh design/lead_shares.tcl` on the nominal band run at slow, 85 C, 1.98 V (tests/lead_shares.test holds its known answers). The output is vlead less the mean of the six integrators' virtual-ground common modes. Each device's sigma comes from the kit's mismatch model, its gain from one .noise run at 1-2 Hz with 1 ohm in series with every gate (each poly resistor from its own noise and its power at the operating point); operating points with 0.1 mV on M27, M26 and M22 agree within 1%.

| device | sigma | gain (mV/mV) | share at 2a86ba5 | share at 00b2b8b |
|---|---|---|---|---|
| M25, M26, vlead amplifier loads (lvt 16/2, now 22.6/2.83) | 1.36 / 0.96 mV | 3.8 / 2.2 | 5.19, 5.14 mV (64%) | 2.16, 2.14 mV (31%) |
| M27, replica (8 x 2.9/0.15 lvt) | 2.93 mV | 1.00 | 2.92 mV (10%) | 2.92 mV (29%) |
| M22, M22B, tail halves (60/1) | 0.43 mV | 5.9 / 3.1 | 2.58, 2.56 mV (16%) | 1.34, 1.31 mV (12%) |
| M33, M34, replica sink mirror | 0.52, 0.56 mV | 2.2-2.3 | 1.18, 1.22 mV (3.5%) | the same (10%) |
| M28, M18, M19, replica currents | 0.40-0.52 mV | 1.1-2.2 | 0.87, 0.87, 0.55 mV (2.2%) | the same (6%) |
| M24, M23, vlead pair | 0.61, 0.45 mV | 1.3 | 0.78, 0.58 mV (1.1%) | 0.79, 0.59 mV (3.3%) |
| the OTAs' MEA, MES, MEV, MEB, MDC, MTAIL (six each) | | 0.07-0.19 each | 0.90, 0.71, 0.66, 0.60, 0.50, 0.47 mV (3.2% together) | the same (9%) |
| the OTAs' MBD (4/0.5 lvt) | 7.7 mV | under 0.002 | 0.02 mV | 0.02 mV |
| vcm divider R1-R5; replica R1R, R2R | | | 0.05; 0.04 mV | the same |
| the OTAs' sense resistors, the vcmr sense, the ladder, RDEG, the switches | | | under 0.01 mV | the same |
| sum in power | | | 9.14 mV | 5.46 mV |

The eight seeds at the same point spread 7.18 mV (sd) at 2a86ba5 and 2.97 mV at 00b2b8b; at slow, -40 C, 1.98 V the sum reads 8.36 and 5.33 mV against 5.38 and 4.21 mV from the seeds. The OTAs' columns were taken before their CMFB pair went to four times its area (a6044cf), which cuts MES/MEV's part by half. The amplifier's devices set the replica's target resistance (its built-in offset over its current), so their error passes one to one into the whole lead: a fixed poly part of the lead would not reduce it.

### Attempts

1. The amplifier's loads and output device M35 as regular pfets, the tail halves 85/1.41: predicted 7.2 mV; the tail took headroom at ss_cold from 60.4 to 46.0 mV for 8% of its share, and the regular M35 put lead_err_mv at 56.6 mV at ss_cold. Not kept.
2. A fixed poly half of each lead (switches and replica doubled, res_high_po in series): with ideal resistors the lobe moved 0.062 dB per mV against 0.11, but on the schematic at ss_cold, 1.98 V seed 3 read 8.32 MHz and lobes up to 3.02 dB, because the replica's target error lands entirely on the switch. Not kept.
3. The degeneration halved (RDEG L 80) with C2 doubled to 3 pF: lead_err_mv -7.7 mV at ss_cold. Not kept.
4. RDEG L 80 with C2 kept at 1.5 pF: lead_err_mv -0.30 mV, lead_pm 71.5 deg at ff_hot; predicted 6.3 mV.
5. Kept (00b2b8b): attempt 4 and the loads M25/M26 at 22.6/2.83 (W/L kept, twice the area; M35 unchanged, so the systematic offset stays, +0.24 mV of gate drive). Predicted 5.46 mV.

With attempt 5 on the OTA of 2a86ba5 (`signoff sim signoff/cascodeladder.toml band --corner ss_cold --at vdd=1.98 --samples 8 -j 2`, and the same at ss_hot with 1.98 V and at ff_cold and ff_hot with 1.62 V): the four project rows edge_mismatch_slow_high_vdd and edge_mismatch_fast_low_vdd read 9.72-9.88, 9.72-10.28, 10.12-10.21 and 9.85-10.17 MHz, all met (seed 3 at 9.72 and 10.18 MHz); the last lobe's spread over the seeds fell from 0.48-0.69 dB to 0.21-0.27 dB (sd). The aim of 0.5 dB at 3 sigma is not reached: the shares predict 1.8 dB. What remains is the replica M27 (29%), the loads (31%) and the replica's sink mirror, which take a replica with more units and more current, and so a larger pfet mirror, which failed the wake before (note "vlead not settled at the first release"). The cost is about 12 deg of the vlead loop's margin at the fast corners: lead_pm 66.1 deg (ff_cold) and lead_pm_ends 66.0 deg (ff_hot), against 79-80 before.

## The ladder's resistors at four times their area (design review P1, not kept)

For the I/Q pair's image rejection the ladder's resistors were drawn at W 2.82 um with their lengths doubled (same resistance; res_high_po reads 115.29 ohm/um plus 144.7 ohm at that width, tt, 27 C), on the circuit of 00b2b8b. `signoff sim signoff/cascodeladder.toml ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2` still met every row, but the larger parasitic capacitance moved the edges -0.22% (ss_hot) to +0.69% (ff_cold): code 15 at ff_cold read 10.160 MHz (10.096 before), the fast, -40 C, 1.62 V crossing up to 10.270 MHz with no code left, and the stretch ripple row 1.74 dB at ss_hot. The change needs the ladder's predistortion to include the resistors' capacitance and the trim law refitted with it, so it is not in the product yet; the resistors stay at W 1.41 um.

## Model bench: the opened ladder's operating point at fast, 85 C

The first whole run with the resized OTA (`.ci/run` on a clean clone at a35a7c1) stopped the model bench at ff_hot: "the model has not settled at 2460540 Hz". Its fitted lags read 708-768 ps against 21-31 ps before. Cause: the opened ladder's operating point failed Newton, gmin stepping and source stepping at that corner with the new OTA (the same deck with the OTA of 2a86ba5 converged at once), and ngspice's transient fallback cannot settle the 1 GH inductors that closed each integrator at DC, so the virtual grounds stood at 0.34-0.37 V against 0.77 V at the outputs and the lead was lost. Closing each integrator with 0 V instead failed Newton the same way; nodesets of every internal node, looser tolerances, more iterations and source stepping first did not help (scratch copies of the deck, not kept).
Fix: each open integrator is closed at DC by 1 GOhm (the operating point then converges by gmin stepping at every corner), which holds the virtual grounds at the bench sources' level; the sources of the small-signal fits now sit at vcmr, the OTAs' sensed output common mode, because with the sources at vcm the virtual grounds sat apart from the outputs' common mode and the switches' gate drive with them (ss_cold: lags -120 ps, model edge -3.99%). I6's large-signal deck keeps its sources at vcm (at vcmr its transient stopped on a time step too small), and its DC sweep goes to ±0.6 V, since at ff_hot the output was still rising past ±0.45 V. `signoff sim signoff/cascodeladder.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5` then read edge_err_signed_pct 0.07, -0.30, -0.03, 0.17 and 0.29% and im3 -86.75 dBc worst, with no transient fallback in any deck. Whether the resized OTA's own operating point in unity feedback at fast, 85 C is hard for Newton because of the circuit or of the models was not found out.

## Output offset under mismatch

The offset row (3 sigma of the differential DC output over eight seeds at typical, within 10 mV) read -24.3 to +24.2 mV at dbe92f0 (same run as above): the seeds gave -9.4 to +13.1 mV, a sigma near 8 mV.
The integrators' own outputs carry offsets of the same size (up to 9 mV at I3, I4 and I5 in the worst seeds), so no single stage multiplies it.
The diagnostic copy of seed 1 with the OTAs' mismatch switched off read 0.01 mV against 13.3 mV, so the OTAs set the whole offset, and the ladder's resistors and the bias cell add nothing measurable.
The bound comes from the ADC that the outputs drive without a coupling capacitor (10 mV is 2% of its 0.5 V peak), so the offset must come down in the OTAs (input pair and folding sinks sized for matching).

### The shares, measured on the drawn OTA

With the drawn OTA in all six integrators (4725349), `signoff sim signoff/cascodeladder.toml ac --corner tt --samples 8 -j 2` read the eight seeds -14.0, 9.5, -3.4, -5.6, -2.9, -12.8, 10.6 and 0.9 mV: mean -2.2 mV, 3 sigma -29.4 to +25.0 mV (the schematic run of 71b5d7b read -17.0 to +15.4 mV on other draws).
`tclsh design/offset_shares.tcl RUN WORK` (a script on branch offset at 1fbd058, not merged into the product: it has no known-answer test of its own) takes the nominal tt run of that command, puts a 1 ohm resistor in series with every gate of the OTA cell and reads each resistor's output noise at 1-2 Hz, where every capacitor is open: that is the DC gain from each gate of each integrator to the differential output, for all six in one .noise run (checked against operating points with 1 mV in series with MINP's gate: 2.9260 and 1.4094 at I1 and I4, equal to four digits).
The gain times each device's threshold sigma from the kit's mismatch model (A / sqrt(W L mult); the kit models no other mismatch of these devices) gives its share:

| device | sigma Vt | DC gain I1..I6 | output sigma | share |
|---|---|---|---|---|
| MINP, MINN (300/0.35 lvt) | 1.06 mV | 2.93 1.47 2.45 1.41 1.93 0.91 | 5.12 mV each | 59.2% |
| MLP, MLN (20/0.5 lvt) | 3.44 mV | 0.61 0.31 0.51 0.30 0.40 0.19 | 3.48 mV each | 27.4% |
| MSP, MSN (28/1) | 0.67 mV | 2.07 1.04 1.73 1.00 1.36 0.64 | 2.30 mV each | 12.0% |
| MCNP, MCNN | 1.98 mV | 0.23 0.11 0.19 0.11 0.15 0.07 | 0.75 mV each | 1.2% |
| all others | | | | under 0.2% |

The sum is 9.41 mV sigma, 3 sigma 28.2 mV, against 9.07 mV from the eight seeds. Referred to one OTA's input that is 1.95 mV sigma (pair 1.50, loads 1.02, sinks 0.67 mV); the six integrators' gains add to 4.82 in power.
The first estimate was low because the lvt pfet's matching constant is 10.9 mV um (models_global.spice), not near 5: the pair's devices read 1.06 mV each and the 20/0.5 loads 3.44 mV.
The rest of the filter adds nothing: op-only copies of the eight sample decks with the OTAs' mismatch taken out (their mult, which the kit's models use only under the mismatch term, set to 1e12) read every seed within 0.01 mV, although the poly resistors do draw their own mismatch per instance (a divider of two 50 um res_high_po read 0.03-0.11% apart over three seeds).
Such op-only copies reproduce the ac bench's offset_mv to the digit (all eight seeds of both runs named here), so they served to read variants before the bench.

The row needs 3 sigma within 10 mV, so about 3.2 mV sigma: 2.9 times less than the measured 9.41 mV, 0.66 mV per OTA at its input.
The input pair alone gives 3 sigma 21.7 mV; with every other device perfect its area must still grow about five times, and its gate capacitance with it (sigma squared times area is fixed by the matching constant).
A regular-threshold pfet pair (5.9 mV um) cannot take the input common mode: 300/0.35 at 200 uA needs 0.99 to 1.13 V of source-gate voltage (tt at 27 C to ss at -40 C, operating points of one device) against vcm at 0.64-0.71 V and vdda at 1.62 V.

### Four attempts, none within the bound

| attempt | change | offset_shares sigma / 3 sigma | eight seeds | other rows | kept |
|---|---|---|---|---|---|
| 1 | loads 40/1, sinks 56/2 with the CMFB diodes 14.4/2 (W/L kept, 4 times the area) | 7.84 / 23.5 mV | -22.3 / +26.4 mV (op copies) | CM loop margin 18.5 deg at ff_hot (limit 45; stab bench); headroom 41.9 mV at ss_cold | no |
| 2 | loads 57/1 in ten 5.7 um fingers, nothing else | 8.42 / 25.3 mV | -19.0 / +16.5 mV (ac bench) | every row as before (below) | on branch offset only |
| 3 | attempt 2 and the input pair 600/0.35 | 6.38 / 19.1 mV | -15.3 / +15.5 mV (op copies) | stab_dm 56.4 deg at ff_hot (limit 60) | no |
| 4 | attempt 2 and the input pair 1200/0.35 | 4.99 / 15.0 mV | -14.5 / +12.9 mV (op copies) | edge 10.334 MHz at ff_cold, ripple 2.06 dB at ss_hot | no |

Attempt 1: four times the sinks' gate area put four times the capacitance on cmi, the CM loop's pole node: `signoff sim ... stab --corner ff_hot --samples 0` read 18.5 to 22.7 deg on the six CM loops (49.3 deg before) and stab_dm 64.3 deg. The loads at L 1 with W/L kept carried 22% less current than at L 0.5 (62.9 against 80.3 uA at ss_cold, operating point), the output common mode rose 18.7 mV, vlead with it, and the vlead amplifier's output device (bias M35) fell to 41.9 mV of margin (`signoff sim ... headroom`).
Attempt 2 keeps the sinks and sizes the loads' W for their 90 uA at tt (90.0 against 90.8 uA; the L 1 to L 0.5 current ratio moves with temperature and process, so ss_cold carries 4% more and ff_hot 4% less); their pd switches stay the 20 um ones, since the current is unchanged. Its eight seeds are from `signoff sim signoff/cascodeladder.toml ac --corner tt --samples 8 -j 2`; the sample sigma (5.9 mV) lies below offset_shares' 8.42 mV because the seeds draw again whenever the drawing changes (the extraction's instance order decides which draw each device takes), so the prediction is the figure to judge a change by.
Attempts 3 and 4 widen the pair at L 0.35: gm1 rises (3.0 and 3.3 mS against 2.6 at 200 uA, one device at tt) while the gate capacitance rises 1.8 and 3.4 times (0.28 pF at 300 um); the loop's speed, estimated as gm1 times the feedback factor at 3.4 pF of integrating capacitance, stays within 7%, but the folding node and the first stage's own bandwidth move. `signoff sim ... ac --samples 0 -j 2` (all the ac rows' corners) met every row with 600 um and lowered the lobes 0.1-0.2 dB; the stab bench (`stab noise headroom --samples 0`) read 56.4 deg at ff_hot on I6 (67.3 before), 9.7 to 11.2 deg lost at every corner. With 1200 um the ac run read edge 10.334 MHz at ff_cold and ripple 2.06 dB at ss_hot: the lead was fitted to the old OTA.
The offset row stays open. Attempt 2 stands on branch offset (1fbd058) and is not merged: it takes the predicted 3 sigma from 28.2 to 25.3 mV only, and its drawing, the whole run at five corners and the trim fit were not redone on it, so the product keeps the loads 20/0.5 and the figure of the CI run.
Within the OTA it needs an input pair about five times larger with its compensation and the integrators' lead refitted, and the sinks' area would take the CM loop's pole with it; outside it, an offset trim (for instance a small current DAC at the folding nodes of I1, I3 and I5, whose gains are the largest, set by the sequencer at wake) would serve without the area.

## The drawn OTA's CMFB diodes

The first drawing of the OTA (layout/ota.tcl before this note) split the error amplifier's diode loads MDC and MDX into two 3.6 um fingers each (CDDC) where the schematic has one 7.2 um finger.
In the filter at tt it missed edge_code8 (7.43 MHz against 9.5 to 10.5) and atten20 (36.6 dB against 45): the narrower fingers moved the diodes' threshold against the 7 um sink fingers, the OTAs' output common mode rose 15 mV, and the lead, set against a replica centred on vcm, lost gate drive (about 0.1 dB per mV).
Drawn as one 7.2 um finger each at the centre of the sinks' row, the output common mode stands within 1.6 mV of the schematic's at tt, ss_cold and ff_hot, and at tt edge_code8 reads 9.572 MHz and atten20 56.04 dB (doc/ota_layout.md, `signoff sim` on a scratch copy of signoff/cascodeladder.toml with the OTA's layout).
A device drawn in other fingers than its schematic's is a different device to the kit's models: the layout keeps each finger width of the schematic.
## The last lobe over the supply range (design review R19)

At ca97431 the lead followed only the poly resistors. `signoff sim signoff/cascodeladder.toml ac --samples 0` (five corners, the rows at the supply crossings and slow at 27 C) read the last lobe, the selected code's last ripple peak above the DC gain:

| point (vdda) | ca97431 | replica on vcmr only | + pair offset, M23 60 um, R 10.6 um | + pair offset, M23 72 um, R 3.2 um (7dc1bfd) |
|---|---|---|---|---|
| tt (1.8) | 0.88 | 0.77 | 0.35 | 0.83 |
| ss_cold (1.62) | 1.53 | -0.46 | -0.03 | 0.82 |
| ss_cold (1.98) | -0.78, edge 8.79 MHz | -0.98 | -0.49 | 0.39 |
| ss_hot (1.62) | 1.04 | 0.76 | 0.30 | 0.94 |
| ss_hot 27 C (1.62) | 1.17 | 0.26 | 0.20 | 0.90 |
| ff_cold (1.98) | 0.95 | 0.72 | 0.36 | 0.72 |
| ff_hot (1.98) | 1.53 | 1.95 | 0.72 | 0.85 |
| ff_hot (1.62) | 3.41, ripple 3.29 dB | 2.53 | 1.11 | 1.20 |

The lobe moves about 0.12 dB per mV of the switches' gate drive (the switches conduct near threshold), and a lobe below 0 dB moves the edge to the dip before it.
Three causes stood in it. (1) The OTAs' output common mode sits -14 to +5 mV from vcm over the corners and the supply (the CMFB amplifier's diode loads give it a gain near 2, an estimate from its sizes that was not simulated, and the current sources' channel-length modulation moves with vdda), while the replica was centred on vcm: the switches' gate drive moved by that error. (2) The OTAs' gm moves with temperature (kT/q over a fixed bias current) and with the supply (about 5-9% from 1.62 to 1.98 V); the poly does neither. (3) A gradient with process: the slow corners needed less lead than the fast ones at the same temperature.
A slope of vlead with the supply alone cannot serve: fast at 85 C and slow at -40 C, both at 1.62 V, needed gate drives 27 mV apart (a sweep of a source in series with vlead in scratch decks of the previous bias cell, not kept).
Attempt 1, the replica's centre on vcmr, the OTAs' own output common mode sensed by eight 40 kOhm resistors on I2-I5's outputs: the supply's share fell fourfold (ss_cold 2.3 dB over 1.62-1.98 V became 0.5 dB), but the temperature and process spread stayed (ss_cold -0.46 against ff_hot 1.95 dB).
Attempt 2, most of the replica's reference made the vlead pair's built-in offset: M23 wider than M24, so that at equal tail halves xa stands Vos above xb, and Ron = R1R + R2R + Vos/I. Vos rises with temperature like the OTAs' 1/gm and does not follow the poly, which is the slow-fast gradient's sign. At 1.5 times (Vos 19.7 mV at tt) the spread halved (-0.49 to 1.11 dB) but the whole set sat low.
Attempt 3, 1.8 times (Vos 24.5 mV at -40 C, 28.1 at tt, 31.4 at 85 C; R1R and R2R 3.2 um): the last column. Every ac row and both crossings met (edge 9.79-10.21 MHz, ripple at most 1.21 dB, the stretch bound met at every point); slow at 27 C with 1.98 V reads edge 10.27 MHz and fast at 27 C with 1.62 V 9.95 MHz (`signoff sim ... ac --corner ss_hot --at temp=27 --at vdd=1.98 --samples 0`, and the same at ff_hot with 1.62 V), which now have rows of their own. 1.6 times (M23 64 um, R 6.5 um) read 0.19 to 1.40 dB.

## Headroom at 15 mV under the vlead amplifier (design review R17)

The headroom bench of d3649d4 read 15.1 mV at ss_cold, at the vlead amplifier's tail: its single 20 uA tail sat under an nfet pair whose gates stand at vcm, 0.64 V at 1.62 V.
Fixed at 492f870 and kept since: the tail split in two 10 uA halves of W 60 against W 120 of the diode, for a low saturation voltage, and the pair made nfet_01v8_lvt W 40 L 2 for a low gate-source voltage. The whole run of 7dc1bfd reads headroom 58.8 mV at ss_cold and headroom_mismatch 34.9 mV at its worst seed (ss_cold sample 3).

### The pfet mirror of the replica loop, after the replica of eight units

With the replica of eight units (note "Edge after trim under mismatch", attempt 1) the loop's pfet mirror M17-M20 and M33 became eight 4/4 units each at 20 uA: `signoff sim signoff/cascodeladder.toml headroom --corner ss_cold --samples 0` read 40.05 mV at a84eb85, at M16 (nfet W 6 L 3, the copy of the input diode that feeds the pfet diode M17). M16's drain is pg, vdda less M17's source-gate voltage: at ss_cold M17 stood at vth 1.150 V and vsg 1.371 V, so pg stood at 0.239 V against M16's vdsat of 0.199 V (operating point of the headroom deck at code 2). The mirror's current density sets that vsg; M16 cannot take a lower vdsat without M1 and the six OTA sinks it copies changing with it.
Scratch operating points of the released filter at ss_cold (the headroom deck with the bias netlist edited, not kept) and the tran bench on scratch copies of the configuration:
1. Sixteen 4/4 units for M17 and for each output, the currents kept (half the density at twice the gate area): pg 0.311 V, M16 111 mV, but `signoff sim ... tran --corner ss_cold --samples 0` read lead_err_mv -5.24 against -1.21 mV before the change (the same command on a84eb85's bias cell), outside the lead_settle row's 5 mV: the doubled gate area on pg (1280 um2 of pfet gate against 640) takes longer to pull down from vdda at wake. Not kept.
2. The mirror as pfet_01v8_lvt (same sizes): pg 0.672 V, but the lvt pfet's matching constant is 10.9 against 5.9 mV um (models_global.spice), and vlead moved 2.2 mV (M16's current rises with its vds, about 0.12 dB of last lobe per mV). Not run further.
3. Eight units of W 4 L 2 (half the density at half the area): pg 0.317 V, lead_err_mv -0.65 mV at ss_cold; 1.4 times the threshold spread of attempt 4 (half the area) for the same figure. Not kept.
4. Kept: eight units of W 5.66 L 2.83 (W/L 2, the area of a 4/4 unit): half the density, the same gate area and threshold spread. pg 0.306 V and vsg 1.305 V at ss_cold; M16's vds rises from 0.239 to 0.305 V, its current from 19.18 to 19.55 uA (channel-length modulation; its design value is 20 uA), and vlead rises 0.7 mV (1.41381 to 1.41454 V at ss_cold, operating point).

With attempt 4 (the netlist of this note's commit), each command with `--samples 0` unless named:
- `signoff sim signoff/cascodeladder.toml headroom --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`: 60.41 mV at ss_cold (M16 now 105.7 mV); the least are the vlead amplifier's tail halves M22 and M22B (60.41 and 60.76 mV) and its output device M35 (60.63 mV), then the OTAs' MBC (81.95 mV). tt 120.52, ff_cold 130.07 mV; outside the row's corner, ss_hot reads -14.78 mV at the OTAs' MBA and ff_hot 15.27 mV at their MEV (the drawn OTA's devices, which carry no current of the mirror; a84eb85's bias cell reads the same -14.78 and 15.27 mV, the same command on a scratch copy of the configuration).
- `... headroom --corner ss_cold --samples 8 -j 2`: headroom_mismatch 29.86 mV at sample 2, 29.86 to 63.5 mV over the eight seeds, the same worst as before: that seed's least device is the OTAs' MBC (W 0.5 L 2, 82 mV nominal) in I5, not the bias cell; the bias cell's least over the seeds is M35 at 48.2 mV (sample 2).
- `... tran --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`: lead_err_mv 0.984 (tt), -1.093 (ss_cold), -1.581 (ss_hot), 0.371 (ff_cold), 0.546 mV (ff_hot); wake 1.383-1.449 us, power 14.78-22.01 mW, func 0.149-0.204 dB.
- `... stab --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` (which also runs each corner at vdd 1.98 V): lead_pm_deg 90.6 (tt), 104.0 (ss_cold), 96.9 (ss_hot), 80.3 (ff_cold), 78.7 deg (ff_hot), 102.7 deg at ss_cold with 1.98 V; stab_dm 67.2 and stab_cm 49.3 deg worst (ff_hot).
- `... stab_ends --corner ff_hot,ff_cold,ss_cold -j 2` (also at vdd 1.98 V): lead_pm_ends 78.3 deg worst (ff_hot, code 15), 89.5 (ff_cold, code 0), 98.2 (ss_cold, code 15) and 97.0 deg at ss_cold with 1.98 V.
- `... ac --corner tt,ff_cold -j 2`: edge 9.962 MHz (tt, code 7) and 10.250 MHz (ff_cold, code 15), edge_code8 9.570 MHz at tt, atten20 53.95 dB worst (ff_cold), ripple 1.247 dB worst (tt), trim_step 2.66%.
- `... startup --corner ss_cold,ff_hot -j 2`: cm_err_mv 14.12 (ss_cold) and 6.28 mV (ff_hot).

## vlead not settled at the first release

The tran bench prints lead_err_mv since 984f64c: vlead at I6's release, 0.5 us after pd falls, less its value at 4.5-5 us. `signoff sim signoff/cascodeladder.toml tran --corner C --samples 0` read 110.3 mV at tt, 140.9 at ss_cold and 110.2 at ff_hot; a copy of the tt deck with vlead written out showed the rail rising from 0.24 us, overshooting to 1.57 V at 0.55 us, 1.42 V at I1's release (0.95 us) and within 1 mV of its final 1.404 V by 1.2 us.
The wake row was met (1.40-1.49 us) because the tone settles after the rail does, but the lead was wrong for the first 0.5 us after release; the precharge count (8 cycles) could not grow by the 0.5 us needed without taking wake to about 2 us, so the fix belonged to the amplifier.

A scratch wake bench (the filter with every integrator held shorted, pd falling at 0.2 us, vlead, xa, xb, out1 and the tails written out; not kept) read 145 mV at ss_cold and showed where the time went.
In power-down M37 held out1 at vdda and M32 held vlead at vssa, so the Miller capacitor held vdda across it, while at the operating point it holds out1 - vlead, -0.62 V at ss_cold to +0.13 V at ff_hot. The first stage had to move that charge, 2 pF x 2.2 V = 4.5 pC at ss_cold, with its 20 uA: out1 first slewed down for 0.2 us, then vlead slewed 1.3 V in 0.16 us with out1 85 mV under its operating point (M35 carried the slew current).
xa, pulled to the top by M18 while the replica was off, came down only once vlead stood above its target: the replica's saturated current at the target is only about 1.3 times M18's 2.5 uA. Above its target the replica cannot show the pair more than Vos + 3.7 mV (xa cannot fall below yb), so the degenerated first stage pulled out1 back up with about 1 uA: vlead peaked at 1.56 V and came down at 0.14 V/us.

Attempts, on the scratch bench at ss_cold unless named; "ideal" parts are behavioural sources in a scratch copy of the bias netlist, not kept:
1. out1 held at its operating point (0.79 V, ideal) in power-down: 125 mV. The slew began 0.1 us earlier and overshot as far.
2. xa clamped at xb + 0.06 to 0.4 V (an ideal one-way conductance): -868 to +113 mV. A clamp low enough to stop the overshoot starved the first stage, which still had to bring out1 down from vdda.
3. Both, with td also held at its operating point: 6.8 mV with the clamp at xb + 0.35 V, 10.1 mV at 0.3 V; no real clamp tracks xb + 0.35 V over the corners without leaking at the operating point, and no reference for out1 draws nothing in power-down.
4. A larger nulling resistor alone, RZ 42 and 63 um: 97 and 18 mV, the second ringing at about 25 MHz after the slew; the scratch loop bench (the stab bench's vlead break alone, codes 0, 8 and 15) read lead_pm up at every corner, 88.5 deg at ss_cold for 42 um against 78.3. When the first stage lets go of out1 at the end of the slew, out1 rises by that current times RZ within RZ times its own capacitance, which brakes M35.
5. C2's bottom plate on a node of its own, cb, joined to vlead by a pfet switch M38 (gate pd_a) and held at vdda in power-down by M39, so that C2 holds 0 V there, with RZ 42 um: -2.0 to +0.8 mV at the five corners, and the tran bench on a scratch copy of signoff/cascodeladder.toml (schematic OTA) -2.11 mV at ss_hot and +0.59 at ff_hot. At wake vlead comes up with out1 at M35's pace and the first stage moves at most 2 pF x 0.62 V. M38 at L 0.15 leaked 146 nA from cb into the clamped vlead in power-down at ff_hot (pd bench, 0.173 against 0.028 uA); at L 0.35 it leaks nothing measurable (0.0276 uA).
6. Kept: attempt 5 with C2 1.5 pF (two 19.6 um plates, the crossing a third higher, so that vlead follows vcmr while the OTAs' common mode still settles at wake: ss_hot's -2.0 mV was that lag), RZ 55 um (about 12.7 kOhm, with M38's 3.2-4.1 kOhm about 16.5 kOhm against 1/gm35 of 3.7-4.9 kOhm: a left-half-plane zero near 8.5 MHz) and M38 W 4 L 0.35.

With it (the netlist of this note's commit):
- `signoff sim signoff/cascodeladder.toml tran --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --samples 0` reads lead_err_mv -0.145 (tt), -0.491 (ss_cold), -1.455 (ss_hot), -0.025 (ff_cold) and +0.016 mV (ff_hot); wake 1.38-1.41 us, power 14.69-21.90 mW.
- `signoff sim signoff/cascodeladder.toml stab --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --samples 0` reads lead_pm_deg 84.9 (tt), 95.6 (ss_cold), 90.2 (ss_hot), 77.6 (ff_cold) and 76.3 deg (ff_hot), crossings 2.3-4.7 MHz; with `--corner ss_cold --at vdd=1.98` 94.7 deg. The scratch loop bench (codes 0, 8 and 15) on the previous bias cell read 73.6, 78.3, 78.1, 67.7 and 69.3 deg at the same five corners and 79.0 deg at ss_cold with 1.98 V.
- vlead's static value does not move, as no device carries a DC current it did not carry before: the operating point on the scratch loop bench with signoff/cascodeladder.toml's cells (the drawn OTA) reads vlead 1.404674, 1.412370, 1.332188, 1.486416 and 1.387081 V at tt, ss_cold, ss_hot, ff_cold and ff_hot before and after, within 0.7 uV (M39's leakage into cb at ff_hot), and 1.581806 V at ss_cold with 1.98 V; the analog supply current at the operating point is the same to 1 nA.
- `signoff sim signoff/cascodeladder.toml ac --samples 0`, one command a point (the five corners at their own vdda, ss_cold at 1.98 V, ff_hot at 1.62 V, ss_hot at 27 C and 1.98 V, ff_hot at 27 C and 1.62 V): edge 9.81-10.25 MHz, atten20 53.95-56.68 dB, every point met; ff_hot at 1.62 V reads ripple 1.580 dB and at 27 C 1.516 dB (stretch rows), the same as before the change (1.580 and 1.516 dB, the same commands on the previous bias cell).
- headroom 58.89 mV at ss_cold; pd 0.0303 uA at ff_hot (0.0303 before); startup cm_err_mv 1.09-14.1 mV at the five corners.

## CI over 30 minutes with the drawn OTA

The clean-clone CI at 61428ac took 3060 s, 2925 s of it in the filter's spec check (its eight workers busy with about a hundred ngspice runs).
Cause: with the extracted OTA in all six integrators, every operating point the benches solve (ngspice solves one before every `ac`, `noise` and `tran`, also after an `alterparam` that changes only a small-signal source) fails Newton's first try at every corner but tt, fails dynamic gmin stepping, and converges by true gmin stepping: 2158 to 3293 iterations, 7.7 s of analysis at ff_cold with the default sparse solver (an `op` of the ac deck of that run, `rusage`).
The ac bench at ff_cold solved 51 of them (three sweeps a code over sixteen codes), the stab bench about 110, and each psrr seed up to 32 (the trim search ran up to sixteen codes at the fast corners).

What was tried on copies of the ac deck at ff_cold (a scratch folder, not kept):
- Starting guesses. The deck's guesses (outputs and virtual grounds at 0.4 vdda, vlead at 0.78 vdda) serve at tt only (26-37 iterations). Every node voltage of the solution as a `.nodeset` converges in 9 iterations; subsets showed the supplies, the level shifters' latches and logic nodes, the bias cell's replica node xa and the ladder's outputs and virtual grounds all needed together, and the outcome flips with 20 mV on the common-mode guess (0.79 V converges in 71 iterations, 0.77 V and 0.792 V step gmin again). Guesses that would hold at every corner and seed would have to follow process and temperature, which a deck cannot read; not kept.
- The bias cell replaced by ideal sources, or the level shifters by behavioural sources: gmin stepping still (2573 and 8261 iterations), so neither block alone is the cause; the six high-gain integrators closed through the ladder at DC are.
- A 1 GOhm keeper on every floating bank plate (the off units' switch nodes sit on junction leakage, 38 mV at ff_cold): no change (2376 iterations).
- Options: `itl1=1000` doubles the work (4474 iterations); source stepping first (`gminsteps=0`) 1086-1178 iterations; the transient fallback first (`optran 0 0 0 10n 5u 0`) 1880.
- ngspice's KLU solver instead of the sparse one: the same path (2376 iterations at ff_cold) in 1.9 s of analysis instead of 7.7 s, and the same node voltages to seven digits; at the other corners 0.65 s (ff_hot), 0.83 s (ss_hot), 2.5 s (ss_cold), 0.08 s (tt).

Fix, with what the operating point costs left as it is: KLU for every simulation (signoff/cascodeladder.toml and signoff/ota.toml, [spice] options); the ac bench at ff_cold then read its sixteen codes' edges and lobes as before to within 2e-5 (run 20a7d91's `signoff sim ... ac --corner ff_cold`, against the CI run of 61428ac). The benches that keep no per-code table bisect the codes (benches/trim.inc): four sweeps instead of up to sixteen, the same code (tests/trim_search.test: bisect-code, and bisect-gap for a code with no edge). A new band bench (benches/band.sp: the trim search and the response at the chosen code, no table) serves the rows that judge one die at its own code, the edge under mismatch and the crossings of process, supply and temperature; the ac bench keeps the five corners, its table and the half-steps. A psrr seed at ff_cold then took 45-64 s against 163-329 s, and the stab bench at ff_cold 316 s against 475 s (both beside other runs).

After those changes the stab bench stood alone at the end of the run: 421 s for slow at -40 C on a lightly loaded machine (run of 7aca710's stab bench, `signoff sim ... stab --corner ss_cold`), its three codes times six integrators times six probe runs each solving an operating point. The codes 0 and 15 went into a bench of their own, stab_ends (benches/stab_ends.sp; the loops in benches/stab_loops.inc, shared), which signoff runs beside the stab bench: at fast, 85 C the two read every per-code margin of the one bench before to the digit and took 86 and 155 s. The vlead loop's margin, read before as the least over the three codes, is now two project rows, lead_pm at the selected code and lead_pm_ends at codes 0 and 15 (each also at slow, -40 C, 1.98 V).

## Model: RK4 in Icarus too slow for the bench

The first model integrated its six states by RK4 at 1 ns, solving the phase terms' coupled derivatives by elimination at each of the five evaluations a step. In Icarus that cost 1.75 ms a step: three stepped-sine points of 4 us took 21 s, and the edge search (about 150 points) would have taken twenty minutes a corner.
Icarus runs about one real multiply-add a microsecond, so the fix was fewer operations a step: the linear part is now discretised exactly for the step (exp(A h) and its two input integrals by series, once per code and set of shorts), with the cubic term as a second input, predicted and corrected once. A step costs about 0.2 ms, and the step can be 2 ns, since the step's only error on the linear response is the input's linear interpolation: `tclsh benches/model.tcl -steps` on the typical parameters read the edge 0.014% lower at 2 ns than at 0.5 ns.

## Model bench: the DC sweep past the rails took ten minutes

I6's large-signal transfer was first a DC sweep of 321 points to ±0.8 V at its input; every point past the rails needed gmin stepping (184 of them), and the sweep ran ten minutes at tt. The rails now come from 25 points from -0.6 to 0.6 V (±0.45 V until the resized OTA's output at fast, 85 C still rose there).

## Model bench: a cubic term from the DC transfer read IM3 at -112 dBc

The first cubic term came from the DC transfer of I6 closed by its damping resistor (`signoff sim signoff/cascodeladder.toml model --corner tt` at that stage: cubic -4.1e-5 /V², model IM3 -112.3 dBc). At DC the output stage sits inside the OTA's whole DC loop gain, far more than the loop gain at the 3 to 6 MHz of the IM3 products, so the figure said nothing about in-band distortion.
The cubic term now comes from two tones at 4 and 5 MHz through I6 in its own network, each 0.25 V peak at its output, from the products at 3 and 6 MHz; the DC sweep is kept for the rails only. The same run then read I6's own IM3 at -86.3 dBc, and the model's at -93.1 dBc.

## Model bench: the two tones started at their peaks

The two-tone transient on I6 first started both tones at a peak (cosine phase), so the operating point held the input at its peak, 0.5 V at I6's output, while the signal averages zero. The first microsecond after 0.5 us then read products of -50.7 dBc at 1 MHz and -56 to -60 dBc at 2, 3, 6, 8 and 9 MHz, and the next microsecond 8 dB lower: the bias lines were still settling from the shifted operating point.
Both tones now start at zero phase. The same record, 0.5-1.5 us, then reads -135 dBc at 1 MHz and IM3 -86.3 dBc at 6 MHz, the same to 0.03 dB as 1.5-2.5 us.

## Model bench: stepped sine not settled past the edge

The stepped sine checks each point by fitting the two halves of its record apart. With 2 us of settling and a bound of 0.002 dB between the halves, the tt run stopped at 8.3 MHz (0.0027 dB), and with 0.01 dB at 11.2 MHz (0.011 dB), where the gain is already falling and a fixed residue of the last point's transient weighs more in decibels.
The bound is now on the halves' difference against the input amplitude (0.1%, 0.009 dB where the gain is one, near the edge), and each point settles for 2.5 us; the tt run at 2 us read a worst of 0.049%.

## Fault check timed out at two cores

`signoff run signoff/cascodeladder.toml --only faults -j 2 --out build/signoff/faults_model` printed `ERROR faults 0 of 2 items passed, 3760 s`: both faults reported that signoff had not finished after 60 minutes. The fault check first runs the whole specification on a clean copy (every bench, corner and seed), which at two cores took longer than the 60-minute time-out; the faulted model runs themselves had finished (model_edge 21.3 to 21.5% at the five corners).
The same check from a copy of the configuration with `patience = 3` (build/faults_patience.toml, not committed) printed `PASS faults 2 of 2 items passed, 5218 s`: cmfb_pair_swapped caught by spec:startup (971.85 to 1188 mV), ladder_resistor_digits by spec:model_edge (21.267 to 21.549%). The committed configuration keeps the default patience; CI's `signoff run` (make signoff) is given no -j.
In the whole run the clean copy's spec is the run's own, and the clean-clone CI at 10d075c (`.ci/run`, eight cores) passed the faults check, three of three, in 684 s without more patience; only `--only faults` on few cores meets the time-out.

Fix (fb1b0ff): the model's circuit fault now targets a project row at tt alone, model_edge_tt (the locked model_edge at typical), since a fault reruns its row at every corner of the row; its copy runs one model bench instead of five. The clean-clone CI at 2a86ba5 passed the faults check, three of three, in 163 s, and the whole `.ci/run` took 1718 s and 6747 s of CPU (its new last line, from the shell's account of every process it waited for), with three other simulation jobs on the machine beside it.

## The noise bench under KLU

With KLU set for every deck (20a7d91), the whole run's noise row gave no value at ss_hot: ngspice 45 stops with "Noise simulation is not (yet) supported with 'option KLU'" (`signoff run signoff/cascodeladder.toml` at 20a7d91, the spec check's error). Cause: the solver option reaches every deck through the configuration's [spice] options. Fix (62ef298): benches/noise.sp sets `.option sparse` after the configuration's options, so its trim search and .noise run on the sparse solver; `signoff sim ... noise --corner tt,ss_hot` then read 339.7 and 395.3 uVrms, the figures of the CI before.

## The OTA's bias mirror out of saturation when hot (design review R21)

The headroom bench at the five corners (run for R17, at a84eb85 and after its fix alike) read -14.8 mV at slow, 85 C, 1.62 V: the drawn OTA's MBA (pfet_01v8_lvt W 2 L 0.5, 10 uA into the vbnc diode MBN) had too little drain voltage, because MBN is long for a vbnc near 1.2 V and its gate-source voltage grows at the slow corner. Over 8 seeds it read -72 to -24 mV; MBC stood at 27 mV and MLP/MLN at 35 mV there, and at fast, 85 C the CMFB pair MES/MEV at 15 mV. The schematic OTA at 2a86ba5 read -10.4 mV at ss_hot (MBA drawn as two 1 um fingers read 4 mV lower, another model bin).

Cause: one chain of diodes shares the supply. MBA's vds is vdda less vbnc; MBC's and MLP's vds add up to vdda less the p cascode's vsg; the sinks' vds is vbnc less the n cascode's vgs; MES's is the sense voltage plus its vsg less cmo. Under mismatch the bias chain's spread came from MBA's current error against MBD (two sizes of lvt device), which reached MBC twice, through MBN's vgs and MBP's vsg.

Fix (6f3ec48, on the schematic; drawn in a6044cf):
- MBA a copy of MBD (4/0.5, 20 uA, one finger as drawn), its pd switch 12/0.3;
- MBN and MBC 1.4/2, which puts vbnc at 1.08 V slow and hot; MBP 4/1.6;
- the folding sinks 44/0.8 and the CMFB diodes 11.32/0.8 (their ratio kept);
- the CMFB pair MES/MEV 160/0.35 (four times the area, for its share of the output common mode's spread, design review P3), with the degeneration RDEG 1.41 x 8 um and the sense capacitors 14 x 14 um, which hold the CM loop's margin.

Attempts on the way, all on the schematic (`signoff sim ... headroom --schematic` and `stab --corner ff_hot --schematic`): the review's scratch sizing read 46.2 mV at ss_hot (MBC); MBP at L 1.55 read 54.4 mV; a first bias-chain sizing (MBN/MBC W 0.7, sinks 40/1) read 62.6 mV nominal but 15.9 mV at the worst of 8 seeds at ss_hot, with the CM loop at 48.8 deg; MES/MEV 160/0.35 alone took MEV to 32.7 mV at ff_hot and stab_cm to 42.5 deg; MES/MEV 80/0.7 put the error tail MEB at -4.2 mV at ss_cold and stab_cm at 40.1 deg.

With the OTA redrawn to these sizes and extracted (a6044cf, `signoff sim signoff/cascodeladder.toml headroom --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 4`): at least 58.5 mV at the five corners (ss_cold, the bias cell's M35; 66.4 mV at ss_hot), and over 8 seeds at least 44.8 mV at ss_cold, 51.9 mV at ss_hot and 57.7 mV at ff_hot. The same drawing read stab_dm 64.0 deg, stab_cm 53.7 deg (ff_hot, `stab --corner ff_hot`), ota_pm 64.2 to 77.3 deg over the five corners, and edge 9.77 to 10.12 MHz with the trim codes unchanged (`ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3`). The error pair at four times the area gives 2.1 mV sigma of an OTA's output common mode from the kit's matching constant, about 4.4 mV at 3 sigma for a channel's gate drive: P3's 2 mV would take about 19 times the first area, which the CM loop's margin does not allow with this sense network. The bias diode MBD is unchanged.
