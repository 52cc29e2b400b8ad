#!/usr/bin/env tclsh
# headroom: least vds - vdsat over every biased transistor of the active filter.
# Run by signoff as a command bench: it writes one deck (trim search, operating point, one
# print of vds, vdsat and id for every MOSFET), runs ngspice, and classifies each device by
# the nets on its terminals inside its own leaf cell.

namespace eval headroom {
    # gate nets that make a device a switch or a clamp, not a biased device (replica_gate:
    # the bias cell's replica switch, joined to vlead one level up)
    variable control_nets {pd_a pdb_a b0 b1 b2 b3 rst vlead replica_gate vdda vssa}
    # leaf cells left out whole
    variable skipped_cells {lvlshift bitdrive}
    # below this drain current a device is off, not biased
    variable off_current 1e-9
}

# SPICE text as logical lines: continuations joined, comments and blank lines dropped, lower case
proc headroom::lines {text} {
    set out {}
    foreach raw [split [string tolower $text] "\n"] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {\s+;.*$} $line "" line
        if {[string index $line 0] eq "+"} {
            if {[llength $out]} { lset out end "[lindex $out end] [string range $line 1 end]" }
            continue
        }
        lappend out $line
    }
    return $out
}

# {name {ports {...} instances {{name nodes type} ...}}} of every .subckt in the text
proc headroom::subckts {text} {
    set found [dict create]
    set current ""
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {$word eq "params:" || [string match *=* $word]} break
                lappend ports $word
            }
            dict set found $current [dict create ports $ports instances {}]
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string index $first 0] eq "x"} {
            set plain {}
            foreach word [lrange $words 1 end] {
                if {$word eq "params:" || [string match *=* $word]} break
                lappend plain $word
            }
            set instances [dict get $found $current instances]
            lappend instances [list $first [lrange $plain 0 end-1] [lindex $plain end]]
            dict set found $current instances $instances
        }
    }
    return $found
}

# every kit MOSFET below instance path of cell type: {path cell local_nets model}
proc headroom::devices {subckts type path} {
    set out {}
    foreach instance [dict get $subckts $type instances] {
        lassign $instance name nodes child
        if {[regexp {^sky130_fd_pr__([np]fet\w*)$} $child -> model]} {
            lappend out [list "m.$path.$name.m$child" $type $nodes $model]
        } elseif {[dict exists $subckts $child]} {
            lappend out {*}[devices $subckts $child "$path.$name"]
        }
    }
    return $out
}

# "biased" or the reason it is left out
proc headroom::kind {device values} {
    variable control_nets
    variable skipped_cells
    variable off_current
    lassign $device path cell nets
    if {$cell in $skipped_cells} { return "logic level cell" }
    if {[lindex $nets 1] in $control_nets} { return "switch or clamp: gate on [lindex $nets 1]" }
    if {abs([dict get $values $path id]) < $off_current} { return "off" }
    return biased
}

# {margin_v worst_path count_biased} from devices and {path {vds .. vdsat .. id ..}}
proc headroom::least_margin {devices values} {
    set least ""
    set worst ""
    set biased 0
    foreach device $devices {
        set path [lindex $device 0]
        foreach key {vds vdsat id} {
            if {![dict exists $values $path $key]} { error "no $key for $path in the dump" }
        }
        if {[kind $device $values] ne "biased"} continue
        incr biased
        set margin [expr {abs([dict get $values $path vds]) - abs([dict get $values $path vdsat])}]
        if {$least eq "" || $margin < $least} {
            set least $margin
            set worst $path
        }
    }
    if {$biased == 0} { error "no biased device in the dump" }
    list $least $worst $biased
}

# {path {vds v vdsat v id v}} from lines "@m.path[key] = value"
proc headroom::read_dump {text} {
    set values [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*@(m\.\S+)\[(vds|vdsat|id)\]\s*=\s*(\S+)\s*$} $line -> path key value]} {
            if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} { error "unreadable value in: $line" }
            dict set values $path $key $value
        }
    }
    return $values
}

proc headroom::main {} {
    set netlist [deck::read_file $::env(SIGNOFF_NETLIST)]
    set levels ""
    foreach file {spice/integrator.sp spice/cascodeladder.sp} { append levels [deck::read_file $file] "\n" }
    set subckts [subckts "$netlist\n$levels"]
    set devices [devices $subckts cascodeladder xdut]

    set extra "reset\nop\n"
    foreach device $devices {
        set path [lindex $device 0]
        foreach key {vds vdsat id} { append extra "print @$path\[$key\]\n" }
    }
    set log [deck::run headroom [deck::trim_deck "headroom: operating point of the released filter" ".param ibias_on=1" $extra]]
    puts "trim_code = [deck::figure $log trim_code]"

    set values [read_dump $log]
    lassign [least_margin $devices $values] least worst biased
    puts "devices = [llength $devices]"
    puts "biased_devices = $biased"
    puts "worst_device: $worst"
    puts [format "sat_margin_mv = %.2f" [expr {$least*1000}]]
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    source [file join [file dirname [info script]] deck.tcl]
    if {[catch headroom::main message]} {
        puts stderr "headroom: $message"
        exit 1
    }
}
