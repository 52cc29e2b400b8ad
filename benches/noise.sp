* noise: integrated differential output noise, 1 kHz to 20 MHz, at the selected code
.include ../spice/integrator.sp
.include ../spice/cascodeladder.sp
.param vddd=1.8 ibias_on=1
.include defaults.inc
.include fixture.inc

.include released.inc

* ngspice 45 runs no .noise with the KLU solver that the configuration sets for every deck
* ("Noise simulation is not (yet) supported with 'option KLU'"): this deck takes the
* sparse solver back, after the configuration's options
.option sparse

.control
set trim_out = "v(outp) - v(outn)"
.include trim.inc
reset
noise v(outp,outn) vsig_p dec 40 1k 20meg 1
* the output noise density for the datasheet's plots (doc/plots.py), in the run's folder
setplot noise1
wrdata noise_density.dat onoise_spectrum
setplot noise2
let vn_uvrms = onoise_total*1e6
print vn_uvrms
* per-device totals for the shares (benches/noise_shares.tcl)
print all
.endc
.end
