* trim search on the specification's Chebyshev function, scaled by an exact 1/C law
* C(k) = 0.63 + 0.05 k, the target C = 1 at 10 MHz: every code has the same shape.
.param code=8 damp=0.1244 damp2=0.3398 damp3=0.4641
.param scale={2*3.14159265358979*10meg/(0.63 + 0.05*code)}
.include chebyshev.inc
.control
set num_threads=1
set trim_out = "v(out)"
set trim_lobes
set trim_step_from = 1
set trim_step_to = 15
.include ../../../benches/trim.inc
.endc
.end
