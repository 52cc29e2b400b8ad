#!/usr/bin/env tclsh
# Shares of the switches' gate drive (vlead less an integrator's virtual-ground common mode)
# under mismatch, from a run folder of a filter bench (its run.sp and cells.spice):
#
#   SPICE_USERINIT_DIR=build/signoff/X/spice tclsh design/lead_shares.tcl RUN WORK \
#       [-output 1..6|mean ...] [-check PATH ...]
#
# Each MOSFET gate gets 1 ohm in series; a .noise run at 1-2 Hz, where every capacitor is open,
# reads each 1 ohm's output noise, the DC gain from that gate to the gate drive. A poly
# resistor's own noise and its power at the operating point give the drive's move per unit of
# relative resistance. Gain times the kit's sigma is the share: threshold A / sqrt(W L mult);
# res_high_po body 2.06% / sqrt(W L mult), head 6.3% / sqrt(W mult). -check puts 0.1 mV on one
# gate in an operating point, for the gain's sign and a check of its size. ngspice runs with the
# sign-off's start-up file (SPICE_USERINIT_DIR), as the run did.

namespace eval leadshares {
    variable mos_pattern {^sky130_fd_pr__(nfet|pfet)_01v8(_lvt|_hvt)?$}
    variable res_pattern {^sky130_fd_pr__res_high_po(_([0-9]+)p([0-9]+))?$}
}

# lines of a SPICE text, continuations joined, lower case, comments dropped
proc leadshares::logical_lines {text} {
    set lines {}
    foreach line [split [string tolower $text] "\n"] {
        set line [string trimright $line]
        if {[regexp {^\s*\+(.*)$} $line -> rest]} {
            if {![llength $lines]} { error "continuation with no line before it: $line" }
            lset lines end "[lindex $lines end] [string trim $rest]"
            continue
        }
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} continue
        lappend lines [string trim $line]
    }
    return $lines
}

# tokens of a line, a quoted or braced value kept whole
proc leadshares::tokens {line} {
    return [regexp -all -inline {[^\s=]+='[^']*'|[^\s=]+=\{[^\}]*\}|\S+} $line]
}

# {name nodes cell params} of an instance line x...
proc leadshares::instance {line} {
    set tokens [tokens $line]
    set name [lindex $tokens 0]
    set positional {}
    set params [dict create]
    foreach token [lrange $tokens 1 end] {
        if {$token eq "params:"} continue
        if {[regexp {^([a-z_][a-z0-9_]*)=(.*)$} $token -> key value]} {
            dict set params $key $value
        } elseif {[dict size $params]} {
            error "positional token after parameters in: $line"
        } else {
            lappend positional $token
        }
    }
    if {[llength $positional] < 2} { error "instance with no cell: $line" }
    return [list $name [lrange $positional 0 end-1] [lindex $positional end] $params]
}

# a parameter as a number; an expression is an error
proc leadshares::number {params key default} {
    if {![dict exists $params $key]} { return $default }
    set value [dict get $params $key]
    if {![string is double -strict $value]} { error "parameter $key=$value is not a number" }
    return $value
}

# dict cell -> list of instance records, and the top level's instances under ""
proc leadshares::hierarchy {lines} {
    set cells [dict create "" {}]
    set current ""
    foreach line $lines {
        if {[regexp {^\.subckt\s+(\S+)} $line -> name]} {
            if {$current ne ""} { error "subcircuit $name inside $current" }
            set current $name
            dict set cells $name {}
            continue
        }
        if {[regexp {^\.ends} $line]} {
            if {$current eq ""} { error ".ends with no subcircuit" }
            set current ""
            continue
        }
        if {[string index $line 0] eq "x"} {
            dict lappend cells $current [instance $line]
        }
    }
    if {$current ne ""} { error "subcircuit $current has no .ends" }
    return $cells
}

# leaf devices under the top level: {kind path model w l mult wrapped}; kind mos or res;
# wrapped: a fixed-width poly cell around the kit's res_high_po (its x0)
proc leadshares::leaves {cells {cell ""} {prefix ""}} {
    variable mos_pattern
    variable res_pattern
    set found {}
    foreach record [dict get $cells $cell] {
        lassign $record name nodes model params
        set path [expr {$prefix eq "" ? $name : "$prefix.$name"}]
        if {[regexp $mos_pattern $model]} {
            lappend found [list mos $path $model [number $params w ""] [number $params l ""] [number $params mult 1] 0]
        } elseif {[regexp $res_pattern $model -> suffix whole fraction]} {
            set w [expr {$suffix eq "" ? [number $params w ""] : "$whole.$fraction"}]
            lappend found [list res $path sky130_fd_pr__res_high_po $w [number $params l ""] [number $params mult 1] [expr {$suffix ne ""}]]
        } elseif {[dict exists $cells $model]} {
            lappend found {*}[leaves $cells $model $path]
        }
    }
    foreach device $found {
        foreach value [lrange $device 3 5] {
            if {$value eq "" || $value <= 0} { error "device [lindex $device 1] has no size: $device" }
        }
    }
    return $found
}

# the text with every MOSFET's gate behind 1 ohm and a 0 A source
proc leadshares::gate_resistors {text} {
    variable mos_pattern
    set out {}
    foreach line [logical_lines $text] {
        if {[string index $line 0] eq "x"} {
            lassign [instance $line] name nodes model params
            if {[regexp $mos_pattern $model]} {
                if {[llength $nodes] != 4} { error "MOSFET $name has [llength $nodes] nodes" }
                set gate [lindex $nodes 1]
                set tokens [tokens $line]
                lappend out "[lindex $tokens 0] [lindex $tokens 1] gate_$name [join [lrange $tokens 3 end]]"
                lappend out "rgate_$name $gate gate_$name 1"
                lappend out "igate_$name $gate gate_$name dc 0"
                continue
            }
        }
        lappend out $line
    }
    return [join $out "\n"]
}

# the kit's matching constants: threshold in V um, poly body and head relative
proc leadshares::constants {global_text} {
    set found [dict create]
    foreach {line key value} [regexp -all -inline -line {^\+\s*(sw_mm_\S+)\s*=\s*(\S+)} $global_text] {
        dict set found $key $value
    }
    foreach key {sw_mm_vth0_sky130_fd_pr__nfet_01v8 sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt
        sw_mm_vth0_sky130_fd_pr__pfet_01v8 sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt
        sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt sw_mm_sky130_fd_pr__res_high_po
        sw_mm_sky130_fd_pr__res_generic_po_head} {
        if {![dict exists $found $key]} { error "the kit's models_global has no $key" }
    }
    return $found
}

# sigmas of one device: {element sigma ...}; mos: gate in V; res: body and head, relative
proc leadshares::sigmas {device constants} {
    lassign $device kind path model w l mult
    if {$kind eq "mos"} {
        return [list gate [expr {[dict get $constants sw_mm_vth0_$model]/sqrt($w*$l*$mult)}]]
    }
    return [list rbody [expr {[dict get $constants sw_mm_sky130_fd_pr__res_high_po]/sqrt($w*$l*$mult)}] \
                rhead [expr {[dict get $constants sw_mm_sky130_fd_pr__res_generic_po_head]/sqrt($w*$mult)}]]
}

# ngspice's name of a device's noise element: mos gate resistor, or a resistor's body or head
proc leadshares::element_name {device element} {
    set path [lindex $device 1]
    if {$element eq "gate"} {
        set parts [split $path .]
        set parent [join [lrange $parts 0 end-1] .]
        set leaf rgate_[lindex $parts end]
        return [expr {$parent eq "" ? $leaf : "r.$parent.$leaf"}]
    }
    set inner [expr {[lindex $device 6] ? "x0." : ""}]
    return "r.$path.$inner$element"
}

# the analysis deck: the run's netlist, outputs gdK = vlead less integrator K's input common mode
proc leadshares::deck {run_text cells_file devices outputs checks} {
    set head [string range $run_text 0 [expr {[string first "\n.control" $run_text]}]]
    if {![string match "*.include cells.spice*" $head]} { error "run.sp does not include cells.spice" }
    set head [string map [list ".include cells.spice" ".include $cells_file"] $head]
    # every node kept: the run's .save would hide the outputs
    set head [join [lsearch -all -inline -not -regexp [split $head "\n"] {^\.[sS][aA][vV][eE]}] "\n"]
    if {![regexp -line {^\.temp\s+(\S+)} $head]} { error "run.sp has no .temp" }
    set lines [list $head "* ngspice runs no .noise under KLU" ".option sparse"]
    foreach k {1 2 3 4 5 6} {
        lappend lines "bgd$k gd$k 0 v = v(xdut.vlead) - 0.5*(v(xdut.g${k}p) + v(xdut.g${k}n))"
    }
    lappend lines "bgdmean gdmean 0 v = (v(gd1) + v(gd2) + v(gd3) + v(gd4) + v(gd5) + v(gd6))/6"
    lappend lines .control op
    # print keeps the start-up file's digits, echo only six
    foreach output [concat {1 2 3 4 5 6} mean] { lappend lines "let op_gd$output = v(gd$output)" "print op_gd$output" }
    foreach device $devices {
        if {[lindex $device 0] ne "res"} continue
        foreach element {rbody rhead} {
            set name [element_name $device $element]
            lappend lines "let power = @$name\[p\]" "echo \"power $name = \$&power\""
        }
    }
    foreach path $checks {
        set name [element_name [list mos $path {} 0 0 0 0] gate]
        set source [regsub {rgate_([^.]*)$} "i[string range $name 1 end]" {igate_\1}]
        lappend lines "alter @$source\[dc\] = 1e-4" op "echo \"check $path\""
        foreach output [concat {1 2 3 4 5 6} mean] { lappend lines "let check_gd$output = v(gd$output)" "print check_gd$output" }
        lappend lines "alter @$source\[dc\] = 0"
    }
    # a noise run ends in its plot of totals
    foreach output $outputs {
        lappend lines "noise v(gd$output) vsig_p lin 2 1 2 1" "echo \"output gd$output\"" "print all"
    }
    lappend lines .endc .end
    return [join $lines "\n"]
}

# {op {gdK v} power {name w} noise {gdK {name rms}} check {path {gdK v}}} from the deck's log
proc leadshares::read_log {text} {
    set result [dict create op {} power {} noise {} check {}]
    set output ""
    set check ""
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp {^op_(gd\S+) = (\S+)$} $line -> name value]} {
            dict set result op $name [checked $value $line]
        } elseif {[regexp {^check (\S+)$} $line -> path]} {
            set check $path
        } elseif {[regexp {^check_(gd\S+) = (\S+)$} $line -> name value]} {
            if {$check eq ""} { error "check value before any check: $line" }
            dict set result check $check $name [checked $value $line]
        } elseif {[regexp {^power (\S+) = (\S+)$} $line -> name value]} {
            dict set result power $name [checked $value $line]
        } elseif {[regexp {^output (gd\S+)$} $line -> output]} {
            dict set result noise $output {}
        } elseif {[regexp {^onoise_total_(r\.\S+|rgate_\S+)\s*=\s*(\S+)$} $line -> name value]} {
            if {$output eq ""} { error "noise line before any output: $line" }
            if {[regexp {_thermal$} $name]} continue
            dict set result noise $output $name [checked $value $line]
        }
    }
    return $result
}

proc leadshares::checked {value line} {
    if {![string is double -strict $value]} { error "unreadable value in: $line" }
    return $value
}

# share records {path kind element sigma gain share} for one output, in volts of gate drive
proc leadshares::shares {devices constants log output kelvin} {
    set noise [dict get $log noise]
    if {![dict exists $noise gd$output]} { error "the log has no noise run for gd$output" }
    set noise [dict get $noise gd$output]
    set four_kt [expr {4*1.380649e-23*$kelvin}]
    set found {}
    foreach device $devices {
        foreach {element sigma} [sigmas $device $constants] {
            set name [element_name $device $element]
            if {![dict exists $noise $name]} { error "no noise of $name for gd$output" }
            set rms [dict get $noise $name]
            if {$element eq "gate"} {
                set gain [expr {$rms/sqrt($four_kt)}]
            } else {
                if {![dict exists $log power $name]} { error "no power of $name" }
                set gain [expr {$rms*sqrt(abs([dict get $log power $name])/$four_kt)}]
            }
            lappend found [list [lindex $device 1] [lindex $device 0] $element $sigma $gain [expr {$gain*$sigma}]]
        }
    }
    return $found
}

proc leadshares::read_file {name} {
    set handle [open $name]
    set text [read $handle]
    close $handle
    return $text
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    if {[catch {
        set checks {}
        set outputs {}
        set positional {}
        for {set i 0} {$i < [llength $argv]} {incr i} {
            switch -- [lindex $argv $i] {
                -check { lappend checks [string tolower [lindex $argv [incr i]]] }
                -output { lappend outputs [lindex $argv [incr i]] }
                default { lappend positional [lindex $argv $i] }
            }
        }
        if {[llength $positional] != 2} { error "usage: lead_shares.tcl RUN WORK \[-output K|mean ...\] \[-check PATH ...\]" }
        if {![llength $outputs]} { set outputs mean }
        lassign $positional run work
        if {![info exists ::env(SPICE_USERINIT_DIR)] || ![file exists [file join $::env(SPICE_USERINIT_DIR) .spiceinit]]} {
            error "SPICE_USERINIT_DIR names no folder with the run's .spiceinit"
        }
        file mkdir $work
        set run_text [leadshares::read_file [file join $run run.sp]]
        set cells_text [leadshares::read_file [file join $run cells.spice]]
        if {![regexp -line {^\.include\s+(\S+/models_global\.spice)} $run_text -> global]} {
            error "run.sp includes no models_global.spice"
        }
        set constants [leadshares::constants [leadshares::read_file $global]]
        if {![regexp -line {^\.temp\s+(\S+)} $run_text -> celsius]} { error "run.sp has no .temp" }
        set head [string range $run_text 0 [string first "\n.control" $run_text]]
        set devices [leadshares::leaves [leadshares::hierarchy [leadshares::logical_lines "$cells_text\n$head"]]]
        set cells_file [file normalize [file join $work cells_gate.spice]]
        set handle [open $cells_file w]
        puts $handle [leadshares::gate_resistors $cells_text]
        close $handle
        set handle [open [file join $work shares.sp] w]
        puts $handle [leadshares::deck $run_text $cells_file $devices $outputs $checks]
        close $handle
        # ngspice in the work folder, where its own side files land
        set work [file normalize $work]
        set log [file join $work shares.log]
        set here [pwd]
        cd $work
        exec ngspice -b shares.sp > $log 2> shares.err
        cd $here
        set found [leadshares::read_log [leadshares::read_file $log]]
        foreach output $outputs {
            set power 0.0
            foreach record [leadshares::shares $devices $constants $found $output [expr {$celsius + 273.15}]] {
                lassign $record path kind element sigma gain share
                puts [format "share gd%s %s %s sigma %.4g gain %.4g mv %.4g" $output $path $element $sigma $gain [expr {$share*1e3}]]
                set power [expr {$power + $share*$share}]
            }
            puts [format "total gd%s sigma_mv = %.4f" $output [expr {sqrt($power)*1e3}]]
        }
        foreach path $checks {
            foreach output [concat {1 2 3 4 5 6} mean] {
                set base [dict get $found op gd$output]
                set moved [dict get $found check $path gd$output]
                puts [format "check %s gd%s gain %.5f" $path $output [expr {($moved - $base)/1e-4}]]
            }
        }
    } message]} {
        puts stderr "lead_shares: $message"
        exit 1
    }
}
