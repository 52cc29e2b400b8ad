* last lobe: the peak after the last ripple dip, in dB above the DC gain
* The deck sets lobe_out (the output expression), lobe_hdb (its gain in dB over a dec sweep,
* the current plot) and lobe_g0 (the DC value); this sets lobe_db_value and lobe_hz_value.
* The walk starts where the gain has fallen 6 dB below its DC value and goes down in
* frequency while the gain rises, so a lobe sunk below the DC gain, which moves the edge
* down to the dip before it, is still the one read.

* first point 6 dB under the DC gain, from the top of the sweep
let lobe_last = length(lobe_hdb) - 1
let lobe_j = lobe_last
while lobe_j > 0
  let lobe_below = lobe_j - 1
  if lobe_hdb[lobe_below] >= lobe_g0 - 6
    break
  end
  let lobe_j = lobe_below
end
let lobe_f6 = real(frequency[lobe_j])

* the sweep's own lobe, the answer where none lies within an octave below that point;
* with no lobe at all the gain falls from DC, and the figure reads 0 dB at the first point
while lobe_j > 0
  let lobe_below = lobe_j - 1
  if lobe_hdb[lobe_below] < lobe_hdb[lobe_j]
    break
  end
  let lobe_j = lobe_below
end
let lobe_db = lobe_hdb[lobe_j] - lobe_g0
let lobe_hz = real(frequency[lobe_j])
set lobe_db_value = "$&lobe_db"
set lobe_hz_value = "$&lobe_hz"

* The dec sweep's points lie 2.3% apart: they miss a Q = 8 peak by up to 0.06 dB, and
* a lobe sunk into a shoulder of the fall. A sweep at 0.5% steps over the last octave
* reads it, a parabola through its top three points places the peak. It leaves its own
* plot current.
set lobe_g0_value = "$&lobe_g0"
let lobe_lo = 0.5*lobe_f6
ac lin 101 $&lobe_lo $&lobe_f6
let lobe_fine = db($lobe_out)
let lobe_k = length(lobe_fine) - 1
while lobe_k > 0
  let lobe_below = lobe_k - 1
  if lobe_fine[lobe_below] < lobe_fine[lobe_k]
    break
  end
  let lobe_k = lobe_below
end
let lobe_top = length(lobe_fine) - 1
if lobe_k > 0 & lobe_k < lobe_top
  let lobe_below = lobe_k - 1
  let lobe_above = lobe_k + 1
  let lobe_ym = lobe_fine[lobe_below]
  let lobe_y0 = lobe_fine[lobe_k]
  let lobe_yp = lobe_fine[lobe_above]
  let lobe_curve = lobe_ym - 2*lobe_y0 + lobe_yp
  let lobe_shift = 0
  if lobe_curve < 0
    let lobe_shift = 0.5*(lobe_ym - lobe_yp)/lobe_curve
  end
  let lobe_db = lobe_y0 - 0.25*(lobe_ym - lobe_yp)*lobe_shift - $lobe_g0_value
  let lobe_step = real(frequency[lobe_above]) - real(frequency[lobe_k])
  let lobe_hz = real(frequency[lobe_k]) + lobe_shift*lobe_step
  set lobe_db_value = "$&lobe_db"
  set lobe_hz_value = "$&lobe_hz"
end
