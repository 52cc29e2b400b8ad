* psrr: differential output against 50 mV of ripple on vdda at 1 MHz, one mismatch sample
.include ../spice/integrator.sp
.include ../spice/cascodeladder.sp
.param vddd=1.8 ibias_on=1
.param mc_mm_switch=1
.include defaults.inc
.include fixture.inc

.include released.inc
.save v(outp) v(outn)

.control
set trim_out = "v(outp) - v(outn)"
.include trim.inc
alterparam ac_in = 0
alterparam ripple_ac = 0.05
reset
ac lin 1 1meg 1meg
let out1m = mag(v(outp) - v(outn))
let psrr1m_db = 20*log10(0.05/out1m)
print psrr1m_db
.endc
.end
