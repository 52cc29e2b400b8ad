#!/usr/bin/env tclsh
# Table of the wake-up sweep (make wake-phases) from signoff sim's summary lines.
# Usage: tclsh benches/wake_phases.tcl LOG ?LABEL?  (LABEL, e.g. " at commit abc1234", follows the make target's name)
set handle [open [lindex $argv 0]]
set rows {}
foreach line [split [read $handle] "\n"] {
    if {![regexp {^tran (\S+) tone_offset=(\S+): (.*)$} $line -> corner offset rest]} continue
    set values [dict create]
    foreach pair [split $rest ","] {
        if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} { dict set values $name $value }
    }
    foreach name {tran_code wake_us ready_err_pct input_phase_at_release_deg} {
        if {![dict exists $values $name]} {
            puts stderr "wake_phases: no $name for $corner at offset $offset"
            exit 1
        }
    }
    lappend rows [list $corner [dict get $values tran_code] [expr {round([dict get $values input_phase_at_release_deg]) % 360}] \
        [dict get $values wake_us] [dict get $values ready_err_pct]]
}
close $handle
if {[llength $rows] != 20} {
    puts stderr "wake_phases: [llength $rows] runs read, 20 expected"
    exit 1
}
puts "# Wake-up against the tone's phase"
puts ""
puts "Written by benches/wake_phases.tcl from \`make wake-phases\`[lindex $argv 1], which runs the tran bench of signoff/cascodeladder.toml (the OTA as its extraction names it there, the other cells schematic) at the five corners with the 1 MHz tone's phase at I1's release moved in steps of 90 deg. The input peaks at 90 and 270 deg; the sign-off's tran bench releases I1 at 90 deg."
puts ""
puts "| corner | code | input phase at I1's release (deg) | wake (us) | error at ready (%) |"
puts "|---|---|---|---|---|"
foreach row $rows { puts "| [join $row { | }] |" }
