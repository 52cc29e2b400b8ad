* margin.inc: phase margin of a loop from Middlebrook's double injection
* The deck sets, on the frequency points of one AC sweep:
*   tv    -v(driver side)/v(network side) of the probe, from the voltage run;
*   half  the current that the driver sends through the probe into the network side,
*         per unit of current injected on the network side, from the current run.
* Ti = -half/(1 + half): the injected unit splits into the driver's return and the
* network's current, and the return ratio is the ratio of the two with a minus sign.
* It prints nothing and leaves margin (deg), ugf_mhz (at the worst crossing) and crossings.
* margin stays -1000 where the inputs are missing or not finite, or where the loop gain
* is still above one at the sweep's last point (a crossing beyond the sweep).
let margin = -1000
let ugf_mhz = 0
let crossings = 0

* every result starts as not-a-number, so that a line that fails leaves no earlier value
let margin_nan = 1e300*1e300*0
let ti = margin_nan
let loop_gain = margin_nan
let loop_mag = margin_nan
let loop_real = margin_nan
let loop_imag = margin_nan
let margin_bad = 1

let ti = -half/(1 + half)
let loop_gain = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop_gain)

* The margin is the distance of the phase from +-180 deg, the phase read wrapped. In place,
* a loop closed round the leapfrog's resonators starts near 180 deg at low frequency, so a
* phase followed from there has no fixed origin. The wrapped reading cannot tell a phase
* that ran past -180 deg from one short of it: the closed-loop benches (ac, tran) show the
* whole filter stable. The phase at a crossing comes from the real and imaginary parts,
* each interpolated there, so that a wrap between two points cannot corrupt it.
let loop_real = real(loop_gain)
let loop_imag = imag(loop_gain)

let margin_last = length(loop_mag) - 1
let margin_bad = mean((loop_mag ne loop_mag) + (loop_mag gt 1e30))
let margin_above = loop_mag gt 1
let crossings = floor(mean(abs(margin_above[1,margin_last] - margin_above[0,margin_last - 1]))*margin_last + 0.5)

if margin_bad > 0
  echo "margin: the loop gain has points that are not finite"
else
  if loop_mag[margin_last] > 1
    echo "margin: the loop gain is above one at the sweep's last point"
  else
    if crossings = 0
      * below one over the whole sweep
      let margin = 180
    else
      * least margin over every unity crossing, rising or falling
      let margin = 1000
      let margin_k = 1
      while margin_k le crossings
        meas ac margin_fc when loop_mag=1 cross=$&margin_k
        meas ac margin_re find loop_real at=$&margin_fc
        meas ac margin_im find loop_imag at=$&margin_fc
        let margin_here = 180 - abs(ph(margin_re + j(margin_im))*180/pi)
        if margin_here < margin
          let margin = margin_here
          let ugf_mhz = margin_fc/1e6
        end
        let margin_k = margin_k + 1
      end
    end
  end
end
