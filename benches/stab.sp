* stab: phase margins of every loop in place, at the selected code (codes 0 and 15: stab_ends.sp)
* Each OTA: differential (broken at its outputs), common mode broken at its outputs (both
* probes in phase) and at its cmo-cmi join; the bias cell's vlead loop, broken at the
* replica's gate. benches/margin.inc reads each margin over every unity crossing.
* The OTA's own CM sense (its 40 kohm resistors) sits inside the OTA on its output node, on
* the driver's side of the output break: that break opens the ladder's CM path (outputs,
* feedback network, input CM, the input pair's tail) with the CMFB closed, and the cmo-cmi
* break opens the CMFB with the ladder's path closed. pm_cm_deg is the least of the two;
* a break through both at once would need a probe inside the OTA.
* Figures: pm_dm_deg, pm_cm_deg at the selected code (the locked rows); lead_pm_deg, the
* vlead loop's margin there, and lead_ugf_mhz; each loop's margin, crossing and peak gain,
* named ..._codeN.
.include ../spice/integrator.sp
.include ../spice/cascodeladder.sp
.param vddd=1.8 ibias_on=1
.include defaults.inc
.include fixture.inc

.include released.inc

.control
set trim_out = "v(outp) - v(outn)"
.include trim.inc

* the selected code only; codes 0 and 15 are the stab_ends bench's, run beside this one
set codes = ( $trim_used )
.include stab_loops.inc
echo "pm_dm_deg = $pm_dm_deg"
echo "pm_cm_deg = $pm_cm_deg"
echo "lead_pm_deg = $lead_pm_deg"
echo "lead_ugf_mhz = $lead_ugf_mhz"
.endc
.end
