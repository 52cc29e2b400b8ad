* ac: edge after trim, edge at code 1000, attenuation at 20 MHz, passband ripple
.include ../spice/integrator.sp
.include ../spice/cascodeladder.sp
.param vddd=1.8 ibias_on=1
.include defaults.inc
.include fixture.inc

.include released.inc
.save v(outp) v(outn) v(xdut.vlead)

.control
set trim_out = "v(outp) - v(outn)"
* the codes that dies select, from 1.5% slower than the slowest corner to the fastest, from
* design/trim_fit.tcl: the slowest lie between codes 0 and 1
set trim_step_from = 0
set trim_step_to = 15
set trim_lobes
.include trim.inc
echo "edge_code8_mhz = $trim_edge_code8"

* the response at the selected code
.include response.inc

* the switch gate rail at the selected code (the output's DC offset is the offset bench's)
op
let vlead_v = v(xdut.vlead)
print vlead_v
.endc
.end
