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

## Startup bench's operating point only through the transient fallback (design review R18)

The startup bench of d3649d4 forced every OTA output to vdda with .ic at the operating point, and signoff printed the note of ngspice's transient fallback for it (design review R18). As the bench's comment records from the run that showed it, at ff_cold with the integrators released that operating point did not converge, and the fallback dropped the forcing: the outputs started at vcm, not at the rail.
Fixed: every case starts at 0 V on every node with both supplies ramping from 0 V in 1 us (tran with uic, no operating point). In cases 2 to 5 a switch holds every OTA output at a rail until 2 us and then opens; the bench prints each case's distance from vcm just before release (cm_held_mv_caseN, 1054 mV held at vdda and 714 mV at vssa at tt) to show the start state. `signoff sim signoff/cascodeladder.toml startup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` prints no fallback note and reads cm_err_mv 1.28 (tt), 14.3 (ss_cold), 2.79 (ss_hot), 2.38 (ff_cold) and 5.20 mV (ff_hot), met. The first version of the hold gave its gate a source with two equal time points in the dead-supply case (an ngspice warning); the release time now stays at 2 us in every case.
