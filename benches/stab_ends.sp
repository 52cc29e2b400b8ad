* stab_ends: the stab bench's loops at codes 0 and 15, the ends of the trim range (less and
* more capacitance on every OTA than the selected code), run beside the stab bench so that
* the two share the work; a code the trim selects is left to the stab bench
* The loops and where each is broken: benches/stab_loops.inc.
* Figures: pm_dm_ends_deg, pm_cm_ends_deg, the least margins over the codes run (printed
* beside the stab bench's rows at the selected code); lead_pm_deg, the vlead loop's least
* margin over them, and lead_ugf_mhz there; each loop's margin per code, named ..._codeN.
.include ../spice/integrator.sp
.include ../spice/cascodeladder.sp
.param vddd=1.8 ibias_on=1
.include defaults.inc
.include fixture.inc

.include released.inc

.control
set trim_out = "v(outp) - v(outn)"
.include trim.inc

if $trim_used = 0
  set codes = ( 15 )
else
  if $trim_used = 15
    set codes = ( 0 )
  else
    set codes = ( 0 15 )
  end
end
.include stab_loops.inc
echo "pm_dm_ends_deg = $pm_dm_all_deg"
echo "pm_cm_ends_deg = $pm_cm_all_deg"
echo "lead_pm_deg = $lead_pm_deg"
echo "lead_ugf_mhz = $lead_ugf_mhz"
.endc
.end
