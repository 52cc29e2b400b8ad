* trim search with no per-code table on the scaled function of scaled.sp, except that code 8,
* the bisection's first code, is damped past its peaks (as flat.sp) and has no edge: the
* search goes through the codes from 0 instead, skips code 8 and stops at code 9
.param code=8
.param damp={code == 8 ? 1.6 : 0.1244} damp2={code == 8 ? 1.2 : 0.3398} damp3={code == 8 ? 0.6 : 0.4641}
.param scale={2*3.14159265358979*10meg/(0.63 + 0.05*code)}
.include chebyshev.inc
.control
set num_threads=1
set trim_out = "v(out)"
.include ../../../benches/trim.inc
.endc
.end
