* controls held released: powered up, every integrator free
vpd pd 0 dc 0
vshort0 short0 0 dc 0
vshort1 short1 0 dc 0
vshort2 short2 0 dc 0
vshort3 short3 0 dc 0
vshort4 short4 0 dc 0
vshort5 short5 0 dc 0
.include dut.inc

* Starting guesses for the operating point: the common mode of every integrator's inputs and
* outputs at vcm (0.40 vdda) and the switch gate rail at 0.78 vdda. From 0 V, ngspice's Newton
* iteration fails on the released filter and falls back to gmin stepping (about 2000
* iterations, 3 s a solve with the extracted OTAs). Newton converges only from guesses within
* a few mV of the solution: these are at tt (about 40 iterations), and at the other corners,
* where vlead - vcm differs by up to 90 mV, the solver steps gmin as it does without them.
* A nodeset only starts the iteration: the solution is the circuit's own (vlead at tt moved
* by 1 uV, within the solver's tolerance).
.nodeset v(vcm)={0.4*vdd} v(outp)={0.4*vdd} v(outn)={0.4*vdd}
.nodeset v(xdut.o1p)={0.4*vdd} v(xdut.o1n)={0.4*vdd} v(xdut.o2p)={0.4*vdd} v(xdut.o2n)={0.4*vdd}
.nodeset v(xdut.o3p)={0.4*vdd} v(xdut.o3n)={0.4*vdd} v(xdut.o4p)={0.4*vdd} v(xdut.o4n)={0.4*vdd}
.nodeset v(xdut.o5p)={0.4*vdd} v(xdut.o5n)={0.4*vdd}
.nodeset v(xdut.g1p)={0.4*vdd} v(xdut.g1n)={0.4*vdd} v(xdut.g2p)={0.4*vdd} v(xdut.g2n)={0.4*vdd}
.nodeset v(xdut.g3p)={0.4*vdd} v(xdut.g3n)={0.4*vdd} v(xdut.g4p)={0.4*vdd} v(xdut.g4n)={0.4*vdd}
.nodeset v(xdut.g5p)={0.4*vdd} v(xdut.g5n)={0.4*vdd} v(xdut.g6p)={0.4*vdd} v(xdut.g6n)={0.4*vdd}
.nodeset v(xdut.vlead)={0.78*vdd}
