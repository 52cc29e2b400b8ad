* startup: output common mode of every OTA 4 us after each start, pd low
.include ../spice/integrator.sp
.include ../spice/cascodeladder.sp
.param vddd=1.8 ibias_on=1 shorted=1 start_level=0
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

* every OTA output held at start_level until the transient starts
.ic v(xdut.o1p)={start_level*vdd} v(xdut.o1n)={start_level*vdd} v(xdut.o2p)={start_level*vdd} v(xdut.o2n)={start_level*vdd}
.ic v(xdut.o3p)={start_level*vdd} v(xdut.o3n)={start_level*vdd} v(xdut.o4p)={start_level*vdd} v(xdut.o4n)={start_level*vdd}
.ic v(xdut.o5p)={start_level*vdd} v(xdut.o5n)={start_level*vdd} v(xdut.o6p)={start_level*vdd} v(xdut.o6n)={start_level*vdd}
.save v(vcm) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n)
+ v(xdut.o4p) v(xdut.o4n) v(xdut.o5p) v(xdut.o5n) v(xdut.o6p) v(xdut.o6n)

.control
* cases: 1 dead supply ramped, shorted; 2, 3 outputs at vdda shorted, released; 4, 5 at vssa shorted, released
set cm_err_mv = 0
foreach case 1 2 3 4 5
  if $case = 1
    alterparam ramp = 1
  else
    alterparam ramp = 0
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
    if $case > 1
      alterparam start_level = 1
    else
      alterparam start_level = 0
    end
  else
    alterparam start_level = 0
  end
  reset
  tran 5n 4u
  let last = length(v(vcm)) - 1
  let e1 = abs((v(xdut.o1p) + v(xdut.o1n))/2 - v(vcm))
  let e2 = abs((v(xdut.o2p) + v(xdut.o2n))/2 - v(vcm))
  let e3 = abs((v(xdut.o3p) + v(xdut.o3n))/2 - v(vcm))
  let e4 = abs((v(xdut.o4p) + v(xdut.o4n))/2 - v(vcm))
  let e5 = abs((v(xdut.o5p) + v(xdut.o5n))/2 - v(vcm))
  let e6 = abs((v(xdut.o6p) + v(xdut.o6n))/2 - v(vcm))
  let worst = 1000*max(max(max(e1[last], e2[last]), max(e3[last], e4[last])), max(e5[last], e6[last]))
  let start = 1000*max(max(max(e1[0], e2[0]), max(e3[0], e4[0])), max(e5[0], e6[0]))
  echo "cm_err_mv_case$case = $&worst"
  echo "cm_start_mv_case$case = $&start"
  if worst > $cm_err_mv
    set cm_err_mv = "$&worst"
  end
  destroy all
end
echo "cm_err_mv = $cm_err_mv"
.endc
.end
