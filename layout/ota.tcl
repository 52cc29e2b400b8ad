# OTA of xschem/ota.sch, drawn with the kit's device generators (magic::gencell).
# Devices stand in bands. Above each band run its drain and source tracks (metal2), below it
# its gate tracks, reached by straight metal1 stubs; a net in more than one band runs on a
# metal3 trunk. The capacitors and the sense resistors fill the bottom band, wired by hand.
# Matching: the input pair is one row of fingers, mirror-symmetric about its centre (one
# centroid), with a dummy at each end; the folding sinks, the cascodes, the second stage and
# its loads are interdigitated about their centres (ABBA), the tail split between the two
# ends of its row; the first stage's loads and the error amplifier's tails stand one finger a
# device around the reference diode MBD, each pair with its centroid on MBD, and MBA (MBD's
# one-finger copy) is drawn as two half-width fingers, one each side of MBD; the error
# amplifier's diode loads MDC and MDX are one full-width finger each, side by side at the
# centre of the sinks' row they mirror into, which gains a dummy each side of them; the
# bias mirror MBN and MBC (one finger each, too narrow to split) stand side by side on a
# shared source; the error amplifier's pair MES and MEV sit in wells of their own, tied to
# their sources, one each side of the input pair; the pd switches are interdigitated. The Miller capacitors stand mirrored at the two ends of the bottom
# band, the nulling resistors side by side; the sense resistors are interleaved segments
# (P N N P) between two dummy segments.
# Every island has its own guard ring (n tap in the pfets' well, p tap for the rest), tied
# inside to its well's or the substrate's net. Dummy fingers are shorted to the well.
# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ota.tcl
# Writes build/layout/ota.gds and the .mag cells beside it.

# sizes as in xschem/ota.sch (LVS holds the two equal): name model w (total) l nf d g s b
set mos {
    MBD    pfet_01v8_lvt 4    0.5  1  ib    ib    sbd   vdda
    MBA    pfet_01v8_lvt 2    0.5  1  vbnc  ib    sba   vdda
    MBN    nfet_01v8     0.5  2    1  vbnc  vbnc  vssa  vssa
    MBC    nfet_01v8     0.5  2    1  bc    vbnc  vssa  vssa
    MSC    nfet_01v8     2    0.15 1  vbpc  pdb_a bc    vssa
    MBP    pfet_01v8_lvt 2    1.5  1  vbpc  vbpc  vdda  vdda
    MTAIL  pfet_01v8_lvt 80   0.5  20 tail  ib    stail vdda
    MINP   pfet_01v8_lvt 300  0.35 30 foldp inp   tail  tail
    MINN   pfet_01v8_lvt 300  0.35 30 foldn inn   tail  tail
    MSP    nfet_01v8     28   1    4  foldp cmi   vssa  vssa
    MSN    nfet_01v8     28   1    4  foldn cmi   vssa  vssa
    MCNP   nfet_01v8     20   0.25 4  o1p   vbnc  foldp vssa
    MCNN   nfet_01v8     20   0.25 4  o1n   vbnc  foldn vssa
    MCPP   pfet_01v8_lvt 24   0.35 4  o1p   vbpc  lp    vdda
    MCPN   pfet_01v8_lvt 24   0.35 4  o1n   vbpc  ln    vdda
    MLP    pfet_01v8_lvt 20   0.5  5  lp    ib    slp   vdda
    MLN    pfet_01v8_lvt 20   0.5  5  ln    ib    sln   vdda
    M2P    nfet_01v8     80   0.25 10 outp  o1p   vssa  vssa
    M2N    nfet_01v8     80   0.25 10 outn  o1n   vssa  vssa
    ML2P   pfet_01v8_lvt 80   0.5  20 outp  ib    sl2p  vdda
    ML2N   pfet_01v8_lvt 80   0.5  20 outn  ib    sl2n  vdda
    MEA    pfet_01v8_lvt 16   0.5  4  csa   ib    sea   vdda
    MEB    pfet_01v8_lvt 16   0.5  4  csb   ib    seb   vdda
    MES    pfet_01v8_lvt 40   0.35 4  cmo   sense csa   csa
    MEV    pfet_01v8_lvt 40   0.35 4  cmx   vcm   csb   csb
    MDC    nfet_01v8     7.2  1    1  cmo   cmo   vssa  vssa
    MDX    nfet_01v8     7.2  1    1  cmx   cmx   vssa  vssa
    MPB    pfet_01v8     1    0.15 1  ib    pdb_a vdda  vdda
    MPC    pfet_01v8     1    0.15 1  vbpc  pdb_a vdda  vdda
    MNC    nfet_01v8     1    0.15 1  vbnc  pd_a  vssa  vssa
    MNO    nfet_01v8     1    0.15 1  cmo   pd_a  vssa  vssa
    MNI    nfet_01v8     1    0.15 1  cmi   pd_a  vssa  vssa
    MNP    nfet_01v8     1    0.15 1  o1p   pd_a  vssa  vssa
    MNN    nfet_01v8     1    0.15 1  o1n   pd_a  vssa  vssa
    MWBD   pfet_01v8     12   0.3  1  sbd   pd_a  vdda  vdda
    MWBA   pfet_01v8     6    0.3  1  sba   pd_a  vdda  vdda
    MWTAIL pfet_01v8     240  0.3  20 stail pd_a  vdda  vdda
    MWLP   pfet_01v8     60   0.3  5  slp   pd_a  vdda  vdda
    MWLN   pfet_01v8     60   0.3  5  sln   pd_a  vdda  vdda
    MWL2P  pfet_01v8     240  0.3  20 sl2p  pd_a  vdda  vdda
    MWL2N  pfet_01v8     240  0.3  20 sl2n  pd_a  vdda  vdda
    MWEA   pfet_01v8     48   0.3  4  sea   pd_a  vdda  vdda
    MWEB   pfet_01v8     48   0.3  4  seb   pd_a  vdda  vdda
}
# res_high_po, 1.41 um wide: name l p m; cap_mim_m3_1, square: name side top bottom
set res {
    RZP   1    o1p   zp
    RZN   1    o1n   zn
    RDEG  1.5  csa   csb
    RSP   174  outp  sense
    RSN   174  outn  sense
}
set cap {
    CCP   24.5 zp    outp
    CCN   24.5 zn    outn
    CSP   7    sense outp
    CSN   7    sense outn
}
set sense_segments 8   ;# RSP and RSN fold into 8 segments each, interleaved

# bands from the bottom up; each island is one guard ring: its well net, its devices, and
# one letter a finger (A the first device; lower case a dummy of that size, tied to the well;
# | starts a new generator call). In a resistor island a letter is one resistor.
set bands {
    {
        {vssa {MBN MBC MSC MNC MNO MNI MNP MNN} "AB|C|D|E|F|G|H"}
        {vssa {MCNP MCNN} "a|A|B|B|A|A|B|B|A|a"}
        {vssa {M2P M2N} "a|A|B|B|A|A|B|B|A|A|B|B|A|A|B|B|A|A|B|B|A|a"}
        {vssa {MSP MSN MDC MDX} "aAABBb|CD|bBBAAa"}
        {vssa {RZP RZN RDEG} "AB|C"}
    }
    {
        {vdda {MCPP MCPN} "a|AA|BB|BB|AA|a"}
        {csa {MES} "aAAAAa"}
        {tail {MINP MINN} "a|AAABBBBAAAABBBBAAAABBBBAAAABBBBBBAAAABBBBAAAABBBBAAAABBBBAAA|a"}
        {csb {MEV} "aAAAAa"}
    }
    {
        {vdda {MTAIL ML2P ML2N MLP MLN MEA MEB MBD MBA MBP MPB MPC}
            "J|b|AAAAAAAAAA|BBBBB|CCCCC|CCCCC|BBBBB|F|G|G|F|D|E|D|E|E|I|H|I|D|D|E|E|D|F|G|G|F|BBBBB|CCCCC|CCCCC|BBBBB|AAAAAAAAAA|b|K|L"}
    }
    {
        {vdda {MWL2P MWL2N MWTAIL MWEA MWEB MWLP MWLN MWBD MWBA}
            "I|H|FGGFFGGFFG|aAABBCCBBCCAACCDDEECCBBAACCAABBAABBAABBAABBCCBBAACCDDEECCBBCCAACCAABBa"}
    }
}

# wire sizes (um)
set pitch(track) 0.6
set pitch(trunk) 0.8
set width(track) 0.4
set width(trunk) 0.4
set margin(mos) 0.5      ;# device to the centre of its guard ring
set margin(res) 1.0
set gap(island) 3.2      ;# between the devices of two islands
set gap(piece) 0.3
set clear(mim) 1.8       ;# an unrelated metal3 stays 1.34 um from a MIM plate (capm.11)

# the tables, by name
foreach {name model w l nf d g s b} $mos { set device($name) [list mos $model $w $l $nf $d $g $s $b] }
foreach {name l p m} $res { set device($name) [list res res_high_po_1p41 1.41 $l 1 $p $m vssa vssa] }
# MBA, a single finger, drawn as two fingers of half the width, so that it can stand on
# MBD's centroid; LVS merges the parallel fingers back into the table's device. MDC and MDX
# stay one 7.2 um finger: the finger width sets the diode's threshold against the 7 um sink
# fingers, and half-width fingers raise the output common mode 15 mV, which the filter's
# lead follows at about 0.1 dB per mV (doc/ota_layout.md)
lset device(MBA) 4 2

# output beside the other built files, from a clean folder
file mkdir build/layout
foreach old [glob -nocomplain build/layout/*.mag build/layout/*.gds] { file delete $old }
cd build/layout
drc off
units microns
snap internal
load ota

# paint and vias; the kit's helpers read the box in internal units
proc kit {helper} { units default; sky130::$helper; units microns }
proc q {v} { return [expr {round($v * 200) / 200.0}] }
proc rect {layer x0 y0 x1 y1} {
    box values [q [expr {min($x0, $x1)}]] [q [expr {min($y0, $y1)}]] [q [expr {max($x0, $x1)}]] [q [expr {max($y0, $y1)}]]
    paint $layer
}
proc via {kind x y} {
    set h [dict get {1 0.13 2 0.14 3 0.16} $kind]
    set x [q $x]; set y [q $y]
    box values [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    kit via${kind}_draw
}
proc vwire {layer x y0 y1 {w 0.23}} { rect $layer [expr {$x - $w / 2}] $y0 [expr {$x + $w / 2}] $y1 }
proc hwire {layer y x0 x1 {w 0.4}} { rect $layer $x0 [expr {$y - $w / 2}] $x1 [expr {$y + $w / 2}] }

# one generator call with its lower left at x y; returns the instance and its bounding box
set count 0
proc place {cell params x y} {
    box values [q $x] [q $y] [q $x] [q $y]
    set name U[incr ::count]
    magic::gencell sky130::sky130_fd_pr__$cell $name {*}$params
    select cell $name
    set bbox [select bbox]
    select clear
    return [list $name $bbox]
}
proc bounds {name} { select cell $name; set bbox [select bbox]; select clear; return $bbox }
proc measure {bbox layer} {
    box values {*}$bbox
    select area $layer
    set found [select bbox]
    select clear
    return $found
}
proc union {a b} {
    if {$a eq {}} { return $b }
    return [list [expr {min([lindex $a 0], [lindex $b 0])}] [expr {min([lindex $a 1], [lindex $b 1])}] \
                [expr {max([lindex $a 2], [lindex $b 2])}] [expr {max([lindex $a 3], [lindex $b 3])}]]
}

# stripe nets of one generator call: stripes alternate between the source and the drain of
# the finger's device; a dummy finger (-NAME) has the well on both sides
proc stripes {fingers well} {
    foreach start {s d} {
        set nets {}
        foreach finger $fingers {
            if {[string match -* $finger]} {
                if {$nets eq {}} { lappend nets $well }
                if {[lindex $nets end] ne $well} { set nets {}; break }
                lappend nets $well
                continue
            }
            lassign [lrange $::device($finger) 5 7] d g s
            if {$nets eq {}} { lappend nets [expr {$start eq "s" ? $s : $d}] }
            set here [lindex $nets end]
            if {$here eq $s} { lappend nets $d } elseif {$here eq $d} { lappend nets $s } else { set nets {}; break }
        }
        if {$nets ne {}} { return $nets }
    }
    error "no stripe order for $fingers"
}

# expand a band into generator calls: island, kind, model, finger width, l, fingers, stripe
# nets (or resistor tops) and gate nets (or resistor bottoms)
proc expand {band} {
    set calls {}
    foreach island $band {
        lassign $island well names pattern
        lappend island [incr ::nislands]   ;# two islands of one net and device stay apart
        foreach piece [split [string map {" " ""} $pattern] |] {
            set fingers {}
            foreach letter [split $piece ""] {
                set name [lindex $names [expr {[scan [string toupper $letter] %c] - 65}]]
                if {[string is upper $letter]} { lappend fingers $name; dict incr ::drawn $name } else { lappend fingers -$name }
            }
            lassign $::device([string trimleft [lindex $fingers 0] -]) kind model w l nf
            set up {}
            set down {}
            foreach finger $fingers {
                if {[string match -* $finger]} {
                    lappend down $well
                    if {$kind eq "res"} { lappend up $well }
                    continue
                }
                lassign [lrange $::device($finger) 0 8] k m fw fl fnf d g s b
                if {$m ne $model || $fw / $fnf != $w / $nf || $fl != $l} { error "$finger differs from its neighbours" }
                if {$b ne $well} { error "$finger: body $b in a $well island" }
                if {$kind eq "res"} { lappend up $d }
                lappend down $g
            }
            if {$kind eq "mos"} { set up [stripes $fingers $well] }
            lappend calls [list $island $kind $model [expr {$w / $nf}] $l [llength $fingers] $up $down]
        }
    }
    return $calls
}

# bands: gate tracks, devices in their rings, drain and source tracks; tracks collect in
# track(net) as {y x0 x1}, stubs are drawn once the bands are centred
set drawn [dict create]
set bandlist {}
set y 0.0   ;# the capacitor band is placed first, below
proc order {nets} { set out {}; foreach net $nets { if {$net ni $out} { lappend out $net } }; return $out }

# capacitor band: CCP CSP, the sense resistors, CSN CCN (mirrored), caps' bottom plates outward
set y_caps 2.5
set x 0.0
foreach {name side top bottom} $cap { set capacitor($name) [list $side $top $bottom] }
foreach name {CCP CSP array CSN CCN} {
    if {$name eq "array"} {
        set x [expr {$x + $margin(res)}]
        lassign [place res_high_po_1p41 [list l [expr {[lindex $device(RSP) 3] / double($sense_segments)}] nx [expr {2 * $sense_segments + 2}] guard 0] $x [expr {$y_caps + $margin(res)}]] inst bbox
    } else {
        set side [lindex $capacitor($name) 0]
        lassign [place cap_mim_m3_1 [list w $side l $side] $x $y_caps] inst bbox
        if {$name in {CSN CCN}} { select cell $inst; sideways; select clear }
    }
    set cell($name) $inst
    set x [expr {[lindex $bbox 2] + ($name eq "array" ? $margin(res) : 0) + 2.0}]
}
set capband_top 0.0
foreach name {CCP CSP array CSN CCN} { set capband_top [expr {max($capband_top, [lindex [bounds $cell($name)] 3])}] }
set width(caps) [expr {$x - 2.0}]
set y [expr {$capband_top + 3.0}]

foreach band $bands {
    set calls [expand $band]
    set gates {}
    set drains {}
    foreach call $calls {
        lassign $call island kind model fw l n up down
        lappend gates {*}$down
        lappend drains {*}$up [lindex $island 0]
    }
    set gates [order $gates]
    set drains [order $drains]
    # gate tracks
    set gate_y {}
    foreach net $gates { dict set gate_y $net [expr {$y + 0.5 + $pitch(track) * [llength [dict keys $gate_y]]}] }
    set base [expr {$y + 0.5 + $pitch(track) * ([llength $gates] - 1) + 0.5 + 0.7 + $margin(res)}]
    # devices, left to right; an island's pieces share one ring
    set x 0.0
    set pieces {}
    set last {}
    foreach call $calls {
        lassign $call island kind model fw l n up down
        if {$last ne {} && $island ne $last} { set x [expr {$x + $gap(island)}] }
        set last $island
        if {$kind eq "mos"} {
            lassign [place $model [list w $fw l $l nf $n m 1 guard 0 topc 0 botc 1] $x $base] inst bbox
        } else {
            lassign [place $model [list l $l nx $n guard 0] $x $base] inst bbox
        }
        lappend pieces [list $inst $call]
        set x [expr {[lindex $bbox 2] + $gap(piece)}]
    }
    set width(band) [expr {$x - $gap(piece)}]
    # the band's height: the tallest ring, then the drain and source tracks
    set top $base
    foreach piece $pieces { set top [expr {max($top, [lindex [bounds [lindex $piece 0]] 3])}] }
    set drain_y {}
    foreach net $drains { dict set drain_y $net [expr {$top + $margin(res) + 0.7 + 0.5 + $pitch(track) * [llength [dict keys $drain_y]]}] }
    set y [expr {[lindex [dict values $drain_y] end] + 0.5 + 1.0}]
    lappend bandlist [list $pieces $gate_y $drain_y $width(band)]
}

# centre the bands over the widest
set width(all) $width(caps)
foreach entry $bandlist { set width(all) [expr {max($width(all), [lindex $entry 3])}] }
proc shift {inst dx} { select cell $inst; move e ${dx}um; select clear }
foreach name {CCP CSP array CSN CCN} { shift $cell($name) [q [expr {($width(all) - $width(caps)) / 2}]] }
foreach entry $bandlist {
    foreach piece [lindex $entry 0] { shift [lindex $piece 0] [q [expr {($width(all) - [lindex $entry 3]) / 2}]] }
}

# rings, stubs and tracks of each band
proc track {net y x} {
    global track
    if {![info exists track($net)]} { set track($net) {} }
    set found -1
    set i 0
    foreach t $track($net) { if {[lindex $t 0] == $y} { set found $i }; incr i }
    if {$found < 0} {
        lappend track($net) [list $y $x $x]
    } else {
        lassign [lindex $track($net) $found] ty x0 x1
        lset track($net) $found [list $ty [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
    }
}
proc pin {net x y0 y1} { vwire m1 $x $y0 $y1; via 1 $x $y1; track $net $y1 $x }

foreach entry $bandlist {
    lassign $entry pieces gate_y drain_y
    set ring {}
    foreach piece $pieces {
        lassign $piece inst call
        lassign $call island kind model fw l n up down
        set bbox [bounds $inst]
        dict lappend ring $island $bbox
        if {$kind eq "mos"} {
            set contact [measure $bbox [expr {[string match p* $model] ? "pdiffc" : "ndiffc"}]]
            lassign $contact cx0 cy0 cx1 cy1
            set step [expr {($cx1 - $cx0 - 0.17) / $n}]
            set pad [measure $bbox pc]
            set pad_y [expr {([lindex $pad 1] + [lindex $pad 3]) / 2}]
            set i 0
            foreach net $up {
                pin $net [expr {$cx0 + 0.085 + $i * $step}] [expr {$cy1 - 0.1}] [dict get $drain_y $net]
                incr i
            }
            set i 0
            foreach net $down {
                pin $net [expr {$cx0 + 0.085 + ($i + 0.5) * $step}] $pad_y [dict get $gate_y $net]
                incr i
            }
        } else {
            lassign [measure $bbox xpc] cx0 cy0 cx1 cy1
            set step [expr {$n > 1 ? ($cx1 - $cx0 - 1.41) / ($n - 1) : 0}]
            set i 0
            foreach p $up m $down {
                set xc [expr {$cx0 + 0.705 + $i * $step}]
                pin $p $xc [expr {$cy1 - 0.3}] [dict get $drain_y $p]
                pin $m $xc [expr {$cy0 + 0.3}] [dict get $gate_y $m]
                incr i
            }
        }
    }
    # one guard ring an island: n tap in its well for pfets, p tap for nfets and resistors;
    # tied on its left side to the well's track
    dict for {island boxes} $ring {
        lassign $island well names
        set kind [lindex $device([lindex $names 0]) 0]
        set m [expr {$kind eq "res" ? $margin(res) : $margin(mos)}]
        set all {}
        foreach b $boxes { set all [union $all $b] }
        lassign $all x0 y0 x1 y1
        set x0 [expr {$x0 - $m}]; set y0 [expr {$y0 - $m}]; set x1 [expr {$x1 + $m}]; set y1 [expr {$y1 + $m}]
        box values [q $x0] [q $y0] [q $x1] [q $y1]
        if {[string match pfet* [lindex $device([lindex $names 0]) 1]]} { kit nwell_draw } else { kit subconn_guard_draw }
        box values [q [expr {$x0 - 0.085}]] [q [expr {$y0 + 0.3}]] [q [expr {$x0 + 0.085}]] [q [expr {$y1 - 0.3}]]
        kit mcon_draw
        pin $well $x0 [expr {$y0 + 0.3}] [dict get $drain_y $well]
    }
}

# capacitor band wiring
proc mid {a b} { return [expr {($a + $b) / 2}] }
set landing [dict create]   ;# net -> {x y_top y_bottom}, where a trunk must come down
foreach name {CCP CSP CSN CCN} {
    set bbox [bounds $cell($name)]
    set strip [measure $bbox via3]
    set plate [measure $bbox mimcc]
    set plate_x($name) [mid [lindex $plate 0] [lindex $plate 2]]
    set strip_x($name) [mid [lindex $strip 0] [lindex $strip 2]]
    set plate_top($name) [lindex $plate 3]
    set cap_top($name) [lindex $bbox 3]
    set strip_bottom($name) [lindex $strip 1]
}
# Miller capacitors: the output trunk runs into the bottom plate, the nulling node's trunk
# lands by via3 on the top plate
foreach name {CCP CCN} {
    lassign $capacitor($name) side top bottom
    set yt $cap_top($name)
    vwire m3 $strip_x($name) [expr {$yt - 0.5}] [expr {$yt + 0.2}] 0.4
    dict set landing $bottom [list $strip_x($name) [expr {$yt + 0.2}]]
    via 3 $plate_x($name) [expr {$yt + $clear(mim)}]
    vwire m4 $plate_x($name) [expr {$plate_top($name) - 0.5}] [expr {$yt + $clear(mim)}] 0.4
    dict set landing $top [list $plate_x($name) [expr {$yt + $clear(mim)}]]
}
# sense resistors: segments 1 to 2n alternate P N N P, so both have one centroid; segment 0
# and the last are dummies tied to the ring
set abox [bounds $cell(array)]
lassign [measure $abox xpc] rx0 ry0 rx1 ry1
set nseg [expr {2 * $sense_segments + 2}]
set rstep [expr {($rx1 - $rx0 - 1.41) / ($nseg - 1)}]
proc seg_x {i} { return [expr {$::rx0 + 0.705 + $i * $::rstep}] }
set top_y [expr {$ry1 - 1.0}]
set bottom_y [expr {$ry0 + 1.0}]
set chain(P) {}
set chain(N) {}
for {set i 1} {$i <= 2 * $sense_segments} {incr i} { lappend chain([string index PNNP [expr {($i - 1) % 4}]]) $i }
foreach side {P N} {
    set segs $chain($side)
    for {set j 0} {$j < [llength $segs] - 1} {incr j} {
        set a [lindex $segs $j]; set b [lindex $segs [expr {$j + 1}]]
        set yl [expr {$j % 2 == 0 ? $top_y : $bottom_y}]
        if {$b == $a + 1} {
            hwire m1 $yl [seg_x $a] [seg_x $b] 0.5
        } else {
            via 1 [seg_x $a] $yl; via 1 [seg_x $b] $yl
            hwire m2 $yl [seg_x $a] [seg_x $b]
        }
    }
}
# both chains end at the bottom: P at its last segment, N at its last; they meet there (sense)
set p_end [lindex $chain(P) end]
set n_end [lindex $chain(N) end]
hwire m1 $bottom_y [seg_x $n_end] [seg_x $p_end] 0.5
set sense_x [mid [seg_x $n_end] [seg_x $p_end]]
via 1 $sense_x $bottom_y; via 2 $sense_x $bottom_y
# ring, tied to vssa on the left; the dummies to the ring
lassign $abox ax0 ay0 ax1 ay1
set gx0 [expr {$ax0 - $margin(res)}]; set gx1 [expr {$ax1 + $margin(res)}]
set gy0 [expr {$ay0 - $margin(res)}]; set gy1 [expr {$ay1 + $margin(res)}]
box values [q $gx0] [q $gy0] [q $gx1] [q $gy1]
kit subconn_guard_draw
foreach gx [list $gx0 $gx1] {
    box values [q [expr {$gx - 0.085}]] [q [expr {$gy0 + 0.3}]] [q [expr {$gx + 0.085}]] [q [expr {$gy1 - 0.3}]]
    kit mcon_draw
}
foreach yl [list $top_y $bottom_y] {
    hwire m1 $yl $gx0 [seg_x 0] 0.5
    hwire m1 $yl [seg_x [expr {$nseg - 1}]] $gx1 0.5
}
via 1 $gx0 [expr {$gy1 - 1.0}]; via 2 $gx0 [expr {$gy1 - 1.0}]
dict set landing vssa [list $gx0 [expr {$gy1 - 1.0}]]
# outputs: from the first P and N segments by a stack to metal4, down to the bottom lines
# that join the bottom plates' strips
set line_y 1.0
foreach side {P N} net {outp outn} caps {{CCP CSP} {CSN CCN}} {
    set xs [seg_x [lindex $chain($side) 0]]
    via 1 $xs $bottom_y; via 2 $xs $bottom_y; via 3 $xs $bottom_y
    rect m3 [expr {$xs - 0.3}] [expr {$bottom_y - 0.3}] [expr {$xs + 0.3}] [expr {$bottom_y + 0.3}]
    vwire m4 $xs $line_y $bottom_y 0.4
    set xa $xs; set xb $xs
    foreach name $caps {
        vwire m4 $strip_x($name) $line_y [expr {$strip_bottom($name) + 0.5}] 0.4
        set xa [expr {min($xa, $strip_x($name))}]; set xb [expr {max($xb, $strip_x($name))}]
    }
    hwire m4 $line_y [expr {$xa - 0.2}] [expr {$xb + 0.2}] 0.6
}
# sense: the small capacitors' top plates joined over the resistors; the sense trunk lands
# on this bridge and runs on to the resistors' junction
set bridge_y [expr {max($cap_top(CSP), $gy1) + 1.0}]
foreach name {CSP CSN} { vwire m4 $plate_x($name) [expr {$plate_top($name) - 0.5}] $bridge_y 0.4 }
hwire m4 $bridge_y [expr {$plate_x(CSP) - 0.2}] [expr {$plate_x(CSN) + 0.2}] 0.6
via 3 $sense_x $bridge_y
dict set landing sense [list $sense_x $bottom_y]

# trunks: a net on tracks in more than one band, or landing in the capacitor band, runs on
# metal3 from its highest to its lowest point, one column a net
set taken {}
dict for {net spot} $landing { lappend taken [lindex $spot 0] }
set trunks {}
foreach net [lsort [array names track]] {
    if {[llength $track($net)] > 1 || [dict exists $landing $net]} { lappend trunks $net }
}
proc free {want} {
    global taken pitch width
    set best {}
    for {set x 1.0} {$x < $width(all) - 1.0} {set x [expr {$x + $pitch(trunk)}]} {
        set clear 1
        foreach t $taken { if {abs($t - $x) < $pitch(trunk) - 0.01} { set clear 0; break } }
        if {$clear && ($best eq {} || abs($x - $want) < abs($best - $want))} { set best $x }
    }
    lappend taken $best
    return $best
}
foreach net $trunks {
    if {[dict exists $landing $net]} {
        lassign [dict get $landing $net] tx ty
        set low $ty
    } else {
        set sum 0.0
        foreach t $track($net) { set sum [expr {$sum + [lindex $t 1] + [lindex $t 2]}] }
        set tx [free [expr {$sum / (2 * [llength $track($net)])}]]
        set low 1e9
    }
    set high -1e9
    foreach t $track($net) {
        track $net [lindex $t 0] $tx
        set high [expr {max($high, [lindex $t 0])}]
        set low [expr {min($low, [lindex $t 0])}]
        via 2 $tx [lindex $t 0]
    }
    vwire m3 $tx $low $high $width(trunk)
    set trunk($net) [list $tx $low $high]
}
foreach net [array names track] {
    foreach t $track($net) {
        lassign $t ty x0 x1
        hwire m2 $ty [expr {$x0 - 0.2}] [expr {$x1 + 0.2}] $width(track)
    }
}

# ports, labelled on their metal in the top cell
foreach net {inp inn outp outn vcm ib cmo cmi pd_a pdb_a vdda vssa} {
    if {[info exists trunk($net)]} {
        lassign $trunk($net) tx low high
        set ly [mid $low $high]; set lx $tx; set layer metal3
    } else {
        lassign [lindex $track($net) 0] ly x0 x1
        set lx [mid $x0 $x1]; set layer metal2
    }
    box values [q [expr {$lx - 0.1}]] [q [expr {$ly - 0.1}]] [q [expr {$lx + 0.1}]] [q [expr {$ly + 0.1}]]
    label $net c $layer
    port make
}

# every device drawn as often as the table says
foreach {name model w l nf d g s b} $mos {
    set nf [lindex $device($name) 4]
    if {[dict get $drawn $name] != $nf} { error "$name: [dict get $drawn $name] fingers drawn, $nf planned" }
}
foreach {name l p m} $res { if {$name ni {RSP RSN} && [dict get $drawn $name] != 1} { error "$name not drawn once" } }

select top cell
lassign [select bbox] x0 y0 x1 y1
puts "ota: [format %.1f [expr {$x1 - $x0}]] x [format %.1f [expr {$y1 - $y0}]] um"
cellname delete (UNNAMED)
writeall force
gds write ota.gds
quit -noprompt
