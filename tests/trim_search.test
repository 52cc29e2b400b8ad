# Tests of the trim search's figures (benches/trim.inc, benches/lobe.inc): per-code edge,
# last lobe and worst half-step, on the specification's Chebyshev function in ngspice,
# against the same function evaluated here
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases trim]

# gain in dB of the three unit-DC pairs at normalized frequency w
proc gain_db {w damps} {
    set power 1.0
    foreach w0sq {0.9907 0.5577 0.1247} damp $damps {
        set power [expr {$power * $w0sq * $w0sq / (($w0sq - $w*$w)**2 + ($damp*$w)**2)}]
    }
    return [expr {10.0 * log10($power)}]
}

# the last fall through the DC gain (0 dB), or -1 where the gain never comes back to it
proc edge {damps} {
    for {set w 2.0} {$w > 0.01} {set w [expr {$w - 0.001}]} {
        if {[gain_db $w $damps] >= 0} {
            set low $w
            set high [expr {$w + 0.001}]
            for {set i 0} {$i < 40} {incr i} {
                set mid [expr {0.5 * ($low + $high)}]
                if {[gain_db $mid $damps] >= 0} { set low $mid } else { set high $mid }
            }
            return [expr {0.5 * ($low + $high)}]
        }
    }
    return -1
}

# the first local maximum below the point 6 dB under the DC gain, in dB, or 0 with none
proc lobe {damps} {
    set w 2.0
    while {[gain_db $w $damps] < -6} { set w [expr {$w - 0.001}] }
    set step 1e-4
    while {$w > $step && [gain_db [expr {$w - $step}] $damps] >= [gain_db $w $damps]} {
        set w [expr {$w - $step}]
    }
    if {$w <= $step} { return 0.0 }
    set low [expr {$w - $step}]
    set high [expr {$w + $step}]
    for {set i 0} {$i < 60} {incr i} {
        set a [expr {$low + 0.382 * ($high - $low)}]
        set b [expr {$low + 0.618 * ($high - $low)}]
        if {[gain_db $a $damps] > [gain_db $b $damps]} { set high $b } else { set low $a }
    }
    return [gain_db [expr {0.5 * ($low + $high)}] $damps]
}

# known answers for a case: code k scales frequency by 10 MHz / (0.63 + 0.05 k)
proc known {damping_of from to} {
    set edges {}
    set lobes {}
    foreach code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        set damps [list [{*}$damping_of $code] 0.3398 0.4641]
        set scale [expr {10.0 / (0.63 + 0.05 * $code)}]
        set e [edge $damps]
        lappend edges [expr {$e > 0 ? $e * $scale : -1}]
        lappend lobes [lobe $damps]
    }
    set best -1
    set miss 1e30
    foreach code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} e $edges {
        if {$e > 0 && abs($e - 10) < $miss} { set miss [expr {abs($e - 10)}]; set best $code }
    }
    set step 0
    for {set code [expr {$from + 1}]} {$code <= $to} {incr code} {
        set f1 [lindex $edges $code-1]
        set f2 [lindex $edges $code]
        set half [expr {$f1 > 0 && $f2 > 0 ? 100.0 * abs($f1 - $f2) / ($f1 + $f2) : 100}]
        if {$half > $step} { set step $half }
    }
    return [dict create edges $edges lobes $lobes code $best step $step]
}

# the deck's printed figures
# each case runs in a scratch folder of its own, where the search writes its per-code data
proc run_case {name} {
    set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] trim_search_[pid]_[file rootname $name]]
    file delete -force $work
    file mkdir $work
    set here [pwd]
    cd $work
    set status [catch {exec ngspice -b [file join $::cases $name] 2>@1} log]
    cd $here
    file delete -force $work
    if {$status} { error "ngspice failed on $name: $log" }
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^(trim_\w+) = (\S+)$} $line -> key value]} { dict set figures $key $value }
    }
    return $figures
}

proc worst_gap {run known kind tolerance relative} {
    set worst 0
    foreach code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} expected [dict get $known ${kind}s] {
        set key [expr {$kind eq "edge" ? "trim_edge_mhz_code$code" : "trim_lobe_db_code$code"}]
        set got [dict get $run $key]
        set gap [expr {$relative ? abs($got / $expected - 1) : abs($got - $expected)}]
        if {$gap > $worst} { set worst $gap }
    }
    return [expr {$worst <= $tolerance ? "within" : "off by $worst"}]
}

proc plain {code} { return 0.1244 }
proc damped {code} { return [expr {0.1244 * (1 + 0.045 * ($code - 8))}] }

set scaled_run [run_case scaled.sp]
set scaled_known [known plain 1 15]
set sunk_run [run_case sunk.sp]
set sunk_known [known damped 2 12]

# The edge is read again on a sweep of 0.2% steps around the first reading, the lobe on
# its own fine sweep.
test scaled-edges {every code's edge on an exact 1/C law} -body {
    worst_gap $scaled_run $scaled_known edge 0.0003 1
} -result within

test scaled-lobes {the last lobe stands 1.0 dB above DC at every code} -body {
    list [worst_gap $scaled_run $scaled_known lobe 0.002 0] [format %.2f [lindex [dict get $scaled_known lobes] 8]]
} -result {within 1.00}

test scaled-code {the code nearest 10 MHz} -body {
    list [dict get $scaled_run trim_code] [dict get $scaled_known code]
} -result {7 7}

test scaled-step {worst half-step from code 1 to 15 is the lowest pair's} -body {
    set got [dict get $scaled_run trim_step_pct]
    set expected [dict get $scaled_known step]
    list [expr {abs($got - $expected) < 0.01}] [format %.2f $expected]
} -result {1 3.55}

# At code 15 the last lobe has merged into the fall, and the lobe before it is read.
test sunk-lobes {lobes from 4.4 dB down to 0.5 dB below DC, then the lobe before} -body {
    set lobes [dict get $sunk_known lobes]
    list [worst_gap $sunk_run $sunk_known lobe 0.002 0] \
        [format %.2f [lindex $lobes 0]] [format %.2f [lindex $lobes 14]] [format %.2f [lindex $lobes 15]]
} -result {within 4.43 -0.51 0.90}

test sunk-edges {the edge drops to the dip before a sunk lobe} -body {
    worst_gap $sunk_run $sunk_known edge 0.0003 1
} -result within

test sunk-step {the drop between codes 11 and 12 is the worst half-step from 2 to 12} -body {
    set got [dict get $sunk_run trim_step_pct]
    set expected [dict get $sunk_known step]
    list [expr {abs($got - $expected) < 0.01}] [expr {$expected > 9}]
} -result {1 1}

# A deck with no per-code table bisects: codes 8, 4, 6 and 7 on this law, the same code as
# the whole table's in four sweeps.
test bisect-code {the bisection chooses the whole table's code} -body {
    set run [run_case scaled_bisect.sp]
    list [dict get $run trim_code] [dict get $run trim_runs] \
        [dict exists $run trim_edge_mhz_code8] [dict exists $run trim_edge_mhz_code9]
} -result {7 4 1 0}

# A code with no edge (code 8, the first the bisection runs) sends the search through the
# codes from 0; it skips code 8 and stops at code 9, the first edge below 10 MHz. The known
# answer is the whole table's code with code 8 left out.
test bisect-gap {a code with no edge: the search from code 0 chooses the table's code} -body {
    set run [run_case gap_bisect.sp]
    set edges [dict get $scaled_known edges]
    set best -1
    set miss 1e30
    foreach code {0 1 2 3 4 5 6 7 9 10 11 12 13 14 15} {
        set e [lindex $edges $code]
        if {abs($e - 10) < $miss} { set miss [expr {abs($e - 10)}]; set best $code }
    }
    list [dict get $run trim_code] $best [dict get $run trim_runs] [dict exists $run trim_edge_mhz_code10]
} -result {7 7 11 0}

test flat-has-no-edge {no code returns to the DC gain: no code, a 100% step, no lobe} -body {
    set run [run_case flat.sp]
    list [dict get $run trim_code] [dict get $run trim_step_pct] [dict get $run trim_lobe_db_code8]
} -result {-1 100 0}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
