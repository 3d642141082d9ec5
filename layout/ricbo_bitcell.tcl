# SIZES
# Instance name and {kind w l}, as in the schematic
set sizes {
    XPU {pfet 0.42 0.5}
    XPD {nfet 1 0.5}
    XPG {nfet 0.5 0.5}
}

# FLOORPLAN
# Half-cell with VSS at y = 0, VDD at the cell height and the bitline at the left edge.
# The bitcell places a second copy mirrored about the right edge.
set width 3.1
set height 3.6
set diff_n 0.51             ;# n diffusion bottom, above the substrate tap
set x_bitline 0.3
set x_pass 1.05
set x_inverter 2.4

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# DRAWING HELPERS
source [file join [file dirname [info script]] draw.tcl]

# Ports take their order from the labels.
proc port_at {name layer x y} {
    label_at $name $layer $x $y
    port make
}

# DEVICES
# Drawn by the kit's generator in a scratch cell, then placed by the edge of the diffusion. A
# device with its gate contact on top sits on y, one with the contact below hangs from y.
proc mos {name x y gate} {
    global sizes
    lassign [dict get $sizes $name] kind w l
    set p [mos_params $kind $w $l $gate]
    lassign [mos_frame $kind $w $y $gate] yb yt oy gy
    load ricbo_bitcell_scratch
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name {*}$p
    set def [instance list celldef $name]
    load ricbo_halfcell
    box 0um 0um 0um 0um
    getcell $def child 0 0 parent [f $x]um [f $oy]um
    identify $name
    return [dict create x $x yb $yb yt $yt gy $gy s [expr {$l/2.0 + 0.145}]]
}

# Source and drain strips of metal1, left and right of the gate
proc strip {m side} {
    set c [expr {[dict get $m x] + ($side eq "left" ? -1 : 1)*[dict get $m s]}]
    return [list [expr {$c - 0.115}] [expr {$c + 0.115}]]
}

proc to_rail {m side yrail} {
    lassign [strip $m $side] x1 x2
    if {$yrail < [dict get $m yb]} {
        rect metal1 $x1 $yrail $x2 [dict get $m yt]
    } else {
        rect metal1 $x1 [dict get $m yb] $x2 $yrail
    }
}

# HALF-CELL
load ricbo_halfcell
set pg [mos XPG $x_pass $diff_n top]
set pd [mos XPD $x_inverter $diff_n top]
set pu [mos XPU $x_inverter [expr {$height - $diff_n}] bottom]

# Rails, taps and well
rect metal1 0 -0.24 $width 0.24
rect metal1 0 [expr {$height-0.24}] $width [expr {$height+0.24}]
tap p 0.3 [expr {$width-0.2}] 0
tap n 0.3 [expr {$width-0.2}] $height
rect nwell 0 [expr {[dict get $pu yb]-0.5}] [expr {$x_inverter+0.72}] [expr {$height+0.4}]
to_rail $pd right 0
to_rail $pu right $height

# Inverter input
# The gate contacts of the two devices sit closer than poly and npc spacing allow, so
# poly and npc are filled between them and the input is one gate.
set y_in_low [dict get $pd gy]
set y_in_high [dict get $pu gy]
rect poly [expr {$x_inverter-0.25}] [dict get $pd yt] [expr {$x_inverter+0.25}] [dict get $pu yb]
rect npc [expr {$x_inverter-0.185}] [expr {$y_in_low-0.1}] [expr {$x_inverter+0.185}] [expr {$y_in_high+0.1}]
rect metal1 [expr {$x_inverter-0.23}] [expr {$y_in_low-0.115}] [expr {$x_inverter+0.23}] [expr {$y_in_high+0.115}]

# Inverter output
# The drains meet on a jog left of the gate contacts, which also takes the pass gate.
set jog_x [expr {$x_inverter - 0.57}]
set pg_x1 [lindex [strip $pg right] 0]
rect metal1 [expr {$jog_x-0.13}] [expr {$diff_n+0.05}] [expr {$jog_x+0.13}] [dict get $pu yt]
rect metal1 $pg_x1 [expr {$diff_n+0.05}] [lindex [strip $pd left] 1] [expr {$diff_n+0.38}]
rect metal1 [expr {$jog_x-0.13}] [expr {[dict get $pu yt]-0.33}] [lindex [strip $pu left] 1] [dict get $pu yt]

# Bitline
set y_bitline_via [expr {$diff_n + 0.25}]
set bl_x2 [lindex [strip $pg left] 1]
rect metal1 [expr {$x_bitline-0.16}] $diff_n $bl_x2 [expr {$diff_n+0.5}]
via1 $x_bitline $y_bitline_via
rect metal2 [expr {$x_bitline-0.16}] 0 [expr {$x_bitline+0.16}] $height

# Word line
set y_wordline [dict get $pg gy]
via1 $x_pass $y_wordline
via2 $x_pass $y_wordline
rect metal3 0 [expr {$y_wordline-0.2}] $width [expr {$y_wordline+0.2}]

# Ports
port_at IN metal1 $x_inverter [expr {($y_in_low+$y_in_high)/2.0}]
port_at OUT metal1 $jog_x [expr {$diff_n+1.2}]
port_at BL metal2 $x_bitline [expr {$height/2.0}]
port_at WL metal3 [expr {$width/2.0}] $y_wordline
port_at VDD metal1 0.15 $height
port_at VSS metal1 0.15 0

# BITCELL
# The input vias of the two halves sit at the two gate contacts, one per side, so the
# cross-coupled nodes pass each other on metal2 at different heights.
load ricbo_bitcell
box 0um 0um 0um 0um
getcell ricbo_halfcell child 0 0 parent 0um 0um
identify XLEFT
box 0um 0um 0um 0um
getcell ricbo_halfcell h child 0 0 parent [f [expr {2*$width}]]um 0um
identify XRIGHT

# The vias on the output jogs lean outwards, clear of the pull-down drain strips.
set right_inverter [expr {2*$width - $x_inverter}]
set left_jog [expr {$jog_x - 0.03}]
set right_jog [expr {2*$width - $left_jog}]

# q, left output to right input, high
via1 $left_jog $y_in_high
via1 $right_inverter $y_in_high
rect metal2 $left_jog [expr {$y_in_high-0.13}] $right_inverter [expr {$y_in_high+0.13}]

# qb, right output to left input, low
via1 $right_jog $y_in_low
via1 $x_inverter $y_in_low
rect metal2 $x_inverter [expr {$y_in_low-0.13}] $right_jog [expr {$y_in_low+0.13}]

port_at BL metal2 $x_bitline [expr {$height/2.0}]
port_at BLB metal2 [expr {2*$width - $x_bitline}] [expr {$height/2.0}]
port_at WL metal3 $width $y_wordline
port_at VDD metal1 $width $height
port_at VSS metal1 $width 0

# OUTPUT
file mkdir $out_dir
foreach cell {ricbo_halfcell ricbo_bitcell} {
    load $cell
    select top cell
    drc catchup
    puts "$cell: box [box values], Magic DRC count (default style): [drc list count total]"
    gds write [file join $out_dir $cell.gds]
}
quit -noprompt
