# Figures of the model bench: the integrators' fit, the cubic term, the sine fit and the
# one-bin DFT of the model's records, the edge search, and the model's gain against the
# transistors' for the datasheet. tests/model_fit.test holds their known answers.

namespace eval modelfit {
    variable pi [expr {acos(-1)}]
}

# a number that is neither NaN nor infinite
proc modelfit::number {value what} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} ok] || !$ok} {
        error "$what is not a number: '$value'"
    }
    return $value
}

# solve a small real system by Gaussian elimination with partial pivoting
proc modelfit::solve {matrix rhs} {
    set n [llength $rhs]
    for {set c 0} {$c < $n} {incr c} {
        set pivot $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $matrix $r $c]) > abs([lindex $matrix $pivot $c])} { set pivot $r }
        }
        if {abs([lindex $matrix $pivot $c]) < 1e-300} { error "singular system" }
        if {$pivot != $c} {
            set row [lindex $matrix $c]
            lset matrix $c [lindex $matrix $pivot]
            lset matrix $pivot $row
            set value [lindex $rhs $c]
            lset rhs $c [lindex $rhs $pivot]
            lset rhs $pivot $value
        }
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            set factor [expr {[lindex $matrix $r $c] / [lindex $matrix $c $c]}]
            for {set j $c} {$j < $n} {incr j} {
                lset matrix $r $j [expr {[lindex $matrix $r $j] - $factor * [lindex $matrix $c $j]}]
            }
            lset rhs $r [expr {[lindex $rhs $r] - $factor * [lindex $rhs $c]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set r [expr {$n - 1}]} {$r >= 0} {incr r -1} {
        set value [lindex $rhs $r]
        for {set j [expr {$r + 1}]} {$j < $n} {incr j} {
            set value [expr {$value - [lindex $matrix $r $j] * [lindex $x $j]}]
        }
        lset x $r [expr {$value / [lindex $matrix $r $r]}]
    }
    return $x
}

# least squares: rows of {coefficients value}; returns the unknowns
proc modelfit::least_squares {rows} {
    set n [llength [lindex $rows 0 0]]
    set normal [lrepeat $n [lrepeat $n 0.0]]
    set rhs [lrepeat $n 0.0]
    foreach row $rows {
        lassign $row coefficients value
        for {set i 0} {$i < $n} {incr i} {
            set ci [lindex $coefficients $i]
            lset rhs $i [expr {[lindex $rhs $i] + $ci * $value}]
            for {set j 0} {$j < $n} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + $ci * [lindex $coefficients $j]}]
            }
        }
    }
    solve $normal $rhs
}

# ngspice wrdata of complex vectors: each row holds, for every vector, frequency, real and
# imaginary part. Returns one list of {f re im} per vector.
proc modelfit::read_wrdata {path vectors} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set out [lrepeat $vectors {}]
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3 * $vectors} { error "$path: expected [expr {3 * $vectors}] columns: $line" }
        for {set v 0} {$v < $vectors} {incr v} {
            set point {}
            foreach word [lrange $words [expr {3 * $v}] [expr {3 * $v + 2}]] { lappend point [number $word "$path value"] }
            set column [lindex $out $v]
            lappend column $point
            lset out $v $column
        }
    }
    if {[llength [lindex $out 0]] < 3} { error "$path: fewer than three frequencies" }
    return $out
}

# One integrator in its own network, driven through one input of sign s (+1 direct, -1
# inverting), measured as H = v_out / v_in at points {f re im}. The model's integrator
#   tau dx/dt = s u - loss x,   v = x - lag dx/dt
# gives s/H = (j w tau + loss) / (1 - j w lag). With s/H = a + j b that is, at each point,
#   loss - w b lag = a   and   w tau + w a lag = b,
# linear in (loss, tau, lag), fitted by least squares over the points. Returns a dict:
# tau, loss, lag (s), and the worst misfit in phase (deg) and magnitude (%).
proc modelfit::integrator {points sign} {
    variable pi
    set rows {}
    foreach point $points {
        lassign $point f re im
        set w [expr {2 * $pi * $f}]
        set d [expr {$re * $re + $im * $im}]
        if {$d == 0} { error "zero response at $f Hz" }
        set a [expr {$sign * $re / $d}]
        set b [expr {-$sign * $im / $d}]
        if {$b <= 0} { error "response at $f Hz does not integrate with sign $sign" }
        lappend rows [list [list 1.0 0.0 [expr {-$w * $b}]] $a]
        lappend rows [list [list 0.0 $w [expr {$w * $a}]] $b]
    }
    lassign [least_squares $rows] loss tau lag
    if {!($tau > 0)} { error "fitted tau is not positive" }
    set worst_deg 0.0
    set worst_pct 0.0
    foreach point $points {
        lassign $point f re im
        set w [expr {2 * $pi * $f}]
        # model: s (1 - j w lag) / (loss + j w tau)
        set nr [expr {$sign * 1.0}]
        set ni [expr {-$sign * $w * $lag}]
        set dr $loss
        set di [expr {$w * $tau}]
        set dd [expr {$dr * $dr + $di * $di}]
        set mr [expr {($nr * $dr + $ni * $di) / $dd}]
        set mi [expr {($ni * $dr - $nr * $di) / $dd}]
        set phase [expr {atan2($im * $mr - $re * $mi, $re * $mr + $im * $mi) * 180 / $pi}]
        set magnitude [expr {100 * (hypot($re, $im) / hypot($mr, $mi) - 1)}]
        if {abs($phase) > abs($worst_deg)} { set worst_deg $phase }
        if {abs($magnitude) > abs($worst_pct)} { set worst_pct $magnitude }
    }
    dict create tau $tau loss $loss lag $lag misfit_deg $worst_deg misfit_pct $worst_pct
}

# The cubic term from two tones through one integrator: samples every step over a record on
# whose bins f1, f2 and the products lie. For a memoryless cubic v = x + cubic x^3 with
# x = A1 cos(w1 t + p1) + A2 cos(w2 t + p2), the product at 2 f2 - f1 is
# (3/4) cubic A1 A2^2 at phase 2 p2 - p1, and the one at 2 f1 - f2 the mirror of it. Each
# product projected on its phase gives cubic with its sign; the two are averaged.
proc modelfit::two_tone_cubic {samples step f1 f2} {
    lassign [dft_bin $samples $step $f1] r1 i1
    lassign [dft_bin $samples $step $f2] r2 i2
    set a1 [expr {hypot($r1, $i1)}]
    set a2 [expr {hypot($r2, $i2)}]
    if {$a1 <= 0 || $a2 <= 0} { error "no tone in the record" }
    set p1 [expr {atan2($i1, $r1)}]
    set p2 [expr {atan2($i2, $r2)}]
    set estimates {}
    foreach {product expected level} [list [expr {2 * $f2 - $f1}] [expr {2 * $p2 - $p1}] [expr {$a1 * $a2 * $a2}] \
                                           [expr {2 * $f1 - $f2}] [expr {2 * $p1 - $p2}] [expr {$a1 * $a1 * $a2}]] {
        lassign [dft_bin $samples $step $product] re im
        set projected [expr {$re * cos($expected) + $im * sin($expected)}]
        lappend estimates [expr {4.0 / 3.0 * $projected / $level}]
    }
    set cubic [expr {0.5 * ([lindex $estimates 0] + [lindex $estimates 1])}]
    dict create cubic $cubic tone1 $a1 tone2 $a2 im3_dbc [im3_dbc $samples $step $f1 $f2]
}

# The rails from a sweep {u y} that runs past them: the smaller of the two output extremes,
# where the gain at each end has fallen below a tenth of the gain at the sweep's centre.
proc modelfit::rail {points} {
    set sorted [lsort -real -index 0 $points]
    set count [llength $sorted]
    if {$count < 5} { error "fewer than five points in the rail sweep" }
    foreach point $sorted { number [lindex $point 0] input; number [lindex $point 1] output }
    set middle [expr {$count / 2}]
    lassign [lindex $sorted [expr {$middle - 1}]] u0 y0
    lassign [lindex $sorted [expr {$middle + 1}]] u1 y1
    set centre [expr {($y1 - $y0) / ($u1 - $u0)}]
    foreach {end inner} {end end-1 0 1} {
        lassign [lindex $sorted $end] u0 y0
        lassign [lindex $sorted $inner] u1 y1
        set gain [expr {($y0 - $y1) / ($u0 - $u1)}]
        if {abs($gain) > 0.1 * abs($centre)} { error "the sweep ends before the output reaches its rail" }
    }
    set ys [lsort -real [lmap point $sorted { lindex $point 1 }]]
    set rail [expr {min([lindex $ys end], -[lindex $ys 0])}]
    if {$rail <= 0} { error "the output does not swing both ways" }
    return $rail
}

# Amplitude of the tone at f in samples y taken every step from time start: least squares
# of y = A cos(w t) + B sin(w t) + C, exact for one tone and a constant whatever the record's
# length. f = 0 returns the mean.
proc modelfit::sine_amplitude {samples step f start} {
    variable pi
    if {[llength $samples] < 8} { error "fewer than eight samples" }
    if {$f == 0} {
        set sum 0.0
        foreach y $samples { set sum [expr {$sum + $y}] }
        return [expr {$sum / [llength $samples]}]
    }
    set w [expr {2 * $pi * $f}]
    set rows {}
    set n 0
    foreach y $samples {
        set t [expr {$start + $n * $step}]
        lappend rows [list [list [expr {cos($w * $t)}] [expr {sin($w * $t)}] 1.0] $y]
        incr n
    }
    lassign [least_squares $rows] a b
    expr {hypot($a, $b)}
}

# One-bin DFT at f over a record that holds a whole number of its periods: with the tones
# on bins of the record, a rectangular window has no leakage. Returns {re im} of the tone's
# amplitude, A e^(j p) for A cos(w t + p) with t from the first sample.
proc modelfit::dft_bin {samples step f} {
    variable pi
    set count [llength $samples]
    if {$count < 8} { error "fewer than eight samples" }
    set cycles [expr {$f * $step * $count}]
    if {abs($cycles - round($cycles)) > 1e-6} { error "$f Hz is not on a bin of the record ($cycles periods)" }
    set re 0.0
    set im 0.0
    set n 0
    foreach y $samples {
        set phase [expr {2 * $pi * $f * $step * $n}]
        set re [expr {$re + $y * cos($phase)}]
        set im [expr {$im - $y * sin($phase)}]
        incr n
    }
    list [expr {2.0 * $re / $count}] [expr {2.0 * $im / $count}]
}

proc modelfit::dft_amplitude {samples step f} {
    lassign [dft_bin $samples $step $f] re im
    expr {hypot($re, $im)}
}

# Worst third-order intermodulation product of tones at f1 and f2 (2 f1 - f2, 2 f2 - f1)
# against the smaller tone, in dBc, on a record where all four lie on bins.
proc modelfit::im3_dbc {samples step f1 f2} {
    set tone [expr {min([dft_amplitude $samples $step $f1], [dft_amplitude $samples $step $f2])}]
    if {$tone <= 0} { error "no tone in the record" }
    set product [expr {max([dft_amplitude $samples $step [expr {2 * $f1 - $f2}]], \
        [dft_amplitude $samples $step [expr {2 * $f2 - $f1}]])}]
    expr {20 * log10(max($product, 1e-300) / $tone)}
}

# The passband edge as the ac bench reads it: the last frequency where the gain falls
# through its DC value, interpolated linearly in frequency. points {f gain_db}, ascending.
# Returns -1 when the gain never falls through it.
proc modelfit::edge {points dc_db} {
    set found -1
    set previous {}
    foreach point $points {
        lassign $point f g
        if {$previous ne {}} {
            lassign $previous f0 g0
            if {$f <= $f0} { error "frequencies not ascending at $f" }
            if {$g0 >= $dc_db && $g < $dc_db} {
                set found [expr {$f0 + ($f - $f0) * ($g0 - $dc_db) / ($g0 - $g)}]
            }
        }
        set previous $point
    }
    return $found
}

# Records written by tb/model_measure.sv: blocks of
#   block f1 a1 f2 a2 start_ns step_ns count
# followed by count output samples. Returns a list of dicts.
proc modelfit::read_records {path} {
    set handle [open $path]
    set lines [split [string trimright [read $handle]] "\n"]
    close $handle
    set blocks {}
    set index 0
    set total [llength $lines]
    while {$index < $total} {
        set line [string trim [lindex $lines $index]]
        incr index
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "block" || [llength $words] != 8} { error "$path: not a block header: $line" }
        lassign [lrange $words 1 end] f1 a1 f2 a2 start step count
        foreach value [list $f1 $a1 $f2 $a2 $start $step] { number $value "$path header" }
        if {![string is integer -strict $count] || $count < 1} { error "$path: bad sample count: $line" }
        if {$index + $count > $total} { error "$path: short record" }
        set samples {}
        foreach sample [lrange $lines $index [expr {$index + $count - 1}]] {
            lappend samples [number [string trim $sample] "$path sample"]
        }
        incr index $count
        lappend blocks [dict create f1 $f1 a1 $a1 f2 $f2 a2 $a2 start [expr {$start * 1e-9}] \
            step [expr {$step * 1e-9}] samples $samples]
    }
    if {[llength $blocks] == 0} { error "$path: no block" }
    return $blocks
}

# The ac bench's edge search (benches/trim.inc) on a stepped sine: the DC gain, a sweep of
# 100 points a decade from 2 to 20 MHz, then 21 points over 4% around the last fall
# through the DC gain. measure is a command that takes a list of frequencies (0 for DC)
# and returns {f gain_db} for each. Returns {edge_hz dc_db coarse_points}, edge -1 if none.
proc modelfit::edge_search {measure} {
    set frequencies {0}
    for {set i 0} {$i <= 100} {incr i} { lappend frequencies [format %.6g [expr {2e6 * pow(10, $i / 100.0)}]] }
    set points [{*}$measure $frequencies]
    if {[llength $points] != [llength $frequencies]} { error "the sweep returned [llength $points] of [llength $frequencies] points" }
    set dc_db [lindex $points 0 1]
    set coarse [lrange $points 1 end]
    set found [edge $coarse $dc_db]
    if {$found < 0} { return [list -1 $dc_db $coarse] }

    set frequencies {}
    for {set i 0} {$i <= 20} {incr i} { lappend frequencies [format %.9g [expr {$found * (0.98 + 0.002 * $i)}]] }
    set fine [edge [{*}$measure $frequencies] $dc_db]
    # a fall that the fine sweep does not hold keeps the coarse reading, as trim.inc does
    if {$fine > 0} { set found $fine }
    list $found $dc_db $coarse
}


# ngspice wrdata of one real vector (a gain in dB) in an AC plot: rows of frequency and value.
# Returns {f value} per row.
proc modelfit::read_gain {path} {
    if {![file isfile $path]} { error "no file $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set points {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        if {[llength $words] != 2} { error "$path: expected 2 columns: [string trim $line]" }
        lappend points [list [number [lindex $words 0] "$path frequency"] [number [lindex $words 1] "$path value"]]
    }
    if {[llength $points] == 0} { error "$path holds no point" }
    return $points
}

# The model's gain against the transistors' at the model's frequencies: model and transistors
# are {f gain_db} lists, each starting at 0 Hz. A transistor point stands for a model point
# within 10 ppm of its frequency (ngspice's decade sweep against the model's six digits);
# a model point with none is an error. Returns rows {f model_db transistors_db difference},
# the difference being the model's gain re its DC gain minus the transistors' re theirs.
proc modelfit::comparison {model transistors} {
    foreach list [list $model $transistors] what {model transistors} {
        if {[llength $list] == 0 || [lindex $list 0 0] != 0} { error "the $what points do not start at 0 Hz" }
        foreach point $list {
            if {[llength $point] != 2} { error "a $what point is not {f gain}: '$point'" }
            number [lindex $point 0] "a $what frequency"
            number [lindex $point 1] "a $what gain"
        }
    }
    set model_dc [lindex $model 0 1]
    set transistors_dc [lindex $transistors 0 1]
    set rows {}
    foreach point $model {
        lassign $point f model_db
        set found {}
        foreach candidate $transistors {
            set g [lindex $candidate 0]
            if {($f == 0 && $g == 0) || ($f != 0 && abs($g / $f - 1) <= 1e-5)} { set found [lindex $candidate 1]; break }
        }
        if {$found eq {}} { error "no transistor point at $f Hz" }
        lappend rows [list $f $model_db $found [expr {($model_db - $model_dc) - ($found - $transistors_dc)}]]
    }
    return $rows
}
