* Spread of the drain current of NETLIST's subcircuit thirty under the kit's mismatch, tt_mm,
* over seeds 0 to 79 (tests/merge_fingers.test fills in PDK and NETLIST)
.lib PDK/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include NETLIST
vd d 0 dc 0.9
vg g 0 dc 1.1
vs s 0 dc 1.8
xdut d g s s thirty
.control
set num_threads=1
let n = 0
let current = vector(80)
while n < 80
  setseed $&n
  reset
  op
  let current[n] = i(vd)
  let n = n + 1
end
let mean_a = mean(current)
let spread_a = sqrt(mean((current - mean_a)^2))
echo "mean_a = $&mean_a"
echo "spread_a = $&spread_a"
.endc
.end
