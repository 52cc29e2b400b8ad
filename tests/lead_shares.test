# Tests of the gate drive's shares (design/lead_shares.tcl), on tests/cases/lead_shares
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. design lead_shares.tcl]

proc case {name} { leadshares::read_file [file join $::here cases lead_shares $name] }
proc devices {} {
    leadshares::leaves [leadshares::hierarchy [leadshares::logical_lines "[case cells.spice]\nxdut in out 0 top"]]
}
proc rounded {records} {
    lmap record $records {
        lassign $record path kind element sigma gain share
        list $path $element [format %.4g [expr {$sigma}]] [format %.4g $gain] [format %.4g [expr {$share*1e3}]]
    }
}

test leaves {paths, sizes and multipliers under the top; a fixed-width poly cell takes its width} -body {
    devices
} -result {{mos xdut.xs.xm1 sky130_fd_pr__nfet_01v8 4 1 1 0} {res xdut.xs.xr1 sky130_fd_pr__res_high_po 1 16 4 0} {res xdut.x1 sky130_fd_pr__res_high_po 1.41 9 1 1} {mos xdut.x2 sky130_fd_pr__pfet_01v8_lvt 10 0.25 4 0}}

test gate-resistor {a gate behind 1 ohm and a 0 A source; the continuation joined, quoted values whole} -body {
    lrange [split [leadshares::gate_resistors [case cells.spice]] "\n"] 1 3
} -result {{xm1 out gate_xm1 vssa vssa sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' mult=1 m=1} {rgate_xm1 out gate_xm1 1} {igate_xm1 out gate_xm1 dc 0}}

# A diode's gate moves with its own threshold (gain 1): 4 mV um over 2 um is 2 mV. The resistor
# carries 1 uA in 10 kOhm, 10 mV; 0.25% of that (2% over 8 um) is 25 uV, a quarter of it at the
# output (the gain chosen in the case) 6.25 uV. The dummy and the idle resistor give nothing.
test known-answer {each share is its sigma times its gain, from the noise and the power} -body {
    set constants [leadshares::constants [case constants.spice]]
    set log [leadshares::read_log [case run.log]]
    rounded [leadshares::shares [devices] $constants $log mean 300.0]
} -result {{xdut.xs.xm1 gate 0.002 1 2} {xdut.xs.xr1 rbody 0.0025 0.0025 0.00625} {xdut.xs.xr1 rhead 0.03 0 0} {xdut.x1 rbody 0.005614 0 0} {xdut.x1 rhead 0.05053 0 0} {xdut.x2 gate 0.003162 0 0}}

test check-read {the operating point with 0.1 mV on one gate, read beside the nominal one} -body {
    set log [leadshares::read_log [case run.log]]
    format %.4f [expr {([dict get $log check xdut.xs.xm1 gdmean] - [dict get $log op gdmean])/1e-4}]
} -result 1.0000

test missing-noise-fails {a device with no noise in the log is an error} -body {
    set constants [leadshares::constants [case constants.spice]]
    leadshares::shares [devices] $constants [leadshares::read_log [case no_gate.log]] mean 300.0
} -returnCodes error -result {no noise of r.xdut.xs.rgate_xm1 for gdmean}

test missing-output-fails {an output with no noise run is an error} -body {
    set constants [leadshares::constants [case constants.spice]]
    leadshares::shares [devices] $constants [leadshares::read_log [case run.log]] 3 300.0
} -returnCodes error -result {the log has no noise run for gd3}

test garbled-value-fails {an unreadable value is an error} -body {
    leadshares::read_log [case garbled.log]
} -returnCodes error -match glob -result {unreadable value*}

test missing-constant-fails {a kit file without a matching constant is an error} -body {
    leadshares::constants [string map {sw_mm_sky130_fd_pr__res_high_po sw_mm_other} [case constants.spice]]
} -returnCodes error -result {the kit's models_global has no sw_mm_sky130_fd_pr__res_high_po}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
