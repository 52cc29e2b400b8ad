# Tests of the model bench's figures (benches/model_fit.tcl): the integrator fit, the cubic
# term, the rails, the sine fit, the one-bin DFT, the edge search and the model's gain against
# the transistors', each on a case whose answer is known another way
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases model]
source [file join $here .. benches model_fit.tcl]
set pi [expr {acos(-1)}]

proc near {got expected tolerance} {
    expr {abs($got / $expected - 1) <= $tolerance ? "within" : "$got against $expected"}
}

# ---- integrator fit ----------------------------------------------------------------

# H = s (1 - j w lag) / (loss + j w tau), the fit's own form, at 1 to 20 MHz
proc exact_points {sign tau loss lag} {
    set points {}
    for {set f 1e6} {$f <= 20.01e6} {set f [expr {$f + 0.25e6}]} {
        set w [expr {2 * $::pi * $f}]
        set nr [expr {$sign * 1.0}]
        set ni [expr {-$sign * $w * $lag}]
        set di [expr {$w * $tau}]
        set dd [expr {$loss * $loss + $di * $di}]
        lappend points [list $f [expr {($nr * $loss + $ni * $di) / $dd}] [expr {($ni * $loss - $nr * $di) / $dd}]]
    }
    return $points
}

test integrator-exact {tau, loss and lag of the fit's own form, inverting and direct} -body {
    set out {}
    foreach sign {-1 1} {
        set fit [modelfit::integrator [exact_points $sign 20e-9 6e-4 0.4e-9] $sign]
        lappend out [near [dict get $fit tau] 20e-9 1e-9] [near [dict get $fit loss] 6e-4 1e-6] \
            [near [dict get $fit lag] 0.4e-9 1e-7] [expr {abs([dict get $fit misfit_deg]) < 1e-6}]
    }
    return $out
} -result {within within within 1 within within within 1}

test integrator-lead {a net lead reads as a negative lag} -body {
    set fit [modelfit::integrator [exact_points -1 15e-9 0 -0.2e-9] -1]
    near [dict get $fit lag] -0.2e-9 1e-7
} -result within

# inverting RC integrators in ngspice (tests/cases/model/integrator.sp): a series resistor
# of 250 ohm and of -250 ohm beside each capacitor, a lead and a lag of 0.5 ns
proc spice_points {} {
    set folder [makeDirectory model_fit_run]
    set here [pwd]
    cd $folder
    exec ngspice -b [file join $::cases integrator.sp] > run.log 2>@1
    cd $here
    modelfit::read_wrdata [file join $folder integrator.txt] 2
}

test integrator-spice {sections of known tau, loss and lead or lag from ngspice} -body {
    set out {}
    foreach points [spice_points] lag {-0.5e-9 0.5e-9} {
        set fit [modelfit::integrator $points -1]
        lappend out [near [dict get $fit tau] 20.0002e-9 1e-5] [near [dict get $fit lag] $lag 1e-4] \
            [near [dict get $fit loss] 1e-5 0.01]
    }
    return $out
} -result {within within within within within within}

test integrator-wrong-sign {the same section read as a direct input is an error} -body {
    modelfit::integrator [lindex [spice_points] 0] 1
} -returnCodes error -match glob -result {*does not integrate with sign 1}

test wrdata-garbled {an unreadable value is an error} -body {
    modelfit::read_wrdata [file join $cases garbled.txt] 1
} -returnCodes error -match glob -result {*value is not a number: 'x'}

test wrdata-columns {a file with the wrong number of vectors is an error} -body {
    modelfit::read_wrdata [file join $cases garbled.txt] 2
} -returnCodes error -match glob -result {*expected 6 columns*}

# ---- cubic term and rails ----------------------------------------------------------

# x = A1 cos(w1 t + p1) + A2 cos(w2 t + p2), v = x + c x^3, 10 us at 1 ns, A = 0.25. The
# product is (3/4) |c| A^3 and the tone A (1 + (9/4) c A^2), so IM3 reads -60.54 dBc for
# c = -0.02 and -60.58 dBc for c = 0.02.
proc two_tones {c} {
    set samples {}
    for {set n 0} {$n < 10000} {incr n} {
        set t [expr {$n * 1e-9}]
        set x [expr {0.25 * cos(2 * $::pi * 4e6 * $t + 0.3) + 0.25 * cos(2 * $::pi * 5e6 * $t - 1.1)}]
        lappend samples [expr {$x + $c * $x ** 3}]
    }
    return $samples
}

test cubic-both-signs {the cubic term with its sign, and IM3 in dBc} -body {
    set out {}
    foreach c {-0.02 0.02} {
        set fit [modelfit::two_tone_cubic [two_tones $c] 1e-9 4e6 5e6]
        lappend out [near [dict get $fit cubic] $c 0.01] [format %.2f [dict get $fit im3_dbc]]
    }
    return $out
} -result {within -60.54 within -60.58}

# tones of 0.25 and 0.2 V, products of 1e-4 and 3e-5 V: the worst product against the
# smaller tone is -66.02 dBc, whichever tone and product is the larger
proc planted {t1 t2 low high} {
    set samples {}
    for {set n 0} {$n < 10000} {incr n} {
        set t [expr {$n * 1e-9}]
        lappend samples [expr {$t1 * cos(2 * $::pi * 4e6 * $t) + $t2 * cos(2 * $::pi * 5e6 * $t + 1) \
            + $low * cos(2 * $::pi * 3e6 * $t + 2) + $high * cos(2 * $::pi * 6e6 * $t - 2)}]
    }
    return $samples
}

test im3-worst {the larger product against the smaller tone, in both orders} -body {
    lmap args {{0.25 0.2 1e-4 3e-5} {0.2 0.25 3e-5 1e-4}} {
        format %.2f [modelfit::im3_dbc [planted {*}$args] 1e-9 4e6 5e6]
    }
} -result {-66.02 -66.02}

test im3-floor {two pure tones on the record's bins leave no product} -body {
    expr {[modelfit::im3_dbc [two_tones 0] 1e-9 4e6 5e6] < -200}
} -result 1

test dft-off-bin {a tone off the record's bins is an error} -body {
    modelfit::dft_amplitude [two_tones 0] 1e-9 4.05e6
} -returnCodes error -match glob -result {*not on a bin*}

proc clipped {top bottom} {
    set points {}
    for {set i -9} {$i <= 9} {incr i} {
        set u [expr {0.05 * $i}]
        lappend points [list $u [expr {max(-$bottom, min($top, 5.0 * $u))}]]
    }
    return $points
}

test rail-smaller-side {the rail is the smaller extreme, in either order} -body {
    list [modelfit::rail [clipped 1.5 1.4]] [modelfit::rail [clipped 1.4 1.5]] [modelfit::rail [lreverse [clipped 1.5 1.4]]]
} -result {1.4 1.4 1.4}

test rail-unsaturated {a sweep that ends in the linear range is an error} -body {
    modelfit::rail [clipped 5 5]
} -returnCodes error -result {the sweep ends before the output reaches its rail}

# ---- sine fit ------------------------------------------------------------------------

test sine-amplitude {one tone and a constant over a record of no whole number of periods} -body {
    set samples {}
    for {set n 0} {$n < 1234} {incr n} {
        set t [expr {3e-9 + $n * 1e-9}]
        lappend samples [expr {0.1 + 0.37 * cos(2 * $::pi * 7.3e6 * $t + 0.7)}]
    }
    near [modelfit::sine_amplitude $samples 1e-9 7.3e6 3e-9] 0.37 1e-9
} -result within

test sine-dc {at 0 Hz the level of a constant record} -body {
    near [modelfit::sine_amplitude [lrepeat 100 -0.0123] 1e-9 0 0] -0.0123 1e-12
} -result within

# ---- edge search ---------------------------------------------------------------------

# the specification's function, 10 MHz ripple-band edge; damping of the Q = 8 pair given
proc chebyshev_db {f damp} {
    set w [expr {$f / 10e6}]
    set power 1.0
    foreach w0sq {0.9907 0.5577 0.1247} d [list $damp 0.3398 0.4641] {
        set power [expr {$power * $w0sq * $w0sq / (($w0sq - $w * $w) ** 2 + ($d * $w) ** 2)}]
    }
    expr {10 * log10($power)}
}
proc chebyshev_sweep {damp frequencies} {
    lmap f $frequencies { list $f [chebyshev_db $f $damp] }
}
# the last fall through the DC gain by bisection on a fine scan
proc true_edge {damp} {
    for {set f 30e6} {$f > 1e5} {set f [expr {$f - 1e4}]} {
        if {[chebyshev_db $f $damp] >= 0} {
            set low $f
            set high [expr {$f + 1e4}]
            for {set i 0} {$i < 50} {incr i} {
                set mid [expr {0.5 * ($low + $high)}]
                if {[chebyshev_db $mid $damp] >= 0} { set low $mid } else { set high $mid }
            }
            return $low
        }
    }
    return -1
}

test edge-chebyshev {the specification's function falls through its DC gain at 10 MHz} -body {
    lassign [modelfit::edge_search {chebyshev_sweep 0.1244}] found dc
    list [near $found [true_edge 0.1244] 1e-4] [near $found 10e6 1e-3] [format %.3f $dc]
} -result {within within 0.000}

# With the Q = 8 pair damped 40% more, its lobe sinks under the DC gain and the edge drops
# to the fall before it.
test edge-sunk-lobe {a sunk last lobe moves the edge down to the earlier fall} -body {
    lassign [modelfit::edge_search {chebyshev_sweep 0.174}] found
    set known [true_edge 0.174]
    list [near $found $known 1e-4] [expr {$known < 9e6}]
} -result {within 1}

test edge-none {a gain that only falls from DC has no edge} -body {
    lindex [modelfit::edge_search {chebyshev_sweep 3.0}] 0
} -result -1

test edge-order {frequencies out of order are an error} -body {
    modelfit::edge {{2e6 0.5} {1e6 -1}} 0
} -returnCodes error -match glob -result {frequencies not ascending*}

# ---- records -------------------------------------------------------------------------

test records-short {a block with fewer samples than its header counts is an error} -body {
    modelfit::read_records [file join $cases short.rec]
} -returnCodes error -match glob -result {*short record}

test records-garbled {a header that is not a block's is an error} -body {
    modelfit::read_records [file join $cases garbled.rec]
} -returnCodes error -match glob -result {*not a block header*}

# ---- the model against the transistors ----------------------------------------------

# the RC lowpass of tests/cases/model/comparison_rc.sp from ngspice, against its own gain
# computed here at the model's frequencies (the passband points and the edge search's six
# digits), 0.2 dB higher: the difference re DC is zero, within the 5 ppm of the frequencies.
# At 1 and 20 MHz the RC reads -10 log10(1.01) and -10 log10(5) dB.
proc rc_db {f} { expr {-10 * log10(1 + ($f / (1 / (2 * $::pi * 1e3 * 15.9155e-12))) ** 2)} }
proc rc_run {} {
    set folder [makeDirectory model_comparison_run]
    set here [pwd]
    cd $folder
    exec ngspice -b [file join $::cases comparison_rc.sp] > run.log 2>@1
    cd $here
    concat [modelfit::read_gain [file join $folder rc_passband.txt]] [modelfit::read_gain [file join $folder rc_band.txt]]
}
proc rc_model {} {
    set points {}
    foreach f {0 0.5e6 1e6 1.5e6} { lappend points [list $f [expr {[rc_db $f] + 0.2}]] }
    for {set i 0} {$i <= 100} {incr i} {
        set f [format %.6g [expr {2e6 * pow(10, $i / 100.0)}]]
        lappend points [list $f [expr {[rc_db $f] + 0.2}]]
    }
    return $points
}

test comparison-rc {ngspice's RC against its own gain at the model's frequencies} -body {
    set rows [modelfit::comparison [rc_model] [rc_run]]
    set worst 0.0
    foreach row $rows { set worst [expr {max($worst, abs([lindex $row 3]))}] }
    lassign [lindex $rows 0] f0 m0 t0
    lassign [lindex $rows 2] f2 m2 t2
    lassign [lindex $rows end] f20 m20 t20
    list [llength $rows] $f0 [format %.4f $m0] [format %.4f $t0] [expr {$worst < 1e-4}] \
        $f2 [format %.4f $t2] $f20 [format %.3f $t20]
} -result {105 0 0.2000 0.0000 1 1e6 -0.0432 2e+07 -6.990}

test comparison-tilt {a tilt of 0.01 dB per MHz on the model reads as the difference} -body {
    set transistors {{0 -0.1} {1e6 0.5} {2e6 -1} {10e6 -3}}
    set model {{0 0.05} {1e6 0.66} {2.00001e6 -0.83} {10e6 -2.75}}
    lmap row [modelfit::comparison $model $transistors] { format %.4f [lindex $row 3] }
} -result {0.0000 0.0100 0.0200 0.1000}

test comparison-missing {a model frequency with no transistor point is an error} -body {
    modelfit::comparison [rc_model] [lreplace [rc_run] 50 50]
} -returnCodes error -match glob -result {no transistor point at *}

test comparison-no-dc {points that do not start at DC are an error} -body {
    modelfit::comparison {{1e6 0} {2e6 -1}} {{0 0} {1e6 0} {2e6 -1}}
} -returnCodes error -result {the model points do not start at 0 Hz}

test comparison-garbled-point {a gain that is not a number is an error} -body {
    modelfit::comparison {{0 0} {1e6 nan}} {{0 0} {1e6 0}}
} -returnCodes error -match glob -result {a model gain is not a number*}

test gain-garbled {an unreadable gain in the transistors' file is an error} -body {
    modelfit::read_gain [file join $cases garbled_gain.txt]
} -returnCodes error -match glob -result {*value is not a number: 'x'}

test gain-columns {a file of more than one vector is an error} -body {
    modelfit::read_gain [file join $cases columns_gain.txt]
} -returnCodes error -match glob -result {*expected 2 columns*}

test gain-missing {a missing file is an error} -body {
    modelfit::read_gain [file join $cases no_such_gain.txt]
} -returnCodes error -match glob -result {no file *}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
