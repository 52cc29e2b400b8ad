# Writes the trim-fit cases' run logs: each corner's edges exactly K/(C(k) + a), with the
# bank of intcap.spice at nominal, C(k) = 0.63 + 0.05 k over Cref = 2.5 pF
# Usage: tclsh tests/cases/trimfit/write_logs.tcl
set here [file dirname [file normalize [info script]]]

proc write_case {dir corners} {
    foreach {corner gain offset} $corners {
        file mkdir [file join $dir $corner]
        set handle [open [file join $dir $corner run.log] w]
        puts $handle "* written by tests/cases/trimfit/write_logs.tcl: f = $gain/(C(k) + $offset) MHz"
        for {set code 0} {$code < 16} {incr code} {
            puts $handle "trim_peak_db_code$code = 1.0"
            puts $handle [format "trim_edge_mhz_code%d = %.6g" $code [expr {$gain/(0.63 + 0.05*$code + $offset)}]]
        }
        puts $handle "trim_code = 7"
        close $handle
    }
}

# slowest ss_hot, fastest ff_cold, the least offset (the worst half-step) at ss_cold
write_case [file join $here exact] {tt 10.3 0.02 ss_cold 8.4 0.01 ss_hot 7.8 0.02 ff_cold 14.2 0.03 ff_hot 13.5 0.03}

# one edge missing at ff_hot
write_case [file join $here garbled] {tt 10.3 0.02 ss_cold 8.4 0.01 ss_hot 7.8 0.02 ff_cold 14.2 0.03 ff_hot 13.5 0.03}
set path [file join $here garbled ff_hot run.log]
set handle [open $path]
set text [read $handle]
close $handle
set handle [open $path w]
puts -nonewline $handle [regsub -line {^trim_edge_mhz_code9 = .*$} $text {trim_edge_mhz_code9 = nan}]
close $handle
