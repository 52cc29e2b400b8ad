* trim search on the scaled Chebyshev function of scaled.sp, with no per-code table: the
* search bisects the codes 0-15 for the pair on either side of 10 MHz
.param code=8 damp=0.1244 damp2=0.3398 damp3=0.4641
.param scale={2*3.14159265358979*10meg/(0.63 + 0.05*code)}
.include chebyshev.inc
.control
set num_threads=1
set trim_out = "v(out)"
.include ../../../benches/trim.inc
.endc
.end
