* trim search: sixteen AC runs, the code whose edge lies nearest 10 MHz
* The deck sets trim_out, the differential output that the search reads.
* The edge is the last frequency where the gain falls through its DC value.
set trim_code = -1
set trim_err = 1e30
set trim_edge_code8 = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  ac dec 100 10k 40meg
  let trim_hdb = db($trim_out)
  let trim_g0 = trim_hdb[0]
  let trim_edge = -1
  meas ac trim_edge when trim_hdb=$&trim_g0 fall=last
  let trim_peak = -100
  meas ac trim_peak max trim_hdb from=1meg to=20meg
  let trim_peak_db = trim_peak - trim_g0
  let trim_edge_mhz = trim_edge/1e6
  echo "trim_edge_mhz_code$code = $&trim_edge_mhz"
  echo "trim_peak_db_code$code = $&trim_peak_db"
  if $code = 8
    set trim_edge_code8 = "$&trim_edge_mhz"
  end
  if trim_edge > 0
    let trim_miss = abs(trim_edge - 10e6)
    if trim_miss < $trim_err
      set trim_err = "$&trim_miss"
      set trim_code = $code
    end
  end
  destroy all
end
echo "trim_code = $trim_code"

* the bench goes on at the chosen code; with no edge at any code, at code 8, and says so
set trim_used = $trim_code
if $trim_code < 0
  echo "trim: no code gives an edge, this bench runs at code 8"
  set trim_used = 8
end
echo "trim_used = $trim_used"
alterparam code = $trim_used
