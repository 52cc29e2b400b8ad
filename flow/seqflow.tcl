#!/usr/bin/env tclsh
# seqflow: wake_seq through the stock OpenROAD flow, then its routing and timing figures

namespace eval seqflow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable number {-?[0-9]+(?:\.[0-9]+)?}
}

proc seqflow::read_file {path} {
    if {![file isfile $path]} { error "no report $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# lines of one section of a report_metrics report, between its title and the next rule
proc seqflow::section {text title} {
    set lines [split $text "\n"]
    set start [lsearch -exact $lines $title]
    if {$start < 0} { error "no section \"$title\"" }
    if {![string match ---* [lindex $lines $start+1]]} { error "section \"$title\" has no rule under its title" }
    set body {}
    foreach line [lrange $lines $start+2 end] {
        if {[string match ====* $line]} break
        lappend body $line
    }
    return $body
}

# worst setup slack over every corner the flow timed (OpenSTA's report_worst_slack)
proc seqflow::setup_slack {text} {
    variable number
    set found {}
    foreach line [section $text "finish report_worst_slack"] {
        if {[string trim $line] eq ""} continue
        if {![regexp "^worst slack max ($number)\$" [string trim $line] -> slack]} {
            error "unparsed line in report_worst_slack: \"$line\""
        }
        lappend found $slack
    }
    if {[llength $found] != 1} { error "report_worst_slack gives [llength $found] setup slacks, not one" }
    return [lindex $found 0]
}

# worst hold slack: the least slack of the min paths reported, one a path group, each
# the worst over every corner
proc seqflow::hold_slack {text} {
    variable number
    set least {}
    set paths 0
    foreach line [section $text "finish report_checks -path_delay min"] {
        if {[string match "Path Type:*" $line]} {
            if {[string trim $line] ne "Path Type: min"} { error "unparsed line in the min paths: \"$line\"" }
            incr paths
        }
        if {![string match "*slack (*" $line]} continue
        if {![regexp "^\\s*($number)\\s+slack \\((MET|VIOLATED)\\)\\s*\$" $line -> slack]} {
            error "unparsed line in the min paths: \"$line\""
        }
        if {$least eq "" || $slack < $least} { set least $slack }
    }
    if {$least eq ""} { error "the min paths give no slack" }
    if {$paths == 0} { error "the min paths name no path type" }
    return $least
}

# violations after detailed routing: the router's DRC markers, checked against its own last
# count, and the antenna checker's nets
proc seqflow::route_violations {drc_text log_text} {
    set markers 0
    foreach line [split $drc_text "\n"] {
        if {[string trim $line] eq ""} continue
        if {[string match "violation type: *" $line]} {
            incr markers
        } elseif {![regexp {^\s+(srcs:|bbox = |congestion information:)} $line]} {
            error "unparsed line in the DRC report: \"$line\""
        }
    }

    if {![string match {*\[INFO DRT-0198\] Complete detail routing.*} $log_text]} {
        error "the routing log has no end of detailed routing"
    }
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.$} $log_text]
    if {![llength $counts]} { error "the routing log gives no count of violations" }
    if {[lindex $counts end] != $markers} {
        error "the DRC report lists $markers violations, the router's last count is [lindex $counts end]"
    }
    set antenna [regexp -all -inline -line {^\[INFO ANT-0002\] Found ([0-9]+) net violations\.$} $log_text]
    if {![llength $antenna]} { error "the routing log gives no antenna check" }
    return [expr {$markers + [lindex $antenna end]}]
}

# the final timing must have loaded the slow and the fast Liberty sets, each as its corner
proc seqflow::check_corners {log_text} {
    set read [regexp -all -inline -line {^read_liberty -corner (\S+) (\S+)$} $log_text]
    set corners [dict create]
    foreach {line corner path} $read { dict lappend corners $corner [file tail $path] }
    if {[lsort [dict keys $corners]] ne {fast slow}
        || ![string match *__ss_* [dict get $corners slow]]
        || ![string match *__ff_* [dict get $corners fast]]} {
        error "the final timing read \"$corners\", not the slow and fast Liberty sets"
    }
}

# and the final constraints must keep a derate of 5% each way
proc seqflow::check_derate {sdc_text} {
    variable number
    foreach {side bound test} {early 0.95 <= late 1.05 >=} {
        set found [regexp -all -inline -line "^set_timing_derate -$side ($number)\$" $sdc_text]
        if {[llength $found] != 2 || ![expr "[lindex $found 1] $test $bound"]} {
            error "the final constraints have no single $side derate of $bound"
        }
    }
}

# the figures from a finished run folder
proc seqflow::figures {work} {
    set tail sky130hd/wake_seq/base
    check_corners [read_file [file join $work logs $tail 6_report.log]]
    check_derate [read_file [file join $work results $tail 6_final.sdc]]
    set drc [read_file [file join $work reports $tail 5_route_drc.rpt]]
    set log [read_file [file join $work logs $tail 5_2_route.log]]
    set finish [read_file [file join $work reports $tail 6_finish.rpt]]
    return [list route_violations [route_violations $drc $log] \
        setup_slack_ns [setup_slack $finish] hold_slack_ns [hold_slack $finish]]
}

proc seqflow::main {} {
    variable root
    global env
    if {![info exists env(FLOW_HOME)]} { error "FLOW_HOME is not set" }
    if {[info exists env(SIGNOFF_DIR)]} {
        set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
    } else {
        set work [file join $root build seqflow]
    }
    file delete -force $work
    file mkdir $work

    # two cores: the machine is shared
    set log [file join $work make.log]
    if {[catch {exec make -f [file join $env(FLOW_HOME) Makefile] \
                    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2 \
                    >& $log} message]} {
        error "the flow failed, see $log"
    }
    foreach {name value} [figures $work] {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch seqflow::main message]} {
        puts stderr "seqflow: $message"
        exit 1
    }
}
