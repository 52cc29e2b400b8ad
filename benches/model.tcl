#!/usr/bin/env tclsh
# model: the real-number model's parameters from block runs at this corner, then the model's
# edge against the transistors' edge from the same run, and the model's two-tone IM3.

set here [file dirname [info script]]
source [file join $here deck.tcl]
source [file join $here model_decks.tcl]
source [file join $here model_fit.tcl]

namespace eval model {
    variable pi [expr {acos(-1)}]
    # integrator fit over the band that sets the edge
    variable fit_from 2e6
    variable fit_to 20e6
    # stepped sine: input amplitude, settling and record per frequency
    variable sweep_amplitude 0.01
    variable settle_ns 2500
    variable record_ns 500
    variable step_ns 2.0
    # passband points of the plot below the edge search's 2 MHz, equally spaced from 0 Hz,
    # each on a record of whole periods
    variable passband {0.5e6 1e6 1.5e6}
    variable passband_record_ns 2000
}

proc model::write {path text} {
    deck::write_file $path $text
    return $path
}

# the synthesis's printout
proc model::ladder {} {
    exec tclsh [file join $deck::root design ladder.tcl]
}

# the synthesis's resistors from its printout (a new run when none is given):
# {k j} -> {ohm sign ideal_ohm}, ohm predistorted
proc model::synthesis {{text ""}} {
    if {$text eq ""} { set text [ladder] }
    set table [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s+(\d)\s+(\d|in)\s+([\d.]+)\s+([\d.]+)\s+[\d.]+\s+(inverting|direct)\s*$} $line -> k j ideal ohm sign]} {
            dict set table [list $k $j] [list $ohm [expr {$sign eq "direct" ? 1 : -1}] $ideal]
        }
    }
    if {[dict size $table] == 0} { error "design/ladder.tcl printed no resistor table" }
    return $table
}

# Ideal integrators of the synthesis, alike at every code: tau is the ideal resistor of the
# principal input times Cref, with no loss but the terminations' (in the weights) and no lag.
proc model::ideal_fits {text} {
    if {![regexp -line {^integrator capacitor Cref = ([\d.]+) pF a side} $text -> cref_pf]} {
        error "design/ladder.tcl printed no integrator capacitor"
    }
    set resistors [synthesis $text]
    set fits [dict create]
    foreach k {1 2 3 4 5 6} {
        set principal [dict get $modeldecks::principal $k]
        if {![dict exists $resistors [list $k $principal]]} { error "no synthesis resistor into I$k from $principal" }
        set tau [expr {[lindex [dict get $resistors [list $k $principal]] 2] * $cref_pf * 1e-12}]
        foreach code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
            dict set fits $k $code [dict create tau $tau loss 0.0 lag 0.0]
        }
    }
    return $fits
}

# weights of the state equations, each integrator's relative to its principal input
proc model::weights {resistors} {
    set rows {}
    foreach k {1 2 3 4 5 6} {
        set principal [dict get $modeldecks::principal $k]
        if {![dict exists $resistors [list $k $principal]]} { error "no synthesis resistor into I$k from $principal" }
        set reference [lindex [dict get $resistors [list $k $principal]] 0]
        set row {}
        foreach j {1 2 3 4 5 6 in} {
            if {[dict exists $resistors [list $k $j]]} {
                lassign [dict get $resistors [list $k $j]] ohm sign
                lappend row [expr {$sign * $reference / $ohm}]
            } else {
                lappend row 0.0
            }
        }
        lappend rows $row
    }
    return $rows
}

# The transistors: trim search on the released filter, its edge at the chosen code, then its
# gain at that code on the model's frequencies for the datasheet's plot (DC, the passband
# points, the edge search's 2 to 20 MHz), in the same run: about 1 s of CPU.
proc model::transistors {} {
    set extra "echo \"transistor_edge_mhz = \$trim_edge_selected\"\nreset\n"
    variable passband
    append extra "ac lin [expr {[llength $passband] + 1}] 0 [lindex $passband end]\n"
    append extra "let model_hdb = db(v(outp) - v(outn))\nwrdata transistors_passband.txt model_hdb\n"
    append extra "ac dec 100 2meg 20meg\n"
    append extra "let model_hdb = db(v(outp) - v(outn))\nwrdata transistors_band.txt model_hdb\n"
    set log [deck::run trim [deck::trim_deck "model: trim search on the released filter" ".param ibias_on=1" $extra]]
    set code [deck::figure $log trim_code]
    if {$code < 0} { error "no code gives the transistors an edge" }
    list $code [deck::figure $log transistor_edge_mhz]
}

# every integrator's AC in its own network at every code
proc model::integrators {netlist} {
    set control "op\nlet vcm_v = v(vcm)\nprint vcm_v\n"
    foreach code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        append control "alterparam code = $code\nreset\nac lin 77 1meg 20meg\n"
        set vectors {}
        foreach k {1 2 3 4 5 6} {
            append control "let h$k = v(o${k}p) - v(o${k}n)\n"
            lappend vectors h$k
        }
        append control "wrdata open_code$code.txt $vectors\ndestroy all\n"
    }
    set log [deck::run open [modeldecks::open_deck "model: the ladder opened, each integrator in its own network" $netlist {} $control vcmr]]
    list [deck::figure $log vcm_v] {*}[fit_integrators]
}

# tau, loss and lag of every integrator at every code, and the worst misfits
proc model::fit_integrators {} {
    variable fit_from
    variable fit_to
    set rows {}
    set worst_deg 0.0
    set worst_pct 0.0
    foreach code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        set responses [modelfit::read_wrdata [file join $::env(SIGNOFF_DIR) open_code$code.txt] 6]
        foreach k {1 2 3 4 5 6} {
            set points {}
            foreach point [lindex $responses $k-1] {
                if {[lindex $point 0] >= $fit_from * 0.999 && [lindex $point 0] <= $fit_to * 1.001} { lappend points $point }
            }
            set sign [lindex [dict get $::model::resistors [list $k [dict get $modeldecks::principal $k]]] 1]
            set fit [modelfit::integrator $points $sign]
            dict set rows $k $code $fit
            if {abs([dict get $fit misfit_deg]) > abs($worst_deg)} { set worst_deg [dict get $fit misfit_deg] }
            if {abs([dict get $fit misfit_pct]) > abs($worst_pct)} { set worst_pct [dict get $fit misfit_pct] }
        }
    }
    list $rows $worst_deg $worst_pct
}

# I6 closed by its own damping resistor and driven through its principal input: two tones at
# 4 and 5 MHz, each near 0.25 V peak at its output, for the cubic term (IM3 of the memoryless
# cubic: (3/4) cubic A1 A2^2 at 2 f2 - f1); then a DC sweep past the rails. The tones lie on
# bins of the 1 us record after 0.5 us of settling (I6 closed settles with about 35 ns).
proc model::large_signal {netlist code tau lag loss weight} {
    variable pi
    # input amplitude for 0.25 V at the output, from the fitted integrator
    set levels {}
    foreach f {4e6 5e6} {
        set w [expr {2 * $pi * $f}]
        set re [expr {$loss - $weight}]
        set im [expr {$w * ($tau + $weight * $lag)}]
        lappend levels [format %.6g [expr {0.25 * hypot($re, $im)}]]
    }
    lassign $levels a1 a2
    set control "tran 0.1n 1.5u 0.5u 0.1n\nlinearize v(o6p) v(o6n)\nlet y = v(o6p) - v(o6n)\n"
    append control "set wr_singlescale\nwrdata tones.txt y\n"
    append control "unset wr_singlescale\nreset\ndc vsrc_6_5_p -0.6 0.6 0.05\nlet u = v(src_6_5_p) - v(src_6_5_n)\nlet y = v(o6p) - v(o6n)\nwrdata rails.txt u y\n"
    set deck [modeldecks::open_deck "model: I6's large-signal transfer" $netlist {6} $control]
    # two tones in series on the p side, the n side following it
    # Both tones start at zero phase, so that the operating point is the signal's average; a
    # start at a peak left a slow settling of the bias lines that read -50 dBc at 1 MHz.
    set tones "vsrc_6_5_p src_6_5_p tone_6_5 dc 0 sin(0 [expr {$a1 / 2}] 4meg 0 0 0)\n"
    append tones "vtone_6_5 tone_6_5 cm_drive dc 0 sin(0 [expr {$a2 / 2}] 5meg 0 0 0)\n"
    append tones "esrc_6_5_n src_6_5_n cm_drive src_6_5_p cm_drive -1"
    if {![regsub -line {^vsrc_6_5_p src_6_5_p cm_drive .*$} $deck "" deck] ||
        ![regsub -line {^vsrc_6_5_n src_6_5_n cm_drive .*$} $deck $tones deck]} {
        error "no source on I6's principal input"
    }
    if {![regsub -line {^(\.param code=)8 } $deck "\\1$code " deck]} { error "defaults.inc sets no code=8" }
    deck::run transfer $deck

    set samples {}
    set times {}
    set handle [open [file join $::env(SIGNOFF_DIR) tones.txt]]
    foreach line [split [read $handle] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        if {[llength $words] != 2} { error "tones.txt: expected 2 columns: $line" }
        lappend times [lindex $words 0]
        lappend samples [lindex $words 1]
    }
    close $handle
    # linearize keeps the points from 0.5 us on, every 0.1 ns; the last closes the period
    set samples [lrange $samples 0 end-1]
    set fit [modelfit::two_tone_cubic $samples 1e-10 4e6 5e6]
    dict set fit rail [modelfit::rail [read_sweep rails.txt]]
    return $fit
}

# {u y} from wrdata of two real vectors
proc model::read_sweep {name} {
    set points {}
    set handle [open [file join $::env(SIGNOFF_DIR) $name]]
    foreach line [split [read $handle] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        if {[llength $words] != 4} { error "$name: expected 4 columns: $line" }
        lappend points [list [lindex $words 1] [lindex $words 3]]
    }
    close $handle
    if {[llength $points] == 0} { error "$name holds no point" }
    return $points
}

proc model::parameter_file {path corner vcm rail cubic weights fits} {
    set text "cascodeladder_model_parameters\ncorner $corner\n"
    append text [format "vcm %.6f\nrail %.6f\ncubic %.6e\nweights\n" $vcm $rail $cubic]
    set k 1
    foreach row $weights {
        append text $k
        foreach value $row { append text [format " %.9f" $value] }
        append text "\n"
        incr k
    }
    append text "integrators\n"
    foreach k {1 2 3 4 5 6} {
        foreach code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
            set fit [dict get $fits $k $code]
            append text [format "%d %d %.9e %.6e %.6e\n" $k $code [dict get $fit tau] [dict get $fit loss] [dict get $fit lag]]
        }
    }
    append text "end\n"
    write $path $text
}

# run the compiled model on a stimulus: blocks of {f1 a1 f2 a2 settle_ns record_ns}
proc model::simulate {name parameters code blocks} {
    set folder $::env(SIGNOFF_DIR)
    set text ""
    foreach block $blocks { append text [join $block " "] "\n" }
    write [file join $folder $name.stim] $text
    set status [catch {exec vvp -n [file join $folder model.vvp] +cascodeladder_params=$parameters \
        +stimulus=[file join $folder $name.stim] +record=[file join $folder $name.rec] +code=$code \
        > [file join $folder $name.log] 2>@1} message]
    set log [deck::read_file [file join $folder $name.log]]
    if {$status || [regexp -nocase {fatal|error} $log]} { error "model run $name failed: [string trim $log] $message" }
    modelfit::read_records [file join $folder $name.rec]
}

# Gain in dB of each single-tone block. A block whose two record halves read amplitudes more
# than 0.1% of the input apart has not settled, and fails the run: near the edge, where the
# gain is about one, that is 0.009 dB, which moves the edge by about 0.02%.
proc model::gains {blocks} {
    variable settle_worst
    set out {}
    foreach block $blocks {
        set samples [dict get $block samples]
        set step [dict get $block step]
        set f [dict get $block f1]
        set start [dict get $block start]
        set amplitude [modelfit::sine_amplitude $samples $step $f $start]
        set half [expr {[llength $samples] / 2}]
        set first [modelfit::sine_amplitude [lrange $samples 0 [expr {$half - 1}]] $step $f $start]
        set second [modelfit::sine_amplitude [lrange $samples $half end] $step $f [expr {$start + $half * $step}]]
        set drift [expr {abs($first - $second) / [dict get $block a1]}]
        if {$drift > $settle_worst} { set settle_worst $drift }
        if {$drift > 1e-3} { error "the model has not settled at $f Hz: its record's halves differ by $drift of the input" }
        lappend out [list $f [expr {20 * log10(abs($amplitude) / [dict get $block a1])}]]
    }
    return $out
}

# the model's gain at each frequency (0 for DC), from one run of the model
proc model::measure {parameters code frequencies {record_ns {}}} {
    variable sweep_amplitude
    variable settle_ns
    if {$record_ns eq {}} { set record_ns $model::record_ns }
    set blocks {}
    foreach f $frequencies { lappend blocks [list $f $sweep_amplitude 0 0 $settle_ns $record_ns] }
    variable runs
    incr runs
    gains [simulate sweep$runs $parameters $code $blocks]
}

# Two tones at f1 and f2 (4 and 5 MHz for the row), each 0.25 V peak at the output (1 Vppd
# together), on a record of 10 us after 5 us of settling: on a 1 MHz grid the tones and
# their products all lie on the record's bins, so the rectangular window leaks nothing. The
# same record with the cubic term set to zero (im3_floor_dbc) reads the floor that settling
# and leakage leave: -221 dBc at tt.
proc model::im3 {name parameters code {f1 4e6} {f2 5e6}} {
    set levels {}
    foreach point [measure $parameters $code [list $f1 $f2]] {
        lappend levels [expr {0.25 / pow(10, [lindex $point 1] / 20.0)}]
    }
    set blocks [list [list $f1 [lindex $levels 0] $f2 [lindex $levels 1] 5000 10000]]
    set block [lindex [simulate $name $parameters $code $blocks] 0]
    set samples [dict get $block samples]
    set step [dict get $block step]
    list [modelfit::im3_dbc $samples $step $f1 $f2] [modelfit::dft_amplitude $samples $step $f1]
}

proc model::main {} {
    variable step_ns
    set corner $::env(SIGNOFF_CORNER)
    set folder $::env(SIGNOFF_DIR)
    set netlist [deck::read_file [file join $deck::root spice cascodeladder.sp]]
    variable resistors [synthesis]

    # the netlist's ladder resistors and the synthesis's must be the same set
    set pairs {}
    foreach resistor [lindex [modeldecks::open_ladder $netlist] 1] {
        lassign $resistor k j
        if {![dict exists $resistors [list $k $j]]} { error "the netlist's resistor into I$k from $j has no synthesis value" }
        dict set pairs [list $k $j] 1
    }
    dict for {pair value} $resistors {
        if {![dict exists $pairs $pair]} { error "the synthesis's resistor into I[lindex $pair 0] from [lindex $pair 1] is not in the netlist" }
    }

    # transistors
    lassign [transistors] code transistor_edge
    puts "trim_code = $code"
    puts "transistor_edge_mhz = $transistor_edge"

    # block runs
    lassign [integrators $netlist] vcm fits worst_deg worst_pct
    set i6 [dict get $fits 6 $code]
    set transfer [large_signal $netlist $code [dict get $i6 tau] [dict get $i6 lag] [dict get $i6 loss] \
        [lindex [weights $resistors] 5 5]]
    puts [format "fit_misfit_deg = %.4f" $worst_deg]
    puts [format "fit_misfit_pct = %.4f" $worst_pct]
    puts [format "cubic_per_v2 = %.5g" [dict get $transfer cubic]]
    puts [format "i6_im3_dbc = %.2f" [dict get $transfer im3_dbc]]
    puts [format "rail_v = %.4f" [dict get $transfer rail]]
    puts [format "vcm_v = %.4f" $vcm]
    foreach k {1 2 3 4 5 6} {
        set fit [dict get $fits $k $code]
        puts [format "tau%d_ns = %.4f" $k [expr {[dict get $fit tau] * 1e9}]]
        puts [format "lag%d_ps = %.2f" $k [expr {[dict get $fit lag] * 1e12}]]
    }

    # parameter files: the model's, and the same with no cubic term for the IM3 floor
    set weights [weights $resistors]
    set parameters [parameter_file [file join $folder cascodeladder_model.par] $corner $vcm \
        [dict get $transfer rail] [dict get $transfer cubic] $weights $fits]
    set linear [parameter_file [file join $folder linear.par] $corner $vcm \
        [dict get $transfer rail] 0.0 $weights $fits]

    # the model in Icarus
    set sources {}
    foreach file {rtl/wake_seq.sv model/cascodeladder_model.sv tb/model_measure.sv} { lappend sources [file join $deck::root $file] }
    exec iverilog -g2012 -P model_measure.STEP_NS=$step_ns -o [file join $folder model.vvp] {*}$sources 2>@1

    variable runs 0
    variable settle_worst 0.0
    lassign [modelfit::edge_search [list model::measure $parameters $code]] model_edge dc_db coarse
    if {$model_edge < 0} { error "the model's gain never falls through its DC value" }
    set model_edge_mhz [expr {$model_edge / 1e6}]
    set error_pct [expr {100.0 * ($model_edge_mhz - $transistor_edge) / $transistor_edge}]
    puts [format "model_dc_db = %.4f" $dc_db]
    puts [format "model_edge_mhz = %.5f" $model_edge_mhz]
    puts [format "edge_err_signed_pct = %.4f" $error_pct]
    puts [format "edge_err_pct = %.4f" [expr {abs($error_pct)}]]
    puts [format "sweep_settle = %.2e" $settle_worst]

    lassign [im3 twotone $parameters $code] im3 tone
    lassign [im3 twotone_linear $linear $code] floor
    puts [format "tone_out_v = %.4f" $tone]
    puts [format "im3_dbc = %.2f" $im3]
    puts [format "im3_floor_dbc = %.2f" $floor]

    # The model against the transistors for the datasheet's plot: the edge search's DC and
    # 2 to 20 MHz points, and the passband below them. Measured after the figures above, so
    # that its settling does not enter sweep_settle; an unsettled point still stops the run.
    variable passband
    variable passband_record_ns
    set points [list [list 0 $dc_db] {*}[measure $parameters $code $passband $passband_record_ns] {*}$coarse]
    set transistors [concat [modelfit::read_gain [file join $folder transistors_passband.txt]] \
        [modelfit::read_gain [file join $folder transistors_band.txt]]]
    set text ""
    foreach row [modelfit::comparison $points $transistors] {
        append text [format "%.9g %.6f %.6f %.6f\n" {*}$row]
    }
    write [file join $folder model_vs_tran.dat] $text
}

# the model's edge from one parameter file at several steps, outside the bench:
#   tclsh benches/model.tcl -steps PARAMETERS CODE STEP_NS...
proc model::steps {parameters code steps} {
    set folder [file normalize [file join build model steps]]
    file mkdir $folder
    set ::env(SIGNOFF_DIR) $folder
    set sources {}
    foreach file {rtl/wake_seq.sv model/cascodeladder_model.sv tb/model_measure.sv} { lappend sources [file join $deck::root $file] }
    foreach step $steps {
        exec iverilog -g2012 -P model_measure.STEP_NS=$step -o [file join $folder model.vvp] {*}$sources 2>@1
        variable runs 0
        variable settle_worst 0.0
        lassign [modelfit::edge_search [list model::measure [file normalize $parameters] $code]] edge
        puts [format "step_ns = %s  model_edge_mhz = %.5f" $step [expr {$edge / 1e6}]]
    }
}

# IM3 over the band from one parameter file, tones 1 MHz apart from 2 + 3 to 8 + 9 MHz, as
# a table: tclsh benches/model.tcl -im3band PARAMETERS CODE
proc model::im3_band {parameters code} {
    set folder [file normalize [file join build model im3band]]
    file mkdir $folder
    set ::env(SIGNOFF_DIR) $folder
    set sources {}
    foreach file {rtl/wake_seq.sv model/cascodeladder_model.sv tb/model_measure.sv} { lappend sources [file join $deck::root $file] }
    variable step_ns
    exec iverilog -g2012 -P model_measure.STEP_NS=$step_ns -o [file join $folder model.vvp] {*}$sources 2>@1
    variable runs 0
    variable settle_worst 0.0
    puts "| tones (MHz) | products (MHz) | IM3 (dBc) |"
    puts "|---|---|---|"
    for {set f 2} {$f <= 8} {incr f} {
        set f2 [expr {$f + 1}]
        lassign [im3 twotone$f [file normalize $parameters] $code ${f}e6 ${f2}e6] dbc
        puts [format "| %d + %d | %d, %d | %.2f |" $f $f2 [expr {$f - 1}] [expr {$f + 2}] $dbc]
    }
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    if {[lindex $::argv 0] eq "-steps"} {
        model::steps [lindex $::argv 1] [lindex $::argv 2] [lrange $::argv 3 end]
    } elseif {[lindex $::argv 0] eq "-im3band"} {
        model::im3_band [lindex $::argv 1] [lindex $::argv 2]
    } elseif {[catch model::main message]} {
        puts stderr "model: $message"
        exit 1
    }
}
