# Decks of the model bench: the ladder opened into six integrators, each in its own resistor
# network, written from spice/cascodeladder.sp so that the bench follows the netlist.

namespace eval modeldecks {
    # the input that sets each integrator's time constant: its forward neighbour (the filter
    # input for I1); the other inputs take the synthesis's resistor ratios (design/ladder.tcl)
    variable principal {1 in 2 1 3 2 4 3 5 4 6 5}
}

# the body of .subckt cascodeladder as top-level lines, continuations kept
proc modeldecks::body {text} {
    set inside 0
    set out {}
    foreach line [split $text "\n"] {
        if {[regexp {^\.subckt\s+cascodeladder\s} $line]} { set inside 1; continue }
        if {!$inside} continue
        # the .subckt line's own continuations
        if {$inside == 1 && [string index $line 0] eq "+"} continue
        set inside 2
        if {[regexp {^\.ends} $line]} { return $out }
        lappend out $line
    }
    error "spice/cascodeladder.sp has no complete .subckt cascodeladder"
}

# Each ladder resistor xrK_J_S (into integrator K from J, side S) is driven from its own
# bench source src_K_J_S at vcm, and a copy of it loads J's output into vcm, so every
# OTA sees its own resistors and load as in the filter. Integrators named in closed keep
# their self-damping resistor (I6 for the large-signal run). Returns {lines resistors}.
proc modeldecks::open_ladder {text {closed {}}} {
    set out {}
    set resistors {}
    foreach line [body $text] {
        if {[regexp {^(xr(\d)_(\w+)_([pn]))\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__res_high_po\s.*)$} \
                $line -> name k j side from to bulk rest]} {
            if {![regexp "^g${k}\[pn\]$" $to]} { error "resistor $name does not end on integrator $k's input: $line" }
            if {$j eq $k && $k in $closed} {
                lappend out $line
                continue
            }
            lappend resistors [list $k $j $side]
            lappend out "$name src_${k}_${j}_$side $to $bulk $rest"
            if {$j ne "in"} { lappend out "${name}_load $from cm_drive $bulk $rest" }
            continue
        }
        if {[regexp {^xr\d} $line]} { error "unread ladder resistor line: $line" }
        lappend out $line
    }
    if {[llength $resistors] == 0} { error "no ladder resistor found" }
    list $out $resistors
}

# the open-ladder deck: controls released, bench sources on every resistor, a DC path on
# each open integrator, and the control text given
proc modeldecks::open_deck {title text closed control {common vcm}} {
    variable principal
    lassign [open_ladder $text $closed] lines resistors
    set deck [deck::head $title {spice/integrator.sp}]
    append deck [deck::expand defaults.inc] ".param ibias_on=1\n"
    # For the small-signal fits the bench sources sit at the OTAs' sensed output common mode
    # (common vcmr), where the neighbouring outputs hold each virtual ground in the filter,
    # since the switches' lead follows vlead less that common mode.
    set fixture [deck::expand fixture.inc]
    if {[string first "ecm cm_drive 0 vcm 0 1\n" $fixture] < 0} { error "fixture.inc has no cm_drive source at vcm" }
    append deck [string map [list "ecm cm_drive 0 vcm 0 1\n" "ecm cm_drive 0 $common 0 1\n"] $fixture]
    append deck "* the macro's own ground pins\nvvssa vssa 0 dc 0\nvvssd vssd 0 dc 0\n"
    append deck "* controls held released\nvpd pd 0 dc 0\n"
    foreach index {0 1 2 3 4 5} { append deck "vshort$index short$index 0 dc 0\n" }
    append deck "* the filter body, its ladder opened\n" [join $lines "\n"] "\n"

    # bench sources: 1 V differential AC on each integrator's principal input
    append deck "* bench sources at vcm\n"
    foreach resistor $resistors {
        lassign $resistor k j side
        set ac 0
        if {[dict get $principal $k] eq $j} { set ac [expr {$side eq "p" ? 0.5 : -0.5}] }
        append deck "vsrc_${k}_${j}_$side src_${k}_${j}_$side cm_drive dc 0 ac $ac\n"
    }

    # An open integrator has no DC feedback: 1 GOhm from each output to the input it closes
    # onto holds its operating point. It adds R/1 GOhm (3e-5 to 5e-5) to the integrator's
    # fitted loss, under a tenth of it. An inductor here left the operating point to the
    # transient fallback at fast, 85 C, which cannot settle 1 GH (doc/failures.md).
    append deck "* DC paths of the open integrators\n"
    foreach k {1 2 3 4 5 6} {
        if {$k in $closed} continue
        append deck "rfb_${k}p o${k}p g${k}n 1e9\nrfb_${k}n o${k}n g${k}p 1e9\n"
    }
    # starting guesses as for the filter (benches/released.inc)
    append deck ".nodeset v(vcm)={0.4*vdd} v(vlead)={0.78*vdd}\n"
    foreach k {1 2 3 4 5 6} {
        append deck ".nodeset v(o${k}p)={0.4*vdd} v(o${k}n)={0.4*vdd} v(g${k}p)={0.4*vdd} v(g${k}n)={0.4*vdd}\n"
    }
    append deck ".control\n" $control ".endc\n.end\n"
    return $deck
}
