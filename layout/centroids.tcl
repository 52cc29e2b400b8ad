# Centroids of the OTA's matched pairs, from Magic's flat extraction of the drawn OTA:
#   tclsh layout/centroids.tcl FLAT.ext FLAT.spice NAMED.spice [TOLERANCE_UM]
# FLAT.ext gives each device's position (the lower left of its gate, plate or body) and its
# nodes; FLAT.spice is Magic's netlist of the same extraction and NAMED.spice the same
# netlist with the nodes named by LVS (make extracted writes all three), which name the nodes.
# A centroid pair passes when both devices' centroids lie within the tolerance of each other;
# a mirrored pair when each centroid lies within it of the other's mirror image about the
# input pair's axis. One line a pair; exit 1 when a pair is off, missing, or an input can't
# be read.

lassign $argv ext flat named tolerance
if {$tolerance eq {}} { set tolerance 0.05 }

# name, kind, the two devices: mos GATE {DRAIN SOURCE}, cap/res {TERMINALS}, chain END
set pairs {
    "input pair"           centroid {mos inp {foldp tail}}  {mos inn {foldn tail}}
    "error pair MES/MEV"   centroid {mos sense {cmo csa}}   {mos vcm {cmx csb}}
    "error tails MEA/MEB"  centroid {mos ib {csa sea}}      {mos ib {csb seb}}
    "loads MLP/MLN"        centroid {mos ib {lp slp}}       {mos ib {ln sln}}
    "sinks MSP/MSN"        centroid {mos cmi {foldp vssa}}  {mos cmi {foldn vssa}}
    "cascodes MCNP/MCNN"   centroid {mos vbnc {foldp o1p}}  {mos vbnc {foldn o1n}}
    "cascodes MCPP/MCPN"   centroid {mos vbpc {lp o1p}}     {mos vbpc {ln o1n}}
    "second stage M2P/M2N" centroid {mos o1p {outp vssa}}   {mos o1n {outn vssa}}
    "loads ML2P/ML2N"      centroid {mos ib {outp sl2p}}    {mos ib {outn sl2n}}
    "sense resistors"      centroid {chain outp}            {chain outn}
    "CMFB diodes MDC/MDX"  mirror   {mos cmo {cmo vssa}}    {mos cmx {cmx vssa}}
    "Miller capacitors"    mirror   {cap {outp zp}}         {cap {outn zn}}
    "nulling resistors"    mirror   {res {o1p zp}}          {res {o1n zn}}
    "sense capacitors"     mirror   {cap {outp sense}}      {cap {outn sense}}
}

proc fail {message} { puts stderr "centroids: $message"; exit 1 }
proc slurp {file} {
    if {![file readable $file]} { fail "cannot read $file" }
    set handle [open $file]
    set text [read $handle]
    close $handle
    return $text
}
# device lines of a SPICE netlist, continuation lines joined
proc devices {file} {
    set out {}
    foreach line [split [string map {"\n+" " "} [slurp $file]] \n] {
        if {[string match X* $line]} { lappend out [regexp -all -inline {\S+} $line] }
    }
    return $out
}

# node names: Magic's netlist against the named one, device by device
set flat_devices [devices $flat]
set named_devices [devices $named]
if {[llength $flat_devices] == 0 || [llength $flat_devices] != [llength $named_devices]} {
    fail "$flat and $named do not hold the same devices ([llength $flat_devices] and [llength $named_devices])"
}
foreach a $flat_devices b $named_devices {
    if {[llength $a] != [llength $b]} { fail "$flat and $named differ at [lindex $a 0]" }
    foreach x [lrange $a 1 end] y [lrange $b 1 end] {
        if {[string match *=* $x] || [string match sky130_* $x]} {
            if {$x ne $y} { fail "$flat and $named differ at [lindex $a 0]: $x against $y" }
            continue
        }
        if {[info exists net($x)] && $net($x) ne $y} { fail "node $x named both $net($x) and $y" }
        set net($x) $y
    }
}
proc name {node} { return [expr {[info exists ::net($node)] ? $::net($node) : $node}] }

# devices of the flat extraction: kind, nodes, centre (um)
set unit {}
set found {}
foreach line [split [slurp $ext] \n] {
    if {[regexp {^scale\s+\S+\s+\S+\s+(\S+)$} $line -> lscale]} {
        if {![string is double -strict $lscale] || $lscale <= 0} { fail "unreadable scale line: $line" }
        set unit [expr {$lscale * 1e-8}]
        continue
    }
    if {![string match "device *" $line]} { continue }
    set words [regexp -all -inline {"[^"]*"|\S+} $line]
    lassign $words - class model x y
    if {$unit eq {}} { fail "a device before the scale line in $ext" }
    if {![string is integer -strict $x] || ![string is integer -strict $y]} { fail "unreadable device line: $line" }
    set params [dict create]
    set rest {}
    foreach word [lrange $words 7 end] {
        if {[regexp {^(\w+)=(-?\d+)$} $word -> key value]} { dict set params $key $value } else { lappend rest $word }
    }
    set nodes {}
    foreach {node length attributes} [lrange $rest 1 end] { lappend nodes [name [string trim $node \"]] }
    switch -- $class {
        msubckt {
            if {[llength $nodes] != 3 || ![dict exists $params w] || ![dict exists $params l]} { fail "unreadable device line: $line" }
            set kind mos
            set cx [expr {($x + [dict get $params l] / 2.0) * $unit}]
            set cy [expr {($y + [dict get $params w] / 2.0) * $unit}]
            set key [list [lindex $nodes 0] [lsort [lrange $nodes 1 2]]]
        }
        csubckt {
            if {[llength $nodes] != 2 || ![dict exists $params w] || ![dict exists $params l]} { fail "unreadable device line: $line" }
            set kind cap
            set cx [expr {($x + [dict get $params w] / 2.0) * $unit}]
            set cy [expr {($y + [dict get $params l] / 2.0) * $unit}]
            set key [list [lsort $nodes]]
        }
        rsubckt {
            if {[llength $nodes] != 3 || ![dict exists $params l]} { fail "unreadable device line: $line" }
            set kind res
            set cx [expr {$x * $unit + 0.705}]
            set cy [expr {($y + [dict get $params l] / 2.0) * $unit}]
            set key [list [lsort [lrange $nodes 1 2]]]
        }
        default { fail "unknown device class $class: $line" }
    }
    lappend found [list $kind $key $cx $cy]
}
if {$unit eq {} || $found eq {}} { fail "no scale line or no devices in $ext" }

# the segments of a resistor chain from END, joined at every node but sense and vssa
proc chain {end} {
    set members {}
    set reached [list $end]
    set grown 1
    while {$grown} {
        set grown 0
        set i 0
        foreach device $::found {
            lassign $device kind key
            set ends [lindex $key 0]
            if {$kind eq "res" && $i ni $members && ([lindex $ends 0] in $reached || [lindex $ends 1] in $reached)} {
                lappend members $i
                foreach node $ends { if {$node ni {sense vssa} && $node ni $reached} { lappend reached $node } }
                set grown 1
            }
            incr i
        }
    }
    return $members
}
proc centroid {spec} {
    set kind [lindex $spec 0]
    if {$kind eq "chain"} {
        set members [chain [lindex $spec 1]]
        if {[llength $members] < 2} { return {} }
    } else {
        set want [expr {$kind eq "mos" ? [list [lindex $spec 1] [lsort [lindex $spec 2]]] : [list [lsort [lindex $spec 1]]]}]
        set members {}
        set i 0
        foreach device $::found {
            if {[lindex $device 0] eq $kind && [lindex $device 1] eq $want} { lappend members $i }
            incr i
        }
    }
    if {$members eq {}} { return {} }
    set sx 0.0
    set sy 0.0
    foreach i $members {
        set sx [expr {$sx + [lindex $::found $i 2]}]
        set sy [expr {$sy + [lindex $::found $i 3]}]
    }
    return [list [expr {$sx / [llength $members]}] [expr {$sy / [llength $members]}] [llength $members]]
}

set input [centroid [lindex $pairs 2]]
if {$input eq {}} { fail "the input pair is not in $ext" }
set axis [lindex $input 0]
puts [format "axis: x = %.3f um (the input pair's centroid)" $axis]
set bad 0
foreach {label kind a b} $pairs {
    set ca [centroid $a]
    set cb [centroid $b]
    if {$ca eq {} || $cb eq {}} {
        puts [format "%-22s %-8s missing" $label $kind]
        incr bad
        continue
    }
    lassign $ca ax ay an
    lassign $cb bx by bn
    if {$kind eq "mirror"} { set bx [expr {2 * $axis - $bx}] }
    set off [expr {hypot($ax - $bx, $ay - $by)}]
    set verdict [expr {$off <= $tolerance && $an == $bn ? "ok" : "OFF"}]
    if {$verdict ne "ok"} { incr bad }
    puts [format "%-22s %-8s %3d + %-3d offset %7.3f um (at most %.3f)  %s" $label $kind $an $bn $off $tolerance $verdict]
}
if {$bad} { puts "centroids: $bad of [expr {[llength $pairs] / 4}] pairs off or missing"; exit 1 }
puts "centroids: all [expr {[llength $pairs] / 4}] pairs within $tolerance um"
