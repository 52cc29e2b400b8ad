#!/usr/bin/env tclsh
# seqbench: the sequencer's self-checking bench and reset test in Icarus

# device under test: its module, then its files; the macro's model goes here in its place
set dut {wake_seq rtl/wake_seq.sv}

proc main {} {
    global env dut
    set root [file normalize [file join [file dirname [info script]] ..]]
    if {[info exists env(SIGNOFF_DIR)]} {
        set folder [file normalize $env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build seqbench]
    }
    file mkdir $folder
    set image [file join $folder seqbench.vvp]
    file delete $image

    set files [lmap file [lrange $dut 1 end] { file join $root $file }]
    if {[catch {exec iverilog -g2012 -DDUT=[lindex $dut 0] -o $image \
                    [file join $root tb seqbench.sv] {*}$files 2>@1} message]} {
        error "iverilog: $message"
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        puts $output
        error "vvp stopped before the bench's end"
    }
    puts $output

    # a run that ends without its figures is no pass
    foreach name {failures x_after_reset} {
        if {[llength [regexp -all -line -inline "^$name = \[0-9\]+\$" $output]] != 1} {
            error "the bench printed no single $name"
        }
    }
}

if {[catch main message]} {
    puts stderr "seqbench: $message"
    exit 1
}
