* phase margin of loop_gain from Tv and the injected half current
* The phase is read wrapped to +-180 deg, so the margin is its distance from 180.
let ti = half/(1 + half)
let loop_gain = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop_gain)
let loop_phase = ph(loop_gain)*180/pi
let crossing = -1
meas ac crossing when loop_mag=1 fall=1
let margin = -1000
if crossing > 0
  meas ac crossing_phase find loop_phase at=$&crossing
  let margin = 180 - abs(crossing_phase)
end
let ugf_mhz = crossing/1e6
