* ota_loop: differential phase margin of the OTA as I6's integrator, alone
* The integrator of spice/integrator.sp (the OTA, its two intcaps, the estimated wire loads
* and the output probes) at code 15, the heaviest capacitor load, with the ladder resistors
* that I6 sees, the 1 pF load a side and the bias cell that feeds it. Middlebrook's double
* injection at the OTA outputs; benches/margin.inc reads the margin over every unity crossing.
.include ../spice/integrator.sp
.param dm_v=0 dm_i=0

* supply, and the bias cell with its bench current; pd low, replica gate on vlead as in the
* filter
vvdda vdda 0 dc {vdd}
vbench bench 0 dc 3.3
ibench bench ibias dc 20u
vpd_a pd_a 0 dc 0
vpdb_a pdb_a 0 dc {vdd}
xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 vcm vlead vlead vcmr pd_a pdb_a vdda 0 bias
* the replica's centre on I6's own output common mode, two of the filter's 40 kOhm sense
* resistors and its 1.6 pF (spice/cascodeladder.sp senses I2-I5 with eight)
xrs_6p o6p vcmr 0 sky130_fd_pr__res_high_po w=1.41 l=174
xrs_6n o6n vcmr 0 sky130_fd_pr__res_high_po w=1.41 l=174
xcs_r vcmr 0 sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13

* the other five bias outputs sink their 20 uA from vdda: their OTAs are not here
vsink2 ib2 vdda dc 0
vsink3 ib3 vdda dc 0
vsink4 ib4 vdda dc 0
vsink5 ib5 vdda dc 0
vsink6 ib6 vdda dc 0

* I6 at code 15 (every bit on the vlead rail, as the bit drivers give it), released
vrst rst 0 dc 0
xi6 g6p g6n o6p o6n vcm ib1 vlead vlead vlead vlead rst pd_a pdb_a vlead vdda 0 integrator
+ dm_v={dm_v} dm_i={dm_i}

* the ladder around I6: I5's outputs and I5's summing node are held at vcm by I5
ecm ladder_cm 0 vcm 0 1
* I6 from I5, direct, 5623.0 ohm
xr6_5_p ladder_cm g6p 0 sky130_fd_pr__res_high_po w=1.41 l=23.21
xr6_5_n ladder_cm g6n 0 sky130_fd_pr__res_high_po w=1.41 l=23.21
* I6 self damping (load termination), inverting, 13013.2 ohm
xr6_6_p o6p g6n 0 sky130_fd_pr__res_high_po w=1.41 l=55.30
xr6_6_n o6n g6p 0 sky130_fd_pr__res_high_po w=1.41 l=55.30
* I5 from I6, inverting, 15704.5 ohm, into I5's summing node
xr5_6_p o6p ladder_cm 0 sky130_fd_pr__res_high_po w=1.41 l=66.98
xr5_6_n o6n ladder_cm 0 sky130_fd_pr__res_high_po w=1.41 l=66.98

* ADC input load
cload_p o6p 0 1p
cload_n o6n 0 1p

.control
set num_threads=1
* voltage run: tv is minus the driver side over the network side
alterparam dm_v = 1
reset
ac dec 40 100k 20g
let tv_run = -(v(xi6.op) - v(xi6.on))/(v(o6p) - v(o6n))
set vrun = $curplot
* current run: half is the current the driver sends through the probe into the network
alterparam dm_v = 0
alterparam dm_i = 1
reset
ac dec 40 100k 20g
let tv = {$vrun}.tv_run
let half = (i(v.xi6.vdmp) - i(v.xi6.vdmn))/2
.include margin.inc
echo "pm_deg = $&margin"
echo "ugf_mhz = $&ugf_mhz"
echo "crossings = $&crossings"
.endc
.end
