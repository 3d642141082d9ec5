# SIZES
# Instance name and {kind w l}, as in the schematic. Each latch finger is an instance of its
# own; the DUMMY fingers are not in the schematic (gate on VSS, both ends on one net).
set sizes {
    XMPIL {pfet 0.84 0.15}  XMPIR {pfet 0.84 0.15}  XMPL {pfet 1 0.15}      XMPR {pfet 1 0.15}
    XMNL1 {nfet 1 0.25}     XMNL2 {nfet 1 0.25}     XMNR1 {nfet 1 0.25}     XMNR2 {nfet 1 0.25}
    DUMMY1 {nfet 1 0.25}    DUMMY2 {nfet 1 0.25}    DUMMY3 {nfet 1 0.25}    DUMMY4 {nfet 1 0.25}
    XMNF1 {nfet 1 0.15}     XMNF2 {nfet 1 0.15}
    XMNSET {nfet 0.42 0.15} XMPSET {pfet 1.26 0.15} XMNRST {nfet 0.42 0.15} XMPRST {pfet 1.26 0.15}
    XMNSB {nfet 0.42 0.15}  XMPSB {pfet 0.84 0.15}  XMNRB {nfet 0.42 0.15}  XMPRB {pfet 0.84 0.15}
    XMNSG1 {nfet 0.42 0.15} XMNSG2 {nfet 0.42 0.15} XMPSG1 {pfet 0.84 0.15} XMPSG2 {pfet 1.26 0.15}
    XMNRG1 {nfet 0.42 0.15} XMNRG2 {nfet 0.42 0.15} XMPRG1 {pfet 0.84 0.15} XMPRG2 {pfet 1.26 0.15}
    XMNA1 {nfet 0.84 0.15}  XMNA2 {nfet 0.84 0.15}  XMPA1 {pfet 1.26 0.15}  XMPA2 {pfet 1.26 0.15}
    XMNB1 {nfet 0.84 0.15}  XMNB2 {nfet 0.84 0.15}  XMPB1 {pfet 1.26 0.15}  XMPB2 {pfet 1.26 0.15}
    XMNQ1 {nfet 0.65 0.15}  XMNQ2 {nfet 0.65 0.15}  XMPQ1 {pfet 1.26 0.15}  XMPQ2 {pfet 1.26 0.15}
}

# FLOORPLAN
# One column of the array, with the bitlines on metal2 at the column's edges as in the
# bitcell. Horizontal wiring is metal2 and vertical wiring metal3 between the logic rows;
# metal4 carries VDD and VSS between the rails.
set width 6.2
set centre 3.1
set x_bl 0.3
set x_blb 5.9
set diff_n 0.51             ;# diffusion edge from its rail
set row_height 5.0
set row_c_height 5.5        ;# four tracks in the gate region
set x_sbl 1.55              ;# sense-node trunks, mirrored
set x_sblb 4.65

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout/ricbo_senseamp.gds"}]

# DRAWING HELPERS
source [file join [file dirname [info script]] draw.tcl]

set defs [dict create]

proc devdef {kind w l gate} {
    global defs
    set key "$kind $w $l $gate"
    if {[dict exists $defs $key]} { return [dict get $defs $key] }
    set p [mos_params $kind $w $l $gate]
    load ricbo_senseamp_scratch
    set instance gen[dict size $defs]
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $instance {*}$p
    set def [instance list celldef $instance]
    dict set defs $key $def
    load ricbo_senseamp
    return $def
}

# Place a MOS by the edge of its diffusion: on y with the gate contact on top, hanging
# from y with it below.
proc mos {name x y gate} {
    global sizes
    lassign [dict get $sizes $name] kind w l
    set def [devdef $kind $w $l $gate]
    lassign [mos_frame $kind $w $y $gate] yb yt oy gy
    box 0um 0um 0um 0um
    getcell $def child 0 0 parent [f $x]um [f $oy]um
    identify $name
    return [dict create x $x yb $yb yt $yt gy $gy s [expr {$l/2.0 + 0.145}] w $w l $l]
}

proc strip_x {m side} {
    return [expr {[dict get $m x] + ($side eq "left" ? -1 : 1)*[dict get $m s]}]
}

# Metal1 from a source or drain strip to height y
proc strip_to {m side y} {
    set c [strip_x $m $side]
    rect metal1 [expr {$c-0.115}] [expr {min($y, [dict get $m yb])}] [expr {$c+0.115}] [expr {max($y, [dict get $m yt])}]
}

# Metal1 from a gate contact to height y
proc gate_to {m y} {
    set x [dict get $m x]
    set gy [dict get $m gy]
    rect metal1 [expr {$x-0.145}] [expr {min($y, $gy-0.115)}] [expr {$x+0.145}] [expr {max($y, $gy+0.115)}]
}

proc gate_line {n p} {
    set x [dict get $n x]
    set y1 [expr {min([dict get $n gy], [dict get $p gy]) - 0.115}]
    set y2 [expr {max([dict get $n gy], [dict get $p gy]) + 0.115}]
    rect metal1 [expr {$x-0.145}] $y1 [expr {$x+0.145}] $y2
}

proc hwire {layer x1 x2 y} {
    rect $layer [expr {min($x1,$x2)-0.16}] [expr {$y-0.16}] [expr {max($x1,$x2)+0.16}] [expr {$y+0.16}]
}

proc lane {x y1 y2} {
    rect metal3 [expr {$x-0.15}] [expr {min($y1,$y2)}] [expr {$x+0.15}] [expr {max($y1,$y2)}]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# The rest of the crossings leaves SBL the heavier node: extraction gave 8.540 fF on SBL
# against 8.491 fF on SBLB. SBLB's two tracks are therefore drawn wider on the side of their
# shields, which brought them to 8.543 and 8.542 fF, and to 8.398 and 8.397 fF once the
# bitlines ended at the isolation pair.
proc widen {x1 x2 y extra} {
    rect metal2 [expr {$x1-0.16}] $y [expr {$x2+0.16}] [expr {$y+0.16+$extra}]
}

# VSS shield between the sense-node trunks
proc shield {y} {
    global x_sbl x_sblb
    rect metal2 [expr {$x_sbl+0.32}] [expr {$y-0.16}] [expr {$x_sblb-0.32}] [expr {$y+0.16}]
}

# Rail across the whole width, with its tap
proc rail {kind y} {
    global width
    rect metal1 0 [expr {$y-0.24}] $width [expr {$y+0.24}]
    tap $kind 0.3 [expr {$width-0.3}] $y
}

# Rail up to metal4
proc rail_via {x y} {
    via1 $x $y
    via2 $x $y
    at metal3 $x $y 0.19 0.32
    via3 $x $y
}

# LOGIC ROWS
# A row is VSS at local 0 and VDD at its height; a flipped row has VDD at its base.
proc row {base height flip} {
    return [dict create base $base height $height flip $flip]
}

proc ly {row l} {
    if {[dict get $row flip]} {
        return [expr {[dict get $row base] + [dict get $row height] - $l}]
    }
    return [expr {[dict get $row base] + $l}]
}

proc row_mos {row name x} {
    global sizes diff_n
    lassign [dict get $sizes $name] kind w l
    set flip [dict get $row flip]
    if {$kind eq "nfet"} {
        return [mos $name $x [ly $row $diff_n] [expr {$flip ? "bottom" : "top"}]]
    }
    return [mos $name $x [ly $row [expr {[dict get $row height] - $diff_n}]] [expr {$flip ? "top" : "bottom"}]]
}

proc other {side} { return [expr {$side eq "left" ? "right" : "left"}] }

# Inverter column with its output strips on one side and a jog beside them
proc inverter {row pname nname x side} {
    global diff_n
    set n [row_mos $row $nname $x]
    set p [row_mos $row $pname $x]
    gate_line $n $p
    strip_to $n [other $side] [ly $row 0]
    strip_to $p [other $side] [ly $row [dict get $row height]]
    return [list $n $p [jog $row $n $p $side 1 1]]
}

# Output jog, metal1 over the row's height, with stubs from the chosen strips
proc jog {row n p side nstub pstub} {
    global diff_n
    set height [dict get $row height]
    set sign [expr {$side eq "left" ? -1 : 1}]
    set s [expr {max([dict get $n s], [dict get $p s])}]
    set jx [expr {[dict get $n x] + $sign*($s + 0.49)}]
    rect metal1 [expr {$jx-0.16}] [ly $row [expr {$diff_n+0.05}]] [expr {$jx+0.16}] [ly $row [expr {$height-$diff_n-0.11}]]
    if {$nstub} {
        rect metal1 [strip_x $n $side] [ly $row [expr {$diff_n+0.05}]] $jx [ly $row [expr {$diff_n+0.38}]]
    }
    if {$pstub} {
        rect metal1 [strip_x $p $side] [ly $row [expr {$height-$diff_n-0.44}]] $jx [ly $row [expr {$height-$diff_n-0.11}]]
    }
    return $jx
}

# NOR2: column 1 holds the PMOS on VDD, column 2 the one on the output. The NMOS drains
# meet on a bar between the columns, which reaches the jog on metal2.
proc nor2 {row p1 n1 p2 n2 x1 x2} {
    global diff_n
    set height [dict get $row height]
    set na [row_mos $row $n1 $x1]
    set pa [row_mos $row $p1 $x1]
    set nb [row_mos $row $n2 $x2]
    set pb [row_mos $row $p2 $x2]
    gate_line $na $pa
    gate_line $nb $pb
    strip_to $na left [ly $row 0]
    strip_to $pa left [ly $row $height]
    strip_to $nb right [ly $row 0]
    rect metal1 [strip_x $na right] [ly $row [expr {$diff_n+0.05}]] [strip_x $nb left] [ly $row [expr {$diff_n+0.38}]]
    rect metal1 [strip_x $pa right] [ly $row [expr {$height-$diff_n-0.44}]] [strip_x $pb left] [ly $row [expr {$height-$diff_n-0.11}]]
    set jx [jog $row $nb $pb right 0 1]
    set y [ly $row [expr {$diff_n+0.215}]]
    set xm [expr {($x1+$x2)/2.0}]
    via1 $xm $y
    via1 $jx $y
    hwire metal2 $xm $jx $y
    return [list $jx $y]
}

# SCRATCH CELL FOR THE GENERATORS
load ricbo_senseamp_scratch
load ricbo_senseamp

# HEIGHTS
set y_vss_c 0.6
set row_c [row $y_vss_c $row_c_height 0]
set y_vdd_cb [expr {$y_vss_c + $row_c_height}]
set row_b [row $y_vdd_cb $row_height 1]
set y_vss_ba [expr {$y_vdd_cb + $row_height}]
set row_a [row $y_vss_ba $row_height 0]
set y_vdd_af [expr {$y_vss_ba + $row_height}]
set row_f [row $y_vdd_af $row_height 1]
set y_vss_fq [expr {$y_vdd_af + $row_height}]

# Latch quad: lower row with its gates below, crossing channel, upper row with its gates above
set gy_low [expr {$y_vss_fq + 0.7}]
set yt_low [expr {$gy_low + 0.275 + 1.0}]
set y_cross_b [expr {$yt_low + 0.32}]     ;# SBLB across the channel
set y_tail [expr {$y_cross_b + 0.475}]
set y_cross_a [expr {$y_cross_b + 0.95}]  ;# SBL across the channel
set yb_up [expr {$y_cross_a + 0.32}]
set gy_up [expr {$yb_up + 1.0 + 0.275}]
set y_vss_qp [expr {$gy_up + 2.6}]
set y_gate_shield_far [expr {$y_vss_qp - 0.6}]
set y_gate_far [expr {$y_vss_qp - 1.1}]
set y_gate_near [expr {$y_vss_qp - 1.6}]
set y_gate_shield [expr {$y_vss_qp - 2.1}]

# Latch PMOS and isolation row, hanging from VDD
set y_pgate_shield_far [expr {$y_vss_qp + 0.6}]
set y_pgate_far [expr {$y_vss_qp + 1.1}]
set y_pgate_near [expr {$y_vss_qp + 1.6}]
set y_pgate_shield [expr {$y_vss_qp + 2.1}]
set y_pgate [expr {$y_vss_qp + 2.6}]
set yt_p [expr {$y_pgate + 0.32 + 1.0}]
set y_vdd_top [expr {$yt_p + 0.51}]
set height [expr {$y_vdd_top + 0.8}]

# RAILS AND WELLS
foreach y [list $y_vss_c $y_vss_ba $y_vss_fq $y_vss_qp] { rail p $y }
foreach y [list $y_vdd_cb $y_vdd_af $y_vdd_top] { rail n $y }
rect nwell 0 [expr {$y_vdd_cb - 2.5}] $width [expr {$y_vdd_cb + 2.5}]
rect nwell 0 [expr {$y_vdd_af - 2.5}] $width [expr {$y_vdd_af + 2.5}]
rect nwell 0 [expr {$y_pgate - 0.25}] $width [expr {$y_vdd_top + 0.4}]

# Bitlines from the column strip above, ending at the isolation pair
set y_mid_p [expr {$yt_p - 0.42}]
rect metal2 [expr {$x_bl-0.16}] [expr {$y_mid_p-0.16}] [expr {$x_bl+0.16}] $height
rect metal2 [expr {$x_blb-0.16}] [expr {$y_mid_p-0.16}] [expr {$x_blb+0.16}] $height

# ISOLATION AND LATCH PMOS
set pil [mos XMPIL 0.95 $yt_p bottom]
set pl [mos XMPL 2.2 $yt_p bottom]
set pr [mos XMPR [expr {$width-2.2}] $yt_p bottom]
set pir [mos XMPIR [expr {$width-0.95}] $yt_p bottom]

# Bitlines in, sense nodes out to their trunks
rect metal1 [expr {$x_bl-0.16}] [expr {$y_mid_p-0.16}] [strip_x $pil left] [expr {$y_mid_p+0.16}]
via1 $x_bl $y_mid_p
rect metal1 [strip_x $pir right] [expr {$y_mid_p-0.16}] [expr {$x_blb+0.16}] [expr {$y_mid_p+0.16}]
via1 $x_blb $y_mid_p
foreach {device side} [list $pil right $pl left $pr right $pir left] {
    via1 [strip_x $device $side] $y_mid_p
}
hwire metal2 [strip_x $pil right] [strip_x $pl left] $y_mid_p
hwire metal2 [strip_x $pr right] [strip_x $pir left] $y_mid_p
strip_to $pl right $y_vdd_top
strip_to $pr left $y_vdd_top

# Cross-coupled gates: SBLB on the near track and SBL on the far one, each with the same
# metal1 down to the far track. The two tracks run between two VSS shields on metal2, joined
# to the rail at the centre, so each sees one shield and the other node at the same spacing.
# The quad's upper gates cross the same way below the rail, with the tracks exchanged.
via1 [dict get $pl x] $y_pgate_near
hwire metal2 [dict get $pl x] $x_sblb $y_pgate_near
widen [dict get $pl x] $x_sblb $y_pgate_near 0.02
gate_to $pr $y_pgate_far
gate_to $pl $y_pgate_far
via1 [dict get $pr x] $y_pgate_far
hwire metal2 $x_sbl [dict get $pr x] $y_pgate_far
shield $y_pgate_shield_far
shield $y_pgate_shield
rect metal1 [expr {$centre-0.115}] $y_vss_qp [expr {$centre+0.115}] $y_pgate_shield
via1 $centre $y_pgate_shield_far
via1 $centre $y_pgate_shield

# ISOLATE, strapped over the PMOS so that it passes over both sense nodes alike
set y_isolate $y_mid_p
foreach device [list $pil $pir] {
    stack [dict get $device x] [dict get $device gy]
    lane [dict get $device x] [dict get $device gy] $y_isolate
}
rect metal3 0 [expr {$y_isolate-0.15}] $width [expr {$y_isolate+0.15}]

# LATCH NMOS CROSS-QUAD
# Upper row: dummy, SBL, XMNL1, TAIL, XMNR1, SBLB, dummy. Lower row: its mirror image.
set pitch 0.54
set xs {}
for {set k -2} {$k <= 2} {incr k} { lappend xs [expr {$centre + $k*$pitch}] }
lassign $xs c0 c1 c2 c3 c4
set g0 [expr {$centre - 1.5*$pitch}]
set g1 [expr {$centre - 0.5*$pitch}]
set g2 [expr {$centre + 0.5*$pitch}]
set g3 [expr {$centre + 1.5*$pitch}]
set du1 [mos DUMMY1 $g0 $yb_up top]
set nl1 [mos XMNL1 $g1 $yb_up top]
set nr1 [mos XMNR1 $g2 $yb_up top]
set du2 [mos DUMMY2 $g3 $yb_up top]
set du3 [mos DUMMY3 $g0 $yt_low bottom]
set nr2 [mos XMNR2 $g1 $yt_low bottom]
set nl2 [mos XMNL2 $g2 $yt_low bottom]
set du4 [mos DUMMY4 $g3 $yt_low bottom]
set yb_low [expr {$yt_low - 1.0}]
set yt_up [expr {$yb_up + 1.0}]

# npc over each row of gate contacts, which sit closer than npc spacing
rect npc [expr {$g0-0.185}] [expr {$gy_up-0.185}] [expr {$g3+0.185}] [expr {$gy_up+0.185}]
rect npc [expr {$g0-0.185}] [expr {$gy_low-0.185}] [expr {$g3+0.185}] [expr {$gy_low+0.185}]

# End diffusions joined to the drain beside them, so each dummy has both ends on one net
foreach {x1 x2 y} [list $c0 $c1 [expr {$yb_up+0.5}] $c3 $c4 [expr {$yb_up+0.5}] \
                        $c0 $c1 [expr {$yb_low+0.5}] $c3 $c4 [expr {$yb_low+0.5}]] {
    rect metal1 [expr {$x1-0.115}] [expr {$y-0.115}] [expr {$x2+0.115}] [expr {$y+0.115}]
}

# Drains across the channel: SBL from the upper left to the lower right on the upper track,
# SBLB from the upper right to the lower left on the lower track. Each metal1 drop runs the
# whole way to the far track, with a pad where it has no via, so the drops mirror each other
# about the centre line and both sense nodes see the tail alike.
proc drop {x y1 y2} {
    rect metal1 [expr {$x-0.115}] [expr {min($y1,$y2)}] [expr {$x+0.115}] [expr {max($y1,$y2)}]
    at metal1 $x $y2 0.16 0.16
}
drop $c1 $yb_up $y_cross_b
drop $c3 $yb_up $y_cross_b
drop $c0 $yt_low $y_cross_a
drop $c4 $yt_low $y_cross_a
via1 $c1 $y_cross_a
via1 $c4 $y_cross_a
hwire metal2 $x_sbl $c4 $y_cross_a
via1 $c3 $y_cross_b
via1 $c0 $y_cross_b
hwire metal2 $c0 $x_sblb $y_cross_b

# TAIL through the channel and down to the foot on metal3, which also passes over the
# upper track
rect metal1 [expr {$c2-0.115}] $yt_low [expr {$c2+0.115}] $yb_up
stack $c2 $y_tail

# Upper gates: dummies up to VSS, with the shields on them; cross-coupled as at the PMOS
gate_to $du1 $y_vss_qp
gate_to $du2 $y_vss_qp
foreach y [list $y_gate_shield $y_gate_shield_far] {
    shield $y
    via1 $g0 $y
    via1 $g3 $y
}
gate_to $nr1 $y_gate_far
gate_to $nl1 $y_gate_far
# The tracks reach as far as those at the PMOS, so each node has one near and one far
# track of the same length.
via1 $g2 $y_gate_near
hwire metal2 $x_sbl [dict get $pr x] $y_gate_near
via1 $g1 $y_gate_far
hwire metal2 [dict get $pl x] $x_sblb $y_gate_far
widen [dict get $pl x] $x_sblb $y_gate_far 0.04

# Lower gates: no crossing, both on one track
gate_to $du3 $y_vss_fq
gate_to $du4 $y_vss_fq
set y_gate_low [expr {$gy_low - 0.1}]
via1 $g1 $y_gate_low
hwire metal2 $x_sbl $g1 $y_gate_low
via1 $g2 $y_gate_low
hwire metal2 $g2 $x_sblb $y_gate_low

# FRONT-END ROW: SET AND RESET INVERTERS AND THE FOOT
lassign [inverter $row_f XMPRST XMNRST $x_sbl left] nrst prst jx_reset
lassign [inverter $row_f XMPSET XMNSET $x_sblb right] nset pset jx_set
set ytop_f [expr {$y_vss_fq - $diff_n}]
set nf1 [mos XMNF1 [expr {$centre-0.22}] $ytop_f bottom]
set nf2 [mos XMNF2 [expr {$centre+0.22}] $ytop_f bottom]
strip_to $nf1 left $y_vss_fq
strip_to $nf2 right $y_vss_fq
set y_fire [dict get $nf1 gy]
# The two gate contacts sit closer than poly spacing, so poly, npc, li and metal1 are
# filled between them.
rect poly [expr {$centre-0.385}] [expr {$y_fire-0.165}] [expr {$centre+0.385}] [expr {$y_fire+0.165}]
rect npc [expr {$centre-0.405}] [expr {$y_fire-0.185}] [expr {$centre+0.405}] [expr {$y_fire+0.185}]
rect locali [expr {$centre-0.385}] [expr {$y_fire-0.085}] [expr {$centre+0.385}] [expr {$y_fire+0.085}]
rect metal1 [expr {$centre-0.365}] [expr {$y_fire-0.115}] [expr {$centre+0.365}] [expr {$y_fire+0.115}]
set y_fire [expr {$y_fire - 0.1}]
rect metal1 [expr {$centre-0.16}] $y_fire [expr {$centre+0.16}] [expr {$y_fire+0.1}]
stack $centre $y_fire
rect metal3 0 [expr {$y_fire-0.15}] $width [expr {$y_fire+0.15}]
set y_tail_foot [expr {$ytop_f - 0.5}]
stack $centre $y_tail_foot
lane $centre $y_tail_foot [expr {$y_cross_a + 0.3}]

# Sense-node trunks down to the inverter gates
set y_inverter_in [expr {[dict get $nrst gy] - 0.15}]
via1 $x_sbl $y_inverter_in
via1 $x_sblb $y_inverter_in
rect metal2 [expr {$x_sbl-0.16}] $y_inverter_in [expr {$x_sbl+0.16}] $y_mid_p
rect metal2 [expr {$x_sblb-0.16}] $y_inverter_in [expr {$x_sblb+0.16}] $y_mid_p

# LOGIC
# Row A: RESET_B and RESET_G, and SET_B; row B: SET_G and Q; row C: the hold latch.
lassign [inverter $row_a XMPRB XMNRB 0.8 right] - - jx_rb
lassign [nor2 $row_a XMPRG1 XMNRG2 XMPRG2 XMNRG1 2.15 3.25] jx_rg y_rg
lassign [inverter $row_a XMPSB XMNSB 4.6 right] - - jx_sb
lassign [nor2 $row_b XMPSG1 XMNSG2 XMPSG2 XMNSG1 0.8 1.9] jx_sg y_sg
lassign [nor2 $row_b XMPQ1 XMNQ2 XMPQ2 XMNQ1 3.25 4.35] jx_q y_q
lassign [nor2 $row_c XMPA1 XMNA1 XMPA2 XMNA2 0.8 1.9] jx_hold y_hold
lassign [nor2 $row_c XMPB1 XMNB1 XMPB2 XMNB2 3.25 4.35] jx_holdb y_holdb

set x_gate_b 0.9
set x_reset 1.5
set x_set 4.7

# RESET and SET from the front end
set y_fe [ly $row_f 3.0]
foreach {jx x} [list $jx_reset $x_reset $jx_set $x_set] {
    via1 $jx $y_fe
    via2 $x $y_fe
    hwire metal2 $jx $x $y_fe
}
set y [ly $row_a 2.9]
lane $x_reset $y_fe $y
via2 $x_reset $y
via1 0.8 $y
hwire metal2 0.8 $x_reset $y
lane $x_set $y_fe $y
via2 $x_set $y
via1 4.6 $y
hwire metal2 4.6 $x_set $y

# RESET_B
set y [ly $row_a 2.4]
via1 $jx_rb $y
via1 3.25 $y
hwire metal2 $jx_rb 3.25 $y

# GATE_B: strap in row C, lane up to rows B and A
set y_gate_b [ly $row_c 1.0]
rect metal3 0 [expr {$y_gate_b-0.15}] $width [expr {$y_gate_b+0.15}]
set y_a [ly $row_a 1.9]
lane $x_gate_b $y_gate_b $y_a
via2 $x_gate_b $y_a
via1 2.15 $y_a
hwire metal2 $x_gate_b 2.15 $y_a
set y_b [ly $row_b 2.65]
via2 $x_gate_b $y_b
via1 0.8 $y_b
hwire metal2 0.8 $x_gate_b $y_b

# RESET_G: from row A to Q in row B and the hold latch in row C
via2 $jx_rg $y_rg
set y_b [ly $row_b 2.15]
set y_c [ly $row_c 1.7]
lane $jx_rg $y_rg $y_c
via2 $jx_rg $y_b
via1 3.25 $y_b
hwire metal2 3.25 $jx_rg $y_b
via2 $jx_rg $y_c
via1 0.8 $y_c
hwire metal2 0.8 $jx_rg $y_c

# SET_B: row A to row B
set y_a [ly $row_a 1.4]
stack $jx_sb $y_a
set y_b [ly $row_b 1.65]
lane $jx_sb $y_a $y_b
via2 $jx_sb $y_b
via1 1.9 $y_b
hwire metal2 1.9 $jx_sb $y_b

# SET_G: row B to row C
via2 $jx_sg $y_sg
set y_c [ly $row_c 3.2]
lane $jx_sg $y_sg $y_c
via2 $jx_sg $y_c
via1 3.25 $y_c
hwire metal2 $jx_sg 3.25 $y_c

# HOLD
set y_c [ly $row_c 2.7]
via1 $jx_hold $y_c
via1 4.35 $y_c
hwire metal2 $jx_hold 4.35 $y_c

# HOLD_B: to the hold latch and up to Q in row B
set y_c [ly $row_c 2.2]
stack $jx_holdb $y_c
via1 1.9 $y_c
hwire metal2 1.9 $jx_holdb $y_c
set y_b [ly $row_b 2.65]
lane $jx_holdb $y_c $y_b
via2 $jx_holdb $y_b
via1 4.35 $y_b
hwire metal2 4.35 $jx_holdb $y_b

# SUPPLIES BETWEEN RAILS
# VDD on metal4 down the centre line over the sense section, VSS on a mirrored pair there.
foreach y [list $y_vdd_top $y_vdd_af] { rail_via $centre $y }
rail_via 3.3 $y_vdd_cb
rect metal4 [expr {$centre-0.3}] $y_vdd_af [expr {$centre+0.3}] [expr {$y_vdd_top+0.2}]
rect metal4 3.0 [expr {$y_vdd_cb-0.2}] 3.6 [expr {$y_vdd_af+0.2}]
# Below the front end VSS steps aside, clear of the logic's lanes and the SBL trunk.
foreach y [list $y_vss_c $y_vss_ba] { rail_via 1.75 $y }
foreach y [list $y_vss_fq $y_vss_qp] {
    rail_via 2.3 $y
    rail_via 3.9 $y
}
set y_step [expr {$y_vdd_af - 1.0}]
rect metal4 1.55 [expr {$y_vss_c-0.2}] 1.95 [expr {$y_step+0.2}]
rect metal4 1.55 [expr {$y_step-0.2}] 2.5 [expr {$y_step+0.2}]
rect metal4 2.1 [expr {$y_step-0.2}] 2.5 [expr {$y_vss_qp+0.2}]
rect metal4 3.7 [expr {$y_vdd_af+0.5}] 4.1 [expr {$y_vss_qp+0.2}]

# PORTS
label_at VDD metal1 0.2 $y_vdd_top
label_at VSS metal1 0.2 $y_vss_qp
label_at FIRE metal3 0.2 $y_fire
label_at GATE_B metal3 0.2 $y_gate_b
label_at ISOLATE metal3 0.2 $y_isolate
label_at BL metal2 $x_bl [expr {$height-0.3}]
label_at BLB metal2 $x_blb [expr {$height-0.3}]
label_at Q metal2 [expr {($jx_q + 3.8)/2.0}] $y_q
set n 0
foreach name {VDD VSS FIRE GATE_B ISOLATE BL BLB Q} {
    port $name index [incr n]
}

# OUTPUT
select top cell
puts "ricbo_senseamp: width $width um, height $height um, box [box values]"
drc catchup
puts "Magic DRC count (default style): [drc list count total]"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
