# Tests of the trim law fit (design/trim_fit.tcl) on tests/cases/trimfit: trim tables that
# are exactly K/(C(k) + a), whose fits, margins and best law are known in closed form
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases trimfit]
source [file join $root design trim_fit.tcl]

# the cases' corners: K (MHz) and a; the bank is 0.63 + 0.05 k at nominal
set truth {tt {10.3 0.02} ss_cold {8.4 0.01} ss_hot {7.8 0.02} ff_cold {14.2 0.03} ff_hot {13.5 0.03}}

proc run_fit {runs args} {
    exec tclsh [file join $::root design trim_fit.tcl] -runs [file join $::cases $runs] \
        -netlist [file join $::cases intcap.spice] -limits [file join $::cases limits.toml] {*}$args
}

# margins of a binary law in closed form: the slowest corner is ss_hot, the fastest ff_cold,
# and the half-step falls with the code, so the worst is the lowest pair that a die spread%
# slower than ss_hot needs, at the corner with the least offset
proc closed_form {c0 unit {spread 0.0}} {
    lassign [dict get $::truth tt] gain offset
    set typical [expr {5 - 100*abs($gain/($c0 + 8*$unit + $offset)/10 - 1)}]
    lassign [dict get $::truth ff_cold] gain offset
    set fast [expr {3 - 100*($gain/($c0 + 15*$unit + $offset)/10 - 1)}]
    lassign [dict get $::truth ss_hot] gain offset
    set target [expr {10.0*(1 + $spread/100.0)}]
    set low [expr {max(0, min(15, int(floor(($gain/$target - $offset - $c0)/$unit))))}]
    set least_offset 0.01
    set worst [expr {100*$unit/(2*($c0 + $least_offset) + $unit*(2*$low + 1))}]
    set bottom [expr {$gain/($c0 + $offset)}]
    set slow [expr {3 + 100*($bottom/10 - 1)}]
    if {$bottom < $target} { set worst [expr {max($worst, 100*(1 - $bottom/$target))}] }
    return [list $typical $fast $slow [expr {3 - $worst}]]
}
proc binary_law {c0 unit} { lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {$c0 + $unit*$code}} }

set exact [run_fit exact]

test fit-recovers {every corner's K and a read back from its table} -body {
    set misses {}
    dict for {corner pair} $truth {
        lassign $pair gain offset
        if {![regexp -line "^\\| $corner \\| nom \\| (\\S+) \\| (\\S+) \\|" $exact -> got_gain got_offset]
            || abs($got_gain - $gain) > 0.001 || abs($got_offset - $offset) > 0.0001} {
            lappend misses $corner
        }
    }
    set misses
} -result {}

test margins-now {the drawn law's margins, the worst pair and the codes dies need} -body {
    regexp -line {^bank now, measured\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+worst half-step (\S+)% \(([^)]*)\), codes (\S+)$} $exact -> typical fast slow step worst where codes
    list [lmap value [closed_form 0.63 0.05 1.5] {format %.2f $value}] [list $typical $fast $slow $step] $where $codes
} -result {{3.10 2.29 23.00 -0.27} {3.10 2.29 23.00 -0.27} {ss_cold, codes 2-3} 2-15}

# the best binary law in closed form over a grid of C(0) and unit: typ and step at their
# floors (0.3 and 0.2) with the most fast margin
proc binary_best {spread} {
    set best -1e9
    for {set c0 0.60} {$c0 <= 0.80} {set c0 [expr {$c0 + 0.0005}]} {
        for {set unit 0.034} {$unit <= 0.052} {set unit [expr {$unit + 0.0001}]} {
            lassign [closed_form $c0 $unit $spread] typical fast slow step
            if {$typical >= 0.3 && $step >= 0.2 && $fast > $best} { set best $fast }
        }
    }
    return $best
}

test binary-best {the binary search's law gives its printed margins in closed form, keeps the floors and is no worse than the closed form's best over a grid} -body {
    regexp -line {^binary bits, best fitted\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $exact -> typical fast slow step
    regexp {Best with binary bits: C\(k\)/Cref = (\S+) \+ (\S+) k} $exact -> c0 unit
    lassign [closed_form $c0 $unit 1.5] got_typical got_fast got_slow got_step
    list [expr {abs($got_typical - $typical) < 0.02 && abs($got_fast - $fast) < 0.02
            && abs($got_step - $step) < 0.02}] [expr {$typical >= 0.3 && $step >= 0.2}] \
        [expr {$fast > [binary_best 1.5] - 0.02}]
} -result {1 1 1}

# margins of a law given as C(k)/Cref at nominal, every corner of the cases being nominal
proc law_margins {law} {
    set tables {}
    dict for {corner pair} $::truth {
        lassign $pair gain offset
        dict set tables $corner [lmap c $law {expr {$gain/($c + $offset)}}]
    }
    trimfit::margins $tables 1.5
}

test scaled-best {the scaled law's printed C(k) gives its printed margins, keeps the floors and beats binary bits} -body {
    regexp -line {^scaled bits, best fitted\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $exact -> typical fast slow step
    regexp -line {^binary bits, best fitted\s+\S+\s+(\S+)} $exact -> binary_fast
    regexp {Best with scaled bits[^\n]*\n\n\s+([^\n]+)} $exact -> law
    set margins [law_margins $law]
    list [llength $law] [dict get $margins monotonic] \
        [expr {abs([dict get $margins fast] - $fast) < 0.02 && abs([dict get $margins typical] - $typical) < 0.02
            && abs([dict get $margins step] - $step) < 0.02}] \
        [expr {$typical >= 0.3 && $step >= 0.2}] [expr {$fast > $binary_fast + 0.3}]
} -result {16 1 1 1 1}

test plates-do-not-matter-at-nominal {with every corner nominal the fixed part's plate count moves the best law by the grid only} -body {
    set four [run_fit exact -plates 4]
    regexp -line {^scaled bits, best fitted\s+\S+\s+(\S+)} $exact -> two_fast
    regexp -line {^scaled bits, best fitted\s+\S+\s+(\S+)} $four -> four_fast
    expr {abs($two_fast - $four_fast) < 0.1}
} -result 1

test worst-in-either-order {slowest, fastest and worst pair whichever corner comes first} -body {
    set tables {}
    dict for {corner pair} $truth {
        dict set tables $corner [trimfit::predict [list {*}$pair 0] [binary_law 0.63 0.05]]
    }
    set reversed {}
    foreach corner [lreverse [dict keys $tables]] { dict set reversed $corner [dict get $tables $corner] }
    set forward [trimfit::margins $tables]
    set backward [trimfit::margins $reversed]
    lmap margins [list $forward $backward] {
        list [dict get $margins slowest] [dict get $margins fastest] [dict get $margins where] \
            [format %.3f [dict get $margins step]]
    }
} -result {{ss_hot ff_cold {ss_cold, codes 2-3} -0.268} {ss_hot ff_cold {ss_cold, codes 2-3} -0.268}}

test slowest-moves {a slower ss_cold (7.2/(C + 0.01): 10.43 MHz at code 1, 9.73 at 2) sets the codes} -body {
    set tables {}
    dict for {corner pair} $truth {
        if {$corner eq "ss_cold"} { set pair {7.2 0.01} }
        dict set tables $corner [trimfit::predict [list {*}$pair 0] [binary_law 0.63 0.05]]
    }
    set margins [trimfit::margins $tables]
    list [dict get $margins slowest] [dict get $margins low]
} -result {ss_cold 1}

test cap-setting {the high cap setting grows area and sides: 0.707246 and 0.057136 over Cref} -body {
    set bank [trimfit::read_bank [file join $cases intcap.spice]]
    set law [trimfit::law $bank high 2.5e-12]
    list [format %.5f [lindex $law 0]] [format %.5f [expr {[lindex $law 1] - [lindex $law 0]}]] \
        [format %.5f [expr {[lindex $law 15] - [lindex $law 0]}]]
} -result {0.70725 0.05714 0.85703}

test sunk-lobe-flagged {a table off the 1/C law is named, and the well-fitted corners are not} -body {
    set report [run_fit sunk]
    list [regexp -line {^The fit misses by more than 0.5% at (.*) \(} $report -> corners] $corners
} -result {1 ss_cold}

test garbled-edge-fails {an edge that is not a number stops the fit} -body {
    list [catch {run_fit garbled} message] [string match "*ff_hot: no edge for code 9*" $message]
} -result {1 1}

test missing-corner-fails {a run folder without the five tables stops the fit} -body {
    list [catch {run_fit nowhere} message] [string match "*no trim table for tt*" $message]
} -result {1 1}

test no-bank-fails {a netlist without the bank's plates stops the fit} -body {
    list [catch {exec tclsh [file join $root design trim_fit.tcl] -runs [file join $cases exact] \
        -netlist [file join $cases limits.toml] -limits [file join $cases limits.toml]} message] \
        [string match "*no fixed plates*" $message]
} -result {1 1}

test missing-bit-fails {a netlist without bit 3's plates stops the fit} -body {
    set path [file join [::tcltest::temporaryDirectory] intcap_no_bit3.spice]
    set handle [open [file join $cases intcap.spice]]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [regsub -all -line {^XC\S+ n3 .*\n} $text {}]
    close $handle
    list [catch {exec tclsh [file join $root design trim_fit.tcl] -runs [file join $cases exact] \
        -netlist $path -limits [file join $cases limits.toml]} message] [string match "*no plates on n3*" $message]
} -cleanup { file delete $path } -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
