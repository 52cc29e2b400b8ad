* startup: output common mode of every OTA 4 us after each start, pd low
* Every case starts from one defined state: both supplies at 0 V and every node at 0 V
* (uic, no operating point), then both supplies ramp to their value in 1 us. Case 1 is that
* dead-supply start. In cases 2 to 5 a switch holds every OTA output at a rail (vdda or
* vssa) while the supplies ramp and the bias settles, and opens at release; the figure is
* read 4 us after the release. An operating point with the outputs forced to vdda (.ic) did
* not converge at ff_cold with the integrators released, and ngspice's transient fallback
* then dropped the forcing: the outputs started at vcm, not at the rail.
.include ../spice/integrator.sp
.include ../spice/cascodeladder.sp
.param vddd=1.8 ibias_on=1 shorted=1 hold_on=0 hold_level=0 release=2u
.include defaults.inc
.include fixture.inc

vpd pd 0 dc 0
vshort0 short0 0 dc {vddd*shorted}
vshort1 short1 0 dc {vddd*shorted}
vshort2 short2 0 dc {vddd*shorted}
vshort3 short3 0 dc {vddd*shorted}
vshort4 short4 0 dc {vddd*shorted}
vshort5 short5 0 dc {vddd*shorted}

.include dut.inc

* output hold: a rail that ramps with vdda (hold_level 1) or stays at vssa (hold_level 0),
* and a switch from each OTA output to it, closed until release (hold_on = 1)
vhold_rail hold_rail 0 pwl(0 0 1u {hold_level*vdd})
vhold_gate hold_gate 0 pwl(0 {hold_on} {release} {hold_on} {release + 1n} 0)
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e12
shold_o1p xdut.o1p hold_rail hold_gate 0 hold_switch
shold_o1n xdut.o1n hold_rail hold_gate 0 hold_switch
shold_o2p xdut.o2p hold_rail hold_gate 0 hold_switch
shold_o2n xdut.o2n hold_rail hold_gate 0 hold_switch
shold_o3p xdut.o3p hold_rail hold_gate 0 hold_switch
shold_o3n xdut.o3n hold_rail hold_gate 0 hold_switch
shold_o4p xdut.o4p hold_rail hold_gate 0 hold_switch
shold_o4n xdut.o4n hold_rail hold_gate 0 hold_switch
shold_o5p xdut.o5p hold_rail hold_gate 0 hold_switch
shold_o5n xdut.o5n hold_rail hold_gate 0 hold_switch
shold_o6p xdut.o6p hold_rail hold_gate 0 hold_switch
shold_o6n xdut.o6n hold_rail hold_gate 0 hold_switch

.save v(vcm) v(vdda) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n)
+ v(xdut.o4p) v(xdut.o4n) v(xdut.o5p) v(xdut.o5n) v(xdut.o6p) v(xdut.o6n)

.control
* cases: 1 dead supply ramped, shorted; 2, 3 outputs held at vdda, shorted, released;
* 4, 5 held at vssa, shorted, released. The hold lasts 1 us past the end of the ramp.
set cm_err_mv = 0
alterparam ramp = 1
foreach case 1 2 3 4 5
  * the hold gate's time points stay increasing in every case (release at 2 us)
  alterparam release = 2u
  if $case = 1
    alterparam hold_on = 0
    let stop = 4u
  else
    alterparam hold_on = 1
    let stop = 6u
  end
  if $case = 3
    alterparam shorted = 0
  else
    if $case = 5
      alterparam shorted = 0
    else
      alterparam shorted = 1
    end
  end
  if $case < 4
    alterparam hold_level = 1
  else
    alterparam hold_level = 0
  end
  reset
  tran 5n $&stop uic
  let e1 = abs((v(xdut.o1p) + v(xdut.o1n))/2 - v(vcm))
  let e2 = abs((v(xdut.o2p) + v(xdut.o2n))/2 - v(vcm))
  let e3 = abs((v(xdut.o3p) + v(xdut.o3n))/2 - v(vcm))
  let e4 = abs((v(xdut.o4p) + v(xdut.o4n))/2 - v(vcm))
  let e5 = abs((v(xdut.o5p) + v(xdut.o5n))/2 - v(vcm))
  let e6 = abs((v(xdut.o6p) + v(xdut.o6n))/2 - v(vcm))
  let err = max(max(max(e1, e2), max(e3, e4)), max(e5, e6))
  let last = length(err) - 1
  let worst = 1000*err[last]
  echo "cm_err_mv_case$case = $&worst"
  * the state at the start: the supply's step from 0 V, and, held, the outputs' distance
  * from vcm just before release (read at release - 10 ns)
  let vdda_start = v(vdda)[0]
  echo "vdda_start_case$case = $&vdda_start"
  if $case > 1
    meas tran held_err find err at=1.99u
    meas tran held_vdda find v(vdda) at=1.99u
    let held_mv = 1000*held_err
    echo "cm_held_mv_case$case = $&held_mv"
    echo "vdda_held_case$case = $&held_vdda"
  end
  if worst > $cm_err_mv
    set cm_err_mv = "$&worst"
  end
  destroy all
end
echo "cm_err_mv = $cm_err_mv"
.endc
.end
