#!/usr/bin/env tclsh
# seqbench: the sequencer's self-checking bench and reset test in Icarus, around the model

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root benches model.tcl]

# the model's files, with the sequencer it instantiates
set sources {rtl/wake_seq.sv model/cascodeladder_model.sv tb/seqbench.sv}

# Ideal integrators from the synthesis: the bench checks the power states, not the response.
# vcm is 0.40 of the 1.8 V vdda; the rail lies above the 0.5 V peak of full scale.
set vcm 0.72
set rail 1.0

proc main {} {
    global env root sources vcm rail
    if {[info exists env(SIGNOFF_DIR)]} {
        set folder [file normalize $env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build seqbench]
    }
    file mkdir $folder
    set image [file join $folder seqbench.vvp]
    file delete $image

    set ladder [model::ladder]
    set parameters [model::parameter_file [file join $folder seqbench.par] ideal $vcm $rail 0.0 \
        [model::weights [model::synthesis $ladder]] [model::ideal_fits $ladder]]

    set files [lmap file $sources { file join $root $file }]
    if {[catch {exec iverilog -g2012 -P seqbench.VcmOn=$vcm -o $image {*}$files 2>@1} message]} {
        error "iverilog: $message"
    }
    if {[catch {exec vvp -n $image +cascodeladder_params=$parameters 2>@1} output]} {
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
