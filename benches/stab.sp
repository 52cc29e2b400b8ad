* stab: phase margins of every loop in place, at the selected code (codes 0 and 15: stab_ends.sp)
* The loops and where each is broken: benches/stab_loops.inc.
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
