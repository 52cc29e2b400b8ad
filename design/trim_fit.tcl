#!/usr/bin/env tclsh
# Trim law fit from the ac bench's five trim tables, and the bank's law that keeps the most
# range at the fast end
# Usage: tclsh design/trim_fit.tcl ?-runs DIR? ?-netlist FILE? ?-limits FILE? ?-cref F? ?-plates N?
#            ?-spread PCT? ?-typ_floor PCT? ?-step_floor PCT? ?-label TEXT?

namespace eval trimfit {
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}
    variable codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

    # cap_mim_m3_1: fF/um^2 and the growth of each side in um, at the kit's cap settings; the
    # kit's generator draws sides of 2 to 30 um, here on a 5 nm grid
    variable mim {nom {2.0 0.15} high {2.23 0.245} low {1.78 0.055}}
    variable side_limits {2.0 30.0}
    variable grid 0.005

    # switches: every branch keeps the Ron x C of a 2.49/0.15 lvt unit on 52.6 fF, the bias
    # cell's replica's (2.9 um on 62.5 fF) to 0.6%. Ron x W near threshold rises 4.4% per um
    # below 2.9 um (operating points of single devices at tt, gate 1.405 V, channel at 0.72 V:
    # 3.1% from 2.9 to 2.2 um). The model bin of L 0.15 ends at W 3.0 um.
    variable switch_ref {2.49 52.6}
    variable ronw_slope 0.044
    variable switch_wmax 2.97

    # bit 3 of a scaled law at least this share of a unit above bits 0-2 at every cap setting:
    # in the filter the bits' weights move from their plates' by up to 0.03 of a unit (per-bit
    # fits of 1/f to the bits on the ac tables of the first scaled bank, ff_cold)
    variable bit3_above 0.08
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

# bank geometry from the intcap netlist: the plates' sides in um, of the fixed part (top plate
# on nfix) and of each bit (on n0 to n3)
proc trimfit::read_bank {netlist} {
    if {![file readable $netlist]} { fail "no intcap netlist ($netlist)" }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set bank [dict create fixed {} 0 {} 1 {} 2 {} 3 {}]
    foreach line [split $text \n] {
        if {![regexp -nocase {^XC\S*\s+(\S+)\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+W=(\S+)\s+L=(\S+)} $line -> top w l]} {
            continue
        }
        switch -- $top {
            nfix { dict lappend bank fixed [list $w $l] }
            n0 - n1 - n2 - n3 { dict lappend bank [string index $top 1] [list $w $l] }
        }
    }
    if {[llength [dict get $bank fixed]] == 0} { fail "no fixed plates in $netlist" }
    foreach bit {0 1 2 3} {
        if {[llength [dict get $bank $bit]] == 0} { fail "no plates on n$bit in $netlist" }
    }
    return $bank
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

# the fixed part's and the four bits' capacitance over Cref at a cap setting
proc trimfit::parts {bank cap cref} {
    set values {}
    foreach part {fixed 0 1 2 3} {
        set total 0.0
        foreach side [dict get $bank $part] { set total [expr {$total + [plate {*}$side $cap]}] }
        lappend values [expr {$total/$cref}]
    }
    return $values
}

# C(k) over Cref for the sixteen codes at a cap setting
proc trimfit::law {bank cap cref} {
    variable codes
    lassign [parts $bank $cap $cref] fixed w0 w1 w2 w3
    set law {}
    foreach code $codes {
        lappend law [expr {$fixed + ($code & 1)*$w0 + (($code >> 1) & 1)*$w1
            + (($code >> 2) & 1)*$w2 + (($code >> 3) & 1)*$w3}]
    }
    return $law
}

# square MIM side (um, on the grid) for a capacitance in fF at nominal
proc trimfit::mim_side {femto} {
    variable mim
    variable grid
    lassign [dict get $mim nom] area growth
    expr {$grid*round((sqrt($femto/$area) - $growth)/$grid)}
}

# least squares of 1/f on C: 1/f = C/K + a/K; returns K (MHz), a and the worst residual (%)
proc trimfit::fit_corner {edges law} {
    set n 0
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach edge $edges x $law {
        if {$edge <= 0} continue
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
    foreach edge $edges x $law {
        if {$edge <= 0} continue
        set model [expr {$gain/($x + $offset)}]
        set residual [expr {100.0*abs($model/$edge - 1)}]
        if {$residual > $worst} { set worst $residual }
    }
    return [list $gain $offset $worst]
}

proc trimfit::predict {fit law} {
    lassign $fit gain offset
    set edges {}
    foreach x $law { lappend edges [expr {$gain/($x + $offset)}] }
    return $edges
}

# the margins (%) of a set of tables: typ, code 1000 at typical within 5%; fast, code 15 at the
# fastest corner within 3%; slow, code 0 at the slowest corner within 3%; step, every die from
# spread% slower than the slowest corner to spread% faster than the fastest with a code within
# 3% (the worst half-step over the codes those dies need, at every corner, or the slowest such
# die's miss at code 0). Also whether every corner's edge falls with the code.
proc trimfit::margins {tables {spread 0.0}} {
    variable codes
    set slowest ""
    set fastest ""
    dict for {corner edges} $tables {
        set middle [lindex $edges 8]
        if {$slowest eq "" || $middle < [lindex [dict get $tables $slowest] 8]} { set slowest $corner }
        if {$fastest eq "" || $middle > [lindex [dict get $tables $fastest] 8]} { set fastest $corner }
    }
    if {![dict exists $tables tt]} { fail "no typical table" }

    set typical [expr {5.0 - 100.0*abs([lindex [dict get $tables tt] 8]/10.0 - 1)}]
    set top [lindex [dict get $tables $fastest] 15]
    set fast [expr {$top > 0 ? 3.0 - 100.0*($top/10.0 - 1) : -100.0}]
    set bottom [lindex [dict get $tables $slowest] 0]
    set slow [expr {$bottom > 0 ? 3.0 + 100.0*($bottom/10.0 - 1) : -100.0}]

    # codes that dies need: from the slowest die's last code at or above 10 MHz to the fastest
    # die's first code at or below it
    set slow_target [expr {10.0*(1 + $spread/100.0)}]
    set fast_target [expr {10.0*(1 - $spread/100.0)}]
    set low 0
    foreach code $codes edge [dict get $tables $slowest] {
        if {$edge >= $slow_target} { set low $code }
    }
    set high 15
    foreach code [lreverse $codes] edge [lreverse [dict get $tables $fastest]] {
        if {$edge > 0 && $edge <= $fast_target} { set high $code }
    }

    set worst 0.0
    set where ""
    set monotonic 1
    dict for {corner edges} $tables {
        for {set code 1} {$code <= 15} {incr code} {
            set f1 [lindex $edges $code-1]
            set f2 [lindex $edges $code]
            if {!($f2 < $f1)} { set monotonic 0 }
            if {$code <= $low || $code > $high} continue
            set half [expr {$f1 > 0 && $f2 > 0 ? 100.0*abs($f1 - $f2)/($f1 + $f2) : 100.0}]
            if {$half > $worst} { set worst $half; set where "$corner, codes [expr {$code - 1}]-$code" }
        }
    }
    if {$bottom < $slow_target} {
        set miss [expr {$bottom > 0 ? 100.0*(1 - $bottom/$slow_target) : 100.0}]
        if {$miss > $worst} { set worst $miss; set where "$slowest, code 0" }
    }
    set step [expr {3.0 - $worst}]

    return [dict create typical $typical fast $fast slow $slow step $step worst_step $worst \
        where $where slowest $slowest fastest $fastest low $low high $high monotonic $monotonic]
}

# every corner's edges for a bank, from the fits
proc trimfit::tables_for {fits bank caps cref} {
    set tables {}
    dict for {corner fit} $fits {
        dict set tables $corner [predict $fit [law $bank [dict get $caps $corner] $cref]]
    }
    return $tables
}

# the bits of a law at nominal, as square plates on the grid: bits 0-2 of 1, 2 x1 and 4 x2
# units; bit 3 of eight units (binary) or, scaled, the least on the grid that lies bit3_above
# of a unit above bits 0-2 together at every cap setting, so that every corner's edge falls
# with the code
proc trimfit::bits_for {settings cref counts unit x1 x2 scaled} {
    variable bit3_above
    variable grid
    set unit_fF [expr {$unit*$cref*1e15}]
    set bits [list $unit_fF [expr {2*$x1*$unit_fF}] [expr {4*$x2*$unit_fF}]]
    lappend bits [expr {$scaled ? [tcl::mathop::+ {*}$bits] : 8*$unit_fF}]
    set bank [dict create fixed {{2.0 2.0}}]
    foreach bit {0 1 2 3} femto $bits count $counts {
        set side [mim_side [expr {$femto/$count}]]
        dict set bank $bit [lrepeat $count [list $side $side]]
    }
    if {!$scaled} { return $bank }
    set side3 [lindex [dict get $bank 3] 0 0]
    for {set tries 0} {$tries < 50} {incr tries} {
        set above 1
        foreach setting $settings {
            lassign [parts $bank $setting $cref] -> w0 w1 w2 w3
            if {$w3 < $w0 + $w1 + $w2 + $bit3_above*$w0} { set above 0 }
        }
        if {$above} break
        set side3 [expr {$side3 + $grid}]
        dict set bank 3 [lrepeat [lindex $counts 3] [list $side3 $side3]]
    }
    return $bank
}

# the largest side on the grid for the fixed part's equal square plates whose capacitance at
# a cap setting stays at or below a value over Cref
proc trimfit::fixed_side {value plates setting cref} {
    variable mim
    variable grid
    lassign [dict get $mim $setting] area growth
    set femto [expr {$value*$cref*1e15}]
    if {$femto <= 0} { return 0.0 }
    expr {$grid*floor((sqrt($femto/($plates*$area)) - $growth)/$grid + 1e-9)}
}

# the law with the largest fast margin that keeps typ and step at their floors and every
# corner's edge falling with the code, with binary bits or with bits 1 and 2 scaled and bit 3
# just above bits 0-2. For a unit and bits, the fast margin grows with the fixed part, which
# the typical floor bounds, and, for each code L, the slowest die spread% slower than the
# slowest corner needing code L or above: the search takes each of those largest fixed parts,
# over a coarse grid of unit and bits, then a fine one around its best. Returns {bank margins},
# or {} where no law keeps the floors.
proc trimfit::search {fits caps cref plates counts spread typ_floor step_floor scaled slowest} {
    set settings [lsort -unique [dict values $caps]]
    lassign [dict get $fits tt] tt_gain tt_offset
    set tt_setting [dict get $caps tt]
    lassign [dict get $fits $slowest] slow_gain slow_offset
    set slow_setting [dict get $caps $slowest]
    set c8 [expr {$tt_gain/(10.0*(0.95 + ($typ_floor + 0.005)/100.0)) - $tt_offset}]
    set c_slow [expr {$slow_gain/(10.0*(1 + $spread/100.0)) - $slow_offset}]

    set best {}
    set best_fast -1e9
    set x_to [expr {$scaled ? 1.1 : 1.0}]
    set x2_to [expr {$scaled ? 1.15 : 1.0}]
    set grids [list [list 0.034 0.052 0.0005 1.0 $x_to 0.0125 1.0 $x2_to 0.0125]]
    for {set pass 0} {$pass < 2} {incr pass} {
        lassign [lindex $grids $pass] u_from u_to u_step x1_from x1_to x_step x2_from x2_to -
        for {set unit $u_from} {$unit <= $u_to + 1e-9} {set unit [expr {$unit + $u_step}]} {
            for {set x1 $x1_from} {$x1 <= $x1_to + 1e-9} {set x1 [expr {$x1 + $x_step}]} {
                for {set x2 $x2_from} {$x2 <= $x2_to + 1e-9} {set x2 [expr {$x2 + $x_step}]} {
                    set bank [bits_for $settings $cref $counts $unit $x1 $x2 $scaled]
                    set tt_law [law $bank $tt_setting $cref]
                    set slow_law [law $bank $slow_setting $cref]
                    set fixed_tt [lindex $tt_law 0]
                    set fixed_slow [lindex $slow_law 0]
                    set typ_side [fixed_side [expr {$c8 - ([lindex $tt_law 8] - $fixed_tt)}] $plates $tt_setting $cref]
                    set sides {}
                    foreach code {0 1 2 3} {
                        set side [fixed_side [expr {$c_slow - ([lindex $slow_law $code] - $fixed_slow)}] $plates $slow_setting $cref]
                        lappend sides [expr {min($typ_side, $side)}]
                    }
                    foreach side [lsort -unique -real $sides] {
                        if {$side < 1.0} continue
                        dict set bank fixed [lrepeat $plates [list $side $side]]
                        set margins [margins [tables_for $fits $bank $caps $cref] $spread]
                        if {![dict get $margins monotonic] || [dict get $margins typical] < $typ_floor
                            || [dict get $margins step] < $step_floor} continue
                        if {[dict get $margins fast] > $best_fast} {
                            set best_fast [dict get $margins fast]
                            set best [list $bank $margins $unit $x1 $x2]
                        }
                    }
                }
            }
        }
        if {$best eq ""} { return {} }
        lassign $best -> -> unit x1 x2
        lappend grids [list [expr {$unit - 0.0005}] [expr {$unit + 0.0005}] 0.0001 \
            [expr {max(1.0, $x1 - 0.0125)}] [expr {min($x_to, $x1 + 0.0125)}] 0.003125 \
            [expr {max(1.0, $x2 - 0.0125)}] [expr {min($x2_to, $x2 + 0.0125)}] -]
        if {!$scaled} { lset grids end 5 0.025 }
    }
    lrange $best 0 1
}

# switch width (um) for a device carrying a capacitance (fF): the reference Ron x C, with the
# narrow-width rise of Ron x W
proc trimfit::switch_width {femto} {
    variable switch_ref
    variable ronw_slope
    lassign $switch_ref w_ref c_ref
    set width [expr {$w_ref*$femto/$c_ref}]
    for {set i 0} {$i < 20} {incr i} {
        set width [expr {$w_ref*$femto/$c_ref*(1 + $ronw_slope*(2.9 - $width))/(1 + $ronw_slope*(2.9 - $w_ref))}]
    }
    return $width
}

# a part's switch: two devices a bit plate, and the fixed part in as many devices as keep
# each within the model bin
proc trimfit::switch_for {part femto plates} {
    variable switch_wmax
    if {$part ne "fixed"} {
        set count [expr {2*$plates}]
        return [list $count [switch_width [expr {$femto/$count}]]]
    }
    for {set count 1} {$count < 200} {incr count} {
        set width [switch_width [expr {$femto/$count}]]
        if {$width <= $switch_wmax} { return [list $count $width] }
    }
    fail "no switch for the fixed part"
}

proc trimfit::report_margins {title margins} {
    puts [format "%-34s %6.2f %6.2f %6.2f %6.2f   worst half-step %.2f%% (%s), codes %d-%d" $title \
        [dict get $margins typical] [dict get $margins fast] [dict get $margins slow] \
        [dict get $margins step] [dict get $margins worst_step] [dict get $margins where] \
        [dict get $margins low] [dict get $margins high]]
}

proc trimfit::report_law {bank cref} {
    puts "    [join [lmap value [law $bank nom $cref] {format %.4f $value}] { }]"
}

proc trimfit::main {argv} {
    variable side_limits
    set options [dict create -runs build/signoff/cascodeladder.sim.ac/spec/ac \
        -netlist build/xschem/intcap.spice -limits signoff/cascodeladder.limits.toml \
        -cref 2.5e-12 -plates 0 -spread 1.5 -typ_floor 0.3 -step_floor 0.2 -label ""]
    foreach {key value} $argv {
        if {![dict exists $options $key]} { fail "unknown option $key" }
        dict set options $key $value
    }
    set cref [dict get $options -cref]
    set spread [dict get $options -spread]
    set typ_floor [dict get $options -typ_floor]
    set step_floor [dict get $options -step_floor]
    set tables [read_tables [dict get $options -runs]]
    set caps [read_corner_caps [dict get $options -limits]]
    set bank [read_bank [dict get $options -netlist]]
    set plates [llength [dict get $bank fixed]]
    set drawn [expr {[dict get $options -plates] > 0 ? [dict get $options -plates] : $plates}]
    set counts [lmap bit {0 1 2 3} {llength [dict get $bank $bit]}]

    puts "# Trim law fit"
    puts ""
    puts "Written by design/trim_fit.tcl (make trimfit) from the ac bench's trim tables in"
    puts "[dict get $options -runs]/CORNER/run.log[dict get $options -label]."
    puts ""
    lassign [parts $bank nom $cref] fixed w0 w1 w2 w3
    puts [format "The bank now (Cref %.2f pF, at nominal): the fixed part %.4f Cref in %d plate(s), bits of %.4f, %.4f, %.4f and %.4f Cref in %s plates, C(k)/Cref for codes 0 to 15:" \
        [expr {$cref*1e12}] $fixed $plates $w0 $w1 $w2 $w3 [join $counts {, }]]
    puts ""
    report_law $bank $cref
    puts ""
    puts "Each corner's sixteen edges are fitted as f = K/(C(k) + a), with C(k) the bank at that"
    puts "corner's cap setting. The offset a is what the OTAs' finite wt and the switches add."
    puts ""
    puts "| corner | cap | K (MHz) | a | target C/Cref | worst residual (%) |"
    puts "|---|---|---|---|---|---|"
    set fits {}
    set poor {}
    dict for {corner edges} $tables {
        set cap [dict get $caps $corner]
        set fit [fit_corner $edges [law $bank $cap $cref]]
        if {$fit eq ""} { fail "$corner: fewer than three codes have an edge" }
        dict set fits $corner $fit
        lassign $fit gain offset residual
        puts [format "| %s | %s | %.3f | %.4f | %.4f | %.3f |" $corner $cap $gain $offset \
            [expr {$gain/10.0 - $offset}] $residual]
        if {$residual > 0.5} { lappend poor $corner }
    }
    puts ""
    if {[llength $poor]} {
        puts "The fit misses by more than 0.5% at [join $poor {, }] (a sunk lobe moves the edge off the 1/C law there): the fitted laws below do not hold, only the measured margins do."
        puts ""
    }
    puts "Margins in percent: typ, code 1000 at typical within 5%; fast, code 15 at the fastest"
    puts "corner within 3%; slow, code 0 at the slowest corner within 3%; step, every die from"
    puts "${spread}% slower than the slowest corner to ${spread}% faster than the fastest with a code within"
    puts "3% (the worst half-step over the codes those dies need, at every corner, or the slowest"
    puts "such die's miss at code 0). Under mismatch a die moves its edge about 0.5% (one sigma)"
    puts "at the fast end, where code 15 ran out (doc/failures.md), so the search below takes"
    puts "the law with the most fast margin that keeps typ >= $typ_floor and step >= $step_floor with the"
    puts "plates drawn now, and an edge that falls with the code at every corner."
    puts ""
    puts "```"
    puts [format "%-34s %6s %6s %6s %6s" "" typ fast slow step]
    set now [margins $tables $spread]
    report_margins "bank now, measured" $now
    report_margins "bank now, fitted" [margins [tables_for $fits $bank $caps $cref] $spread]
    set found {}
    set binary {}
    foreach scaled {0 1} title {"binary bits, best fitted" "scaled bits, best fitted"} {
        set result [search $fits $caps $cref $drawn $counts $spread $typ_floor $step_floor $scaled \
            [dict get $now slowest]]
        if {$result eq ""} {
            puts [format "%-34s none keeps the floors" $title]
        } else {
            report_margins $title [lindex $result 1]
            if {$scaled} { set found $result } else { set binary $result }
        }
    }
    puts "```"
    puts ""
    if {$binary ne ""} {
        lassign [parts [lindex $binary 0] nom $cref] fixed w0
        puts [format "Best with binary bits: C(k)/Cref = %.4f + %.5f k at nominal, the fixed part in %d plate(s)." \
            $fixed $w0 $drawn]
        puts ""
    }
    if {$found eq ""} {
        puts "No law with these plates keeps the floors."
        return
    }

    lassign $found best_bank best_margins
    set unit_fF [expr {[lindex [parts $best_bank nom $cref] 1]*$cref*1e15}]
    puts "Best with scaled bits, C(k)/Cref at nominal for codes 0 to 15:"
    puts ""
    report_law $best_bank $cref
    puts ""
    puts "| part | plates | C (fF) | over Cu | MIM side (um) | switch |"
    puts "|---|---|---|---|---|---|"
    lassign $side_limits side_min side_max
    set outside {}
    foreach part {fixed 0 1 2 3} value [parts $best_bank nom $cref] {
        set count [llength [dict get $best_bank $part]]
        set side [lindex [dict get $best_bank $part] 0 0]
        set femto [expr {$value*$cref*1e15}]
        lassign [switch_for $part $femto $count] devices width
        set name [expr {$part eq "fixed" ? "fixed" : "bit $part"}]
        puts [format "| %s | %d | %.1f | %.3f | %.3f | %d x %.2f um |" $name $count $femto \
            [expr {$femto/$unit_fF}] $side $devices $width]
        if {$side < $side_min || $side > $side_max} { lappend outside $name }
    }
    puts ""
    if {[llength $outside]} {
        puts "The kit's generator draws MIM sides of $side_min to $side_max um only: [join $outside {, }] lie outside."
        puts ""
    }
    puts "The half-step row covers codes [dict get $best_margins low] to [dict get $best_margins high] (trim_step_from, trim_step_to in the ac bench)."
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    trimfit::main $argv
}
