#!/usr/bin/env tclsh
# Types out the OTA's xschem schematic from the device table below: every device on a grid,
# its pins joined by net labels, its reason beside it.
# Usage: tclsh design/ota_schematic.tcl OUT.sch   (xschem/ota.sch is this script's output)

set ports {inp inn outp outn vcm ib cmo cmi pd_a pdb_a vdda vssa}
set devices {}
set notes {}

proc mos {name model w l nf pins note} { lappend ::devices [list mos $name $model [list $w $l $nf] $pins $note] }
proc res {name w l pins note} { lappend ::devices [list res $name res_high_po [list $w $l] $pins $note] }
proc cap {name w l pins note} { lappend ::devices [list cap $name cap_mim_m3_1 [list $w $l] $pins $note] }

# sizes; pins: mos d g s b, res p m b, cap c0 c1
set input_w 300;   set input_nf 30
set sink_w 28;     set sink_l 1;     set sink_nf 4
set cmo_diode_w 7.2
set cascode_n_w 20; set cascode_n_l 0.25
set stage2_w 80;   set stage2_l 0.25; set stage2_nf 10
set load2_w 80;    set load2_nf 20
set bias_n_l 2;    set bias_p_w 2;    set bias_p_l 1.5
set nulling_l 1
set miller_side 24.5
set sense_cap_side 7
set error_w 40;    set degeneration_l 1.5
set switch_factor 3; set switch_l 0.3

# bias from ib
mos MBD pfet_01v8_lvt 4 0.5 1 {ib ib sbd vdda} {ib diode 20 uA, unit 4/0.5}
mos MBA pfet_01v8_lvt 2 0.5 1 {vbnc ib sba vdda} {10 uA into vbnc}
mos MBN nfet_01v8 0.5 $bias_n_l 1 {vbnc vbnc vssa vssa} {vbnc diode, long L for vgs near 1.2 V}
mos MBC nfet_01v8 0.5 $bias_n_l 1 {bc vbnc vssa vssa} {copy of MBN, 10 uA into vbpc}
mos MSC nfet_01v8 2 0.15 1 {vbpc pdb_a bc vssa} {pd series switch}
mos MBP pfet_01v8_lvt $bias_p_w $bias_p_l 1 {vbpc vbpc vdda vdda} {vbpc diode, long L}

# input pair and tail
mos MTAIL pfet_01v8_lvt 80 0.5 20 {tail ib stail vdda} {tail 400 uA, 20 units}
mos MINP pfet_01v8_lvt $input_w 0.35 $input_nf {foldp inp tail tail} {gm1 2.6 mS at 200 uA, wide for noise}
mos MINN pfet_01v8_lvt $input_w 0.35 $input_nf {foldn inn tail tail} {input, well tied to tail}

# folding sinks, set whole by cmi
mos MSP nfet_01v8 $sink_w $sink_l $sink_nf {foldp cmi vssa vssa} {sink 285 uA, vdsat 0.25 V, large area for flicker}
mos MSN nfet_01v8 $sink_w $sink_l $sink_nf {foldn cmi vssa vssa} {sink 285 uA}
mos MCNP nfet_01v8 $cascode_n_w $cascode_n_l 4 {o1p vbnc foldp vssa} {nfet cascode 90 uA}
mos MCNN nfet_01v8 $cascode_n_w $cascode_n_l 4 {o1n vbnc foldn vssa} {nfet cascode 90 uA}
mos MCPP pfet_01v8_lvt 24 0.35 4 {o1p vbpc lp vdda} {pfet cascode 90 uA}
mos MCPN pfet_01v8_lvt 24 0.35 4 {o1n vbpc ln vdda} {pfet cascode 90 uA}
mos MLP pfet_01v8_lvt 20 0.5 5 {lp ib slp vdda} {load 90 uA, 5 units}
mos MLN pfet_01v8_lvt 20 0.5 5 {ln ib sln vdda} {load 90 uA, 5 units}

# second stage
mos M2P nfet_01v8 $stage2_w $stage2_l $stage2_nf {outp o1p vssa vssa} {gm2 6.8 mS at 440 uA}
mos M2N nfet_01v8 $stage2_w $stage2_l $stage2_nf {outn o1n vssa vssa} {gm2 6.8 mS at 440 uA}
mos ML2P pfet_01v8_lvt $load2_w 0.5 $load2_nf {outp ib sl2p vdda} {load 440 uA, 20 units}
mos ML2N pfet_01v8_lvt $load2_w 0.5 $load2_nf {outn ib sl2n vdda} {load 440 uA, 20 units}

# Miller compensation
res RZP 1.41 $nulling_l {o1p zp vssa} {nulling, about 500 ohm}
res RZN 1.41 $nulling_l {o1n zn vssa} {nulling, about 500 ohm}
cap CCP $miller_side $miller_side {zp outp} {Cc 1.2 pF, bottom plate on output}
cap CCN $miller_side $miller_side {zn outn} {Cc 1.2 pF, bottom plate on output}

# common-mode sense
res RSP 1.41 174 {outp sense vssa} {sense 40 kohm}
res RSN 1.41 174 {outn sense vssa} {sense 40 kohm}
cap CSP $sense_cap_side $sense_cap_side {sense outp} {sense bypass 0.1 pF}
cap CSN $sense_cap_side $sense_cap_side {sense outn} {sense bypass 0.1 pF}

# error amplifier
mos MEA pfet_01v8_lvt 16 0.5 4 {csa ib sea vdda} {error tail 80 uA, 4 units}
mos MEB pfet_01v8_lvt 16 0.5 4 {csb ib seb vdda} {error tail 80 uA, 4 units}
mos MES pfet_01v8_lvt $error_w 0.35 4 {cmo sense csa csa} {error pair, sense side}
mos MEV pfet_01v8_lvt $error_w 0.35 4 {cmx vcm csb csb} {error pair, vcm side}
res RDEG 1.41 $degeneration_l {csa csb vssa} {degeneration about 620 ohm, sets CM loop gain}
mos MDC nfet_01v8 $cmo_diode_w $sink_l 1 {cmo cmo vssa vssa} {cmo diode, sinks are 3.9 times}
mos MDX nfet_01v8 $cmo_diode_w $sink_l 1 {cmx cmx vssa vssa} {balance diode}

# power-down clamps
mos MPB pfet_01v8 1 0.15 1 {ib pdb_a vdda vdda} {pd clamp}
mos MPC pfet_01v8 1 0.15 1 {vbpc pdb_a vdda vdda} {pd clamp}
mos MNC nfet_01v8 1 0.15 1 {vbnc pd_a vssa vssa} {pd clamp}
mos MNO nfet_01v8 1 0.15 1 {cmo pd_a vssa vssa} {pd clamp}
mos MNI nfet_01v8 1 0.15 1 {cmi pd_a vssa vssa} {pd clamp}
mos MNP nfet_01v8 1 0.15 1 {o1p pd_a vssa vssa} {pd clamp, CS gate}
mos MNN nfet_01v8 1 0.15 1 {o1n pd_a vssa vssa} {pd clamp, CS gate}

# power-down series switches, scaled with their mirror device so that every mirror source sees the same drop
foreach {name w nf source} [list BD 4 1 sbd BA 2 1 sba TAIL 80 20 stail LP 20 5 slp LN 20 5 sln \
        L2P $load2_w $load2_nf sl2p L2N $load2_w $load2_nf sl2n EA 16 4 sea EB 16 4 seb] {
    mos MW$name pfet_01v8 [expr {$switch_factor*$w}] $switch_l $nf [list $source pd_a vdda vdda] {pd switch, 3 times the mirror width}
}

lappend notes {The folding sinks take their whole current from cmi, so the CMFB can pull back outputs stuck at either rail.}
lappend notes {Every mirror pfet has its own pd switch, scaled with it, so all mirror sources see the same drop.}

# the schematic
set out [list {v {xschem version=3.4.7 file_version=1.2}} {G {}} {K {}} {V {}} {S {}} {E {}}]
lappend out "T {Written by design/ota_schematic.tcl from its device table; edit the table, not this file.} -400 -1180 0 0 0.3 0.3 {}"
set index 0
foreach port $ports {
    lappend out "C {iopin.sym} -400 [expr {-800 + 40*$index}] 0 0 {name=p[expr {100 + $index}] lab=$port}"
    incr index
}
set label 0
proc pin {x y net} { lappend ::out "C {lab_pin.sym} $x $y 0 0 {name=l[incr ::label] lab=$net}" }
set junctions {ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
set index 0
foreach device $devices {
    lassign $device kind name model sizes pins note
    set x [expr {200 + 260*($index % 8)}]
    set y [expr {-800 + 220*($index / 8)}]
    switch $kind {
        mos {
            lassign $sizes w l nf
            lappend out "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name L=$l W=$w nf=$nf mult=1 $junctions model=$model spiceprefix=X}"
            lassign $pins d g s b
            pin [expr {$x - 20}] $y $g
            pin [expr {$x + 20}] $y $b
            if {[string match n* $model]} {
                pin [expr {$x + 20}] [expr {$y - 30}] $d
                pin [expr {$x + 20}] [expr {$y + 30}] $s
            } else {
                pin [expr {$x + 20}] [expr {$y - 30}] $s
                pin [expr {$x + 20}] [expr {$y + 30}] $d
            }
        }
        res {
            lassign $sizes w l
            lappend out "C {sky130_fd_pr/res_high_po.sym} $x $y 0 0 {name=$name W=$w L=$l model=res_high_po spiceprefix=X mult=1}"
            lassign $pins p m b
            pin $x [expr {$y - 30}] $p
            pin $x [expr {$y + 30}] $m
            pin [expr {$x - 20}] $y $b
        }
        cap {
            lassign $sizes w l
            lappend out "C {sky130_fd_pr/cap_mim_m3_1.sym} $x $y 0 0 {name=$name model=cap_mim_m3_1 W=$w L=$l MF=1 spiceprefix=X}"
            lassign $pins top bottom
            pin $x [expr {$y - 30}] $top
            pin $x [expr {$y + 30}] $bottom
        }
    }
    lappend out "T {$note} [expr {$x - 60}] [expr {$y + 60}] 0 0 0.2 0.2 {}"
    incr index
}
set index 0
foreach note $notes {
    lappend out "T {$note} -400 [expr {-1100 + 40*$index}] 0 0 0.3 0.3 {}"
    incr index
}
set handle [open [lindex $argv 0] w]
puts $handle [join $out "\n"]
close $handle
