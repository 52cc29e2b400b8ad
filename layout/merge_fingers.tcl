# Merge the parallel fingers of a Magic extraction into one instance each, so that a bench
# sets up one kit subcircuit per device instead of one per finger.
#
#   tclsh layout/merge_fingers.tcl IN.spice OUT.spice
#
# Two MOS instances merge when they have the same model, w and l (and any other parameter
# but the junction geometry ad/as/pd/ps), the same gate and bulk, and the same drain/source
# pair in either order. The merged instance keeps the first finger's name, place in the file
# and drain/source order, and gets:
#   m = mult = the number of fingers (an instance that already has m counts m times);
#     m multiplies the device; mult is the kit's own mismatch area (its delvto divides by
#     sqrt(l*w*mult)), so one draw stands for the fingers' average, as their own draws would;
#   ad/as/pd/ps = the fingers' mean, taken with each finger turned to the kept drain/source
#     order, so the device's total junction area and perimeter are those drawn.
# Everything else passes unchanged: every parasitic capacitor, resistors, MIM capacitors,
# comments, the .subckt line. A finger is merged only with fingers of its own subcircuit.

# a SPICE number with its scale suffix (Magic writes 1.1639k), or "" when it is none
proc spice_number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} \
            $text -> mantissa suffix]} { return "" }
    set scale [dict create t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 \
        p 1e-12 f 1e-15]
    set suffix [string tolower $suffix]
    if {$suffix eq ""} { return [expr {double($mantissa)}] }
    foreach name {meg mil t g k m u n p f} {
        if {[string match $name* $suffix]} { return [expr {$mantissa*[dict get $scale $name]}] }
    }
    return ""
}

proc param_value {text} {
    # compare numbers as numbers, anything else (an expression) as text
    set value [spice_number $text]
    if {$value ne ""} { return [format %.9g $value] }
    return $text
}

proc merge_fingers {lines} {
    set out {}
    set mos_in 0
    set mos_out 0
    array set group {}
    # first pass: gather MOS instances by key
    set records {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {[string match -nocase .subckt* $first]} { array unset group; array set group {} }
        if {![string match -nocase x* $first]} { lappend records [list text $line]; continue }
        # nodes run up to the model, the last word before the first name=value
        set params [dict create]
        set positional {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> name value]} {
                dict set params [string tolower $name] $value
            } else {
                lappend positional $word
            }
        }
        set model [lindex $positional end]
        set nodes [lrange $positional 0 end-1]
        if {[llength $nodes] != 4 || ![string match -nocase *fet* $model]} {
            lappend records [list text $line]; continue
        }
        incr mos_in
        lassign $nodes d g s b
        set count 1
        if {[dict exists $params m]} {
            set count [spice_number [dict get $params m]]
            if {$count eq ""} { error "merge_fingers: $first has m=[dict get $params m], not a number" }
            dict unset params m
        }
        if {[dict exists $params mult]} { dict unset params mult }
        set geometry {}
        foreach name {ad as pd ps} {
            if {[dict exists $params $name]} {
                set value [spice_number [dict get $params $name]]
                if {$value eq ""} {
                    error "merge_fingers: $first has $name=[dict get $params $name], not a number"
                }
                dict set geometry $name $value
                dict unset params $name
            } else {
                dict set geometry $name 0
            }
        }
        set others {}
        foreach name [lsort [dict keys $params]] {
            lappend others $name [param_value [dict get $params $name]]
        }
        set key [list [string tolower $model] $g $b [lsort [list $d $s]] $others]
        if {[info exists group($key)]} {
            set index $group($key)
            set record [lindex $records $index]
            lassign [lindex $record 2] kd kg ks kb
            if {$kd ne $d} {
                # turned round: the finger's drain is the kept source
                set geometry [dict create ad [dict get $geometry as] as [dict get $geometry ad] \
                    pd [dict get $geometry ps] ps [dict get $geometry pd]]
            }
            set sums [lindex $record 5]
            foreach name {ad as pd ps} {
                dict set sums $name [expr {[dict get $sums $name] + $count*[dict get $geometry $name]}]
            }
            lset records $index 4 [expr {[lindex $record 4] + $count}]
            lset records $index 5 $sums
        } else {
            set sums {}
            foreach name {ad as pd ps} {
                dict set sums $name [expr {$count*[dict get $geometry $name]}]
            }
            set group($key) [llength $records]
            lappend records [list mos $first $nodes $model $count $sums $params]
        }
    }
    foreach record $records {
        if {[lindex $record 0] eq "text"} { lappend out [lindex $record 1]; continue }
        lassign $record - name nodes model count sums params
        incr mos_out
        set words [concat [list $name] $nodes [list $model]]
        foreach pname {ad pd as ps} {
            lappend words "$pname=[format %.6g [expr {[dict get $sums $pname]/double($count)}]]"
        }
        dict for {pname value} $params { lappend words "$pname=$value" }
        set m [format %.9g $count]
        lappend words "m=$m" "mult=$m"
        lappend out [join $words " "]
    }
    list $out $mos_in $mos_out
}

proc read_joined {path} {
    set fd [open $path r]
    set lines {}
    foreach line [split [read $fd] \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $fd
    if {[lindex $lines end] eq ""} { set lines [lrange $lines 0 end-1] }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh layout/merge_fingers.tcl IN.spice OUT.spice"
        exit 2
    }
    lassign $argv in_path out_path
    lassign [merge_fingers [read_joined $in_path]] lines mos_in mos_out
    if {$mos_in == 0} {
        puts stderr "merge_fingers: no MOS instance in $in_path"
        exit 1
    }
    set fd [open $out_path.tmp w]
    puts $fd "* generated by layout/merge_fingers.tcl from $in_path:\
        $mos_in MOS fingers merged into $mos_out instances (m = mult = fingers)"
    foreach line $lines { puts $fd $line }
    close $fd
    file rename -force $out_path.tmp $out_path
    puts "merge_fingers: $mos_in MOS fingers into $mos_out instances, $out_path"
}
