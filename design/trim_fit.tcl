#!/usr/bin/env tclsh
# Trim law fit from the ac bench's five trim tables
# Usage: tclsh design/trim_fit.tcl ?-runs DIR? ?-netlist FILE? ?-cref F? ?-label TEXT?
#   DIR holds CORNER/run.log for the five corners (default: the last `signoff sim ... ac` run)
#
# Each corner's edges are fitted as f(k) = K / (C(k) + a), with C(k) the bank's nominal
# capacitance over Cref. The offset a is what the OTAs' finite wt and the code-independent
# parasitics add to the bank; its spread over the corners narrows the room. The fit then
# predicts every corner's edges under another law, and the law that keeps the most margin
# on the three constraints is printed with its unit sizes.

namespace eval trimfit {
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}
    variable codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

    # cap_mim_m3_1: fF/um^2 and the growth of each side in um, at the kit's cap settings
    variable mim {nom {2.0 0.15} high {2.23 0.245} low {1.78 0.055}}

    # switch width per capacitance: two 2.9/0.15 units per 125 fF keep every branch's Ron x C
    # at the bias cell's replica (one unit); a narrower unit reads a higher Ron x W near
    # threshold (2.1% at 2.49 um, tt), which the drawn width adds
    variable switch_unit_um 2.9
    variable switch_um_per_fF [expr {2*2.9/125.0}]
}

proc trimfit::fail {message} {
    puts stderr "trim_fit: $message"
    exit 1
}

# trim tables: corner -> list of sixteen edges in MHz (-1 where a code has no edge)
proc trimfit::read_tables {dir} {
    variable corners
    variable codes
    set tables {}
    foreach corner $corners {
        set path [file join $dir $corner run.log]
        if {![file readable $path]} { fail "no trim table for $corner ($path)" }
        set handle [open $path]
        set text [read $handle]
        close $handle
        set edges {}
        foreach code $codes {
            if {![regexp -line "^trim_edge_mhz_code$code = (\\S+)\$" $text -> value]
                || ![string is double -strict $value] || $value != $value} {
                fail "$corner: no edge for code $code in $path"
            }
            lappend edges $value
        }
        dict set tables $corner $edges
    }
    return $tables
}

# bank geometry from the intcap netlist: the fixed plates' and the unit's sides in um
proc trimfit::read_bank {netlist} {
    if {![file readable $netlist]} { fail "no intcap netlist ($netlist)" }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set fixed {}
    set unit {}
    foreach line [split $text \n] {
        if {![regexp {^XC\S*\s+(\S+)\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+W=(\S+)\s+L=(\S+)} $line -> top w l]} {
            continue
        }
        if {$top eq "nfix"} { lappend fixed [list $w $l] }
        if {$top eq "n0"} { lappend unit [list $w $l] }
    }
    if {[llength $fixed] == 0 || [llength $unit] != 1} { fail "no fixed plates or not one unit on n0 in $netlist" }
    return [list $fixed [lindex $unit 0]]
}

# cap setting of each corner, from the limits file's [[corner]] tables
proc trimfit::read_corner_caps {limits} {
    variable corners
    if {![file readable $limits]} { fail "no limits file ($limits)" }
    set handle [open $limits]
    set text [read $handle]
    close $handle
    set caps {}
    foreach block [lrange [split [regsub -all {\[\[corner\]\]} $text \x01] \x01] 1 end] {
        set block [lindex [split [regsub -all {\n\[} $block \x02] \x02] 0]
        if {![regexp {name\s*=\s*"([^"]+)"} $block -> name]} continue
        set cap nom
        regexp {\ncap\s*=\s*"([^"]+)"} $block -> cap
        dict set caps $name $cap
    }
    foreach corner $corners {
        if {![dict exists $caps $corner]} { fail "corner $corner is not in $limits" }
    }
    return $caps
}

# one plate's capacitance (F) at a cap setting: the kit's area cap on sides grown by dw
proc trimfit::plate {side_w side_l cap} {
    variable mim
    lassign [dict get $mim $cap] area growth
    expr {$area*($side_w + $growth)*($side_l + $growth)*1e-15}
}

# C(0) and the unit over Cref at a cap setting
proc trimfit::law {bank cap cref} {
    lassign $bank fixed unit
    set total 0.0
    foreach side $fixed { set total [expr {$total + [plate {*}$side $cap]}] }
    list [expr {$total/$cref}] [expr {[plate {*}$unit $cap]/$cref}]
}

# a bank drawn for a nominal law: the fixed part in equal square plates, a square unit
proc trimfit::bank_for {c0 unit plates cref} {
    set fixed {}
    set side [mim_side [expr {$c0*$cref*1e15/$plates}]]
    for {set i 0} {$i < $plates} {incr i} { lappend fixed [list $side $side] }
    set unit_side [mim_side [expr {$unit*$cref*1e15}]]
    list $fixed [list $unit_side $unit_side]
}

# least squares of 1/f on C: 1/f = C/K + a/K; returns K (MHz), a and the worst residual (%)
proc trimfit::fit_corner {edges c0 unit} {
    set n 0
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach edge $edges code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        if {$edge <= 0} continue
        set x [expr {$c0 + $unit*$code}]
        set y [expr {1.0/$edge}]
        incr n
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x*$x}]; set sxy [expr {$sxy + $x*$y}]
    }
    if {$n < 3} { return {} }
    set slope [expr {($n*$sxy - $sx*$sy)/($n*$sxx - $sx*$sx)}]
    set intercept [expr {($sy - $slope*$sx)/$n}]
    set gain [expr {1.0/$slope}]
    set offset [expr {$intercept*$gain}]
    set worst 0.0
    foreach edge $edges code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        if {$edge <= 0} continue
        set model [expr {$gain/($c0 + $unit*$code + $offset)}]
        set residual [expr {100.0*abs($model/$edge - 1)}]
        if {$residual > $worst} { set worst $residual }
    }
    return [list $gain $offset $worst]
}

proc trimfit::predict {fit c0 unit} {
    lassign $fit gain offset
    set edges {}
    foreach code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        lappend edges [expr {$gain/($c0 + $unit*$code + $offset)}]
    }
    return $edges
}

# the three margins (%) of a set of tables, with the slowest and fastest corners and the
# codes from the slowest die's to the fastest die's
proc trimfit::margins {tables} {
    set slowest ""
    set fastest ""
    dict for {corner edges} $tables {
        set middle [lindex $edges 8]
        if {$slowest eq "" || $middle < [lindex [dict get $tables $slowest] 8]} { set slowest $corner }
        if {$fastest eq "" || $middle > [lindex [dict get $tables $fastest] 8]} { set fastest $corner }
    }
    if {![dict exists $tables tt]} { fail "no typical table" }

    # code 1000 at typical
    set typical [expr {5.0 - 100.0*abs([lindex [dict get $tables tt] 8]/10.0 - 1)}]

    # code 15 at the fastest corner
    set top [lindex [dict get $tables $fastest] 15]
    set fast [expr {$top > 0 ? 3.0 - 100.0*($top/10.0 - 1) : -100.0}]

    # codes that dies between the corners need: from the slowest's last code at or above
    # 10 MHz to the fastest's first code at or below it
    set low 0
    foreach code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} edge [dict get $tables $slowest] {
        if {$edge >= 10.0} { set low $code }
    }
    set high 15
    foreach code {15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0} edge [lreverse [dict get $tables $fastest]] {
        if {$edge > 0 && $edge <= 10.0} { set high $code }
    }

    # worst half-step over those codes at every corner, and the slowest die's miss at code 0
    set worst 0.0
    set where ""
    dict for {corner edges} $tables {
        for {set code [expr {$low + 1}]} {$code <= $high} {incr code} {
            set f1 [lindex $edges $code-1]
            set f2 [lindex $edges $code]
            set half [expr {$f1 > 0 && $f2 > 0 ? 100.0*abs($f1 - $f2)/($f1 + $f2) : 100.0}]
            if {$half > $worst} { set worst $half; set where "$corner, codes [expr {$code - 1}]-$code" }
        }
    }
    set bottom [lindex [dict get $tables $slowest] 0]
    if {$bottom < 10.0} {
        set miss [expr {$bottom > 0 ? 100.0*(1 - $bottom/10.0) : 100.0}]
        if {$miss > $worst} { set worst $miss; set where "$slowest, code 0" }
    }
    set step [expr {3.0 - $worst}]

    return [dict create typical $typical fast $fast step $step worst_step $worst where $where \
        slowest $slowest fastest $fastest low $low high $high]
}

proc trimfit::least {margins} {
    tcl::mathfunc::min [dict get $margins typical] [dict get $margins fast] [dict get $margins step]
}

# every corner's edges for a bank, from the fits
proc trimfit::tables_for {fits bank caps cref} {
    set tables {}
    dict for {corner fit} $fits {
        dict set tables $corner [predict $fit {*}[law $bank [dict get $caps $corner] $cref]]
    }
    return $tables
}

# the nominal law (C(0), unit over Cref) that keeps the largest least margin, coarse then fine
proc trimfit::search {fits caps cref plates} {
    set best {}
    set best_least -1e9
    set grids {{0.55 0.85 0.005 0.030 0.065 0.0005}}
    for {set pass 0} {$pass < 2} {incr pass} {
        lassign [lindex $grids $pass] c0_from c0_to c0_step u_from u_to u_step
        for {set c0 $c0_from} {$c0 <= $c0_to + 1e-9} {set c0 [expr {$c0 + $c0_step}]} {
            for {set unit $u_from} {$unit <= $u_to + 1e-9} {set unit [expr {$unit + $u_step}]} {
                set tables [tables_for $fits [bank_for $c0 $unit $plates $cref] $caps $cref]
                set value [least [margins $tables]]
                if {$value > $best_least} { set best_least $value; set best [list $c0 $unit] }
            }
        }
        lassign $best c0 unit
        lappend grids [list [expr {$c0 - 0.005}] [expr {$c0 + 0.005}] 0.0002 \
            [expr {$unit - 0.0005}] [expr {$unit + 0.0005}] 0.00002]
    }
    return $best
}

# square MIM side for a capacitance in fF
proc trimfit::mim_side {femto} {
    variable mim
    lassign [dict get $mim nom] area growth
    expr {sqrt($femto/$area) - $growth}
}

proc trimfit::report_margins {title margins} {
    puts [format "%-40s %6.2f %6.2f %6.2f   worst half-step %.2f%% (%s), codes %d-%d" $title \
        [dict get $margins typical] [dict get $margins fast] [dict get $margins step] \
        [dict get $margins worst_step] [dict get $margins where] [dict get $margins low] [dict get $margins high]]
}

proc trimfit::main {argv} {
    variable switch_um_per_fF
    set options [dict create -runs build/signoff/cascodeladder.sim.ac/spec/ac \
        -netlist build/xschem/intcap.spice -limits signoff/cascodeladder.limits.toml \
        -cref 2.5e-12 -plates 0 -label ""]
    foreach {key value} $argv {
        if {![dict exists $options $key]} { fail "unknown option $key" }
        dict set options $key $value
    }
    set cref [dict get $options -cref]
    set tables [read_tables [dict get $options -runs]]
    set caps [read_corner_caps [dict get $options -limits]]
    set bank [read_bank [dict get $options -netlist]]
    set plates [llength [lindex $bank 0]]
    set drawn [expr {[dict get $options -plates] > 0 ? [dict get $options -plates] : $plates}]
    lassign [law $bank nom $cref] c0 unit

    puts "# Trim law fit"
    puts ""
    puts "Written by design/trim_fit.tcl (make trimfit) from the ac bench's trim tables in"
    puts "[dict get $options -runs]/CORNER/run.log[dict get $options -label]."
    puts ""
    puts [format "The bank now: C(k)/Cref = %.4f + %.5f k at nominal (Cref %.2f pF), the fixed part in %d plate(s)." \
        $c0 $unit [expr {$cref*1e12}] $plates]
    puts "Each corner's sixteen edges are fitted as f = K/(C(k) + a), with C(k) the bank at that"
    puts "corner's cap setting. The offset a is what the OTAs' finite wt and the switches add."
    puts ""
    puts "| corner | cap | K (MHz) | a | target C/Cref | worst residual (%) |"
    puts "|---|---|---|---|---|---|"
    set fits {}
    dict for {corner edges} $tables {
        set cap [dict get $caps $corner]
        set fit [fit_corner $edges {*}[law $bank $cap $cref]]
        if {$fit eq ""} { fail "$corner: fewer than three codes have an edge" }
        dict set fits $corner $fit
        lassign $fit gain offset residual
        puts [format "| %s | %s | %.3f | %.4f | %.4f | %.3f |" $corner $cap $gain $offset \
            [expr {$gain/10.0 - $offset}] $residual]
    }
    puts ""
    puts "Margins in percent: code 1000 at typical within 5%, code 15 at the fastest corner within"
    puts "3%, and every die between the slowest and the fastest corner with a code within 3% (the"
    puts "worst half-step over the codes those dies need, or the slowest die's miss at code 0)."
    puts ""
    puts "```"
    puts [format "%-40s %6s %6s %6s" "" typ fast step]
    report_margins "bank now, measured" [margins $tables]
    report_margins "bank now, fitted" [margins [tables_for $fits $bank $caps $cref]]
    foreach count [lsort -unique -integer [list 1 2 4 $drawn]] {
        lassign [search $fits $caps $cref $count] best_c0 best_unit
        set best_bank [bank_for $best_c0 $best_unit $count $cref]
        set best_margins [margins [tables_for $fits $best_bank $caps $cref]]
        report_margins [format "%.4f + %.5f k, %d plate(s), fitted" $best_c0 $best_unit $count] $best_margins
        if {$count == $drawn} { set chosen [list $best_c0 $best_unit $best_margins] }
    }
    puts "```"
    puts ""

    lassign $chosen best_c0 best_unit best_margins
    set count $drawn
    set least_margin [least $best_margins]
    set unit_fF [expr {$best_unit*$cref*1e15}]
    set fixed_fF [expr {$best_c0*$cref*1e15}]
    set side [mim_side [expr {$fixed_fF/$count}]]
    puts [format "Best with the fixed part in %d plate(s): C(0) = %.4f Cref and a unit of %.5f Cref, least margin %.2f%%." \
        $count $best_c0 $best_unit $least_margin]
    puts ""
    puts "| part | C (fF) | MIM (um) | switch |"
    puts "|---|---|---|---|"
    puts [format "| unit | %.1f | %.3f x %.3f | two units %.3f um wide |" $unit_fF \
        [mim_side $unit_fF] [mim_side $unit_fF] [expr {$switch_um_per_fF*$unit_fF/2}]]
    puts [format "| fixed (%.3f units) | %.1f | %d plate(s) %.3f x %.3f | %.2f um in all |" \
        [expr {$fixed_fF/$unit_fF}] $fixed_fF $count $side $side [expr {$switch_um_per_fF*$fixed_fF}]]
    puts ""
    puts "The half-step row covers codes [dict get $best_margins low] to [dict get $best_margins high] (trim_step_from, trim_step_to in the ac bench)."
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    trimfit::main $argv
}
