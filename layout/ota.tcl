# OTA of xschem/ota.sch, drawn with the kit's device generators (magic::gencell).
# Devices stand in bands whose matched devices stand about one vertical axis shared by all.
# Above each band run its drain and source tracks (metal2), below it its gate tracks, reached
# by straight metal1 stubs that hop over guard rings on metal2; a net in more than one band
# runs on a metal3 trunk. The two nets of a differential pair run on adjacent tracks between
# two tracks of the band's shield net, and on trunks mirrored about the axis.
# Matching: the matched pairs' centroids stand on the axis (layout/centroids.tcl checks them
# from the extraction). The input pair is one row of fingers (30 + 30) with a tail-tied dummy
# at each end; the sinks MSP/MSN have the CMFB diodes MDC/MDX side by side at their centre;
# the cascodes and the second stage stand in mirrored halves on either side of the sinks;
# the error pair MES/MEV stands in four abutted wells, MES MEV MEV MES, each tied to its
# device's source, between the halves of the p cascodes. In the load band, MBA, MBD and an
# MBD-sized dummy stand at the centre (one finger each, as in the schematic), the first
# stage's loads MLP/MLN (five fingers each) on either side at unequal positions with one
# centroid, then the error amplifier's tails, the second stage's loads and the tail, each
# in mirrored groups. Each nulling resistor stands beside its own Miller capacitor, the
# capacitors mirrored at the two ends of the bottom band with their bottom plates outward;
# the sense resistors are interleaved segments (P N N P) between two dummy segments.
# Every island has its own guard ring (n tap in the pfets' well, p tap for the rest) with
# metal1 and contacts all round, tied at both ends to its well's track; a p-tap ring like it
# stands round the input pair's well, tied to vssa at both ends, and another encloses the pfet
# bands, tied to vssa along its bottom side. Dummy fingers are shorted to the well. Positions
# follow from the devices' drawn sizes.
# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ota.tcl
# Writes build/layout/ota.gds and the .mag cells beside it.

# sizes as in xschem/ota.sch (LVS holds the two equal): name model w (total) l nf d g s b
set mos {
    MBD    pfet_01v8_lvt 4    0.5  1  ib    ib    sbd   vdda
    MBA    pfet_01v8_lvt 4    0.5  1  vbnc  ib    sba   vdda
    MBN    nfet_01v8     1.4  2    1  vbnc  vbnc  vssa  vssa
    MBC    nfet_01v8     1.4  2    1  bc    vbnc  vssa  vssa
    MSC    nfet_01v8     2    0.15 1  vbpc  pdb_a bc    vssa
    MBP    pfet_01v8_lvt 4    1.6  1  vbpc  vbpc  vdda  vdda
    MTAIL  pfet_01v8_lvt 80   0.5  20 tail  ib    stail vdda
    MINP   pfet_01v8_lvt 300  0.35 30 foldp inp   tail  tail
    MINN   pfet_01v8_lvt 300  0.35 30 foldn inn   tail  tail
    MSP    nfet_01v8     44   0.8  4  foldp cmi   vssa  vssa
    MSN    nfet_01v8     44   0.8  4  foldn cmi   vssa  vssa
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
    MES    pfet_01v8_lvt 160  0.35 16 cmo   sense csa   csa
    MEV    pfet_01v8_lvt 160  0.35 16 cmx   vcm   csb   csb
    MDC    nfet_01v8     11.32 0.8 1  cmo   cmo   vssa  vssa
    MDX    nfet_01v8     11.32 0.8 1  cmx   cmx   vssa  vssa
    MPB    pfet_01v8     1    0.15 1  ib    pdb_a vdda  vdda
    MPC    pfet_01v8     1    0.15 1  vbpc  pdb_a vdda  vdda
    MNC    nfet_01v8     1    0.15 1  vbnc  pd_a  vssa  vssa
    MNO    nfet_01v8     1    0.15 1  cmo   pd_a  vssa  vssa
    MNI    nfet_01v8     1    0.15 1  cmi   pd_a  vssa  vssa
    MNP    nfet_01v8     1    0.15 1  o1p   pd_a  vssa  vssa
    MNN    nfet_01v8     1    0.15 1  o1n   pd_a  vssa  vssa
    MWBD   pfet_01v8     12   0.3  1  sbd   pd_a  vdda  vdda
    MWBA   pfet_01v8     12   0.3  1  sba   pd_a  vdda  vdda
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
    RDEG  8    csa   csb
    RSP   174  outp  sense
    RSN   174  outn  sense
}
set cap {
    CCP   24.5 zp    outp
    CCN   24.5 zn    outn
    CSP   14   sense outp
    CSN   14   sense outn
}
set sense_segments 8   ;# RSP and RSN fold into 8 segments each, interleaved

# differential pairs: mirrored trunks, adjacent tracks between shield tracks
set pairs {inp inn foldp foldn o1p o1n outp outn lp ln slp sln sl2p sl2n csa csb sea seb cmo cmx}

# bands from the bottom up: the device whose centroid is the band's axis (none: the band's
# centre), the shield net, then its islands. An island is one guard ring: its well net, its
# devices, and one letter a finger (A the first device; lower case a dummy of that size, tied
# to the well; | starts a new generator call). In a resistor island a letter is one resistor.
set bands {
    {M2P vssa
        {vssa {MBN MBC MSC MNC MNO MNP} "AB|C|D|E|F"}
        {vssa {M2P M2N} "a|A|B|B|A|A|B|B|A|A|B"}
        {vssa {MCNP MCNN} "a|A|B|B|A"}
        {vssa {MSP MSN MDC MDX} "aAABBb|CD|bBBAAa"}
        {vssa {MCNP MCNN} "A|B|B|A|a"}
        {vssa {M2P M2N} "B|A|A|B|B|A|A|B|B|A|a"}
        {vssa {MNN MNI} "A|B"}
        {vssa {RDEG} "A"}
    }
    {MES vdda
        {vdda {MCPP MCPN} "a|AA|BB"}
        {csa {MES} "aAAAAAAAAa"}
        {csb {MEV} "aAAAAAAAAa"}
        {csb {MEV} "aAAAAAAAAa"}
        {csa {MES} "aAAAAAAAAa"}
        {vdda {MCPP MCPN} "BB|AA|a"}
    }
    {MINP tail
        {tail {MINP MINN} "a|AAABBBBAAAABBBBAAAABBBBAAAABBBBBBAAAABBBBAAAABBBBAAAABBBBAAA|a"}
    }
    {ML2P vdda
        {vdda {MTAIL ML2P ML2N MLP MLN MEA MEB MBD MBA MBP MPB MPC}
            "J|b|AAAAAAAAAA|BBBBB|CCCCC|CCCCC|BBBBB|F|G|G|F|D|E|D|E|E|I|H|h|D|D|E|D|E|F|G|G|F|BBBBB|CCCCC|CCCCC|BBBBB|AAAAAAAAAA|b|K|L"}
    }
    {{} vdda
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
set margin(outer) 1.5    ;# outermost ring or track to the p-tap ring round the pfet bands
set gap(island) 3.2      ;# between the devices of two islands
set gap(piece) 0.3
set gap(caps) 2.0
set hop 0.5              ;# a stub's via1 to the centre of the ring it hops over
set margin(sub) 1.0      ;# a well's ring to the p-tap ring round it
set substrate_ring {MINP} ;# the islands of these devices get a p-tap ring round their well
set clear(mim) 1.8       ;# an unrelated metal3 stays 1.34 um from a MIM plate (capm.11)

# the tables, by name
foreach {name model w l nf d g s b} $mos { set device($name) [list mos $model $w $l $nf $d $g $s $b] }
foreach {name l p m} $res { set device($name) [list res res_high_po_1p41 1.41 $l 1 $p $m vssa vssa] }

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
# a via1 on a vertical stub: both metals extended along the stub, so that stubs 0.44 um apart
# keep their spacing
proc stub_via {x y} {
    set x [q $x]; set y [q $y]
    box values [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    units default; paint via1; box grow n 0.05um; box grow s 0.05um; paint m1; paint m2; units microns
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

# expand a band's islands into generator calls: island, kind, model, finger width, l,
# fingers, stripe nets (or resistor tops), gate nets (or resistor bottoms), the fingers' names
proc expand {islands} {
    set calls {}
    foreach island $islands {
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
            lappend calls [list $island $kind $model [expr {$w / $nf}] $l [llength $fingers] $up $down $fingers]
        }
    }
    return $calls
}


# a band's tracks, bottom up: single nets first, then each pair between tracks of the shield net
proc order {nets} { set out {}; foreach net $nets { if {$net ni $out} { lappend out $net } }; return $out }
proc rows {nets shield} {
    set paired {}
    foreach {p n} $::pairs { if {$p in $nets && $n in $nets} { lappend paired $p $n } }
    set out {}
    foreach net $nets { if {$net ne $shield && $net ni $paired} { lappend out $net } }
    foreach {p n} $paired { lappend out $shield $p $n }
    if {$paired ne {} || $shield in $nets} { lappend out $shield }
    return $out
}
# the track a net's stubs land on: its first in the band
proc row_y {rows net} {
    foreach r $rows { if {[lindex $r 0] eq $net} { return [lindex $r 1] } }
    error "no track for $net"
}
proc stack {rows y0} {
    set out {}
    set i 0
    foreach net $rows { lappend out [list $net [expr {$y0 + $::pitch(track) * $i}]]; incr i }
    return $out
}

# capacitor band: CCP RZP CSP, the sense resistors, CSN RZN CCN, mirrored about the array's
# centre; the capacitors' bottom plates outward (the generator draws the strip on the right, so
# the left two are turned), each nulling resistor on its Miller
# capacitor's inner side
set drawn [dict create]
set y_caps 2.5
set x 0.0
foreach {name side top bottom} $cap { set capacitor($name) [list $side $top $bottom] }
set capband {CCP RZP CSP array CSN RZN CCN}
foreach name $capband {
    if {$name eq "array"} {
        lassign [place res_high_po_1p41 [list l [expr {[lindex $device(RSP) 3] / double($sense_segments)}] nx [expr {2 * $sense_segments + 2}] guard 0] [expr {$x + $margin(res)}] [expr {$y_caps + $margin(res)}]] inst bbox
    } elseif {$name in {RZP RZN}} {
        lassign [place res_high_po_1p41 [list l [lindex $device($name) 3] nx 1 guard 0] [expr {$x + $margin(res)}] [expr {$y_caps + $margin(res)}]] inst bbox
        dict incr drawn $name
    } else {
        set side [lindex $capacitor($name) 0]
        lassign [place cap_mim_m3_1 [list w $side l $side] $x $y_caps] inst bbox
        if {$name in {CCP CSP}} { select cell $inst; sideways; select clear }
    }
    set cell($name) $inst
    set x [expr {[lindex $bbox 2] + ($name in {array RZP RZN} ? $margin(res) : 0) + $gap(caps)}]
}
set capband_top 0.0
foreach name $capband { set capband_top [expr {max($capband_top, [lindex [bounds $cell($name)] 3])}] }
set width(caps) [expr {$x - $gap(caps)}]
set abox [bounds $cell(array)]
set axis(caps) [expr {([lindex $abox 0] + [lindex $abox 2]) / 2}]
set y [expr {$capband_top + 3.0}]

# bands: gate tracks, devices in their rings, drain and source tracks; tracks collect in
# track(net) as {y x0 x1}, stubs are drawn once the bands are aligned
set bandlist {}
set nband 0
foreach band $bands {
    lassign $band axis_device shield
    set calls [expand [lrange $band 2 end]]
    set gates {}
    set drains {}
    set extra 0.0
    foreach island [lrange $band 2 end] {
        foreach name [lindex $island 1] { if {$name in $substrate_ring} { set extra $margin(sub); lappend drains vssa } }
    }
    foreach call $calls {
        lassign $call island kind model fw l n up down
        lappend gates {*}$down
        lappend drains {*}$up [lindex $island 0]
    }
    set gate_rows [stack [rows [order $gates] $shield] [expr {$y + 0.5}]]
    set base [expr {[lindex $gate_rows end 1] + 0.5 + 0.7 + $margin(res) + $extra}]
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
    # the axis: the centroid of the axis device's fingers
    set sum 0.0
    set found 0
    foreach piece $pieces {
        lassign $piece inst call
        lassign [bounds $inst] bx0 by0 bx1 by1
        set mine [llength [lsearch -all -exact [lindex $call 8] $axis_device]]
        set sum [expr {$sum + $mine * ($bx0 + $bx1) / 2}]
        incr found $mine
    }
    set axis(band) [expr {$found ? $sum / $found : $width(band) / 2}]
    # the band's height: the tallest ring, then the drain and source tracks
    set top $base
    foreach piece $pieces { set top [expr {max($top, [lindex [bounds [lindex $piece 0]] 3])}] }
    set drain_rows [stack [rows [order $drains] $shield] [expr {$top + $margin(res) + $extra + 0.7 + 0.5}]]
    set y [expr {[lindex $drain_rows end 1] + 0.5 + 1.0}]
    # room for the p-tap ring round the pfet bands, under the first pfet band
    if {[incr nband] == 1} {
        set outer_y0 [expr {$y + 0.5}]
        set y [expr {$y + 2.0}]
    }
    lappend bandlist [list $pieces $gate_rows $drain_rows $width(band) $axis(band) $shield]
}
set outer_y1 [expr {$y - 0.5}]

# align the bands' axes
set axis(all) $axis(caps)
foreach entry $bandlist { set axis(all) [expr {max($axis(all), [lindex $entry 4])}] }
proc shift {inst dx} { select cell $inst; move e ${dx}um; select clear }
set width(all) [expr {$axis(all) - $axis(caps) + $width(caps)}]
set dx [q [expr {$axis(all) - $axis(caps)}]]
foreach name $capband { shift $cell($name) $dx }
set aligned {}
foreach entry $bandlist {
    set dx [q [expr {$axis(all) - [lindex $entry 4]}]]
    foreach piece [lindex $entry 0] { shift [lindex $piece 0] $dx }
    set width(all) [expr {max($width(all), $dx + [lindex $entry 3])}]
    lappend aligned [lreplace $entry 4 4 [expr {[lindex $entry 4] + $dx}]]
}
set bandlist $aligned
set axis(all) [q $axis(all)]

# tracks and stubs; a stub hops over a ring's top or bottom side on metal2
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
set sides {}
proc pin {net x y0 y1} {
    set dir [expr {$y1 > $y0 ? 1 : -1}]
    set hops {}
    foreach side $::sides {
        lassign $side sy sx0 sx1 snet
        if {$snet eq $net || $x <= $sx0 + 0.3 || $x >= $sx1 - 0.3} { continue }
        if {($sy - $y0) * $dir > 0 && ($y1 - $sy) * $dir > 0} { lappend hops $sy }
    }
    # rings closer than two hops share one jumper
    set spans {}
    foreach sy [lsort -real [expr {$dir > 0 ? "-increasing" : "-decreasing"}] $hops] {
        set a [expr {$sy - $dir * $::hop}]
        set b [expr {$sy + $dir * $::hop}]
        if {$spans ne {} && ($a - [lindex $spans end 1]) * $dir < 0.6} { lset spans end 1 $b } else { lappend spans [list $a $b] }
    }
    set at $y0
    foreach span $spans {
        lassign $span a b
        vwire m1 $x $at $a
        stub_via $x $a
        vwire m2 $x $a $b 0.26
        stub_via $x $b
        set at $b
    }
    vwire m1 $x $at $y1
    via 1 $x $y1
    track $net $y1 $x
}
# a guard ring's metal1 and contacts, all round
proc ring_metal {x0 y0 x1 y1} {
    foreach b [list [list [expr {$x0 - 0.085}] [expr {$y0 + 0.3}] [expr {$x0 + 0.085}] [expr {$y1 - 0.3}]] \
                    [list [expr {$x1 - 0.085}] [expr {$y0 + 0.3}] [expr {$x1 + 0.085}] [expr {$y1 - 0.3}]] \
                    [list [expr {$x0 + 0.3}] [expr {$y0 - 0.085}] [expr {$x1 - 0.3}] [expr {$y0 + 0.085}]] \
                    [list [expr {$x0 + 0.3}] [expr {$y1 - 0.085}] [expr {$x1 - 0.3}] [expr {$y1 + 0.085}]]] {
        box values {*}[lmap v $b { q $v }]
        kit mcon_draw
    }
    rect m1 [expr {$x0 - 0.115}] [expr {$y0 - 0.115}] [expr {$x0 + 0.115}] [expr {$y1 + 0.115}]
    rect m1 [expr {$x1 - 0.115}] [expr {$y0 - 0.115}] [expr {$x1 + 0.115}] [expr {$y1 + 0.115}]
    rect m1 [expr {$x0 - 0.115}] [expr {$y0 - 0.115}] [expr {$x1 + 0.115}] [expr {$y0 + 0.115}]
    rect m1 [expr {$x0 - 0.115}] [expr {$y1 - 0.115}] [expr {$x1 + 0.115}] [expr {$y1 + 0.115}]
}

set band_x0 1e9
set band_x1 -1e9
foreach entry $bandlist {
    lassign $entry pieces gate_rows drain_rows
    # rings first: their top and bottom sides are hopped over
    set ring {}
    foreach piece $pieces {
        lassign $piece inst call
        dict lappend ring [lindex $call 0] [bounds $inst]
    }
    set boxes {}
    set substrate {}
    set ext [list 1e9 -1e9]
    dict for {island list} $ring {
        lassign $island well names
        set m [expr {[lindex $device([lindex $names 0]) 0] eq "res" ? $margin(res) : $margin(mos)}]
        set all {}
        foreach b $list { set all [union $all $b] }
        lassign $all x0 y0 x1 y1
        set box [list [expr {$x0 - $m}] [expr {$y0 - $m}] [expr {$x1 + $m}] [expr {$y1 + $m}]]
        dict set boxes $island $box
        lappend sides [list [lindex $box 1] [lindex $box 0] [lindex $box 2] $well] [list [lindex $box 3] [lindex $box 0] [lindex $box 2] $well]
        foreach name $names {
            if {$name ni $substrate_ring} { continue }
            lassign $box x0 y0 x1 y1
            set box [list [expr {$x0 - $margin(sub)}] [expr {$y0 - $margin(sub)}] [expr {$x1 + $margin(sub)}] [expr {$y1 + $margin(sub)}]]
            dict set substrate $island $box
            lappend sides [list [lindex $box 1] [lindex $box 0] [lindex $box 2] vssa] [list [lindex $box 3] [lindex $box 0] [lindex $box 2] vssa]
        }
        set band_x0 [expr {min($band_x0, [lindex $box 0])}]
        set band_x1 [expr {max($band_x1, [lindex $box 2])}]
        set ext [list [expr {min([lindex $ext 0], [lindex $box 0])}] [expr {max([lindex $ext 1], [lindex $box 2])}]]
    }
    # shield tracks run the whole width of their band's rings
    set shield [lindex $entry 5]
    foreach r [concat $gate_rows $drain_rows] {
        lassign $r net ry
        if {$net eq $shield} { track $net $ry [lindex $ext 0]; track $net $ry [lindex $ext 1] }
    }
    foreach piece $pieces {
        lassign $piece inst call
        lassign $call island kind model fw l n up down
        set bbox [bounds $inst]
        if {$kind eq "mos"} {
            set contact [measure $bbox [expr {[string match p* $model] ? "pdiffc" : "ndiffc"}]]
            lassign $contact cx0 cy0 cx1 cy1
            set step [expr {($cx1 - $cx0 - 0.17) / $n}]
            set pad [measure $bbox pc]
            set pad_y [expr {([lindex $pad 1] + [lindex $pad 3]) / 2}]
            set i 0
            foreach net $up {
                pin $net [expr {$cx0 + 0.085 + $i * $step}] [expr {$cy1 - 0.1}] [row_y $drain_rows $net]
                incr i
            }
            set i 0
            foreach net $down {
                pin $net [expr {$cx0 + 0.085 + ($i + 0.5) * $step}] $pad_y [row_y $gate_rows $net]
                incr i
            }
        } else {
            lassign [measure $bbox xpc] cx0 cy0 cx1 cy1
            set step [expr {$n > 1 ? ($cx1 - $cx0 - 1.41) / ($n - 1) : 0}]
            set i 0
            foreach p $up m $down {
                set xc [expr {$cx0 + 0.705 + $i * $step}]
                pin $p $xc [expr {$cy1 - 0.3}] [row_y $drain_rows $p]
                pin $m $xc [expr {$cy0 + 0.3}] [row_y $gate_rows $m]
                incr i
            }
        }
    }
    # one guard ring an island: n tap in its well for pfets, p tap for nfets and resistors;
    # tied at both ends to the well's track
    dict for {island box} $boxes {
        lassign $island well names
        lassign $box x0 y0 x1 y1
        box values [q $x0] [q $y0] [q $x1] [q $y1]
        if {[string match pfet* [lindex $device([lindex $names 0]) 1]]} { kit nwell_draw } else { kit subconn_guard_draw }
        ring_metal $x0 $y0 $x1 $y1
        pin $well $x0 [expr {$y0 + 0.3}] [row_y $drain_rows $well]
        pin $well $x1 [expr {$y0 + 0.3}] [row_y $drain_rows $well]
    }
    # p-tap rings round the wells that substrate_ring names, tied at both ends to vssa
    dict for {island box} $substrate {
        lassign $box x0 y0 x1 y1
        box values [q $x0] [q $y0] [q $x1] [q $y1]
        kit subconn_guard_draw
        ring_metal $x0 $y0 $x1 $y1
        pin vssa $x0 [expr {$y0 + 0.3}] [row_y $drain_rows vssa]
        pin vssa $x1 [expr {$y0 + 0.3}] [row_y $drain_rows vssa]
    }
}

# the p-tap ring round the pfet bands, metal1 all round, tied to vssa on its bottom side
set ox0 [expr {min($band_x0, 0.0) - $margin(outer) - 0.5}]
set ox1 [expr {max($band_x1, $width(all)) + $margin(outer) + 0.5}]
box values [q $ox0] [q $outer_y0] [q $ox1] [q $outer_y1]
kit subconn_guard_draw
ring_metal $ox0 $outer_y0 $ox1 $outer_y1
for {set vx [expr {$ox0 + 1.0}]} {$vx < $ox1 - 0.9} {set vx [expr {$vx + 4.0}]} { via 1 $vx $outer_y0 }
track vssa $outer_y0 [expr {$ox0 + 0.8}]
track vssa $outer_y0 [expr {$ox1 - 0.8}]

# capacitor band wiring
proc mid {a b} { return [expr {($a + $b) / 2}] }
set landing [dict create]   ;# net -> {x y}, where a trunk must come down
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
# outputs: the trunk lands on the sense capacitor's bottom-plate strip, the nearer to the
# axis; the bottom line below joins it to the Miller capacitor's
foreach name {CSP CSN} {
    lassign $capacitor($name) side top bottom
    set yt $cap_top($name)
    vwire m3 $strip_x($name) [expr {$yt - 0.5}] [expr {$yt + 0.2}] 0.4
    dict set landing $bottom [list $strip_x($name) [expr {$yt + 0.2}]]
}
# nulling resistors: the first stage's output trunk lands on the top end; the bottom end
# climbs to metal4 and runs onto the top plate's metal4 of its own Miller capacitor
foreach name {RZP RZN} miller {CCP CCN} {
    set rbox [bounds $cell($name)]
    lassign [measure $rbox xpc] cx0 cy0 cx1 cy1
    set xc [mid $cx0 $cx1]
    set ytop [expr {$cy1 - 0.3}]
    set ybottom [expr {$cy0 + 0.3}]
    lassign $device($name) kind model w l nf p m
    via 1 $xc $ytop; via 2 $xc $ytop
    dict set landing $p [list $xc $ytop]
    via 1 $xc $ybottom; via 2 $xc $ybottom
    via 3 $xc $ybottom
    rect m3 [expr {$xc - 0.3}] [expr {$ybottom - 0.3}] [expr {$xc + 0.3}] [expr {$ybottom + 0.3}]
    hwire m4 $ybottom $xc $plate_x($miller) 0.6
    # ring, tied to the sense resistors' ring under the capacitors
    lassign $rbox rx0 ry0 rx1 ry1
    set rz($name) [list [expr {$rx0 - $margin(res)}] [expr {$ry0 - $margin(res)}] [expr {$rx1 + $margin(res)}] [expr {$ry1 + $margin(res)}]]
    box values {*}[lmap v $rz($name) { q $v }]
    kit subconn_guard_draw
    ring_metal {*}$rz($name)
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
# ring, metal1 all round; the dummies to the ring; the nulling resistors' rings join it by
# metal1 under the sense capacitors
lassign $abox ax0 ay0 ax1 ay1
set gx0 [expr {$ax0 - $margin(res)}]; set gx1 [expr {$ax1 + $margin(res)}]
set gy0 [expr {$ay0 - $margin(res)}]; set gy1 [expr {$ay1 + $margin(res)}]
box values [q $gx0] [q $gy0] [q $gx1] [q $gy1]
kit subconn_guard_draw
ring_metal $gx0 $gy0 $gx1 $gy1
foreach yl [list $top_y $bottom_y] {
    hwire m1 $yl $gx0 [seg_x 0] 0.5
    hwire m1 $yl [seg_x [expr {$nseg - 1}]] $gx1 0.5
}
foreach name {RZP RZN} gx [list $gx0 $gx1] {
    lassign $rz($name) zx0 zy0 zx1 zy1
    set zx [expr {$name eq "RZP" ? $zx1 : $zx0}]
    set tie_y [expr {min($zy0, $gy0) - 0.6}]
    vwire m1 $zx $zy0 $tie_y 0.23
    vwire m1 $gx $gy0 $tie_y 0.23
    hwire m1 $tie_y [expr {min($zx, $gx) - 0.115}] [expr {max($zx, $gx) + 0.115}] 0.23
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
# metal3 from its highest to its lowest point; a pair's trunks stand mirrored about the axis
set taken {}
dict for {net spot} $landing { lappend taken [lindex $spot 0] }
set trunks {}
foreach net [lsort [array names track]] {
    if {[llength $track($net)] > 1 || [dict exists $landing $net]} { lappend trunks $net }
}
proc column_free {x} {
    foreach t $::taken { if {abs($t - $x) < $::pitch(trunk) - 0.01} { return 0 } }
    return [expr {$x > 1.0 && $x < $::width(all) - 1.0}]
}
proc free {want} {
    global taken pitch width
    set best {}
    for {set x 1.0} {$x < $width(all) - 1.0} {set x [expr {$x + $pitch(trunk)}]} {
        if {[column_free $x] && ($best eq {} || abs($x - $want) < abs($best - $want))} { set best $x }
    }
    lappend taken $best
    return $best
}
proc want {net} {
    set sum 0.0
    foreach t $::track($net) { set sum [expr {$sum + [lindex $t 1] + [lindex $t 2]}] }
    return [expr {$sum / (2 * [llength $::track($net)])}]
}
foreach {p n} $pairs {
    if {$p ni $trunks || $n ni $trunks || [dict exists $landing $p] || [dict exists $landing $n]} { continue }
    set d0 [expr {abs([want $p] - $axis(all))}]
    set best {}
    for {set d [expr {$pitch(trunk) / 2}]} {$d < $width(all) / 2} {set d [expr {$d + $pitch(trunk)}]} {
        set xl [q [expr {$axis(all) - $d}]]; set xr [q [expr {$axis(all) + $d}]]
        if {[column_free $xl] && [column_free $xr] && ($best eq {} || abs($d - $d0) < abs($best - $d0))} { set best $d }
    }
    set left [expr {[want $p] <= $axis(all) ? $p : $n}]
    set right [expr {$left eq $p ? $n : $p}]
    set column($left) [q [expr {$axis(all) - $best}]]
    set column($right) [q [expr {$axis(all) + $best}]]
    lappend taken $column($left) $column($right)
}
foreach net $trunks {
    if {[dict exists $landing $net]} {
        lassign [dict get $landing $net] tx ty
        set low $ty
    } else {
        set tx [expr {[info exists column($net)] ? $column($net) : [free [want $net]]}]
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
