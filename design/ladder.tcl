#!/usr/bin/env tclsh
# Leapfrog synthesis of the channel filter: doubly terminated LC ladder, scaled states,
# resistor values with the typical predistortion, and the ladder's own noise.
# Usage: tclsh design/ladder.tcl ?-check?   (-check exits non-zero if the ladder misses the target)

set order 6
set ripple_db 1.0
set edge_hz 10e6
set cref 2.5e-12
set ota_wt_hz 300e6
set noise_temp_c 85.0
set resistor_width_um 1.41

# res_high_po at W = 1.41 um, tt, 27 C: R = slope * L + ends, from two lengths (10 and 40 um) in ngspice
set ohm_per_um 230.3
set end_ohm 278.0

set pi [expr {acos(-1)}]
set kboltz 1.380649e-23

# complex arithmetic on {re im} pairs
proc cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc creal {x} { list $x 0.0 }

# Chebyshev prototype (Matthaei's closed form). Even order: the load is tanh^2(beta/4) of the source.
proc chebyshev {n ripple} {
    set pi [expr {acos(-1)}]
    set beta [expr {log(1.0/tanh($ripple/17.3718))}]
    set gamma [expr {sinh($beta/(2.0*$n))}]
    for {set k 1} {$k <= $n} {incr k} {
        lappend a [expr {sin((2*$k - 1)*$pi/(2.0*$n))}]
        lappend b [expr {$gamma*$gamma + pow(sin($k*$pi/$n), 2)}]
    }
    set g [list [expr {2.0*[lindex $a 0]/$gamma}]]
    for {set k 2} {$k <= $n} {incr k} {
        set prev [lindex $g end]
        lappend g [expr {4.0*[lindex $a [expr {$k-2}]]*[lindex $a [expr {$k-1}]]/([lindex $b [expr {$k-2}]]*$prev)}]
    }
    set load [expr {$n % 2 ? 1.0 : pow(tanh($beta/4.0), 2)}]
    list $g $load
}

# Ladder Rs=1, C1 shunt, L2 series, ..., L6 series, RL. Walk back from Vout = 1:
# returns {vin V1 I2 V3 I4 V5 I6} at angular frequency w (normalised).
proc ladder_states {g load w} {
    set s [list 0.0 $w]
    set vout [creal 1.0]
    set current [cdiv $vout [creal $load]]
    set voltage $vout
    set states {}
    for {set k [llength $g]} {$k >= 1} {incr k -1} {
        set element [creal [lindex $g [expr {$k-1}]]]
        if {$k % 2 == 0} {
            # series inductor carries the branch current
            set states [linsert $states 0 $current]
            set voltage [cadd $voltage [cmul [cmul $s $element] $current]]
        } else {
            set states [linsert $states 0 $voltage]
            set current [cadd $current [cmul [cmul $s $element] $voltage]]
        }
    }
    set vin [cadd $voltage $current]
    list $vin {*}$states
}

proc target_response {w} {
    set s [list 0.0 $w]
    set d [creal 1.0]
    foreach {b c} {0.1244 0.9907 0.3398 0.5577 0.4641 0.1247} {
        set d [cmul $d [cadd [cmul $s $s] [cadd [cmul $s [creal $b]] [creal $c]]]]
    }
    cabs [cdiv [creal 0.06891] $d]
}

# Gaussian elimination for a small complex system
proc csolve {matrix rhs} {
    set n [llength $rhs]
    for {set i 0} {$i < $n} {incr i} {
        set pivot [lindex $matrix $i $i]
        for {set r [expr {$i+1}]} {$r < $n} {incr r} {
            set f [cdiv [lindex $matrix $r $i] $pivot]
            for {set c $i} {$c < $n} {incr c} {
                lset matrix $r $c [csub [lindex $matrix $r $c] [cmul $f [lindex $matrix $i $c]]]
            }
            lset rhs $r [csub [lindex $rhs $r] [cmul $f [lindex $rhs $i]]]
        }
    }
    set x [lrepeat $n [creal 0.0]]
    for {set i [expr {$n-1}]} {$i >= 0} {incr i -1} {
        set acc [lindex $rhs $i]
        for {set c [expr {$i+1}]} {$c < $n} {incr c} {
            set acc [csub $acc [cmul [lindex $matrix $i $c] [lindex $x $c]]]
        }
        lset x $i [cdiv $acc [lindex $matrix $i $i]]
    }
    return $x
}

lassign [chebyshev $order $ripple_db] g load

# prototype against the specification's function, normalised to DC
set dc [lindex [ladder_states $g $load 1e-9] 0]
set h0 [expr {1.0/[cabs $dc]}]
set worst_db 0.0
foreach w {0.05 0.2 0.4 0.6 0.8 0.9 0.95 0.99 1.0 1.05 1.2 1.5 2.0} {
    set ladder [expr {1.0/[cabs [lindex [ladder_states $g $load $w] 0]]/$h0}]
    set err [expr {abs(20*log10($ladder/[target_response $w]))}]
    if {$err > $worst_db} { set worst_db $err }
}

# state peaks over frequency, each against Vin (output state = Vout/RL)
set points 4000
set peak [lrepeat $order 0.0]
set out_peak 0.0
for {set i 0} {$i < $points} {incr i} {
    set w [expr {pow(10.0, -2.0 + 2.7*$i/($points-1))}]
    set states [ladder_states $g $load $w]
    set vin [lindex $states 0]
    for {set k 0} {$k < $order} {incr k} {
        set m [expr {[cabs [lindex $states [expr {$k+1}]]]/[cabs $vin]/$h0}]
        if {$m > [lindex $peak $k]} { lset peak $k $m }
    }
    set m [expr {1.0/[cabs $vin]/$h0}]
    if {$m > $out_peak} { set out_peak $m }
}

# state scale: every integrator peaks with the output; the last one IS the output
set scale {}
for {set k 0} {$k < $order} {incr k} { lappend scale [expr {[lindex $peak $k]/$out_peak}] }
lset scale end [expr {1.0/$load}]

# leapfrog state matrix of the prototype (Rs = 1), differential states
set a [lrepeat $order [lrepeat $order 0.0]]
for {set k 0} {$k < $order} {incr k} {
    set e [lindex $g $k]
    if {$k > 0} { lset a $k [expr {$k-1}] [expr {1.0/$e}] }
    if {$k < $order-1} { lset a $k [expr {$k+1}] [expr {-1.0/$e}] }
}
lset a 0 0 [expr {-1.0/[lindex $g 0]}]
lset a end end [expr {-$load/[lindex $g end]}]
set b0 [expr {1.0/[lindex $g 0]/$h0}]

# scaled: A'kj = Akj sj / sk, b' = b / s1
set cw [expr {$cref*2*$pi*$edge_hz}]
set names {}
for {set k 0} {$k < $order} {incr k} {
    for {set j 0} {$j < $order} {incr j} {
        set v [lindex $a $k $j]
        if {$v == 0.0} continue
        set v [expr {$v*[lindex $scale $j]/[lindex $scale $k]}]
        lset a $k $j $v
        dict set ideal [expr {$k+1}] [expr {$j+1}] [expr {1.0/($cw*abs($v))}]
        dict set sign [expr {$k+1}] [expr {$j+1}] [expr {$v < 0 ? "inverting" : "direct"}]
    }
}
set b0 [expr {$b0/[lindex $scale 0]}]
dict set ideal 1 in [expr {1.0/($cw*$b0)}]
dict set sign 1 in inverting

# predistortion: finite wt lowers integrator k's gain by 1 + sum(G)/(C wt)
set wt [expr {2*$pi*$ota_wt_hz}]
set final $ideal
dict for {k row} $ideal {
    set factor 1.0
    for {set pass 0} {$pass < 4} {incr pass} {
        set sum 0.0
        dict for {j r} $row { set sum [expr {$sum + $factor/$r}] }
        set factor [expr {1.0 + $sum/($cref*$wt)}]
    }
    dict for {j r} $row { dict set final $k $j [expr {$r/$factor}] }
    dict set predistortion $k $factor
}

# ladder noise at the output: each resistor (one a side) injects 4kT/R into its integrator
set temp_k [expr {$noise_temp_c + 273.15}]
set total 0.0
set f_lo 1e3
set f_hi 20e6
set steps 400
set previous_f 0.0
set previous_psd 0.0
for {set i 0} {$i <= $steps} {incr i} {
    set f [expr {$f_lo*pow($f_hi/$f_lo, double($i)/$steps)}]
    set s [list 0.0 [expr {2*$pi*$f}]]
    # (s C - G) x = e_k / ... ; build sC I - C w0 A'
    set m {}
    for {set r 0} {$r < $order} {incr r} {
        set row {}
        for {set c 0} {$c < $order} {incr c} {
            set entry [creal [expr {-$cw*[lindex $a $r $c]}]]
            if {$r == $c} { set entry [cadd $entry [cmul $s [creal $cref]]] }
            lappend row $entry
        }
        lappend m $row
    }
    set psd 0.0
    dict for {k row} $final {
        set rhs [lrepeat $order [creal 0.0]]
        lset rhs [expr {$k-1}] [creal 1.0]
        set gain [cabs [lindex [csolve $m $rhs] end]]
        dict for {j r} $row {
            set psd [expr {$psd + 2*4*$kboltz*$temp_k/$r*$gain*$gain}]
        }
    }
    if {$i > 0} { set total [expr {$total + 0.5*($psd + $previous_psd)*($f - $previous_f)}] }
    set previous_f $f
    set previous_psd $psd
}

puts "prototype: 1 dB Chebyshev, order $order, Rs = 1, RL = [format %.5f $load]"
set k 1
foreach e $g {
    puts [format "  %s%d = %.5f" [expr {$k % 2 ? "C" : "L"}] $k $e]
    incr k
}
puts [format "ladder against the specification's function: worst %.4f dB (13 frequencies, 0.05 to 2 x edge)" $worst_db]
puts [format "integrator capacitor Cref = %.2f pF a side, edge %.1f MHz, OTA wt %.0f MHz for the predistortion" \
    [expr {$cref*1e12}] [expr {$edge_hz/1e6}] [expr {$ota_wt_hz/1e6}]]
puts "resistors, each a side (into integrator k from j; 'in' is the filter input):"
puts "  k  j    ideal_ohm   predistorted_ohm   L_um(W=1.41)   sign"
dict for {k row} $final {
    dict for {j r} $row {
        puts [format "  %d  %-3s %10.1f %14.1f %14.2f      %s" $k $j [dict get $ideal $k $j] $r \
            [expr {($r - $end_ohm)/$ohm_per_um}] [dict get $sign $k $j]]
    }
}
dict for {k f} $predistortion { puts [format "  predistortion I%d: 1 + %.4f" $k [expr {$f - 1}]] }
puts [format "ladder noise, 1 kHz to 20 MHz at %.0f C, differential: %.1f uVrms" $noise_temp_c [expr {sqrt($total)*1e6}]]

if {[lindex $argv 0] eq "-check" && $worst_db > 0.01} {
    puts stderr "ladder misses the specification's function by $worst_db dB"
    exit 1
}
