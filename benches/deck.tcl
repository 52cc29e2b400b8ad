# Shared by the command benches (headroom, tran): decks assembled from the bench files,
# run in the bench's own folder with signoff's models and cells.

namespace eval deck {
    variable root [pwd]
}

proc deck::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc deck::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# the models and corner (signoff's header), the leaf cells, and the SPICE levels
proc deck::head {title levels} {
    variable root
    set text "* $title\n"
    append text ".include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
    foreach file $levels { append text ".include $root/$file\n" }
    return $text
}

# a bench file with its own .include lines written out (dut.inc, defaults.inc)
proc deck::expand {file} {
    variable root
    set text ""
    foreach line [split [read_file [file join $root benches $file]] "\n"] {
        if {[regexp {^\.include\s+(\S+)$} $line -> name]} {
            append text [expand $name]
        } else {
            append text $line "\n"
        }
    }
    return $text
}

# the released filter of the ac bench, with the trim search in its control block;
# extra is more control text after the search
proc deck::trim_deck {title params extra} {
    set text [head $title {spice/integrator.sp spice/cascodeladder.sp}]
    append text [expand defaults.inc] $params "\n"
    append text [expand fixture.inc] [expand released.inc]
    append text ".save v(outp) v(outn)\n"
    append text ".control\nset trim_out = \"v(outp) - v(outn)\"\n" [expand trim.inc] $extra ".endc\n.end\n"
    return $text
}

# run one deck in the bench's folder; an ngspice error or a crash fails the bench
proc deck::run {name text} {
    set folder $::env(SIGNOFF_DIR)
    set path [file join $folder $name.sp]
    write_file $path $text
    # in the folder, so that a path that ngspice lower-cases is a short relative one
    set here [pwd]
    cd $folder
    set status [catch {exec -ignorestderr ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    set log [read_file [file join $folder $name.log]]
    if {$status && ![regexp {child process exited abnormally} $message]} { error "ngspice $name: $message" }
    foreach line [split $log "\n"] {
        if {[regexp -nocase {^\s*(error\b|fatal|.*simulation\(s\) aborted|.*timestep too small|.*unable to open)} $line]} {
            error "ngspice $name: [string trim $line]"
        }
    }
    if {$status} { error "ngspice $name exited with an error; see $name.log" }
    return $log
}

# the value printed as "name = number", or an error when it is missing or not a number
proc deck::figure {log name} {
    set found ""
    foreach line [split $log "\n"] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)" $line -> value]} { set found $value }
    }
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $found]} { error "no figure $name in the log" }
    return $found
}
