* offset: the differential DC output of the released filter, one mismatch sample
* At DC the capacitor banks are open and the output is set by the OTAs' input offsets
* through the ladder's resistors, so the bench runs at code 1000 with no trim search: at tt
* the eight seeds' lowest and highest values, -14.014 and +10.605 mV, were those the ac bench
* read at its selected code 7 in the whole run of 4725349, to the printed 1 uV.
.include ../spice/integrator.sp
.include ../spice/cascodeladder.sp
.param vddd=1.8 ibias_on=1
.param mc_mm_switch=1
.include defaults.inc
.include fixture.inc

.include released.inc
.save v(outp) v(outn) v(xdut.vlead)
.save v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n)
.save v(xdut.o4p) v(xdut.o4n) v(xdut.o5p) v(xdut.o5n)

.control
op
let offset_mv = 1000*(v(outp) - v(outn))
print offset_mv
* each integrator's own output, for the shares
let offset_i1_mv = 1000*(v(xdut.o1p) - v(xdut.o1n))
let offset_i2_mv = 1000*(v(xdut.o2p) - v(xdut.o2n))
let offset_i3_mv = 1000*(v(xdut.o3p) - v(xdut.o3n))
let offset_i4_mv = 1000*(v(xdut.o4p) - v(xdut.o4n))
let offset_i5_mv = 1000*(v(xdut.o5p) - v(xdut.o5n))
print offset_i1_mv offset_i2_mv offset_i3_mv offset_i4_mv offset_i5_mv
.endc
.end
