# Tests of the headroom bench's classifier (benches/headroom.tcl), on tests/cases/headroom
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches headroom.tcl]

proc case {name} {
    set handle [open [file join $::here cases headroom $name]]
    set text [read $handle]
    close $handle
    return $text
}
set subckts [headroom::subckts [case cells.spice]]
set devices [headroom::devices $subckts top xdut]

test devices-found {every MOSFET below the top, with its leaf and local nets} -body {
    lmap device $devices { list [lindex $device 0] [lindex $device 1] [lindex $device 2 1] }
} -result {{m.xdut.xa.xm1.msky130_fd_pr__nfet_01v8 amp inp} {m.xdut.xa.xm2.msky130_fd_pr__nfet_01v8 amp ib} {m.xdut.xa.xm3.msky130_fd_pr__pfet_01v8 amp out} {m.xdut.xa.xm4.msky130_fd_pr__nfet_01v8 amp pd_a} {m.xdut.xl.xm1.msky130_fd_pr__nfet_01v8 lvlshift a}}

test saturated-margin {least margin is the tail, 80 mV; the clamp and the level shifter are left out} -body {
    lassign [headroom::least_margin $devices [headroom::read_dump [case saturated.dump]]] least worst biased
    list [format %.3f $least] $worst $biased
} -result {0.080 m.xdut.xa.xm2.msky130_fd_pr__nfet_01v8 3}

test pfet-by-magnitude {a pfet's negative vds and vdsat count by magnitude} -body {
    set values [headroom::read_dump [case saturated.dump]]
    dict set values m.xdut.xa.xm2.msky130_fd_pr__nfet_01v8 vds 1.0
    lassign [headroom::least_margin $devices $values] least worst
    list [format %.3f $least] $worst
} -result {0.250 m.xdut.xa.xm1.msky130_fd_pr__nfet_01v8}

test triode-reads-negative {a device forced into triode gives a negative margin} -body {
    lassign [headroom::least_margin $devices [headroom::read_dump [case triode.dump]]] least worst
    list [format %.3f $least] $worst
} -result {-0.070 m.xdut.xa.xm2.msky130_fd_pr__nfet_01v8}

test order-does-not-matter {the worst is found whichever device comes first} -body {
    lassign [headroom::least_margin [lreverse $devices] [headroom::read_dump [case triode.dump]]] least worst
    list [format %.3f $least] $worst
} -result {-0.070 m.xdut.xa.xm2.msky130_fd_pr__nfet_01v8}

test missing-dump-fails {a device with no vdsat in the dump is an error} -body {
    headroom::least_margin $devices [headroom::read_dump [case missing.dump]]
} -returnCodes error -match glob -result {no vdsat for m.xdut.xa.xm3*}

test empty-dump-fails {no dump at all is an error} -body {
    headroom::least_margin $devices [headroom::read_dump ""]
} -returnCodes error -match glob -result {no vds for *}

test garbled-value-fails {an unreadable value is an error} -body {
    headroom::read_dump [case garbled.dump]
} -returnCodes error -match glob -result {unreadable value*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
