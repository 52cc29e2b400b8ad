#!/usr/bin/env tclsh
# Splits the integrated output noise of the noise bench into the ladder's resistors, the
# transistors, the resistors inside the blocks, and the bench's own, from ngspice's
# per-device totals (rms values, added in power). Reads run.log in $SIGNOFF_DIR.

namespace eval shares {}

# {kind rms} for one per-device total, or {} for a partial entry of a device
proc shares::classify {name} {
    if {[regexp {_(1overf|thermal)$} $name]} { return {} }
    if {[regexp {^\.m\.(.*)$} $name -> path]} {
        if {![regexp {\.msky130_fd_pr__\w+$} $path]} { return {} }
        return transistors
    }
    if {[regexp {^_r\.xdut\.xr[^.]*\.r(body|head)$} $name]} { return ladder }
    if {[regexp {^_r\.xdut\.} $name]} { return block_resistors }
    if {[regexp {^_r\.} $name] && ![regexp {\.r(body|head)$} $name]} { return {} }
    return bench
}

# {total v ladder v transistors v block_resistors v bench v} in volts rms
proc shares::split_noise {text} {
    set power [dict create ladder 0.0 transistors 0.0 block_resistors 0.0 bench 0.0]
    set total ""
    foreach line [split $text "\n"] {
        if {![regexp {^onoise_total(\S*)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} { error "unreadable value in: $line" }
        if {$name eq ""} {
            set total $value
            continue
        }
        set kind [classify $name]
        if {$kind ne ""} { dict set power $kind [expr {[dict get $power $kind] + $value*$value}] }
    }
    if {$total eq ""} { error "no onoise_total in the log" }
    set out [dict create total $total]
    dict for {kind value} $power { dict set out $kind [expr {sqrt($value)}] }
    return $out
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    if {[catch {
        set handle [open [file join $::env(SIGNOFF_DIR) run.log]]
        set text [read $handle]
        close $handle
        set found [shares::split_noise $text]
        set sum 0.0
        foreach kind {ladder transistors block_resistors bench} {
            set value [dict get $found $kind]
            set sum [expr {$sum + $value*$value}]
            puts [format "noise_%s_uvrms = %.2f" $kind [expr {$value*1e6}]]
        }
        puts [format "noise_shares_uvrms = %.2f" [expr {sqrt($sum)*1e6}]]
    } message]} {
        puts stderr "noise shares: $message"
        exit 1
    }
}
