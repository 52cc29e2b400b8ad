* bench fixture around the macro: supplies, bench current, input driver, controls, loads
* The deck sets the parameters (defaults.inc holds the usual ones).

.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}

* supplies through 1 ohm; ramp = 1 starts them from 0 V
vvdda vdda_src 0 dc {vdd} ac {ripple_ac} pwl(0 {vdd*(1-ramp)} 1u {vdd})
rvdda vdda_src vdda 1
vvddd vddd_src 0 dc {vddd} pwl(0 {vddd*(1-ramp)} 1u {vddd})
rvddd vddd_src vddd 1

* bench current from its own supply, 10 Mohm beside the source
vbench bench 0 dc 3.3
ibench bench ibias dc {ibias_on*20u}
rbench bench ibias 10meg

* input driver: common mode from the vcm pin, 100 ohm a side
ecm cm_drive 0 vcm 0 1
vsig_p sig_p cm_drive dc 0 ac {0.5*ac_in} sin(0 {0.5*tone_vpk} {tone_hz} 0 0 {tone_phase})
vsig_n sig_n cm_drive dc 0 ac {-0.5*ac_in} sin(0 {-0.5*tone_vpk} {tone_hz} 0 0 {tone_phase})
rsrc_p sig_p inp 100
rsrc_n sig_n inn 100

* trim code at logic levels
vcode0 code0 0 dc {vddd*bit0}
vcode1 code1 0 dc {vddd*bit1}
vcode2 code2 0 dc {vddd*bit2}
vcode3 code3 0 dc {vddd*bit3}

* ADC input load
cload_p outp 0 1p
cload_n outn 0 1p
