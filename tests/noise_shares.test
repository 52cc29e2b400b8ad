# Tests of the noise bench's split into shares (benches/noise_shares.tcl), on tests/cases/noise
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches noise_shares.tcl]

proc case {name} {
    set handle [open [file join $::here cases noise $name]]
    set text [read $handle]
    close $handle
    return $text
}
proc rounded {found} { dict map {kind value} $found { format %.3g [expr {$value*1e6}] } }

test shares-by-kind {ladder 300 and 400 in power is 500; partial entries are not counted twice} -body {
    rounded [shares::split_noise [case run.log]]
} -result {total 500 ladder 500 transistors 300 block_resistors 10 bench 20}

test order-does-not-matter {the same shares from the lines in reverse order} -body {
    rounded [shares::split_noise [join [lreverse [split [case run.log] "\n"]] "\n"]]
} -result {total 500 ladder 500 transistors 300 block_resistors 10 bench 20}

test missing-total-fails {a log with no onoise_total is an error} -body {
    shares::split_noise [case no_total.log]
} -returnCodes error -result {no onoise_total in the log}

test garbled-value-fails {an unreadable value is an error} -body {
    shares::split_noise [case garbled.log]
} -returnCodes error -match glob -result {unreadable value*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
