# SIZES
# {kind w l nf} of each device. XD1N is the flop's XMN1 and so on, XMN12 is the stack of XMN1
# and XMN2, and XMP45 holds both clamps.
set sizes {
    XD1N {nfet 0.42 0.15 1}   XD1P {pfet 0.84 0.15 1}
    XD2N {nfet 0.42 0.15 1}   XD2P {pfet 0.84 0.15 1}
    XD3N {nfet 0.42 0.15 1}   XD3P {pfet 0.42 0.15 1}
    XD4N {nfet 0.42 0.15 1}   XD4P {pfet 0.84 0.15 1}
    XD5N {nfet 0.42 0.3 1}    XD5P {pfet 0.42 0.3 1}
    XD6N {nfet 0.42 0.15 1}   XD6P {pfet 0.42 0.15 1}
    XD7N {nfet 0.42 0.15 1}   XD7P {pfet 0.42 0.15 1}
    XD8N {nfet 0.42 0.15 1}   XD8P {pfet 0.84 0.15 1}
    XD9N {nfet 0.42 0.3 1}    XD9P {pfet 0.42 0.3 1}
    XD10N {nfet 0.42 0.15 1}  XD10P {pfet 0.42 0.15 1}
    XD11N {nfet 0.42 0.15 1}  XD11P {pfet 0.84 0.15 1}
    XMP1 {pfet 0.42 0.15 1}   XMP2 {pfet 0.42 0.15 1}
    XMN12 {nfet 1 0.15 2}     XMN34 {nfet 1 0.15 2}
    XMP45 {pfet 5 0.15 8}
}

# FLOORPLAN
# Three rows of the flop, the clamp and precharge in one well, then the write driver. VSS
# rails at the bottom and top edges, so the strip shares its top rail with the array.
set width 6.2
set x_bl 0.3
set x_blb 5.9
set diff_edge 0.51          ;# diffusion edge from a rail
set row1 0.0                ;# up: VSS, VDD at 4.4
set row2 4.4                ;# mirrored: VDD, VSS at 9.6
set row3 9.6                ;# up: VSS, VDD at 14.0
set clamp_rail 14.0
set clamp_bottom 15.0       ;# clamp diffusion
set driver_rail 22.2
set height 25.0

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout/ricbo_column.gds"}]

# DRAWING HELPERS
source [file join [file dirname [info script]] draw.tcl]

# Via2 with its metal2 long in y, so it fits between vertical metal2 wires
proc via2v {x y} {
    at metal2 $x $y 0.14 0.185
    at metal3 $x $y 0.19 0.19
    at via2 $x $y 0.14 0.14
}

proc via12 {x y} {
    via1 $x $y
    via2v $x $y
}

# Wires with square ends, so a corner leaves no notch
proc hwire {layer x1 x2 y {hw 0.07}} {
    rect $layer [expr {min($x1,$x2)-$hw}] [expr {$y-$hw}] [expr {max($x1,$x2)+$hw}] [expr {$y+$hw}]
}
proc vwire {layer x y1 y2 {hw 0.07}} {
    rect $layer [expr {$x-$hw}] [expr {min($y1,$y2)-$hw}] [expr {$x+$hw}] [expr {max($y1,$y2)+$hw}]
}

# Straps as wide as the via2 landing, so that no notch is left at a via
proc strap {y} {
    global width
    rect metal3 0 [expr {$y-0.19}] $width [expr {$y+0.19}]
}

# DEVICES
set defs [dict create]

proc devdef {kind w l nf gate} {
    global defs
    set key "$kind $w $l $nf $gate"
    if {[dict exists $defs $key]} { return [dict get $defs $key] }
    set p [mos_params $kind $w $l $gate]
    dict set p nf $nf
    # The clamp's gates are joined by poly and local interconnect, so its drains can pass.
    if {$nf > 2} { dict set p viagate 0 }
    set instance gen[dict size $defs]
    load ricbo_column_scratch
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $instance {*}$p
    set def [instance list celldef $instance]
    dict set defs $key $def
    load ricbo_column
    return $def
}

# Place a device by its diffusion edge y: gate contact on top sits on y, below hangs from y.
# Multi-finger devices are centred on their origin.
proc mos {name x y gate {orient ""}} {
    global sizes
    lassign [dict get $sizes $name] kind w l nf
    set def [devdef $kind $w $l $nf $gate]
    lassign [mos_frame $kind $w $y $gate] yb yt oy gy
    if {$nf > 1} { set oy [expr {$yb + $w/2.0}] }
    box 0um 0um 0um 0um
    if {$orient eq ""} {
        getcell $def child 0 0 parent [f $x]um [f $oy]um
    } else {
        getcell $def $orient child 0 0 parent [f $x]um [f $oy]um
    }
    identify $name
    return [dict create x $x yb $yb yt $yt gy $gy s [expr {$l/2.0 + 0.145}] l $l]
}

# Strip centre and a vertical beside it (jog), left or right of the gate
proc strip_x {m side} {
    return [expr {[dict get $m x] + ($side eq "left" ? -1 : 1)*[dict get $m s]}]
}
proc vert_x {m side} {
    return [expr {[dict get $m x] + ($side eq "left" ? -1 : 1)*([dict get $m s] + 0.24)}]
}

proc to_rail {m side yrail} {
    set c [strip_x $m $side]
    if {$yrail < [dict get $m yb]} {
        rect metal1 [expr {$c-0.115}] $yrail [expr {$c+0.115}] [dict get $m yt]
    } else {
        rect metal1 [expr {$c-0.115}] [dict get $m yb] [expr {$c+0.115}] $yrail
    }
}

# Vertical joining the strips of an n and a p device on one side
proc vert {n p side} {
    set c [vert_x $n $side]
    set y1 [expr {min([dict get $n yb], [dict get $p yb])}]
    set y2 [expr {max([dict get $n yt], [dict get $p yt])}]
    rect metal1 [expr {$c-0.16}] $y1 [expr {$c+0.16}] $y2
    set sx [strip_x $n $side]
    foreach m [list $n $p] {
        rect metal1 [expr {min($sx, $c)-0.115}] [dict get $m yb] [expr {max($sx, $c)+0.115}] [dict get $m yt]
    }
    return $c
}

# Gate line of an inverter, or a gate stub of a transmission gate reaching to y
proc gate_line {n p} {
    set x [dict get $n x]
    rect metal1 [expr {$x-0.16}] [expr {min([dict get $n gy], [dict get $p gy])-0.115}] \
        [expr {$x+0.16}] [expr {max([dict get $n gy], [dict get $p gy])+0.115}]
}
proc stub {m y} {
    set x [dict get $m x]
    set gy [dict get $m gy]
    rect metal1 [expr {$x-0.16}] [expr {min($gy-0.115, $y-0.16)}] [expr {$x+0.16}] [expr {max($gy+0.115, $y+0.16)}]
}

# Inverter and transmission gate columns in a row. An up row has the nfet on the lower rail.
proc row_devices {nname pname x base h up} {
    global diff_edge
    lassign [dict get $::sizes $nname] nk nw
    lassign [dict get $::sizes $pname] pk pw
    if {$up} {
        set n [mos $nname $x [expr {$base + $diff_edge}] top]
        set p [mos $pname $x [expr {$base + $h - $diff_edge}] bottom]
    } else {
        set p [mos $pname $x [expr {$base + $diff_edge}] top]
        set n [mos $nname $x [expr {$base + $h - $diff_edge}] bottom]
    }
    return [list $n $p]
}

proc inverter {nname pname x base h up out_side} {
    lassign [row_devices $nname $pname $x $base $h $up] n p
    set rail_side [expr {$out_side eq "right" ? "left" : "right"}]
    if {$up} {
        to_rail $n $rail_side $base
        to_rail $p $rail_side [expr {$base + $h}]
    } else {
        to_rail $p $rail_side $base
        to_rail $n $rail_side [expr {$base + $h}]
    }
    gate_line $n $p
    set out [vert $n $p $out_side]
    return [dict create n $n p $p x $x out $out]
}

proc tgate {nname pname x base h up} {
    lassign [row_devices $nname $pname $x $base $h $up] n p
    set left [vert $n $p left]
    set right [vert $n $p right]
    return [dict create n $n p $p x $x left $left right $right]
}

proc rail {kind y} {
    global width
    rect metal1 0 [expr {$y-0.24}] $width [expr {$y+0.24}]
    if {$kind ne ""} { tap $kind 0.3 [expr {$width-0.3}] $y }
}

# SCRATCH CELL FOR THE GENERATORS
load ricbo_column_scratch
load ricbo_column

# ROW 1: CLOCK BUFFERS, INPUT GATE AND MASTER INVERTER
set h1 4.4
set c1 [inverter XD1N XD1P 0.80 $row1 $h1 1 right]
set c2 [inverter XD2N XD2P 2.05 $row1 $h1 1 right]
set c3 [tgate XD3N XD3P 3.60 $row1 $h1 1]
set c4 [inverter XD4N XD4P 4.70 $row1 $h1 1 right]
set ckb_x [dict get $c1 out]
set ck_x [dict get $c2 out]
set y_ckb1 1.55
set y_ck1 2.01

# ckb: jog to the second inverter, then on metal2 to the input gate's nfet
hwire metal1 $ckb_x 2.05 2.3 0.115
stub [dict get $c3 n] $y_ckb1
via1 2.05 $y_ckb1
via1 3.60 $y_ckb1
hwire metal2 2.05 3.60 $y_ckb1
# ck to the input gate's pfet
stub [dict get $c3 p] $y_ck1
via1 $ck_x $y_ck1
via1 3.60 $y_ck1
hwire metal2 $ck_x 3.60 $y_ck1
# m to the master inverter
hwire metal1 [dict get $c3 right] 4.70 2.3 0.115
# CLK
via12 0.80 1.95
strap 1.95

# ROW 2: MASTER FEEDBACK AND SLAVE INPUT GATE
set h2 5.2
set c7 [tgate XD7N XD7P 1.26 $row2 $h2 0]
set c5 [inverter XD5N XD5P 2.52 $row2 $h2 0 right]
set c6 [tgate XD6N XD6P 3.60 $row2 $h2 0]
set y_ckb2 6.55
set y_ck2 7.9
foreach c [list $c7 $c6] {
    stub [dict get $c p] $y_ckb2
    stub [dict get $c n] $y_ck2
    via12 [dict get $c x] $y_ckb2
    via12 [dict get $c x] $y_ck2
}
# mb from the second gate's right side to the feedback inverter
hwire metal1 [dict get $c7 right] 2.52 7.2 0.115

# ckb riser from row 1, and on to row 3
via1 $ckb_x 2.7
vwire metal2 $ckb_x 2.7 $y_ckb2
hwire metal3 $ckb_x 3.60 $y_ckb2 0.19
via2v 3.10 $y_ckb2
# ck riser from row 1 through row 2 to row 3
vwire metal2 $ck_x $y_ck1 11.75
via2v $ck_x $y_ck2
hwire metal3 1.26 3.60 $y_ck2 0.19
# m riser
set m_x [dict get $c3 right]
via1 $m_x 2.6
via1 $m_x 5.33
vwire metal2 $m_x 2.6 5.33
# mb: up from row 1, across on metal3, up to the second gate's right side
set mb_x [dict get $c4 out]
set mb_in [dict get $c7 right]
via1 $mb_x 3.3
vwire metal2 $mb_x 3.3 3.6
via2v $mb_x 3.6
hwire metal3 $mb_in $mb_x 3.6 0.19
via2v $mb_in 3.6
vwire metal2 $mb_in 3.6 5.33
via1 $mb_in 5.33

# ROW 3: SLAVE, FEEDBACK AND OUTPUT INVERTER
set h3 4.4
set c8 [inverter XD8N XD8P 0.80 $row3 $h3 1 right]
set c9 [inverter XD9N XD9P 2.01 $row3 $h3 1 right]
set c10 [tgate XD10N XD10P 3.10 $row3 $h3 1]
set c11 [inverter XD11N XD11P 4.25 $row3 $h3 1 right]
set y_ckb3 11.15
set y_ck3 11.75
set y_s3 11.15
set y_q3 11.85

# Q to the feedback inverter
hwire metal1 [dict get $c8 out] 2.01 11.4 0.115
# ckb from row 2 to the feedback gate's nfet
vwire metal2 3.10 $y_ckb2 $y_ckb3
stub [dict get $c10 n] $y_ckb3
via1 3.10 $y_ckb3
# ck to its pfet
stub [dict get $c10 p] $y_ck3
via1 3.10 $y_ck3
hwire metal2 $ck_x 3.10 $y_ck3
# s from the second gate's left side, and the feedback gate's right side, on metal3
set s_x [dict get $c7 left]
via1 $s_x 9.0
vwire metal2 $s_x 9.0 $y_s3
via12 0.80 $y_s3
via12 [dict get $c10 right] $y_s3
hwire metal3 0.80 [dict get $c10 right] $y_s3 0.19
# Q on metal3 to the output inverter, and up on metal2 at x = 3.6
via12 [dict get $c8 out] $y_q3
via12 4.25 $y_q3
hwire metal3 [dict get $c8 out] 4.25 $y_q3 0.19
set q_x 3.6
via2v $q_x $y_q3
# QB over Q on metal3, then up at x = 2.05
set qb_x 2.05
via12 [dict get $c11 out] 13.0
hwire metal3 $qb_x [dict get $c11 out] 13.0 0.19
via2v $qb_x 13.0

# RAILS AND WELLS
rail p $row1
rail n $row2
rail p $row3
rail n $clamp_rail
rail p $driver_rail
# The top rail is the array's: the bitcells above tap it, so it gets no contacts here.
rail "" $height
rect nwell 0 2.5 $width 6.3
rect nwell 0 12.1 $width 21.8
# Driver rails joined past the write driver
rect metal1 2.85 $driver_rail 3.15 $height

# CLAMP
# Eight fingers on one diffusion: drains of BL at regions 1 and 3, of BLB at 5 and 7,
# sources between them. The bottom gate contacts take CLAMP_N on a poly and li bar.
set cl [mos XMP45 3.1 $clamp_bottom top]
set clamp_top [expr {$clamp_bottom + 5}]
for {set k 0} {$k <= 8} {incr k} { set region($k) [expr {3.1 + ($k-4)*0.48}] }
rect poly [expr {$region(0)+0.075}] [expr {$clamp_bottom-0.485}] [expr {$region(8)-0.165}] [expr {$clamp_bottom-0.10}]
rect locali [expr {$region(0)+0.075}] [expr {$clamp_bottom-0.405}] [expr {$region(7)-0.075}] [expr {$clamp_bottom-0.235}]
set y_clamp_n [expr {$clamp_bottom-0.32}]
at mcon $region(1) $y_clamp_n 0.085 0.085
at metal1 $region(1) $y_clamp_n 0.16 0.16
via12 $region(1) $y_clamp_n
strap $y_clamp_n
foreach k {0 2 4 6 8} {
    rect metal1 [expr {$region($k)-0.115}] $clamp_rail [expr {$region($k)+0.115}] $clamp_bottom
}
set y_bar [expr {$clamp_top + 0.29}]
foreach k {1 3 5 7} {
    rect metal1 [expr {$region($k)-0.115}] $clamp_top [expr {$region($k)+0.115}] [expr {$y_bar+0.15}]
}
rect metal1 [expr {$region(1)-0.115}] [expr {$y_bar-0.15}] [expr {$region(3)+0.115}] [expr {$y_bar+0.15}]
rect metal1 [expr {$region(5)-0.115}] [expr {$y_bar-0.15}] [expr {$region(7)+0.115}] [expr {$y_bar+0.15}]
via1 $region(1) $y_bar
via1 $region(7) $y_bar
rect metal2 [expr {$x_bl-0.16}] [expr {$y_bar-0.16}] $region(1) [expr {$y_bar+0.16}]
rect metal2 $region(7) [expr {$y_bar-0.16}] [expr {$x_blb+0.16}] [expr {$y_bar+0.16}]

# PRECHARGE
# Beside the clamp's end sources, which run up to them, with the drains down to the bars
set pre_bottom [expr {$y_bar + 0.54}]
set pl [mos XMP1 [expr {$region(0)+0.22}] $pre_bottom top]
set pr [mos XMP2 [expr {$region(8)-0.22}] $pre_bottom top]
foreach {m k d} [list $pl 0 right $pr 8 left] {
    rect metal1 [expr {$region($k)-0.115}] $clamp_top [expr {$region($k)+0.115}] [dict get $m yt]
    set dx [strip_x $m $d]
    rect metal1 [expr {$dx-0.115}] $y_bar [expr {$dx+0.115}] [dict get $m yt]
}
set y_pre_n [dict get $pl gy]
foreach m [list $pl $pr] { via12 [dict get $m x] $y_pre_n }
strap $y_pre_n

# WRITE DRIVER
# Each stack is one two-finger diffusion: bitline, data gate, middle node, WREN gate, VSS.
# The BLB stack is mirrored, so both data gates are contacted below and WREN above.
set stack_bottom [expr {$driver_rail + 0.925}]
set wl [mos XMN12 1.2 $stack_bottom top]
set wr [mos XMN34 5.0 $stack_bottom top h]
set stack_top [expr {$stack_bottom + 1}]
set y_data [expr {$stack_bottom - 0.325}]          ;# via below the gate contact, clear of the strips
set y_wren [expr {$stack_top + 0.335}]          ;# via above the gate contact, clear of the strips
rect metal1 [expr {1.68-0.115}] $driver_rail [expr {1.68+0.115}] $stack_top
rect metal1 [expr {4.52-0.115}] $driver_rail [expr {4.52+0.115}] $stack_top
set y_bitline [expr {$stack_bottom + 0.5}]
rect metal1 [expr {$x_bl-0.16}] [expr {$y_bitline-0.16}] [expr {0.72+0.115}] [expr {$y_bitline+0.16}]
rect metal1 [expr {5.48-0.115}] [expr {$y_bitline-0.16}] [expr {$x_blb+0.16}] [expr {$y_bitline+0.16}]
via1 $x_bl $y_bitline
via1 $x_blb $y_bitline
# Data from the flop: QB to the BL stack, Q to the BLB stack
vwire metal2 $qb_x 13.0 $y_data
vwire metal2 $q_x $y_q3 $y_data
hwire metal2 0.96 $qb_x $y_data
hwire metal2 $q_x 5.24 $y_data
via1 0.96 $y_data
via1 5.24 $y_data
# WREN
via12 1.44 $y_wren
via12 4.76 $y_wren
strap $y_wren

# SUPPLY JOINS
# The VSS rails meet on metal4 at the left edge and the VDD rails at the right, over the
# bitlines, because every metal1 rail spans the strip.
proc join_stack {x y xm4} {
    via12 $x $y
    hwire metal3 $x $xm4 $y 0.2
    via3 $xm4 $y
}
set vss_m4 0.3
set vdd_m4 5.6
join_stack 0.90 $row1 $vss_m4
join_stack 1.60 $row3 $vss_m4
join_stack 0.90 [expr {$driver_rail + 0.08}] $vss_m4
rect metal4 [expr {$vss_m4-0.15}] $row1 [expr {$vss_m4+0.15}] $driver_rail
join_stack 4.95 $row2 $vdd_m4
join_stack 4.95 [expr {$clamp_rail - 0.1}] $vdd_m4
rect metal4 [expr {$vdd_m4-0.15}] $row2 [expr {$vdd_m4+0.15}] $clamp_rail

# BITLINES
rect metal2 [expr {$x_bl-0.16}] 0 [expr {$x_bl+0.16}] $height
rect metal2 [expr {$x_blb-0.16}] 0 [expr {$x_blb+0.16}] $height

# PORTS
proc port_at {name layer x y} {
    label_at $name $layer $x $y
    port make
}
port_at VDD metal1 3.1 $row2
port_at VSS metal1 3.1 $row1
port_at CLK metal3 3.1 1.95
port_at D metal1 [dict get $c3 left] 2.0
port_at PRE_N metal3 3.1 $y_pre_n
port_at CLAMP_N metal3 3.1 $y_clamp_n
port_at WREN metal3 3.1 $y_wren
port_at BL metal2 $x_bl [expr {$height/2.0}]
port_at BLB metal2 $x_blb [expr {$height/2.0}]

# OUTPUT
select top cell
puts "column strip $width x $height um, box [box values]"
drc catchup
puts "Magic DRC count (default style): [drc list count total]"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
