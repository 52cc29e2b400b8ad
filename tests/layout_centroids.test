# Known-answer test of layout/centroids.tcl (the matched pairs' centroids from Magic's flat
# extraction), then the check itself on the drawn OTA (make extracted). The cases in
# tests/cases/centroids/ hold, in 0.005 um units: the input pair's fingers inp 965 and 2965,
# inn 1765 and 2165 (both centroids at 1965 + 35, 10.000 um: the axis); MES at 1000 and 1200,
# MEV at 1200 and 1400 (1.000 um apart); the Miller capacitors' plates at -3000 and 2100
# (centres -2.75 and 22.75 um, mirror images about 10.000); the nulling resistors at 0 and
# 3778 (centres 0.705 and 19.595 um, 0.300 um from mirror images). The other pairs are absent.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. layout centroids.tcl]
set cases [file join $here cases centroids]

# the script's lines and exit status
proc check {ext flat named} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::script $ext $flat $named 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}
proc line {output label} {
    foreach l [split $output \n] { if {[string match "$label *" $l]} { return [regexp -all -inline {\S+} [string range $l 22 end]] } }
    return {}
}
proc case {name} { check [file join $::cases $name.ext.txt] [file join $::cases flat.spice] [file join $::cases named.spice] }

test centred-pair {the input pair's centroids coincide: offset 0, and its centroid is the axis} -body {
    lassign [case offcentre] status output
    list [line $output "input pair"] [lindex [split $output \n] 0]
} -result {{centroid 2 + 2 offset 0.000 um (at most 0.050) ok} {axis: x = 10.000 um (the input pair's centroid)}}

test offcentre-pair {MES and MEV 1.000 um apart fail} -body {
    lassign [case offcentre] status output
    line $output "error pair MES/MEV"
} -result {centroid 2 + 2 offset 1.000 um (at most 0.050) OFF}

test mirrored-pairs {the Miller capacitors mirror about the axis, the nulling resistors miss by 0.300 um} -body {
    lassign [case offcentre] status output
    list [line $output "Miller capacitors"] [line $output "nulling resistors"]
} -result {{mirror 1 + 1 offset 0.000 um (at most 0.050) ok} {mirror 1 + 1 offset 0.300 um (at most 0.050) OFF}}

test both-orders {each pair's second device first gives the same lines} -body {
    lassign [case offcentre] status1 output1
    lassign [case offcentre_swapped] status2 output2
    list [expr {$output1 eq $output2}] $status1 $status2
} -result {1 1 1}

test missing-pairs {a pair not in the extraction fails as missing} -body {
    lassign [case offcentre] status output
    list $status [line $output "sinks MSP/MSN"] [lindex [split $output \n] end]
} -result {1 {centroid missing} {centroids: 12 of 14 pairs off or missing}}

test garbled {a device line with an unreadable position fails} -body {
    lassign [case garbled] status output
    list $status [string match "centroids: unreadable device line: *" $output]
} -result {1 1}

test missing-file {a missing extraction fails} -body {
    lassign [case missing] status output
    list $status [string match "centroids: cannot read *missing.ext.txt" $output]
} -result {1 1}

# the drawn OTA, as `make extracted` leaves it: every pair within 0.05 um
set run [file join $here .. build signoff ota_magic.extract.ota cells ota]
test drawn-ota {every matched pair of the drawn OTA within the tolerance} -body {
    lassign [check [file join $run flat.ext] [file join $run flat.spice] [file join $here .. build extracted ota.spice]] status output
    puts $output
    list $status [lindex [split $output \n] end]
} -result {0 {centroids: all 14 pairs within 0.05 um}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
