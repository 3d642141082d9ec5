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
# One column of the array. The bitlines arrive on metal2 at the column's edges, as in the
# bitcell, and end at the isolation pair on top. Below the latch, each logic row holds its
# gates' N and P devices as close as their gate contacts allow. A net between rows drops on
# metal2 where no row wiring is in its way, and on metal3 where it is.
set width 6.2
set centre 3.1
set x_bl 0.3
set x_blb 5.9
set diff_n 0.51             ;# diffusion edge from its rail
set np_gap 1.145            ;# N diffusion to P diffusion: gate contacts 0.55 apart, clear of each other
set x_sbl 1.3               ;# sense-node trunks, mirrored
set x_sblb 4.9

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
    rect npc [expr {$x-0.185}] [expr {$y1-0.07}] [expr {$x+0.185}] [expr {$y2+0.07}]
}

proc hwire {layer x1 x2 y} {
    rect $layer [expr {min($x1,$x2)-0.16}] [expr {$y-0.16}] [expr {max($x1,$x2)+0.16}] [expr {$y+0.16}]
}

proc lane {x y1 y2} {
    rect metal3 [expr {$x-0.15}] [expr {min($y1,$y2)}] [expr {$x+0.15}] [expr {max($y1,$y2)}]
}

proc vwire {x y1 y2} {
    rect metal2 [expr {$x-0.16}] [expr {min($y1,$y2)}] [expr {$x+0.16}] [expr {max($y1,$y2)}]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# Metal1 to metal1 between rows: on metal2, or on metal3 past a row's own metal2
proc drop2 {x y1 y2} {
    via1 $x $y1
    via1 $x $y2
    vwire $x $y1 $y2
}

proc drop3 {x y1 y2} {
    stack $x $y1
    stack $x $y2
    lane $x $y1 $y2
}

proc widen {x1 x2 y extra} {
    rect metal2 [expr {$x1-0.16}] $y [expr {$x2+0.16}] [expr {$y+0.16+$extra}]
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

proc row_height {wn wp} {
    global diff_n np_gap
    return [expr {2*$diff_n + $wn + $np_gap + $wp}]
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

# Well over a row's P devices
proc row_well {row wn} {
    global width diff_n
    set low [expr {$diff_n + $wn + 0.34}]
    rect nwell 0 [ly $row $low] $width [ly $row [expr {[dict get $row height] + 0.4}]]
}

proc other {side} { return [expr {$side eq "left" ? "right" : "left"}] }

# Middle of a column's gate line, where a via lands
proc gate_y {n p} {
    return [expr {([dict get $n gy] + [dict get $p gy]) / 2.0}]
}

# Inverter column with its output strips on one side and a jog beside them
proc inverter {row pname nname x side} {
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

# NOR2: column 1 holds the PMOS on VDD, and column 2, on the given side of it, the one on
# the output. The NMOS drains meet on a bar between the columns, which reaches the jog on
# metal2.
proc nor2 {row p1 n1 p2 n2 x1 side} {
    global diff_n
    set height [dict get $row height]
    set sign [expr {$side eq "left" ? -1 : 1}]
    set near [other $side]
    set x2 [expr {$x1 + $sign*1.1}]
    set na [row_mos $row $n1 $x1]
    set pa [row_mos $row $p1 $x1]
    set nb [row_mos $row $n2 $x2]
    set pb [row_mos $row $p2 $x2]
    gate_line $na $pa
    gate_line $nb $pb
    strip_to $na $near [ly $row 0]
    strip_to $pa $near [ly $row $height]
    strip_to $nb $side [ly $row 0]
    rect metal1 [strip_x $na $side] [ly $row [expr {$diff_n+0.05}]] [strip_x $nb $near] [ly $row [expr {$diff_n+0.38}]]
    rect metal1 [strip_x $pa $side] [ly $row [expr {$height-$diff_n-0.44}]] [strip_x $pb $near] [ly $row [expr {$height-$diff_n-0.11}]]
    set jx [jog $row $nb $pb $side 0 1]
    set y [ly $row [expr {$diff_n+0.215}]]
    set xm [expr {($x1+$x2)/2.0}]
    via1 $xm $y
    via1 $jx $y
    hwire metal2 $xm $jx $y
    return [dict create jx $jx y $y in1 [gate_y $na $pa] in2 [gate_y $nb $pb] x2 $x2 pb $pb nb $nb]
}

# SCRATCH CELL FOR THE GENERATORS
load ricbo_senseamp_scratch
load ricbo_senseamp

# HEIGHTS, FROM THE BOTTOM
# Row D: Q. Row C: the hold latch. Row B: the gated NORs. Row A: SET_B and RESET_B.
# Row F: the SET and RESET inverters and the foot. Then the latch quad and the PMOS row.
set h_d [row_height 0.65 1.26]
set h_c [row_height 0.84 1.26]
set h_b [row_height 0.42 1.26]
set h_a [row_height 0.42 0.84]
set h_f [row_height 1.0 1.26]

set y_vdd_d 0.6
set row_d [row $y_vdd_d $h_d 1]
set y_vss_dc [expr {$y_vdd_d + $h_d}]
set row_c [row $y_vss_dc $h_c 0]
set y_vdd_cb [expr {$y_vss_dc + $h_c}]
set row_b [row $y_vdd_cb $h_b 1]
set y_vss_ba [expr {$y_vdd_cb + $h_b}]
set row_a [row $y_vss_ba $h_a 0]
set y_vdd_af [expr {$y_vss_ba + $h_a}]
set row_f [row $y_vdd_af $h_f 1]
set y_vss_fq [expr {$y_vdd_af + $h_f}]

# Latch quad: lower row with its gates below, crossing channel, upper row with its gates above
set gy_low [expr {$y_vss_fq + 0.7}]
set yt_low [expr {$gy_low + 0.275 + 1.0}]
set y_cross_b [expr {$yt_low + 0.32}]     ;# SBLB across the channel
set y_tail [expr {$y_cross_b + 0.475}]
set y_cross_a [expr {$y_cross_b + 0.95}]  ;# SBL across the channel
set yb_up [expr {$y_cross_a + 0.32}]
set gy_up [expr {$yb_up + 1.0 + 0.275}]

# PMOS row, hanging from VDD. The quad's upper gates and the PMOS gates cross on one pair
# of tracks, the high one at the PMOS gate contacts.
set y_track_low [expr {$gy_up + 0.42}]
set y_track_high [expr {$y_track_low + 0.46}]
set yt_p [expr {$y_track_high + 0.32 + 1.0}]
set y_pgate [expr {$yt_p - 0.84 - 0.32}]   ;# isolation gates
set y_vdd_top [expr {$yt_p + 0.51}]
set height [expr {$y_vdd_top + 0.8}]

# RAILS AND WELLS
foreach y [list $y_vss_dc $y_vss_ba $y_vss_fq] { rail p $y }
foreach y [list $y_vdd_d $y_vdd_cb $y_vdd_af $y_vdd_top] { rail n $y }
foreach {row wn} [list $row_d 0.65 $row_c 0.84 $row_b 0.42 $row_a 0.42 $row_f 1.0] { row_well $row $wn }
rect nwell 0 [expr {$y_track_high - 0.25}] $width [expr {$y_vdd_top + 0.4}]

# Bitlines from the column strip above, ending at the isolation pair
set y_mid_p [expr {$yt_p - 0.42}]
rect metal2 [expr {$x_bl-0.16}] [expr {$y_mid_p-0.16}] [expr {$x_bl+0.16}] $height
rect metal2 [expr {$x_blb-0.16}] [expr {$y_mid_p-0.16}] [expr {$x_blb+0.16}] $height

# ISOLATION AND LATCH PMOS
set pil [mos XMPIL 0.75 $yt_p bottom]
set pl [mos XMPL 1.8 $yt_p bottom]
set pr [mos XMPR [expr {$width-1.8}] $yt_p bottom]
set pir [mos XMPIR [expr {$width-0.75}] $yt_p bottom]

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

# Dummy gates to VSS: the lower ones straight down to the rail, the upper ones down the
# quad's sides on metal1
gate_to $du3 $y_vss_fq
gate_to $du4 $y_vss_fq
foreach {device x} [list $du1 0.95 $du2 [expr {$width-0.95}]] {
    rect metal1 [expr {$x-0.115}] $y_vss_fq [expr {$x+0.115}] [expr {$gy_up+0.115}]
    rect metal1 $x [expr {$gy_up-0.115}] [dict get $device x] [expr {$gy_up+0.115}]
}

# Cross-coupled gates of the PMOS pair and the quad's upper row on one pair of tracks:
# SBLB on the high track from XMPL's gate, SBL on the low one from XMNR1's.
via1 [dict get $pl x] $y_track_high
hwire metal2 [dict get $pl x] $x_sblb $y_track_high
gate_to $nl1 $y_track_high
via1 $g1 $y_track_high
gate_to $nr1 $y_track_low
via1 $g2 $y_track_low
# The high track passes closer to the PMOS row and the ISOLATE stacks, which left SBLB
# 0.13 fF heavier (6.56 against 6.69 fF extracted). The low track therefore reaches 1.05 um
# past the SBL trunk toward the cell's edge, which brought both to 6.691 fF.
hwire metal2 [expr {$x_sbl - 1.05}] [dict get $pr x] $y_track_low
gate_to $pr $y_track_low
via1 [dict get $pr x] $y_track_low

# Lower gates: no crossing, both on one track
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
set y_inverter_in [gate_y $nrst $prst]
via1 $x_sbl $y_inverter_in
via1 $x_sblb $y_inverter_in
vwire $x_sbl $y_inverter_in $y_mid_p
vwire $x_sblb $y_inverter_in $y_mid_p

# LOGIC
lassign [inverter $row_a XMPRB XMNRB 0.6 right] nrb prb jx_rb
lassign [inverter $row_a XMPSB XMNSB [expr {$width-0.6}] left] nsb psb jx_sb
set rg [nor2 $row_b XMPRG1 XMNRG2 XMPRG2 XMNRG1 2.4 left]
set sg [nor2 $row_b XMPSG1 XMNSG2 XMPSG2 XMNSG1 3.8 right]
set hold [nor2 $row_c XMPA1 XMNA1 XMPA2 XMNA2 0.6 right]
set holdb [nor2 $row_c XMPB1 XMNB1 XMPB2 XMNB2 [expr {$width-0.6}] left]
set q [nor2 $row_d XMPQ1 XMNQ2 XMPQ2 XMNQ1 0.6 right]

# RESET and SET from the front end
set y_a_in [gate_y $nrb $prb]
set y_f_out [ly $row_f [expr {$h_f - $diff_n - 0.3}]]
drop2 $jx_reset $y_f_out $y_a_in
drop2 $jx_set $y_f_out $y_a_in

# RESET_B and SET_B, past row B's NMOS bar on metal3
set y_a_out [ly $row_a [expr {$diff_n+0.2}]]
drop3 $jx_rb $y_a_out [dict get $rg in2]
drop3 $jx_sb $y_a_out [dict get $sg in2]

# GATE_B: the two inner columns of row B share a bar, which reaches the strap over the
# PMOS at the centre
set y_gate_in [dict get $rg in1]
rect metal1 2.4 [expr {$y_gate_in-0.115}] 3.8 [expr {$y_gate_in+0.115}]
set y_gate_b [ly $row_b [expr {$h_b - $diff_n - 0.6}]]
via1 $centre $y_gate_in
vwire $centre $y_gate_in $y_gate_b
via2 $centre $y_gate_b
rect metal3 0 [expr {$y_gate_b-0.15}] $width [expr {$y_gate_b+0.15}]

# RESET_G down the left edge to the hold latch and Q, SET_G down the right edge
set y_b_out [ly $row_b [expr {$h_b - $diff_n - 0.3}]]
set x_reset_g [dict get $rg jx]
via1 $x_reset_g $y_b_out
via1 0.6 [dict get $hold in1]
via1 0.6 [dict get $q in1]
rect metal2 [expr {min($x_reset_g, 0.6)-0.16}] [dict get $q in1] [expr {max($x_reset_g, 0.6)+0.16}] $y_b_out
drop2 [dict get $sg jx] $y_b_out [dict get $holdb in1]

# HOLD and HOLD_B across row C on two tracks, HOLD_B on to Q on metal3
set y_hold [expr {[dict get $hold in1] + 0.23}]
set y_hold_b [expr {[dict get $hold in1] - 0.23}]
via1 [dict get $hold jx] $y_hold
via1 [dict get $holdb x2] $y_hold
hwire metal2 [dict get $hold jx] [dict get $holdb x2] $y_hold
via1 [dict get $holdb jx] $y_hold_b
stack [dict get $hold x2] $y_hold_b
hwire metal2 [dict get $hold x2] [dict get $holdb jx] $y_hold_b
stack [dict get $hold x2] [dict get $q in2]
lane [dict get $hold x2] $y_hold_b [dict get $q in2]

# SUPPLIES BETWEEN RAILS
# VDD on metal4 down the centre line, VSS beside it below the latch.
foreach y [list $y_vdd_top $y_vdd_af $y_vdd_cb $y_vdd_d] { rail_via $centre $y }
rect metal4 [expr {$centre-0.3}] [expr {$y_vdd_d-0.2}] [expr {$centre+0.3}] [expr {$y_vdd_top+0.2}]
set x_vss 4.0
foreach y [list $y_vss_fq $y_vss_ba $y_vss_dc] { rail_via $x_vss $y }
rect metal4 [expr {$x_vss-0.2}] [expr {$y_vss_dc-0.2}] [expr {$x_vss+0.2}] [expr {$y_vss_fq+0.2}]

# PORTS
label_at VDD metal1 0.2 $y_vdd_top
label_at VSS metal1 0.2 $y_vss_fq
label_at FIRE metal3 0.2 $y_fire
label_at GATE_B metal3 0.2 $y_gate_b
label_at ISOLATE metal3 0.2 $y_isolate
label_at BL metal2 $x_bl [expr {$height-0.3}]
label_at BLB metal2 $x_blb [expr {$height-0.3}]
label_at Q metal2 [expr {([dict get $q jx] + 1.15)/2.0}] [dict get $q y]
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
