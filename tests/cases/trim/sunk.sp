* trim search on the Chebyshev function whose Q = 8 pair is damped more at higher codes
* Above code 11 the last lobe sinks below the DC gain and the edge drops to the dip before it.
.param code=8 damp={0.1244*(1 + 0.045*(code - 8))} damp2=0.3398 damp3=0.4641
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
