* pd: analog supply current in power-down, bench current off, entered from the active state
.include ../spice/integrator.sp
.include ../spice/cascodeladder.sp
.param vddd=1.8 ibias_on=0 start_off=0
.include defaults.inc
.include fixture.inc

* bench current stops and pd rises at 1 us; the sequencer would short every integrator
ibench_active bench ibias pwl(0 {20u*(1-start_off)} 1u {20u*(1-start_off)} 1.01u 0)
vpd pd 0 pwl(0 {vddd*start_off} 1u {vddd*start_off} 1.001u {vddd})
vshort0 short0 0 pwl(0 {vddd*start_off} 1u {vddd*start_off} 1.001u {vddd})
vshort1 short1 0 pwl(0 {vddd*start_off} 1u {vddd*start_off} 1.001u {vddd})
vshort2 short2 0 pwl(0 {vddd*start_off} 1u {vddd*start_off} 1.001u {vddd})
vshort3 short3 0 pwl(0 {vddd*start_off} 1u {vddd*start_off} 1.001u {vddd})
vshort4 short4 0 pwl(0 {vddd*start_off} 1u {vddd*start_off} 1.001u {vddd})
vshort5 short5 0 pwl(0 {vddd*start_off} 1u {vddd*start_off} 1.001u {vddd})

.include dut.inc
.save i(vvdda) i(vvddd) v(vcm) v(outp) v(outn)

.control
tran 10n 40u
meas tran idd_tran avg i(vvdda) from=30u to=40u
let idd_pd_tran_ua = abs(idd_tran)*1e6
set idd_tran_ua = "$&idd_pd_tran_ua"

* the same state from an operating point: pd and shorts high, bench current off
alterparam start_off = 1
reset
op
let idd_pd_op_ua = abs(i(vvdda))*1e6
let idd_pd_tran_ua = $idd_tran_ua
let idd_pd_ua = max(idd_pd_tran_ua, idd_pd_op_ua)
print idd_pd_tran_ua idd_pd_op_ua idd_pd_ua
.endc
.end
