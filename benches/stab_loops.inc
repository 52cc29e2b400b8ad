* the loops of the stab benches at the codes the deck lists in codes (benches/stab.sp: the
* selected code; benches/stab_ends.sp: codes 0 and 15); trim.inc has run before
* Each OTA: differential (broken at its outputs), common mode broken at its outputs (both
* probes in phase) and at its cmo-cmi join; the bias cell's vlead loop, broken at the
* replica's gate. benches/margin.inc reads each margin over every unity crossing.
* The OTA's own CM sense (its 40 kohm resistors) sits inside the OTA on its output node, on
* the driver's side of the output break: that break opens the ladder's CM path (outputs,
* feedback network, input CM, the input pair's tail) with the CMFB closed, and the cmo-cmi
* break opens the CMFB with the ladder's path closed. pm_cm_deg is the least of the two;
* a break through both at once would need a probe inside the OTA.
* Middlebrook's double injection: a voltage run gives tv, a current run gives half (the
* driver's current through the probe per unit injected). An integrator's outputs are its
* parent's nets oKp, oKn; its OTA drives op, on.
set pm_dm_deg = 1000
set pm_cm_deg = 1000
* the least over every code run, for the bench of codes 0 and 15
set pm_dm_all_deg = 1000
set pm_cm_all_deg = 1000
* figure names: NAME_iK_codeN (ngspice reads no ${k}, so the separator is a variable)
set at_code = "_code"
set lead_pm_deg = 1000
set lead_ugf_mhz = 0
foreach selected $codes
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
    echo "pm_dm_i$k$at_code$selected = $&margin"
    echo "ugf_dm_mhz_i$k$at_code$selected = $&ugf_mhz"
    echo "crossings_dm_i$k$at_code$selected = $&crossings"
    if $selected = $trim_used
      if margin < $pm_dm_deg
        set pm_dm_deg = "$&margin"
      end
    end
    if margin < $pm_dm_all_deg
      set pm_dm_all_deg = "$&margin"
    end
    destroy all

    * common-mode loop, broken at the OTA outputs with both probes in phase
    alterparam out_cm_v = 1
    reset
    ac dec 40 100k 20g
    let tv_run = -(v(xdut.xi{$k}.op) + v(xdut.xi{$k}.on))/(v(xdut.o{$k}p) + v(xdut.o{$k}n))
    set vrun = $curplot
    alterparam out_cm_v = 0
    alterparam out_cm_i = 1
    reset
    ac dec 40 100k 20g
    alterparam out_cm_i = 0
    let tv = {$vrun}.tv_run
    let half = (i(v.xdut.xi{$k}.vdmp) + i(v.xdut.xi{$k}.vdmn))/2
    .include margin.inc
    echo "pm_cmout_i$k$at_code$selected = $&margin"
    echo "ugf_cmout_mhz_i$k$at_code$selected = $&ugf_mhz"
    echo "crossings_cmout_i$k$at_code$selected = $&crossings"
    echo "peak_cmout_db_i$k$at_code$selected = $&peak_db"
    if $selected = $trim_used
      if margin < $pm_cm_deg
        set pm_cm_deg = "$&margin"
      end
    end
    if margin < $pm_cm_all_deg
      set pm_cm_all_deg = "$&margin"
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
    echo "pm_cmfb_i$k$at_code$selected = $&margin"
    echo "ugf_cmfb_mhz_i$k$at_code$selected = $&ugf_mhz"
    echo "crossings_cmfb_i$k$at_code$selected = $&crossings"
    if $selected = $trim_used
      if margin < $pm_cm_deg
        set pm_cm_deg = "$&margin"
      end
    end
    if margin < $pm_cm_all_deg
      set pm_cm_all_deg = "$&margin"
    end
    destroy all
  end
  alterparam probe = 0

  * vlead loop, broken at the replica's gate; the code sets how many bit lines load vlead,
  * so its figure is the least of the three codes
  alterparam lead_v = 1
  reset
  ac dec 40 1k 10g
  let tv_run = -v(xdut.vlead)/v(xdut.replica_gate)
  set vrun = $curplot
  alterparam lead_v = 0
  alterparam lead_i = 1
  reset
  ac dec 40 1k 10g
  alterparam lead_i = 0
  let tv = {$vrun}.tv_run
  let half = i(v.xdut.vlead_probe)
  .include margin.inc
  echo "lead_pm_deg_code$selected = $&margin"
  echo "lead_ugf_mhz_code$selected = $&ugf_mhz"
  echo "lead_crossings_code$selected = $&crossings"
  if margin < $lead_pm_deg
    set lead_pm_deg = "$&margin"
    set lead_ugf_mhz = "$&ugf_mhz"
  end
  destroy all
end
