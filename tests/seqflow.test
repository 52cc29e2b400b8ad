# Tests of the flow figures' reader (flow/seqflow.tcl), on tests/cases/seqflow
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. flow seqflow.tcl]

proc case {name} {
    return [seqflow::read_file [file join $::here cases seqflow $name]]
}
set finish [case 6_finish.rpt]
set route_log [case 5_2_route.log]

# the finish report with its min-path section's slack lines replaced, in order
proc with_hold_slacks {text slacks} {
    set lines [split $text "\n"]
    set start [lsearch -exact $lines "finish report_checks -path_delay min"]
    set end [lsearch -exact $lines "finish report_checks -path_delay max"]
    set section [lrange $lines $start $end-2]
    set path [lrange $section [lsearch -glob $section "Startpoint:*"] end]
    set body [lrange $section 0 [lsearch -glob $section "Startpoint:*"]-1]
    foreach slack $slacks {
        set verdict [expr {$slack < 0 ? "VIOLATED" : "MET"}]
        lappend body {*}[lmap line $path {
            regsub {^(\s*)-?[0-9.]+(\s+slack \()MET\)} $line "\\1$slack\\2$verdict)"
        }]
    }
    return [join [concat [lrange $lines 0 $start-1] $body [lrange $lines $end-1 end]] "\n"]
}

# a run folder of the case files, less those named
set run [file join $here .. build seqflow_test]
proc make_run {{left_out {}}} {
    file delete -force $::run
    foreach {kind files} {reports {6_finish.rpt 5_route_drc.rpt} logs {5_2_route.log 6_report.log} results 6_final.sdc} {
        set folder [file join $::run $kind sky130hd wake_seq base]
        file mkdir $folder
        foreach file $files {
            if {$file ni $left_out} { file copy [file join $::here cases seqflow $file] $folder }
        }
    }
}

test whole-run {the clean run's figures} -setup { make_run } -body {
    seqflow::figures $run
} -cleanup { file delete -force $run } -result {route_violations 0 setup_slack_ns 21.96 hold_slack_ns 0.11}

test missing-finish {a run folder without its finish report fails} -setup { make_run 6_finish.rpt } -body {
    seqflow::figures $run
} -cleanup { file delete -force $run } -returnCodes error -match glob -result {no report *6_finish.rpt}

test missing-drc {a run folder without the router's DRC report fails} -setup { make_run 5_route_drc.rpt } -body {
    seqflow::figures $run
} -cleanup { file delete -force $run } -returnCodes error -match glob -result {no report *5_route_drc.rpt}

test first-pass-violations {eleven DRC markers left after the router's first pass} -body {
    seqflow::route_violations [case 5_route_drc_first_pass.rpt] [case 5_2_route_first_pass.log]
} -result 11

test antenna-counted {antenna nets add to the DRC markers} -body {
    set log [string map {"Found 0 net violations." "Found 3 net violations."} [case 5_2_route_first_pass.log]]
    seqflow::route_violations [case 5_route_drc_first_pass.rpt] $log
} -result 14

test markers-against-count {a DRC report that disagrees with the router's last count fails} -body {
    seqflow::route_violations [case 5_route_drc.rpt] [case 5_2_route_first_pass.log]
} -returnCodes error -match glob -result {*lists 0 violations*last count is 11}

test garbled-drc {an unknown line in the DRC report fails} -body {
    seqflow::route_violations "[case 5_route_drc_first_pass.rpt]\nsomething else\n" [case 5_2_route_first_pass.log]
} -returnCodes error -match glob -result {unparsed line in the DRC report*}

test unfinished-route {a routing log cut before the router's end fails} -body {
    set log [string range $route_log 0 [string first "\[INFO DRT-0198\]" $route_log]-1]
    seqflow::route_violations [case 5_route_drc.rpt] $log
} -returnCodes error -result {the routing log has no end of detailed routing}

test no-antenna-check {a routing log without the antenna check fails} -body {
    seqflow::route_violations [case 5_route_drc.rpt] [regsub -all -line {^\[INFO ANT-0002\].*$} $route_log ""]
} -returnCodes error -result {the routing log gives no antenna check}

test corners-read {the final timing read the slow and the fast set} -body {
    seqflow::check_corners [case 6_report.log]
} -result {}

test corners-typical-only {a final timing on the typical set alone fails} -body {
    seqflow::check_corners [regsub -all -line {^read_liberty -corner.*$} [case 6_report.log] \
        "read_liberty -corner slow x/sky130_fd_sc_hd__tt_025C_1v80.lib"]
} -returnCodes error -match glob -result {the final timing read*}

test corners-none {a final timing with no corners fails} -body {
    seqflow::check_corners [regsub -all -line {^read_liberty -corner (\S+)} [case 6_report.log] "read_liberty"]
} -returnCodes error -match glob -result {the final timing read*}

test derate-kept {the final constraints keep 5% each way} -body {
    seqflow::check_derate [case 6_final.sdc]
} -result {}

test derate-eased {a late derate of 3% fails} -body {
    seqflow::check_derate [string map {"-late 1.0500" "-late 1.0300"} [case 6_final.sdc]]
} -returnCodes error -result {the final constraints have no single late derate of 1.05}

test derate-missing {constraints without an early derate fail} -body {
    seqflow::check_derate [regsub -line {^set_timing_derate -early.*$} [case 6_final.sdc] ""]
} -returnCodes error -result {the final constraints have no single early derate of 0.95}

test setup-known {setup slack as reported} -body {
    seqflow::setup_slack $finish
} -result 21.96

test setup-negative {a negative setup slack keeps its sign} -body {
    seqflow::setup_slack [string map {"worst slack max 21.96" "worst slack max -1.45"} $finish]
} -result -1.45

test setup-infinite {a slack that is no number fails} -body {
    seqflow::setup_slack [string map {"worst slack max 21.96" "worst slack max INF"} $finish]
} -returnCodes error -match glob -result {unparsed line in report_worst_slack*}

test setup-missing {a report without the section fails} -body {
    seqflow::setup_slack [string map {"finish report_worst_slack" "finish report_something"} $finish]
} -returnCodes error -result {no section "finish report_worst_slack"}

test hold-known {hold slack as reported} -body {
    seqflow::hold_slack $finish
} -result 0.11

test hold-worst-last {the worst of two path groups, worst second} -body {
    seqflow::hold_slack [with_hold_slacks $finish {0.50 0.07}]
} -result 0.07

test hold-worst-first {the worst of two path groups, worst first} -body {
    seqflow::hold_slack [with_hold_slacks $finish {0.07 0.50}]
} -result 0.07

test hold-violated {a violated hold path reads negative} -body {
    seqflow::hold_slack [with_hold_slacks $finish {0.30 -0.21}]
} -result -0.21

test hold-garbled {a slack line that does not parse fails} -body {
    seqflow::hold_slack [with_hold_slacks $finish {0.30 abc}]
} -returnCodes error -match glob -result {unparsed line in the min paths*}

test hold-empty {a min-path section with no path fails} -body {
    seqflow::hold_slack [with_hold_slacks $finish {}]
} -returnCodes error -result {the min paths give no slack}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
