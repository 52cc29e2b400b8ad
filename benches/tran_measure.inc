* measures of the tran bench, after the transient
* timing of the sequence
meas tran t_pd_fall when v(pd)=v(halfd) fall=1
meas tran t_release_i6 when v(short5)=v(halfd) fall=1
meas tran t_release_i1 when v(short0)=v(halfd) fall=1
meas tran t_ready when v(ready)=v(halfd) rise=1

* steady tone from the last two periods: a sin + b cos + offset
let vd = v(outp) - v(outn)
let wt = 2*pi*1e6*time
let vd_sin = vd*sin(wt)
let vd_cos = vd*cos(wt)
meas tran fit_sin integ vd_sin from=3u to=5u
meas tran fit_cos integ vd_cos from=3u to=5u
meas tran fit_offset avg vd from=3u to=5u
let amp = sqrt(fit_sin^2 + fit_cos^2)/1u
let steady = (fit_sin*sin(wt) + fit_cos*cos(wt))/1u + fit_offset
let tone_err = abs(vd - steady)
let threshold = 0.01*amp
meas tran t_settled when tone_err=$&threshold cross=last
meas tran err_at_ready find tone_err at=$&t_ready
let wake_us = (t_settled - t_pd_fall)*1e6
let gain1m_db = 20*log10(amp/0.5)
let ready_err_pct = 100*err_at_ready/amp
let release_turns = 1e6*t_release_i1 + tone_phase/360
let input_phase_at_release_deg = 360*(release_turns - floor(release_turns))

* the wake-up for the datasheet's plots (doc/plots.py), in the run's folder
wrdata wake.dat vd v(ready) v(pd) v(short5) v(short0) v(xdut.vlead)

* analog supply power while filtering
let supply_power = -i(vvdda)*v(vdda_src)
meas tran power_avg avg supply_power from=3u to=5u
let power_mw = power_avg*1e3
let ready_us = (t_ready - t_pd_fall)*1e6
print wake_us gain1m_db power_mw ready_us ready_err_pct input_phase_at_release_deg

* the switch gate rail at the first release (I6) against its settled value at the end
meas tran vlead_at_release find v(xdut.vlead) at=$&t_release_i6
meas tran vlead_settled avg v(xdut.vlead) from=4.5u to=5u
let lead_err_mv = 1000*(vlead_at_release - vlead_settled)
print lead_err_mv
