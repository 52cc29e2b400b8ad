* stab: phase margins of every OTA loop in place, differential (feedback point) and common mode (cmo-cmi)
.include ../spice/integrator.sp
.include ../spice/cascodeladder.sp
.param vddd=1.8 ibias_on=1
.include defaults.inc
.include fixture.inc

.include released.inc

.control
set trim_out = "v(outp) - v(outn)"
.include trim.inc

* Middlebrook's double injection: T = (Tv Ti - 1)/(Tv + Ti + 2), Tv from the voltage run,
* Ti from the current run; an integrator's outputs are its parent's nets oKp, oKn
set pm_dm_deg = 1000
set pm_cm_deg = 1000
foreach selected $trim_used 0 15
  alterparam code = $selected
  foreach k 1 2 3 4 5 6
    alterparam probe = $k

    * differential loop, broken at the OTA outputs
    alterparam dm_v = 1
    reset
    ac dec 40 100k 20g
    let tv_run = -(v(xdut.xi{$k}.op) - v(xdut.xi{$k}.on))/(v(xdut.o{$k}p) - v(xdut.o{$k}n))
    set vrun = $curplot
    alterparam dm_v = 0
    alterparam dm_i = 1
    reset
    ac dec 40 100k 20g
    alterparam dm_i = 0
    let tv = {$vrun}.tv_run
    let half = (i(v.xdut.xi{$k}.vdmp) - i(v.xdut.xi{$k}.vdmn))/2
    .include margin.inc
    echo "pm_dm_i$k = $&margin at code $selected"
    echo "ugf_dm_mhz_i$k = $&ugf_mhz at code $selected"
    if $selected = $trim_used
      if margin < $pm_dm_deg
        set pm_dm_deg = "$&margin"
      end
    end
    destroy all

    * common-mode loop, broken at the cmo-cmi join
    alterparam cm_v = 1
    reset
    ac dec 40 100k 20g
    let tv_run = -v(xdut.xi{$k}.cmo)/v(xdut.xi{$k}.cmi)
    set vrun = $curplot
    alterparam cm_v = 0
    alterparam cm_i = 1
    reset
    ac dec 40 100k 20g
    alterparam cm_i = 0
    let tv = {$vrun}.tv_run
    let half = i(v.xdut.xi{$k}.vcm_probe)
    .include margin.inc
    echo "pm_cm_i$k = $&margin at code $selected"
    echo "ugf_cm_mhz_i$k = $&ugf_mhz at code $selected"
    if $selected = $trim_used
      if margin < $pm_cm_deg
        set pm_cm_deg = "$&margin"
      end
    end
    destroy all
  end
end
echo "pm_dm_deg = $pm_dm_deg"
echo "pm_cm_deg = $pm_cm_deg"
.endc
.end
