# SIZES
# Instance name and {kind w l}, as in the schematic
set sizes {
    XMNORM {pfet 8 0.18}    XMTEST {pfet 16 0.18}
    XD1P {pfet 0.84 0.15}   XD0P {pfet 0.84 0.15}   XD1N {nfet 0.84 0.15}   XD0N {nfet 0.84 0.15}
    XD2P {pfet 0.84 0.15}   XD2N {nfet 0.42 0.15}
    XS1P {pfet 0.42 0.3}    XS1N {nfet 0.42 1}      XF1P {pfet 0.84 0.15}   XF1N {nfet 0.42 0.15}
    XS2P {pfet 0.42 0.3}    XS2N {nfet 0.42 1}      XF2P {pfet 0.84 0.15}   XF2N {nfet 0.42 0.15}
    XS3P {pfet 0.42 0.3}    XS3N {nfet 0.42 1}      XF3P {pfet 0.84 0.15}   XF3N {nfet 0.42 0.15}
    XS4P {pfet 0.42 0.3}    XS4N {nfet 0.42 1.5}    XF4P {pfet 0.84 0.15}   XF4N {nfet 0.42 0.15}
    XR1P {pfet 0.84 0.15}   XR1N {nfet 0.42 0.15}   XR2P {pfet 2 0.15}      XR2N {nfet 1 0.15}
    XK1P {pfet 0.84 0.15}   XK2P {pfet 0.84 0.15}   XK1N {nfet 0.84 0.15}   XK2N {nfet 0.84 0.15}
    XK3P {pfet 1.68 0.15}   XK3N {nfet 0.84 0.15}   XK4P {pfet 5 0.15}      XK4N {nfet 2.5 0.15}
    XK5P {pfet 12 0.15}     XK5N {nfet 4 0.15}
    XAP {pfet 1.68 0.15}    XOP {pfet 1.68 0.15}    XAN {nfet 0.42 0.15}    XON {nfet 1 0.15}
    XBP {pfet 1.68 0.15}    XBN {nfet 1 0.15}       XWP {pfet 2.75 0.18}    XWN {nfet 1 0.15}
    XTN {nfet 3 0.15}
    CAP {mim 3 3}
}

# FLOORPLAN
set row_pitch 5.0           ;# driver row pitch, VSS rail at 0 and VDD rail at the pitch
set cap_pitch 4.48          ;# capm edges 1.48 apart
set cc_units 5
set cb_units 17
set diff_n 0.51             ;# n diffusion bottom, above the substrate tap
set strap_vss {0.3 1.3}
set strap_vdd {1.6 2.6}
set strap_wloff {3.3 3.7}
set first_column 4.2

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout/ricbo_wlcore.gds"}]

# DRAWING HELPERS
source [file join [file dirname [info script]] draw.tcl]

# DEVICES
# Each size is drawn once by the kit's generator and placed by its origin.
set defs [dict create]

proc devdef {kind w l gate} {
    global defs
    set key "$kind $w $l $gate"
    if {[dict exists $defs $key]} { return [dict get $defs $key] }
    if {$kind eq "mim"} {
        set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
        dict set p w $w
        dict set p l $l
        # Plates 0.14 beyond capm put separate plates 1.2 apart on the 4.48 um pitch.
        dict set p bot_surround 0.14
        set generator sky130::sky130_fd_pr__cap_mim_m3_1
    } else {
        set p [mos_params $kind $w $l $gate]
        set generator sky130::sky130_fd_pr__${kind}_01v8
    }
    set instance gen[dict size $defs]
    box 0um 0um 0um 0um
    magic::gencell $generator $instance {*}$p
    set def [instance list celldef $instance]
    select cell $instance
    delete
    dict set defs $key $def
    return $def
}

proc size_of {name} {
    global sizes
    return [dict get $sizes $name]
}

# Place a MOS by the edge of its diffusion and return its geometry. A device with its
# gate contact on top sits on y, one with the contact below hangs from y. Nfets and the
# pfets on VDDWL have it on top, the pfets on VDD below.
proc mos {name x y {gate ""}} {
    lassign [size_of $name] kind w l
    if {$gate eq ""} { set gate [expr {$kind eq "nfet" ? "top" : "bottom"}] }
    set def [devdef $kind $w $l $gate]
    lassign [mos_frame $kind $w $y $gate] yb yt oy gy
    box 0um 0um 0um 0um
    getcell $def child 0 0 parent [f $x]um [f $oy]um
    identify $name
    return [dict create x $x yb $yb yt $yt gy $gy s [expr {$l/2.0 + 0.145}] \
        d [expr {$l/2.0 + 0.29}] w $w l $l]
}

proc strip_left {m} {
    return [list [expr {[dict get $m x] - [dict get $m s] - 0.115}] [expr {[dict get $m x] - [dict get $m s] + 0.115}]]
}
proc strip_right {m} {
    return [list [expr {[dict get $m x] + [dict get $m s] - 0.115}] [expr {[dict get $m x] + [dict get $m s] + 0.115}]]
}

# Extend a strip to a rail
proc to_rail {m side yrail} {
    lassign [expr {$side eq "left" ? [strip_left $m] : [strip_right $m]}] x1 x2
    if {$yrail < [dict get $m yb]} {
        rect metal1 $x1 $yrail $x2 [dict get $m yt]
    } else {
        rect metal1 $x1 [dict get $m yb] $x2 $yrail
    }
}

# Gate line joining an nfet's top contact to a pfet's bottom contact
proc gate_line {n p} {
    rect metal1 [expr {[dict get $n x]-0.145}] [expr {[dict get $n gy]-0.115}] \
        [expr {[dict get $n x]+0.145}] [expr {[dict get $p gy]+0.115}]
}

# INVERTER COLUMNS
# Sources go to the rails, drains meet on a jog to the right of the column. The jog
# clears the gate line, so the output crosses the channel on metal1.
proc column {pname nname x height} {
    global diff_n
    set ytop [expr {$height - $diff_n}]
    set n [mos $nname $x $diff_n]
    set p [mos $pname $x $ytop]
    gate_line $n $p
    to_rail $n left 0
    to_rail $p left $height
    return [list $n $p]
}

proc jog {n p {pstub 1}} {
    global diff_n
    set height_top [dict get $p yt]
    set x [dict get $n x]
    set s [expr {max([dict get $n s], [dict get $p s])}]
    set jx [expr {$x + $s + 0.33}]
    set y1 [expr {$diff_n + 0.05}]
    set y2 [expr {$height_top - 0.11}]
    rect metal1 $jx $y1 [expr {$jx+0.32}] $y2
    rect metal1 [lindex [strip_right $n] 0] $y1 [expr {$jx+0.32}] [expr {$y1+0.33}]
    if {$pstub} { rect metal1 [lindex [strip_right $p] 0] [expr {$y2-0.33}] [expr {$jx+0.32}] $y2 }
    return [expr {$jx + 0.16}]
}

# Metal1 from a jog to the next gate line across the channel
proc chain {jx x y} {
    rect metal1 [expr {$jx-0.16}] $y [expr {$x+0.145}] [expr {$y+0.23}]
}

# Next column position after a jog, clear of its strips and of the diffusions before it
proc next_column {x jx before after} {
    set strip 0
    set pitch 0
    foreach name $after {
        lassign [size_of $name] kind w l
        set strip [expr {max($strip, $l/2.0 + 0.26)}]
        foreach other $before {
            lassign [size_of $other] okind ow ol
            if {$okind eq $kind} {
                set pitch [expr {max($pitch, $l/2.0 + $ol/2.0 + 0.58 + 0.27)}]
            }
        }
    }
    return [expr {max($jx + 0.3 + $strip, $x + $pitch)}]
}

# NAND2: col1 holds the device at the bottom of the stack, col2 the top one
proc nand2 {p1 n1 p2 n2 x height} {
    global diff_n
    set ytop [expr {$height - $diff_n}]
    lassign [column $p1 $n1 $x $height] a b
    set x2 [expr {$x + 1.1}]
    set n [mos $n2 $x2 $diff_n]
    set p [mos $p2 $x2 $ytop]
    gate_line $n $p
    to_rail $p right $height
    rect metal1 [lindex [strip_right $b] 0] [expr {$ytop-0.44}] [lindex [strip_left $p] 1] [expr {$ytop-0.11}]
    rect metal1 [lindex [strip_right $a] 0] [expr {$diff_n+0.05}] [lindex [strip_left $n] 1] [expr {$diff_n+0.38}]
    set jx [jog $n $p 0]
    set ym [expr {$ytop - 0.275}]
    via1 [expr {($x+$x2)/2.0}] $ym
    via1 $jx $ym
    rect metal2 [expr {($x+$x2)/2.0}] [expr {$ym-0.13}] $jx [expr {$ym+0.13}]
    return [list $x $x2 $jx]
}

# N-well
proc well {x1 x2 y1 y2} { rect nwell $x1 $y1 $x2 $y2 }

# Metal1 to the VDDWL strap on metal3
proc vddwl_via {x y {dx 0}} {
    via1 $x $y
    via2 [expr {$x+$dx}] [expr {$y+0.5}]
    rect metal2 [expr {$x+$dx-0.16}] $y [expr {$x+0.16}] [expr {$y+0.5}]
}

# Rail to strap: via1 on the rail, via2 onto the strap beside it
proc rail_stack {x y} {
    via1 [expr {$x-0.2}] $y
    via2 [expr {$x+0.2}] $y
    rect metal2 [expr {$x-0.36}] [expr {$y-0.15}] [expr {$x+0.44}] [expr {$y+0.15}]
}

# Rail with its tap and its via to the strap
proc rail {kind x2 y} {
    global first_column
    if {$kind eq "p"} {
        rect metal1 0.4 [expr {$y-0.24}] $x2 [expr {$y+0.24}]
        tap p [expr {$first_column-0.6}] [expr {$x2-0.15}] $y
        rail_stack 0.8 $y
    } else {
        rect metal1 1.7 [expr {$y-0.24}] $x2 [expr {$y+0.24}]
        tap n [expr {$first_column-0.6}] [expr {$x2-0.25}] $y
        rail_stack 2.1 $y
    }
}

# Height in the top cell of a point of booster row 2
proc kick_y {y} { global kick_base; return [expr {$kick_base + $y}] }

# SCRATCH CELL FOR THE GENERATORS
load ricbo_wlcore_scratch
foreach name [dict keys $sizes] {
    lassign [dict get $sizes $name] kind w l
    if {$kind eq "mim"} {
        devdef mim $w $l ""
    } elseif {$kind eq "nfet"} {
        devdef nfet $w $l top
    } else {
        devdef pfet $w $l bottom
        devdef pfet $w $l top
    }
}

# BOOSTER ROW 1: DELAY LINE
# Drawn with VSS at the bottom and placed upside down under row 0.
load ricbo_wlcore_delay
set height $row_pitch
set ychan 2.4
lassign [nand2 XD0P XD0N XD1P XD1N $first_column $height] delay_test delay_dwlf jx
via1 $delay_test 1.95
via1 $delay_dwlf 3.0
set previous {XD1P XD1N}
set x $delay_dwlf
foreach stage {XD2 XS1 XF1 XS2 XF2 XS3 XF3 XS4 XF4} {
    set x [next_column $x $jx $previous [list ${stage}P ${stage}N]]
    lassign [column ${stage}P ${stage}N $x $height] n p
    chain $jx $x $ychan
    set jx [jog $n $p]
    set stage_out($stage) $jx
    set previous [list ${stage}P ${stage}N]
}
set delay_end $jx

# BOOSTER ROW 2: RELEASE AND KICK
# The row is as tall as its widest devices, with the channel above the nfets.
set n_max 0
set p_max 0
foreach name {XK1N XK2N XK3N XK4N XK5N XR1N XR2N XK1P XK2P XK3P XK4P XK5P XR1P XR2P} {
    lassign [size_of $name] kind w l
    if {$kind eq "nfet"} { set n_max [expr {max($n_max, $w)}] } else { set p_max [expr {max($p_max, $w)}] }
}
set y_tap2_local [expr {$diff_n + $n_max + 0.59}]
set y_early_local [expr {$y_tap2_local + 0.5}]
set ychan [expr {$y_tap2_local + 1.1}]
set booster_height [expr {ceil(2.0*($ychan + 0.805 + $p_max + $diff_n))/2.0}]
load ricbo_wlcore_kick
set height $booster_height
lassign [nand2 XK2P XK2N XK1P XK1N $first_column $height] kick_early kick_tap2 jx
via1 $kick_early $y_early_local
via1 $kick_tap2 $y_tap2_local
set previous {XK1P XK1N}
set x $kick_tap2
foreach stage {XK3 XK4 XK5} {
    set x [next_column $x $jx $previous [list ${stage}P ${stage}N]]
    lassign [column ${stage}P ${stage}N $x $height] n p
    chain $jx $x $ychan
    set jx [jog $n $p]
    set previous [list ${stage}P ${stage}N]
}
set kick_out $jx
via1 $kick_out 0.725

# The tap 1 line comes down from row 1 beside the delay line, so the release gate
# stands to the right of the last delay stage.
set x [expr {max([next_column $x $jx $previous {XR1P XR1N}], $stage_out(XF4) + 0.9)}]
set release_in $x
lassign [column XR1P XR1N $x $height] n p
via1 $x $y_early_local
set jx [jog $n $p]
set x [next_column $x $jx {XR1P XR1N} {XR2P XR2N}]
lassign [column XR2P XR2N $x $height] n p
chain $jx $x $ychan
set jx [jog $n $p]
set release_out $jx
via1 $release_out $y_tap2_local
set kick_end $jx

# DRIVER ROW
# The output pfet column sits past the booster rows, far enough for the well spacing.
set out_x [expr {max($delay_end, $kick_end) + 3.6}]
load ricbo_wlcore_row
set height $row_pitch
set ytop [expr {$height - $diff_n}]
set col_a $first_column
set col_b [expr {$col_a + 1.0}]
set col_c [expr {$col_b + 1.4}]
set col_d [expr {$col_c + 1.4}]
set col_e [expr {$col_d + 1.1}]
set y_wl 0.725
set y_wloff 2.5

# NOR2 of the row select and the turn-off
set an [mos XAN $col_a $diff_n]
set ap [mos XAP $col_a $ytop]
set on [mos XON $col_b $diff_n]
set op [mos XOP $col_b $ytop]
gate_line $an $ap
gate_line $on $op
to_rail $ap left $height
rect metal1 [lindex [strip_right $an] 0] 0 [lindex [strip_left $on] 1] [expr {$diff_n+0.23}]
rect metal1 [lindex [strip_right $ap] 0] [expr {$ytop-0.99}] [lindex [strip_left $op] 1] [expr {$ytop-0.76}]
set sel_x [jog $on $op]

# Inverter to the output pfet gate
set bn [mos XBN $col_c $diff_n]
set bp [mos XBP $col_c $ytop]
gate_line $bn $bp
to_rail $bn left 0
to_rail $bp left $height
# The select line crosses midway between the two diffusions.
chain $sel_x $col_c [expr {([dict get $bn yt] + [dict get $bp yb])/2.0 - 0.115}]
set pgate_x [jog $bn $bp]

# Output stage
# The pull-down and turn-off nfets stand beside the NOR2, so WLB and WLOFF stay short
# and only WL and the pfet gate cross the row.
set wn [mos XWN $col_d $diff_n]
set tn [mos XTN $col_e $diff_n]
to_rail $wn left 0
to_rail $tn right 0
rect metal1 [lindex [strip_right $wn] 0] [expr {$diff_n+0.05}] [lindex [strip_left $tn] 1] [expr {$diff_n+0.38}]
set wp [mos XWP $out_x 0.5 top]
set y_wlb [expr {[dict get $wn gy] + 0.05}]
set y_pgate [dict get $wp gy]

# Tracks
via1 [expr {$col_a - 0.22}] $y_wl
via1 $sel_x $y_wl
rect metal2 [expr {$col_a-0.38}] [expr {$y_wl-0.13}] [expr {$sel_x+0.16}] [expr {$y_wl+0.13}]

via1 $col_a $y_wlb
rect metal1 [expr {$col_d-0.16}] [expr {$y_wlb-0.16}] [expr {$col_d+0.16}] [expr {$y_wlb+0.16}]
via1 $col_d $y_wlb
rect metal2 0 [expr {$y_wlb-0.13}] [expr {$col_d+0.16}] [expr {$y_wlb+0.13}]

set wloff_x [expr {([lindex $strap_wloff 0]+[lindex $strap_wloff 1])/2.0}]
via1 $col_b $y_wloff
via2 $wloff_x $y_wloff
rect metal2 $wloff_x [expr {$y_wloff-0.13}] [expr {$col_b+0.16}] [expr {$y_wloff+0.13}]

# The turn-off gate is reached on metal3 above its contact, clear of the pfet-gate track.
set y_off [expr {$y_pgate + 0.6}]
rect metal1 [expr {$col_e-0.145}] [expr {[dict get $tn gy]-0.115}] [expr {$col_e+0.145}] [expr {$y_off+0.16}]
via1 $col_e $y_off
via2 $col_e $y_off
rect metal3 $wloff_x [expr {$y_off-0.19}] $col_e [expr {$y_off+0.19}]

via1 $pgate_x $y_pgate
via1 $out_x $y_pgate
rect metal2 [expr {$pgate_x-0.16}] [expr {$y_pgate-0.13}] [expr {$out_x+0.16}] [expr {$y_pgate+0.13}]

set wl_x [expr {($col_d+$col_e)/2.0}]
via1 $wl_x $y_wl
via1 [expr {$out_x+0.235}] $y_wl
rect metal2 [expr {$wl_x-0.16}] [expr {$y_wl-0.13}] [expr {$out_x+0.86}] [expr {$y_wl+0.13}]

# VDDWL source up to the strap over the well
vddwl_via [expr {$out_x-0.235}] 1.6

# TOP CELL
load ricbo_wlcore
set rows 16
set top [expr {$rows * $row_pitch}]
set kick_base [expr {-$row_pitch - $booster_height}]

for {set i 0} {$i < $rows} {incr i} {
    box 0um 0um 0um 0um
    if {$i % 2 == 0} {
        getcell ricbo_wlcore_row child 0 0 parent 0um [f [expr {$i*$row_pitch}]]um
        set wl_y($i) [expr {$i*$row_pitch + $y_wl}]
        set wlb_y($i) [expr {$i*$row_pitch + $y_wlb}]
    } else {
        getcell ricbo_wlcore_row v child 0 0 parent 0um [f [expr {($i+1)*$row_pitch}]]um
        set wl_y($i) [expr {($i+1)*$row_pitch - $y_wl}]
        set wlb_y($i) [expr {($i+1)*$row_pitch - $y_wlb}]
    }
    identify row$i
}
box 0um 0um 0um 0um
getcell ricbo_wlcore_delay v child 0 0 parent 0um 0um
identify delay
box 0um 0um 0um 0um
getcell ricbo_wlcore_kick child 0 0 parent 0um [f $kick_base]um
identify kick

# Headers stacked in the VDDWL well under row 0
set test_bottom [expr {-1.7 - [lindex [size_of XMTEST] 1]}]
set norm_bottom [expr {$test_bottom - 1.5 - [lindex [size_of XMNORM] 1]}]
set bottom [expr {min($kick_base, $norm_bottom) - 1.8}]

# Capacitor column, Cc at the bottom beside the kick inverter
set cap_base [expr {$kick_base - 1.0}]
set cap_top_y [expr {$cap_base + ($cc_units + $cb_units - 1)*$cap_pitch}]
set link_y [expr {max($top + 0.9, $cap_top_y + 2.2)}]

# Straps
rect metal3 [lindex $strap_vss 0] [expr {$kick_base-0.3}] [lindex $strap_vss 1] [expr {$top+0.3}]
rect metal3 [lindex $strap_vdd 0] [expr {$bottom-0.6}] [lindex $strap_vdd 1] [expr {$top-$row_pitch+0.3}]
rect metal3 [lindex $strap_wloff 0] 1.5 [lindex $strap_wloff 1] [expr {$top-1.5}]

# Rails, taps and wells, drawn once for the rows on either side. The row well reaches
# past the gate contacts of the widest pfet, whose own well would otherwise leave notches.
set well_depth 2.4
foreach name {XAP XOP XBP} {
    set well_depth [expr {max($well_depth, [lindex [size_of $name] 1] + $diff_n + 0.52)}]
}
set booster_end [expr {max($delay_end, $kick_end) + 0.6}]
for {set i 0} {$i <= $rows} {incr i 2} {
    set y [expr {$i*$row_pitch}]
    rail p [expr {$i == 0 ? max($col_e+0.45, $delay_end+0.6) : $col_e+0.45}] $y
    if {$i < $rows} {
        set y [expr {$y + $row_pitch}]
        rail n [expr {$col_c+0.6}] $y
        well [expr {$first_column-0.8}] [expr {$col_c+0.6}] [expr {$y-$well_depth}] [expr {$y+$well_depth}]
        tap n [expr {$out_x-0.25}] [expr {$out_x+0.25}] $y
        at metal1 $out_x $y 0.25 0.16
        vddwl_via $out_x $y -0.235
    }
}
rail n $booster_end [expr {-$row_pitch}]
rail p [expr {$kick_end+0.6}] $kick_base
well [expr {$first_column-0.8}] [expr {$booster_end+0.15}] [expr {$kick_base+7.2}] [expr {-$row_pitch+2.1}]
well [expr {$out_x-0.56}] [expr {$out_x+0.56}] [expr {$bottom-0.2}] $top

# Booster wiring between the rows (row 1 is upside down)
set y_early [kick_y $y_early_local]
set y_tap2 [kick_y $y_tap2_local]
via1 $stage_out(XD2) -3.9
rect metal2 [expr {$stage_out(XD2)-0.13}] $y_early [expr {$stage_out(XD2)+0.13}] -3.9
rect metal2 [expr {$kick_early-0.13}] [expr {$y_early-0.13}] [expr {$stage_out(XD2)+0.13}] [expr {$y_early+0.13}]
via1 $kick_early $y_early

via1 $stage_out(XF4) -3.9
rect metal2 [expr {$stage_out(XF4)-0.13}] $y_tap2 [expr {$stage_out(XF4)+0.13}] -3.9
rect metal2 [expr {$kick_tap2-0.13}] [expr {$y_tap2-0.13}] [expr {$stage_out(XF4)+0.13}] [expr {$y_tap2+0.13}]
via1 $kick_tap2 $y_tap2

via1 $stage_out(XF3) -1.95
rect metal2 [expr {$stage_out(XF3)-0.13}] -2.08 [expr {$release_in+0.13}] -1.82
rect metal2 [expr {$release_in-0.13}] $y_early [expr {$release_in+0.13}] -1.95
via1 $release_in $y_early

# Inputs to the delay line
rect metal2 0 -2.08 [expr {$delay_test+0.16}] -1.82
rect metal2 0 -3.13 [expr {$delay_dwlf+0.16}] -2.87
via2 3.6 -1.95 ;# TEST to metal3 for MP_NORM

# HEADERS ON VDDWL
set y_release [kick_y $y_tap2_local]
set mt [mos XMTEST $out_x $test_bottom top]
set mn [mos XMNORM $out_x $norm_bottom top]
# The VDDWL strap runs over its own well, so the well and not the substrate sees it.
set vddwl_x1 [expr {$out_x-0.56}]
set vddwl_x2 [expr {$out_x-0.06}]
rect metal3 $vddwl_x1 [expr {$bottom+0.3}] $vddwl_x2 [expr {$link_y+0.6}]
# Sources to the strap on the left, drains to VDD on the right, staggered
set tap_y [dict get $mt yt]
foreach m [list $mt $mn] {
    set ytop [dict get $m yt]
    set ybottom [dict get $m yb]
    for {set y [expr {$ytop - 1.3}]} {$y >= $ybottom + 0.5} {set y [expr {$y - 3.0}]} {
        via1 [expr {$out_x+0.235}] $y
        rect metal2 [expr {$out_x+0.235}] [expr {$y-0.13}] [expr {$out_x+0.9}] [expr {$y+0.13}]
    }
    for {set y [expr {$ytop - 2.8}]} {$y >= $ybottom + 0.3} {set y [expr {$y - 3.0}]} {
        vddwl_via [expr {$out_x-0.235}] $y
        if {$m eq $mt && abs($y - ($ytop+$ybottom)/2.0) < abs($tap_y - ($ytop+$ybottom)/2.0)} { set tap_y $y }
    }
}
rect metal2 [expr {$out_x+0.6}] [expr {$bottom-0.4}] [expr {$out_x+0.9}] -2.87
via2 [expr {$out_x+0.75}] [expr {$bottom-0.3}]
rect metal3 [lindex $strap_vdd 0] [expr {$bottom-0.6}] [expr {$out_x+0.95}] [expr {$bottom-0.0}]
# A tap beside MP_TEST keeps its drain within the latch-up distance of a well tap.
well [expr {$out_x-1.45}] [expr {$out_x-0.5}] [expr {$tap_y-1.0}] [expr {$tap_y+1.0}]
rect nsd [expr {$out_x-1.25}] [expr {$tap_y-0.6}] [expr {$out_x-0.75}] [expr {$tap_y+0.6}]
rect nsc [expr {$out_x-1.085}] [expr {$tap_y-0.45}] [expr {$out_x-0.915}] [expr {$tap_y+0.45}]
rect locali [expr {$out_x-1.085}] [expr {$tap_y-0.53}] [expr {$out_x-0.915}] [expr {$tap_y+0.53}]
rect mcon [expr {$out_x-1.085}] [expr {$tap_y-0.45}] [expr {$out_x-0.915}] [expr {$tap_y+0.45}]
rect metal1 [expr {$out_x-1.15}] [expr {$tap_y-0.6}] [expr {$out_x-0.12}] [expr {$tap_y+0.6}]
tap n [expr {$out_x-0.25}] [expr {$out_x+0.25}] [expr {$bottom+0.3}]
at metal1 $out_x [expr {$bottom+0.3}] 0.25 0.16
rect metal1 [expr {$out_x-0.35}] [expr {$bottom+0.14}] [expr {$out_x-0.12}] [dict get $mn yb]
vddwl_via $out_x [expr {$bottom+0.3}] -0.235

# MP_TEST gate from the release inverter
at metal1 $out_x [dict get $mt gy] 0.16 0.16
via1 $out_x [dict get $mt gy]
via1 $release_out $y_release
set release_x [expr {$out_x - 1.75}]
rect metal2 [expr {$release_out-0.13}] [expr {$y_release-0.13}] [expr {$release_x+0.13}] [expr {$y_release+0.13}]
rect metal2 [expr {$release_x-0.13}] $y_release [expr {$release_x+0.13}] [dict get $mt gy]
rect metal2 [expr {$release_x-0.13}] [expr {[dict get $mt gy]-0.13}] $out_x [expr {[dict get $mt gy]+0.13}]

# MP_NORM gate from TEST
set y_norm [dict get $mn gy]
rect metal3 3.41 $y_norm 3.79 -1.95
rect metal3 3.41 [expr {$y_norm-0.19}] [expr {$out_x-1.1}] [expr {$y_norm+0.19}]
via2 [expr {$out_x-1.1}] $y_norm
rect metal2 [expr {$out_x-1.1}] [expr {$y_norm-0.13}] $out_x [expr {$y_norm+0.13}]
at metal1 $out_x $y_norm 0.16 0.16
via1 $out_x $y_norm

# CAPACITORS
# One column on the uniform pitch, Cc at the bottom beside the kick inverter.
set cap_def [devdef mim 3 3 ""]
set cap_x -2.6
set lane_x -1.21
for {set k 0} {$k < $cc_units + $cb_units} {incr k} {
    set y [expr {$cap_base + $k*$cap_pitch}]
    box 0um 0um 0um 0um
    getcell $cap_def child 0 0 parent [f $cap_x]um [f $y]um
    if {$k < $cc_units} {
        identify XCC$k
        via2 $lane_x $y
    } else {
        identify XCB[expr {$k - $cc_units}]
        rect metal3 -0.4 [expr {$y-0.4}] [expr {[lindex $strap_vss 0]+0.2}] [expr {$y+0.4}]
    }
    # Top plates joined by short metal4 bridges over the gaps
    if {$k > 0} {
        rect metal4 [expr {$cap_x-1.23}] [expr {$y-$cap_pitch+1.2}] [expr {$cap_x-0.23}] [expr {$y-1.2}]
    }
}
set kick_top [expr {$cap_base + ($cc_units-1)*$cap_pitch}]
set kick_track [expr {$kick_base - 0.75}]
rect metal2 [expr {$lane_x-0.24}] [expr {$kick_track-0.13}] [expr {$lane_x+0.24}] $kick_top
rect metal2 [expr {$lane_x-0.24}] [expr {$kick_track-0.13}] [expr {$kick_out+0.13}] [expr {$kick_track+0.13}]
rect metal2 [expr {$kick_out-0.13}] [expr {$kick_track-0.13}] [expr {$kick_out+0.13}] [kick_y 0.725]

# VDDWL from the top plates over the column end to the strap
rect metal4 [expr {$cap_x-1.23}] [expr {$cap_top_y+1.2}] [expr {$cap_x-0.23}] [expr {$link_y+0.6}]
rect metal4 [expr {$cap_x-1.23}] $link_y [expr {$out_x+0.2}] [expr {$link_y+0.6}]
via3 [expr {$out_x-0.31}] [expr {$link_y+0.3}]

# PORTS
set ports {VDD VSS TEST DWLF WLOFF VDDWL}
label_at VDD metal3 2.1 [expr {$top/2.0}]
label_at VSS metal3 0.8 [expr {$top/2.0}]
label_at WLOFF metal3 3.5 [expr {$top/2.0}]
label_at VDDWL metal3 [expr {($vddwl_x1+$vddwl_x2)/2.0}] [expr {$top/2.0 + 2.5}]
label_at TEST metal2 0.1 -1.95
label_at DWLF metal2 0.1 -3.0
for {set i 0} {$i < $rows} {incr i} {
    label_at WLB$i metal2 0.1 $wlb_y($i)
    label_at WL$i metal2 [expr {$out_x+0.76}] $wl_y($i)
}
for {set i 0} {$i < $rows} {incr i} { lappend ports WLB$i }
for {set i 0} {$i < $rows} {incr i} { lappend ports WL$i }
set n 0
foreach name $ports {
    port $name index [incr n]
}

# OUTPUT
select top cell
puts "row pitch $row_pitch um, output column at $out_x um, box [box values]"
drc catchup
puts "Magic DRC count (default style): [drc list count total]"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
