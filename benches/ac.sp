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

* the selected code; with no edge at any code the row reads 0
if $trim_code < 0
  echo "edge_mhz = 0"
end
reset
ac dec 100 10k 40meg
let hdb = db(v(outp) - v(outn))
let dc_gain_db = hdb[0]
meas ac edge when hdb=$&dc_gain_db fall=last
meas ac gain20 find hdb at=20meg
meas ac band_max max hdb from=10k to=$&edge
meas ac band_min min hdb from=10k to=$&edge
let atten20_db = dc_gain_db - gain20
let ripple_db = band_max - band_min
let peak_above_dc_db = band_max - dc_gain_db
if $trim_code >= 0
  echo "edge_mhz = $trim_edge_selected"
end
print dc_gain_db atten20_db ripple_db peak_above_dc_db

* last lobe at the selected code, after every other use of this sweep
set lobe_out = $trim_out
let lobe_hdb = hdb
let lobe_g0 = dc_gain_db
.include lobe.inc
echo "last_lobe_db = $lobe_db_value"
let last_lobe_mhz = $lobe_hz_value/1e6
print last_lobe_mhz

* output common mode against the differential output over the lobe's octave: zero without
* mismatch, which couples the ladder's common-mode path into the response
let cm_rel = db(mag(v(outp) + v(outn))/2 + 1e-15) - db(v(outp) - v(outn))
meas ac cm_dm_db max cm_rel

* the switch gate rail at the selected code (the output's DC offset is the offset bench's)
op
let vlead_v = v(xdut.vlead)
print vlead_v
.endc
.end
