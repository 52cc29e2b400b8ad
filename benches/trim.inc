* trim search: the code whose edge lies nearest 10 MHz, from sixteen AC runs or a bisection
* The deck sets trim_out, the differential output that the search reads.
* The edge is the last frequency where the gain falls through its DC value.
set trim_code = -1
set trim_err = 1e30
set trim_edge_code8 = 0
set trim_edge_selected = 0
set trim_step = 0
set trim_prev_mhz = -1
* A deck that prints no per-code table (neither trim_lobes nor trim_step_from) bisects: the
* edge falls as the code adds capacitance, so the codes on either side of 10 MHz are the only
* candidates, and halving the range from 0-16 finds them in four sweeps instead of up to
* sixteen. The code chosen is the one the whole table gives (the nearest of the codes run).
* A code with no edge breaks that order: the search then goes through the codes from 0 and
* stops at the first edge below 10 MHz.
* search modes: 0 the whole table, 1 codes from 0 up to the first edge below 10 MHz, 2 bisection
set trim_mode = 2
if $?trim_lobes
  set trim_mode = 0
end
if $?trim_step_from
  set trim_mode = 0
end
set trim_lo = 0
set trim_hi = 16
set trim_next = 0
if $trim_mode = 2
  set trim_next = 8
end
set trim_runs = 0
while $trim_next >= 0
  set code = $trim_next
  let trim_runs_v = $trim_runs + 1
  set trim_runs = "$&trim_runs_v"
  alterparam code = $code
  reset
  ac dec 100 10k 40meg
  let trim_hdb = db($trim_out)
  * the code's response for the datasheet's plots (doc/plots.py), in the run's folder, where
  * the deck keeps the table (ngspice reads no ${code}, so the suffix is a variable)
  if $?trim_lobes
    set trim_dat = ".dat"
    wrdata trim_response_code$code$trim_dat trim_hdb
  end
  let trim_g0 = trim_hdb[0]
  let trim_edge = -1
  meas ac trim_edge when trim_hdb=$&trim_g0 fall=last
  let trim_peak = -100
  meas ac trim_peak max trim_hdb from=1meg to=20meg
  let trim_peak_db = trim_peak - trim_g0
  echo "trim_peak_db_code$code = $&trim_peak_db"
  set trim_g0_value = "$&trim_g0"
  set trim_coarse = "$&trim_edge"

  * last lobe where the deck asks for it (one more sweep a code)
  if $?trim_lobes
    set lobe_out = $trim_out
    let lobe_hdb = trim_hdb
    let lobe_g0 = trim_g0
* at the start of its line, where benches/deck.tcl inlines it for the command benches
.include lobe.inc
    echo "trim_lobe_db_code$code = $lobe_db_value"
  end

  * The dec sweep's points lie 2.3% apart, and a straight line between them reads the
  * edge up to 0.4% low: enough to move a half-step by a tenth of its 3% bound. A
  * 21-point sweep over 4% around it reads it to 0.01%.
  if $trim_coarse > 0
    let trim_lo = 0.98*$trim_coarse
    let trim_hi = 1.02*$trim_coarse
    ac lin 21 $&trim_lo $&trim_hi
    let trim_fine = db($trim_out)
    let trim_edge = $trim_coarse
    meas ac trim_edge when trim_fine=$trim_g0_value fall=last
  else
    let trim_edge = $trim_coarse
  end
  let trim_edge_mhz = trim_edge/1e6
  let trim_prev = $trim_prev_mhz
  echo "trim_edge_mhz_code$code = $&trim_edge_mhz"

  * half-step to the code below, a die midway between the two edges missing 10 MHz by
  * (f1 - f2)/(f1 + f2); a code with no edge makes it 100%
  if $?trim_step_from
    if $code > $trim_step_from
      if $code <= $trim_step_to
        let trim_half = 100
        if trim_prev > 0
          if trim_edge > 0
            let trim_half = 100*abs(trim_prev - trim_edge_mhz)/(trim_prev + trim_edge_mhz)
          end
        end
        if trim_half > $trim_step
          set trim_step = "$&trim_half"
        end
      end
    end
  end
  set trim_prev_mhz = "$&trim_edge_mhz"
  if $code = 8
    set trim_edge_code8 = "$&trim_edge_mhz"
  end
  if trim_edge > 0
    let trim_miss = abs(trim_edge - 10e6)
    if trim_miss < $trim_err
      set trim_err = "$&trim_miss"
      set trim_code = $code
      set trim_edge_selected = "$&trim_edge_mhz"
    end
  end
  * the next code: the table's next, or the bisection's
  set trim_next = -1
  if $trim_mode = 0
    if $code < 15
      let trim_next_v = $code + 1
      set trim_next = "$&trim_next_v"
    end
  end
  if $trim_mode = 1
    if $code < 15
      let trim_next_v = $code + 1
      set trim_next = "$&trim_next_v"
    end
    if trim_edge > 0
      if trim_edge < 10e6
        set trim_next = -1
      end
    end
  end
  if $trim_mode = 2
    if trim_edge > 0
      if trim_edge < 10e6
        set trim_hi = $code
      else
        let trim_lo_v = $code + 1
        set trim_lo = "$&trim_lo_v"
      end
      if $trim_lo < $trim_hi
        let trim_next_v = floor(($trim_lo + $trim_hi)/2)
        set trim_next = "$&trim_next_v"
      end
    else
      echo "trim: code $code has no edge, the search goes through the codes from 0"
      set trim_mode = 1
      set trim_next = 0
    end
  end

  destroy all
end
echo "trim_code = $trim_code"
echo "trim_runs = $trim_runs"

* worst half-step over the codes from trim_step_from to trim_step_to, where the deck sets them
if $?trim_step_from
  echo "trim_step_pct = $trim_step"
end

* the bench goes on at the chosen code; with no edge at any code, at code 8, and says so
set trim_used = $trim_code
if $trim_code < 0
  echo "trim: no code gives an edge, this bench runs at code 8"
  set trim_used = 8
end
echo "trim_used = $trim_used"
alterparam code = $trim_used
