* band: edge after trim, attenuation at 20 MHz and passband ripple at the code the trim
* search chooses, without the ac bench's table of every code: the trim bisects (trim.inc), so
* a die or a crossing of corners costs about a quarter of the ac bench's sweeps. It serves the
* rows that judge one die at its own code: the mismatch seeds and the crossings of process,
* supply and temperature; the ac bench keeps the five corners, the table and its half-steps.
.include ../spice/integrator.sp
.include ../spice/cascodeladder.sp
.param vddd=1.8 ibias_on=1
.include defaults.inc
.include fixture.inc

.include released.inc
.save v(outp) v(outn) v(xdut.vlead)

.control
set trim_out = "v(outp) - v(outn)"
.include trim.inc

* the response at the selected code
.include response.inc
.endc
.end
