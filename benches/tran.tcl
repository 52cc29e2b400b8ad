#!/usr/bin/env tclsh
# tran: the whole macro with its sequencer from power-down to a filtered 1 MHz tone.
# The sequencer's co-simulation allows one analysis a process, so the trim search runs
# first on a second circuit of the same netlist (the released filter) in its own ngspice
# run, and the chosen code is then given to the transient's circuit.

source [file join [file dirname [info script]] deck.tcl]

# I1 is released 751 ns after pd falls at 200 ns (the sequencer's count at 20 MHz, read
# from this bench's t_release_i1); the tone's phase puts its peak there, the worst phase
# A sweep of the release phase (make wake-phases) moves the tone by the parameter tone_offset.
set tone_phase 107.6
if {[info exists ::env(SIGNOFF_TONE_OFFSET)]} {
    set tone_phase [expr {$tone_phase + $::env(SIGNOFF_TONE_OFFSET)}]
}

proc main {} {
    set log [deck::run trim [deck::trim_deck "tran: trim search on the released filter" ".param ibias_on=1" ""]]
    puts "trim_code = [deck::figure $log trim_code]"
    set code [deck::figure $log trim_used]
    puts "tran_code = $code"

    set folder $::env(SIGNOFF_DIR)
    file delete [file join $folder wake_seq.vvp]
    file link -symbolic [file join $folder wake_seq.vvp] [file join $deck::root build rtl wake_seq.vvp]
    set sequencer [string map [list {$ROOT/build/rtl/wake_seq.vvp} ./wake_seq.vvp] \
        [deck::read_file [file join $deck::root spice wake_seq.sp]]]

    set text [deck::head "tran: the macro from power-down to a filtered tone" {spice/integrator.sp spice/cascodeladder.sp}]
    append text $sequencer "\n"
    # the usual bench parameters, with the code, the tone and no AC input
    set params [deck::expand defaults.inc]
    foreach {from to} [list code=8 code=$code ac_in=1 ac_in=0 tone_vpk=0 tone_vpk=0.5 tone_phase=90 tone_phase=$::tone_phase] {
        if {![regsub "(\\s)${from}(\\s)" $params "\\1${to}\\2" params]} { error "defaults.inc has no $from" }
    }
    append text $params ".param ibias_on=1 t_pd=200n\n"
    append text [deck::expand fixture.inc] [deck::expand tran_circuit.inc]
    append text ".control\ntran 0.5n 5u 0 2n\nlet tone_phase = $::tone_phase\n" [deck::expand tran_measure.inc] ".endc\n.end\n"
    set log [deck::run tran $text]
    foreach name {wake_us gain1m_db power_mw ready_us ready_err_pct input_phase_at_release_deg lead_err_mv} {
        puts "$name = [deck::figure $log $name]"
    }
}

if {[catch main message]} {
    puts stderr "tran: $message"
    exit 1
}
