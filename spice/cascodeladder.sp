* cascodeladder: the analog top of the channel filter (one I or Q channel)

* Resistor lengths are design/ladder.tcl's predistorted values at W = 1.41 um
* (tclsh design/ladder.tcl prints them). Names read rK_J: into integrator K from J.
* In each pair the p resistor and the n resistor are crossed for an inverting term.
* Integrator K: OTA inputs gKp/gKn, outputs oKp/oKn; its caps close oKp onto gKn.

.subckt cascodeladder inp inn outp outn vcm ibias code0 code1 code2 code3 pd
+ short0 short1 short2 short3 short4 short5 vdda vssa vddd vssd
+ params: probe=0 dm_v=0 dm_i=0 cm_v=0 cm_i=0 out_cm_v=0 out_cm_i=0 lead_v=0 lead_i=0

* bias, vcm
xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 vcm vlead replica_gate vcmr pd_a pdb_a vdda vssa bias

* the replica's centre, vcmr: the OTAs' own output common mode, sensed on I2-I5 (whose
* inputs take only OTA outputs, so their virtual grounds, where the switches sit, stand at
* the same common mode). The OTAs' common-mode error against vcm (-14 to +5 mV over the
* supply and the corners) then moves the replica with the switches. 8 x 40 kOhm, as the
* OTA's own sense resistors (5 kOhm seen from vcmr); the replica draws no DC from vcmr
* (M28 sinks what M18 and M19 source); 1.6 pF puts the sense's pole near 20 MHz.
xrs_2p o2p vcmr vssa sky130_fd_pr__res_high_po w=1.41 l=174
xrs_2n o2n vcmr vssa sky130_fd_pr__res_high_po w=1.41 l=174
xrs_3p o3p vcmr vssa sky130_fd_pr__res_high_po w=1.41 l=174
xrs_3n o3n vcmr vssa sky130_fd_pr__res_high_po w=1.41 l=174
xrs_4p o4p vcmr vssa sky130_fd_pr__res_high_po w=1.41 l=174
xrs_4n o4n vcmr vssa sky130_fd_pr__res_high_po w=1.41 l=174
xrs_5p o5p vcmr vssa sky130_fd_pr__res_high_po w=1.41 l=174
xrs_5n o5n vcmr vssa sky130_fd_pr__res_high_po w=1.41 l=174
xcs_r vcmr vssa sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13

* vlead loop probe: a wire unless the stab bench sets lead_v or lead_i (+ on the driver's side)
vlead_probe vlead replica_gate dc 0 ac {lead_v}
ilead_probe vssa replica_gate dc 0 ac {lead_i}

* level shifters: logic supply in, analog supply out
xls_pd pd pd_a pdb_a vddd vdda vssd vssa lvlshift
xls_b0 code0 b0_a b0b vddd vdda vssd vssa lvlshift
xls_b1 code1 b1_a b1b vddd vdda vssd vssa lvlshift
xls_b2 code2 b2_a b2b vddd vdda vssd vssa lvlshift
xls_b3 code3 b3_a b3b vddd vdda vssd vssa lvlshift
xls_s1 short0 rst1 rst1b vddd vdda vssd vssa lvlshift
xls_s2 short1 rst2 rst2b vddd vdda vssd vssa lvlshift
xls_s3 short2 rst3 rst3b vddd vdda vssd vssa lvlshift
xls_s4 short3 rst4 rst4b vddd vdda vssd vssa lvlshift
xls_s5 short4 rst5 rst5b vddd vdda vssd vssa lvlshift
xls_s6 short5 rst6 rst6b vddd vdda vssd vssa lvlshift

* code bits onto the vlead rail, which drives the capacitor switches
xdrive_b0 b0b b0 vlead vssa bitdrive
xdrive_b1 b1b b1 vlead vssa bitdrive
xdrive_b2 b2b b2 vlead vssa bitdrive
xdrive_b3 b3b b3 vlead vssa bitdrive

* six integrators
xi1 g1p g1n o1p o1n vcm ib1 b0 b1 b2 b3 rst1 pd_a pdb_a vlead vdda vssa integrator
+ dm_v={(probe==1)*dm_v} dm_i={(probe==1)*dm_i} cm_v={(probe==1)*cm_v} cm_i={(probe==1)*cm_i}
+ out_cm_v={(probe==1)*out_cm_v} out_cm_i={(probe==1)*out_cm_i}
xi2 g2p g2n o2p o2n vcm ib2 b0 b1 b2 b3 rst2 pd_a pdb_a vlead vdda vssa integrator
+ dm_v={(probe==2)*dm_v} dm_i={(probe==2)*dm_i} cm_v={(probe==2)*cm_v} cm_i={(probe==2)*cm_i}
+ out_cm_v={(probe==2)*out_cm_v} out_cm_i={(probe==2)*out_cm_i}
xi3 g3p g3n o3p o3n vcm ib3 b0 b1 b2 b3 rst3 pd_a pdb_a vlead vdda vssa integrator
+ dm_v={(probe==3)*dm_v} dm_i={(probe==3)*dm_i} cm_v={(probe==3)*cm_v} cm_i={(probe==3)*cm_i}
+ out_cm_v={(probe==3)*out_cm_v} out_cm_i={(probe==3)*out_cm_i}
xi4 g4p g4n o4p o4n vcm ib4 b0 b1 b2 b3 rst4 pd_a pdb_a vlead vdda vssa integrator
+ dm_v={(probe==4)*dm_v} dm_i={(probe==4)*dm_i} cm_v={(probe==4)*cm_v} cm_i={(probe==4)*cm_i}
+ out_cm_v={(probe==4)*out_cm_v} out_cm_i={(probe==4)*out_cm_i}
xi5 g5p g5n o5p o5n vcm ib5 b0 b1 b2 b3 rst5 pd_a pdb_a vlead vdda vssa integrator
+ dm_v={(probe==5)*dm_v} dm_i={(probe==5)*dm_i} cm_v={(probe==5)*cm_v} cm_i={(probe==5)*cm_i}
+ out_cm_v={(probe==5)*out_cm_v} out_cm_i={(probe==5)*out_cm_i}
xi6 g6p g6n o6p o6n vcm ib6 b0 b1 b2 b3 rst6 pd_a pdb_a vlead vdda vssa integrator
+ dm_v={(probe==6)*dm_v} dm_i={(probe==6)*dm_i} cm_v={(probe==6)*cm_v} cm_i={(probe==6)*cm_i}
+ out_cm_v={(probe==6)*out_cm_v} out_cm_i={(probe==6)*out_cm_i}

* filter input into I1, inverting, 8851.6 ohm
xr1_in_p inp g1n vssa sky130_fd_pr__res_high_po w=1.41 l=37.23
xr1_in_n inn g1p vssa sky130_fd_pr__res_high_po w=1.41 l=37.23
* I1 self damping (source termination), inverting, 12813.2 ohm
xr1_1_p o1p g1n vssa sky130_fd_pr__res_high_po w=1.41 l=54.43
xr1_1_n o1n g1p vssa sky130_fd_pr__res_high_po w=1.41 l=54.43
* I1 from I2, inverting, 7081.0 ohm
xr1_2_p o2p g1n vssa sky130_fd_pr__res_high_po w=1.41 l=29.54
xr1_2_n o2n g1p vssa sky130_fd_pr__res_high_po w=1.41 l=29.54
* I2 from I1, direct, 12268.6 ohm
xr2_1_p o1p g2p vssa sky130_fd_pr__res_high_po w=1.41 l=52.07
xr2_1_n o1n g2n vssa sky130_fd_pr__res_high_po w=1.41 l=52.07
* I2 from I3, inverting, 10912.5 ohm
xr2_3_p o3p g2n vssa sky130_fd_pr__res_high_po w=1.41 l=46.18
xr2_3_n o3n g2p vssa sky130_fd_pr__res_high_po w=1.41 l=46.18
* I3 from I2, direct, 11700.9 ohm
xr3_2_p o2p g3p vssa sky130_fd_pr__res_high_po w=1.41 l=49.60
xr3_2_n o2n g3n vssa sky130_fd_pr__res_high_po w=1.41 l=49.60
* I3 from I4, inverting, 12182.0 ohm
xr3_4_p o4p g3n vssa sky130_fd_pr__res_high_po w=1.41 l=51.69
xr3_4_n o4n g3p vssa sky130_fd_pr__res_high_po w=1.41 l=51.69
* I4 from I3, direct, 10950.6 ohm
xr4_3_p o3p g4p vssa sky130_fd_pr__res_high_po w=1.41 l=46.34
xr4_3_n o3n g4n vssa sky130_fd_pr__res_high_po w=1.41 l=46.34
* I4 from I5, inverting, 13449.5 ohm
xr4_5_p o5p g4n vssa sky130_fd_pr__res_high_po w=1.41 l=57.19
xr4_5_n o5n g4p vssa sky130_fd_pr__res_high_po w=1.41 l=57.19
* I5 from I4, direct, 9505.7 ohm
xr5_4_p o4p g5p vssa sky130_fd_pr__res_high_po w=1.41 l=40.07
xr5_4_n o4n g5n vssa sky130_fd_pr__res_high_po w=1.41 l=40.07
* I5 from I6, inverting, 15704.5 ohm
xr5_6_p o6p g5n vssa sky130_fd_pr__res_high_po w=1.41 l=66.98
xr5_6_n o6n g5p vssa sky130_fd_pr__res_high_po w=1.41 l=66.98
* I6 from I5, direct, 5623.0 ohm
xr6_5_p o5p g6p vssa sky130_fd_pr__res_high_po w=1.41 l=23.21
xr6_5_n o5n g6n vssa sky130_fd_pr__res_high_po w=1.41 l=23.21
* I6 self damping (load termination), inverting, 13013.2 ohm
xr6_6_p o6p g6n vssa sky130_fd_pr__res_high_po w=1.41 l=55.30
xr6_6_n o6n g6p vssa sky130_fd_pr__res_high_po w=1.41 l=55.30

* output is I6
vout_p o6p outp dc 0
vout_n o6n outn dc 0
.ends cascodeladder
