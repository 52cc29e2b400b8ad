# Tests of the real-number model (model/cascodeladder_model.sv) in Icarus: its response
# against its own state equations solved here, and its parameter file's checks
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases model]
set pi [expr {acos(-1)}]
source [file join $root benches model.tcl]

set folder [makeDirectory model_run]
set step 1.0
exec iverilog -g2012 -P model_measure.STEP_NS=$step -o [file join $folder model.vvp] \
    [file join $root rtl wake_seq.sv] [file join $root model cascodeladder_model.sv] \
    [file join $root tb model_measure.sv]

# the synthesis's ideal integrators (model::ideal_fits): weights and the six taus
proc ideal_ladder {} {
    set text [model::ladder]
    set fits [model::ideal_fits $text]
    list [model::weights [model::synthesis $text]] [lmap k {1 2 3 4 5 6} { dict get $fits $k 0 tau }]
}

proc parameters {name cubic loss lag} {
    set text [model::ladder]
    set fits [model::ideal_fits $text]
    foreach k {1 2 3 4 5 6} {
        foreach code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
            dict set fits $k $code loss $loss
            dict set fits $k $code lag $lag
        }
    }
    model::parameter_file [file join $::folder $name] tt 0.7 2.0 $cubic [model::weights [model::synthesis $text]] $fits
}

# the state equations at j w: (j w tau_i + loss) x_i - sum_j w_ij (1 - j w lag) x_j = b_i u,
# output v_6 = (1 - j w lag) x_6; gain in dB
proc equations_db {f loss lag} {
    lassign [ideal_ladder] weights taus
    set w [expr {2 * $::pi * $f}]
    set matrix {}
    set rhs {}
    for {set i 0} {$i < 6} {incr i} {
        set row {}
        for {set j 0} {$j < 6} {incr j} {
            set weight [lindex $weights $i $j]
            set re [expr {-$weight}]
            set im [expr {$weight * $w * $lag}]
            if {$i == $j} {
                set re [expr {$re + $loss}]
                set im [expr {$im + $w * [lindex $taus $i]}]
            }
            lappend row [list $re $im]
        }
        lappend matrix $row
        lappend rhs [list [lindex $weights $i 6] 0.0]
    }
    set x [complex_solve $matrix $rhs]
    lassign [lindex $x 5] re im
    set out_re [expr {$re + $w * $lag * $im}]
    set out_im [expr {$im - $w * $lag * $re}]
    expr {20 * log10(hypot($out_re, $out_im))}
}

proc complex_solve {matrix rhs} {
    set n [llength $rhs]
    for {set c 0} {$c < $n} {incr c} {
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            set f [cdiv [lindex $matrix $r $c] [lindex $matrix $c $c]]
            for {set j $c} {$j < $n} {incr j} {
                lset matrix $r $j [csub [lindex $matrix $r $j] [cmul $f [lindex $matrix $c $j]]]
            }
            lset rhs $r [csub [lindex $rhs $r] [cmul $f [lindex $rhs $c]]]
        }
    }
    set x [lrepeat $n {0.0 0.0}]
    for {set r [expr {$n - 1}]} {$r >= 0} {incr r -1} {
        set acc [lindex $rhs $r]
        for {set j [expr {$r + 1}]} {$j < $n} {incr j} { set acc [csub $acc [cmul [lindex $matrix $r $j] [lindex $x $j]]] }
        lset x $r [cdiv $acc [lindex $matrix $r $r]]
    }
    return $x
}
proc cmul {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}] }
proc csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}

# the model's gains through the bench's own run and sine fit; the frequencies here lie far
# apart, so each settles for 6 us
proc model_db {parameters frequencies} {
    set ::env(SIGNOFF_DIR) $::folder
    set model::settle_ns 6000
    set model::settle_worst 0
    model::measure $parameters 8 $frequencies
}

set frequencies {0 6e6 9.9e6 13e6}

# The ideal ladder is the specification's function: 0 dB at DC, the edge at 10 MHz where
# it falls through 0 dB.
test ideal-ladder {the model with the synthesis's values against its equations} -body {
    set worst 0
    foreach point [model_db [parameters ideal.par 0 0 0] $frequencies] {
        lassign $point f db
        set gap [expr {abs($db - [equations_db $f 0 0])}]
        if {$gap > $worst} { set worst $gap }
    }
    list [expr {$worst < 0.005 ? "within" : "off by $worst dB"}] [format %.3f [equations_db 0 0 0]] \
        [format %.2f [equations_db 10e6 0 0]]
} -result {within 0.000 0.00}

# A lag of 0.3 ns on every integrator (about 1.1 deg at 10 MHz) with a loss of 1e-3: the
# model's phase terms and losses against the same equations.
test lag-and-loss {phase terms and losses against the equations} -body {
    set worst 0
    foreach point [model_db [parameters lag.par 0 1e-3 0.3e-9] $frequencies] {
        lassign $point f db
        set gap [expr {abs($db - [equations_db $f 1e-3 0.3e-9])}]
        if {$gap > $worst} { set worst $gap }
    }
    list [expr {$worst < 0.005 ? "within" : "off by $worst dB"}] [expr {[equations_db 9.9e6 1e-3 0.3e-9] > 1.5}]
} -result {within 1}

# Ideal integrators from a hand-written printout at Cref = 2 pF: tau = ideal R of the
# principal input times Cref (20, 25, 30, 10, 15 and 40 ns), the predistorted column unused.
proc ideal_case {name} {
    set fits [model::ideal_fits [deck::read_file [file join $::cases $name]]]
    set taus [lmap k {1 2 3 4 5 6} { format %.4g [expr {[dict get $fits $k 0 tau] * 1e9}] }]
    set last [dict get $fits 6 15]
    list $taus [format %.4g [expr {[dict get $last tau] * 1e9}]] [dict get $last loss] [dict get $last lag]
}

test ideal-fits {tau from the ideal resistor and Cref, no loss, no lag} -body {
    ideal_case ladder.txt
} -result {{20 25 30 10 15 40} 40 0.0 0.0}

test ideal-fits-garbled {a garbled Cref is no capacitor} -body {
    ideal_case ladder_garbled.txt
} -returnCodes error -result {design/ladder.tcl printed no integrator capacitor}

test ideal-fits-short {a missing principal resistor fails} -body {
    ideal_case ladder_short.txt
} -returnCodes error -result {no synthesis resistor into I6 from 5}

# the parameter file: a missing, short or garbled file stops the model
proc run_model {parameters} {
    set status [catch {exec vvp -n [file join $::folder model.vvp] +cascodeladder_params=$parameters \
        +stimulus=[file join $::folder sweep1.stim] +record=[file join $::folder check.rec] +code=8} message]
    list $status [regexp -inline {cascodeladder_model: [^\n]*} $message]
}

test missing-file {no parameter file is fatal} -body {
    run_model [file join $folder none.par]
} -match glob -result {1 {{cascodeladder_model: cannot open *none.par}}}

test short-file {a file that ends early is fatal} -body {
    run_model [file join $cases short.par]
} -match glob -result {1 {{cascodeladder_model: *no number for weight}}}

test garbled-file {a word where a number stands is fatal} -body {
    run_model [file join $cases garbled.par]
} -match glob -result {1 {{cascodeladder_model: *no number for rail}}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
