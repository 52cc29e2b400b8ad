# Known-answer tests of the stab bench's margin method (benches/margin.inc), on the loops of
# tests/cases/margin. Each deck breaks its loop with a double-injection probe in both
# orientations; the answer here is the return ratio of the loop's controlled source, an
# ideal break, computed from the same component values.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases margin]

# complex numbers as {re im}
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc magnitude {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }

# the first pole: the driver's source resistance against the load at the break
proc driver {s gain rs rl cl} {
    set zx [cdiv [list $rl 0] [cadd {1 0} [cmul $s [list [expr {$rl*$cl}] 0]]]]
    cmul [list $gain 0] [cdiv $zx [cadd [list $rs 0] $zx]]
}
proc lowpass {s r c} { cdiv {1 0} [cadd {1 0} [cmul $s [list [expr {$r*$c}] 0]]] }
proc highpass {s r c} {
    set src [cmul $s [list [expr {$r*$c}] 0]]
    cdiv $src [cadd {1 0} $src]
}

# return ratio of each case's controlled source at frequency f, from its deck's values
proc ratio {name f} {
    set s [list 0 [expr {2*acos(-1)*$f}]]
    switch $name {
        two_pole {
            cmul [driver $s 150 1e3 2e3 238.732e-12] [lowpass $s 1e3 5.30516e-12]
        }
        rise_fall {
            cmul [cmul [driver $s 150 1e3 2e3 238.732e-12] [highpass $s 10e3 159.155e-12]] \
                [lowpass $s 1e3 5.30516e-12]
        }
        worse_first {
            set high [highpass $s 10e3 159.155e-12]
            cmul [cmul [driver $s 6 1e3 2e3 238.732e-12] [cmul $high $high]] \
                [lowpass $s 1e3 5.30516e-12]
        }
        resonance {
            set laglead [cdiv [cadd {1 0} [cmul $s [list [expr {7.9577*1e-9}] 0]]] \
                [cadd {1 0} [cmul $s [list [expr {(1583.5 + 7.9577)*1e-9}] 0]]]]
            set lc [expr {-pow([lindex $s 1], 2)*1.01321e-6*10e-12}]
            set den [cadd [list [expr {1 + $lc}] 0] [cmul $s [list [expr {106.1*10e-12}] 0]]]
            cmul [cmul [driver $s 150 1e3 2e3 0] $laglead] [cdiv {1 0} $den]
        }
        below_one {
            cmul [driver $s 1.2 1e3 2e3 238.732e-12] [lowpass $s 1e3 5.30516e-12]
        }
    }
}

# {margin_deg ugf_mhz crossings} of the ideal break: every unity crossing from 10 Hz to
# 10 GHz, each found by bisection on |T| = 1; margin 180 - |phase| at the worst crossing,
# the phase wrapped to +-180 deg
proc ideal {name} {
    set pi [expr {acos(-1)}]
    set steps 9000
    set least ""
    set count 0
    set f0 ""
    for {set n 0} {$n <= $steps} {incr n} {
        set f [expr {10*pow(10, 9.0*$n/$steps)}]
        set mag [magnitude [ratio $name $f]]
        if {$f0 ne "" && ($mag0 - 1)*($mag - 1) < 0} {
            incr count
            set low $f0
            set high $f
            for {set i 0} {$i < 60} {incr i} {
                set middle [expr {sqrt($low*$high)}]
                set magm [magnitude [ratio $name $middle]]
                if {($mag0 - 1)*($magm - 1) > 0} { set low $middle } else { set high $middle }
            }
            lassign [ratio $name $middle] re im
            set margin [expr {180 - abs(atan2($im, $re)*180/$pi)}]
            if {$least eq "" || $margin < [lindex $least 0]} {
                set least [list $margin [expr {$middle/1e6}]]
            }
        }
        set f0 $f
        set mag0 $mag
    }
    if {$least eq ""} { set least {180 0} }
    lappend least $count
}

# the figures that a case deck prints as "name = value"
proc run_case {name} {
    set here [pwd]
    cd $::cases
    set status [catch {exec ngspice -b $name.sp 2>@1} log]
    cd $here
    set figures [dict create]
    foreach line [split $log "\n"] {
        if {[regexp {^(margin_[ab]|ugf_mhz_[ab]|crossings_[ab]|peak_db_[ab]) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
        if {[regexp {^(Error:.*|margin: .*)$} $line -> message]} { dict lappend figures messages $message }
    }
    return $figures
}

# both probes read the ideal break within 0.5 deg and 1% in frequency
proc agrees {name} {
    lassign [ideal $name] margin ugf count
    set figures [run_case $name]
    set out {}
    foreach side {a b} {
        foreach key {margin ugf_mhz crossings} {
            if {![dict exists $figures ${key}_$side]} { return "probe $side printed no $key" }
        }
        set read_margin [dict get $figures margin_$side]
        set read_ugf [dict get $figures ugf_mhz_$side]
        set read_count [dict get $figures crossings_$side]
        if {abs($read_margin - $margin) > 0.5} { lappend out "probe $side margin $read_margin, ideal [format %.2f $margin]" }
        if {$ugf == 0 && $read_ugf != 0 || $ugf != 0 && abs($read_ugf/$ugf - 1) > 0.01} {
            lappend out "probe $side crossing at $read_ugf MHz, ideal [format %.3f $ugf]"
        }
        if {$read_count != $count} { lappend out "probe $side $read_count crossings, ideal $count" }
    }
    if {$out eq ""} { return ok }
    join $out "; "
}

# two_pole: T(0) = 150 Rl/(Rs + Rl) = 150*2k/3k = 100; poles at 1/(2 pi (Rs||Rl) Cl) =
# 1/(2 pi 666.7 ohm 238.732 pF) = 1.000 MHz and 1/(2 pi R2 C2) = 1/(2 pi 1k 5.30516 pF) =
# 30.00 MHz. |T| = 100/sqrt((1 + f^2)(1 + (f/30)^2)) (f in MHz) is 1 at f = 50.8 MHz
# ((1 + 2581)(1 + 2.868) = 9987, near 100^2); the phase there is -atan(50.8) - atan(50.8/30)
# = -88.87 - 59.45 = -148.3 deg: 31.7 deg of margin, one crossing.
test ideal-two-pole {the ideal break of the two-pole case: 31.7 deg at 50.8 MHz} -body {
    lassign [ideal two_pole] margin ugf count
    list [format %.1f $margin] [format %.1f $ugf] $count
} -result {31.7 50.8 1}

test two-pole {two poles, finite source and load impedance, both probe orientations} -body {
    agrees two_pole
} -result ok

# rise_fall: the two-pole loop times a high-pass at 1/(2 pi 10k 159.155 pF) = 100 kHz. Far
# below 100 kHz |T| = 100 f/100 kHz, one at 1 kHz, where the high-pass leads by
# 90 - atan(0.01) = 89.4 deg and the 1 MHz pole lags by 0.06 deg: 180 - 89.4 = 90.6 deg.
# Near 50.8 MHz the high-pass adds only +0.11 deg to the two-pole case's -148.3: 31.8 deg.
test rise-fall {two crossings, the worse one second (31.8 deg at 50.8 MHz after 90.6 deg at 1 kHz)} -body {
    lassign [ideal rise_fall] margin ugf count
    list [format %.1f $margin] [format %.1f $ugf] $count [agrees rise_fall]
} -result {31.8 50.8 2 ok}

# worse_first: T(0) gain 6*2/3 = 4 times two high-passes at 100 kHz: with x = f/100 kHz,
# 4 x^2/(1 + x^2) = 1 at x^2 = 1/3, f = 57.7 kHz, where the two high-passes lead by
# 2 (90 - 30) = 120 deg and the 1 and 30 MHz poles lag by atan(0.0577) + atan(0.0019) =
# 3.4 deg: the phase is +116.5 deg, 63.5 deg from 180. The fall through one near
# 4 MHz (4/sqrt(1 + f^2) = 1 at 3.9 MHz, lag about 80 deg) keeps about 100 deg.
test worse-first {two crossings, the worse one first (63.5 deg at 58 kHz before the fall near 4 MHz)} -body {
    lassign [ideal worse_first] margin ugf count
    list [format %.1f $margin] [format %.3f $ugf] $count [agrees worse_first]
} -result {63.5 0.058 2 ok}

# resonance: T(0) = 100 with a lag-lead (pole at 1/(2 pi 1591.5 ohm 1 nF) = 100 kHz, zero
# at 1/(2 pi 7.9577 ohm 1 nF) = 20 MHz) falls through one near 12 MHz (there the lag-lead
# gives 1.17/120 and the RLC's denominator 0.94: 100 x 0.0097/0.94 = 1.03). The series RLC
# (f0 = 1/(2 pi sqrt(1.01321 uH 10 pF)) = 50 MHz, Q = sqrt(L/C)/R = 318.3/106.1 = 3) lifts
# it above one again before 50 MHz and it falls after; past f0 the resonance lags by nearly
# 180 deg on top of the lag-lead's, so the third crossing is the worst. The figures are the
# ideal break's own bisection (proc ideal) on these values.
test resonance {three crossings, the third the worst} -body {
    lassign [ideal resonance] margin ugf count
    list [format %.1f $margin] [format %.1f $ugf] $count [agrees resonance]
} -result {28.5 58.3 3 ok}

# below_one: the two-pole loop with 1.2*2/3 = 0.8 at DC and only falling after: no
# crossing, 180 deg by the method's convention, and a peak of 20 log10(0.8) = -1.94 dB.
test below-one {a loop gain below one everywhere has no crossing and reads 180 deg} -body {
    lassign [ideal below_one] margin ugf count
    list $margin $count [agrees below_one]
} -result {180 0 ok}

# peak_db, the largest loop gain over the sweep: -1.94 dB for below_one (above), and
# 20 log10(100) = 40.0 dB for two_pole (at 10 Hz its poles take 5e-11 dB), both probes
test peak {the largest loop gain over the sweep, both probes} -body {
    set out {}
    foreach name {below_one two_pole} {
        set figures [run_case $name]
        foreach side {a b} { lappend out [format %.2f [dict get $figures peak_db_$side]] }
    }
    set out
} -result {-1.94 -1.94 40.00 40.00}

test beyond-sweep {a crossing beyond the sweep gives no margin} -body {
    set figures [run_case beyond]
    list [dict get $figures margin_a] [dict get $figures margin_b] [lsort -unique [dict get $figures messages]]
} -result {-1000 -1000 {{margin: the loop gain is above one at the sweep's last point}}}

test missing-input {a probe current that was never read gives no margin, and ngspice says so} -body {
    set figures [run_case missing]
    list [dict get $figures margin_a] [string match {*Error:*i(vnone)*} [dict get $figures messages]]
} -result {-1000 1}

test not-finite {a loop gain that is not a number gives no margin} -body {
    set figures [run_case not_finite]
    list [dict get $figures margin_a] [dict get $figures messages]
} -result {-1000 {{margin: the loop gain has points that are not finite}}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
