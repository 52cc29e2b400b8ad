* trim search on a response that never returns to its DC gain: no code has an edge
* Every pair is damped past its peak, so the gain falls from DC and no lobe stands above it.
.param code=8 damp=1.6 damp2=1.2 damp3=0.6
.param scale={2*3.14159265358979*10meg/(0.63 + 0.05*code)}
.include chebyshev.inc
.control
set num_threads=1
set trim_out = "v(out)"
set trim_lobes
set trim_step_from = 2
set trim_step_to = 12
.include ../../../benches/trim.inc
.endc
.end
