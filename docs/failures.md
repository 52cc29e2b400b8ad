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
