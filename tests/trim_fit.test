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

# margins of a law in closed form: the slowest corner is ss_hot, the fastest ff_cold, and
# the half-step falls with the code, so the worst is the slowest die's lowest pair at the
# corner with the least offset
proc closed_form {c0 unit} {
    lassign [dict get $::truth tt] gain offset
    set typical [expr {5 - 100*abs($gain/($c0 + 8*$unit + $offset)/10 - 1)}]
    lassign [dict get $::truth ff_cold] gain offset
    set fast [expr {3 - 100*($gain/($c0 + 15*$unit + $offset)/10 - 1)}]
    lassign [dict get $::truth ss_hot] gain offset
    set low [expr {max(0, min(15, int(floor(($gain/10.0 - $offset - $c0)/$unit))))}]
    set least_offset 0.01
    set worst [expr {100*$unit/(2*($c0 + $least_offset) + $unit*(2*$low + 1))}]
    set bottom [expr {$gain/($c0 + $offset)}]
    if {$bottom < 10} { set worst [expr {max($worst, 100*(1 - $bottom/10))}] }
    return [list $typical $fast [expr {3 - $worst}]]
}
proc least_of {margins} { tcl::mathfunc::min {*}$margins }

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
    regexp -line {^bank now, measured\s+(\S+)\s+(\S+)\s+(\S+)\s+worst half-step (\S+)% \(([^)]*)\), codes (\S+)$} $exact -> typical fast step worst where codes
    list [lmap value [closed_form 0.63 0.05] {format %.2f $value}] [list $typical $fast $step] $where $codes
} -result {{3.10 2.29 -0.27} {3.10 2.29 -0.27} {ss_cold, codes 2-3} 2-15}

test best-is-optimal {the best law's least margin, against its neighbours and the review's law} -body {
    regexp {C\(0\) = (\S+) Cref and a unit of (\S+) Cref, least margin (\S+)%} $exact -> c0 unit printed
    set best [least_of [closed_form $c0 $unit]]
    set better {}
    foreach dc {-0.001 0 0.001} {
        foreach du {-0.0001 0 0.0001} {
            set other [least_of [closed_form [expr {$c0 + $dc}] [expr {$unit + $du}]]]
            if {$other > $best + 0.01} { lappend better [list $dc $du] }
        }
    }
    list [expr {abs($best - $printed) < 0.01}] $better [expr {$best > [least_of [closed_form 0.706 0.0425]]}]
} -result {1 {} 1}

test plates-do-not-matter-at-nominal {with every corner nominal the plate count moves nothing} -body {
    llength [lsort -unique [regexp -all -inline -line {^\S+ \+ \S+ k, \d plate\(s\), fitted.*$} $exact]]
} -result 3

test worst-in-either-order {slowest, fastest and worst pair whichever corner comes first} -body {
    set tables {}
    dict for {corner pair} $truth {
        dict set tables $corner [trimfit::predict [list {*}$pair 0] 0.63 0.05]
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
        dict set tables $corner [trimfit::predict [list {*}$pair 0] 0.63 0.05]
    }
    set margins [trimfit::margins $tables]
    list [dict get $margins slowest] [dict get $margins low]
} -result {ss_cold 1}

test cap-setting {the high cap setting grows area and sides: 0.707246 and 0.057136 over Cref} -body {
    set bank [trimfit::read_bank [file join $cases intcap.spice]]
    lmap value [trimfit::law $bank high 2.5e-12] { format %.5f $value }
} -result {0.70725 0.05714}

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

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
