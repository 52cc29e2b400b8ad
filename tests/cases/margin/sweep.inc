* the two runs of the double injection on probes a and b, and each margin
* The deck may set sweep_stop (default 10 GHz).
if $?sweep_stop = 0
  set sweep_stop = 10g
end
alterparam pv = 1
reset
ac dec 100 10 $sweep_stop
let tva = -v(ya)/v(xa)
let tvb = -v(yb)/v(xb)
set vrun = $curplot
alterparam pv = 0
alterparam pi = 1
reset
ac dec 100 10 $sweep_stop

* probe a: the source's current runs from the driver side into the network side
let tv = {$vrun}.tva
let half = i(vpa)
.include ../../../benches/margin.inc
echo "margin_a = $&margin"
echo "ugf_mhz_a = $&ugf_mhz"
echo "crossings_a = $&crossings"
echo "peak_db_a = $&peak_db"

* probe b: the source's current runs the other way
let tv = {$vrun}.tvb
let half = -i(vpb)
.include ../../../benches/margin.inc
echo "margin_b = $&margin"
echo "ugf_mhz_b = $&ugf_mhz"
echo "crossings_b = $&crossings"
echo "peak_db_b = $&peak_db"
