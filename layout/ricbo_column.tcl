# FLOORPLAN
# Two rows of hand-drawn diffusion chains around the test clamp. The lower row holds the
# flop but its complement inverter, the upper row that inverter, the write driver and the
# precharge, so dq is the only flop net to cross the clamp. The clamp is turned so that
# its fingers run across the strip, with VDD rails over its end sources.
set width 6.2
set x_bl 0.3
set x_blb 5.9
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout/ricbo_column.gds"}]

source [file join [file dirname [info script]] draw.tcl]

# DRAWING HELPERS
proc hwire {layer x1 x2 y {hw 0.07}} {
    rect $layer [expr {min($x1,$x2)-$hw}] [expr {$y-$hw}] [expr {max($x1,$x2)+$hw}] [expr {$y+$hw}]
}
proc vwire {layer x y1 y2 {hw 0.07}} {
    rect $layer [expr {$x-$hw}] [expr {min($y1,$y2)-$hw}] [expr {$x+$hw}] [expr {max($y1,$y2)+$hw}]
}

# Via2 with its metal2 long in y, so it fits between vertical metal2 wires
proc via2v {x y} {
    at metal2 $x $y 0.14 0.185
    at metal3 $x $y 0.19 0.19
    at via2 $x $y 0.14 0.14
}

proc strap {y} {
    global width
    rect metal3 0 [expr {$y-0.15}] $width [expr {$y+0.15}]
}

# mcon with its metal1 landing
proc mcon_at {x y} {
    at mcon $x $y 0.085 0.085
    at metal1 $x $y 0.115 0.145
}

# Local interconnect track
proc track {y x1 x2} {
    hwire locali $x1 $x2 $y 0.085
}

# Poly contact with its li pad, long in x
proc pcon {x y {half 0.135}} {
    at polycont $x $y 0.085 0.085
    at poly $x $y $half 0.165
    at locali $x $y 0.165 0.085
}

# DIFFUSION CHAINS
# A chain is a list of regions and gates: a region is a net name (contacted) or "-"
# (uncontacted, wide enough for a poly contact beside the next gate), a gate is {NAME W L}.
# A region where the widths step is longer, and a trailing ! gives a region that length
# too, to keep an n chain in line with its stepped p chain. Under each gate the diffusion has
# the gate's width from the middle of one neighbouring region to the middle of the next,
# so a width step falls inside a contact. Up chains grow from y, down chains hang from it.
proc chain {kind x0 y dir items} {
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
    set x $x0
    set n [llength $items]
    set spans {}
    for {set i 0} {$i < $n} {incr i} {
        set item [lindex $items $i]
        if {$i % 2 == 0} {
            set length [expr {$item eq "-" ? 0.33 : 0.29}]
            if {[string index $item end] eq "!" || ($i > 0 && $i < $n-1 && [lindex $items $i-1 1] != [lindex $items $i+1 1])} {
                set length 0.33
            }
        } else {
            set length [lindex $item 2]
        }
        lappend spans [list $x [expr {$x + $length}]]
        set x [expr {$x + $length}]
    }
    set result [dict create]
    for {set i 1} {$i < $n} {incr i 2} {
        lassign [lindex $items $i] name w l
        lassign [lindex $spans [expr {$i-1}]] a1 a2
        lassign [lindex $spans [expr {$i+1}]] b1 b2
        set left [expr {$i == 1 ? $a1 : ($a1+$a2)/2.0}]
        set right [expr {$i == $n-2 ? $b2 : ($b1+$b2)/2.0}]
        # A wider gate reaches 0.25 into a stepped region, a narrower one crosses it.
        if {$i > 1} {
            set other [lindex $items $i-2 1]
            if {$other < $w} { set left [expr {$a2-0.25}] } elseif {$other > $w} { set left $a1 }
        }
        if {$i < $n-2} {
            set other [lindex $items $i+2 1]
            if {$other < $w} { set right [expr {$b1+0.25}] } elseif {$other > $w} { set right $b2 }
        }
        if {$dir eq "up"} { set y1 $y; set y2 [expr {$y+$w}] } else { set y1 [expr {$y-$w}]; set y2 $y }
        rect $diff $left $y1 $right $y2
        lassign [lindex $spans $i] g1 g2
        rect poly $g1 [expr {$y1-0.13}] $g2 [expr {$y2+0.13}]
        dict set result $name [dict create x [expr {($g1+$g2)/2.0}] y1 $y1 y2 $y2 l $l w $w]
    }
    for {set i 0} {$i < $n} {incr i 2} {
        set net [string trimright [lindex $items $i] !]
        if {$net eq "-"} continue
        set ws {}
        if {$i > 0} { lappend ws [lindex [lindex $items [expr {$i-1}]] 1] }
        if {$i < $n-1} { lappend ws [lindex [lindex $items [expr {$i+1}]] 1] }
        set w [tcl::mathfunc::min {*}$ws]
        lassign [lindex $spans $i] r1 r2
        set xc [expr {($r1+$r2)/2.0}]
        if {$dir eq "up"} { set c1 [expr {$y+0.06}]; set c2 [expr {$y+$w-0.06}] } else { set c1 [expr {$y-$w+0.06}]; set c2 [expr {$y-0.06}] }
        # An n chain's supply contact is a single one at its edge by the rail, clear of
        # gate contacts.
        if {$kind eq "n" && [string match VSS* $net]} {
            if {$dir eq "up"} { set c2 [expr {$c1 + 0.17}] } else { set c1 [expr {$c2 - 0.17}] }
        }
        rect $cont [expr {$xc-0.085}] $c1 [expr {$xc+0.085}] $c2
        rect locali [expr {$xc-0.085}] [expr {$c1-0.08}] [expr {$xc+0.085}] [expr {$c2+0.08}]
        dict set result "@$net" [dict create x $xc c1 $c1 c2 $c2]
    }
    return $result
}

# Contact column of a region: x, and the li/metal1 extent of its contact
proc cx {c net} { return [dict get $c "@$net" x] }
proc cy1 {c net} { return [dict get $c "@$net" c1] }
proc cy2 {c net} { return [dict get $c "@$net" c2] }
proc gx {c gate} { return [dict get $c $gate x] }

# mcons along a contact, with metal1 over it
proc contact_m1 {c net} {
    set x [cx $c $net]
    set y1 [cy1 $c $net]
    set y2 [cy2 $c $net]
    rect mcon [expr {$x-0.085}] $y1 [expr {$x+0.085}] $y2
    rect metal1 [expr {$x-0.115}] [expr {$y1-0.06}] [expr {$x+0.115}] [expr {$y2+0.06}]
}

# Metal1 from a contact to a rail or to another contact
proc m1_to {c net y} {
    contact_m1 $c $net
    set x [cx $c $net]
    rect metal1 [expr {$x-0.115}] [expr {min($y, [cy1 $c $net])}] [expr {$x+0.115}] [expr {max($y, [cy2 $c $net])}]
}

# Poly from a gate's diffusion edge to a contact at y
proc gate_pad {c gate y} {
    set x [gx $c $gate]
    set l [dict get $c $gate l]
    set y1 [dict get $c $gate y1]
    set y2 [dict get $c $gate y2]
    if {$y > $y2} {
        rect poly [expr {$x-$l/2.0}] $y2 [expr {$x+$l/2.0}] $y
    } else {
        rect poly [expr {$x-$l/2.0}] $y [expr {$x+$l/2.0}] $y1
    }
    pcon $x $y [expr {max(0.135, $l/2.0)}]
}

# RAILS
proc rail {y} {
    global width
    rect metal1 0 [expr {$y-0.24}] $width [expr {$y+0.24}]
}

# n-well tap with its contacts, li and metal1
proc ntap {x1 x2 y1 y2} {
    rect nsd $x1 $y1 $x2 $y2
    rect nsc [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
    rect locali [expr {$x1+0.04}] [expr {$y1+0.04}] [expr {$x2-0.04}] [expr {$y2-0.04}]
    rect mcon [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
    rect metal1 [expr {$x1+0.06}] [expr {$y1+0.09}] [expr {$x2-0.06}] [expr {$y2-0.09}]
}

load ricbo_column

# LOWER ROW: THE FLOP
# The clock buffers, then one chain from D to dq through both latches. Straps join each
# drain pair on metal1, and the gates take their nets from local interconnect tracks. The
# transmission gates' n and p gates take opposite clocks, so ckb and the inverter inputs
# run on three levels in the gap, and ck runs below the n diffusion and above the p
# diffusion, apart from ckb.
set vss_low 0.0
set ck_low 0.525
set n1 [expr {$ck_low + 0.275}]
set x_clock 0.18
set x_chain [expr {$x_clock + 1.17 + 0.27}]
set flop_n {D {XD3N 0.42 0.15} m {XD6N 0.42 0.15} mf {XD5N 0.42 0.3} VSS1! {XD4N 0.42 0.15} mb!
    {XD7N 0.42 0.15} s {XD10N 0.42 0.15} sf {XD9N 0.42 0.3} VSS2! {XD8N 0.42 0.15} dq}
set flop_p {D {XD3P 0.42 0.15} m {XD6P 0.42 0.15} mf {XD5P 0.42 0.3} VDD1 {XD4P 0.84 0.15} mb
    {XD7P 0.42 0.15} s {XD10P 0.42 0.15} sf {XD9P 0.42 0.3} VDD2 {XD8P 0.84 0.15} dq}
set nclock [chain n $x_clock $n1 up {ckb {XD1N 0.42 0.15} VSS0 {XD2N 0.42 0.15} ck}]
set nflop [chain n $x_chain $n1 up $flop_n]
set level(a) [expr {$n1 + 0.42 + 0.275}]
set level(b) [expr {$level(a) + 0.34}]
set level(c) [expr {$level(b) + 0.34}]
set p1 [expr {$level(c) + 0.32}]
set pclock [chain p $x_clock $p1 up {ckb {XD1P 0.84 0.15} VDD0 {XD2P 0.84 0.15} ck}]
set pflop [chain p $x_chain $p1 up $flop_p]
set ck_high [expr {$p1 + 0.84 + 0.32}]
set vdd_low [expr {$ck_high + 0.115 + 0.14 + 0.24}]

# supplies: VSS on metal1; VDD on li into the clamp's bottom source under the rail, or on
# metal1 where ck's upper track passes
m1_to $nclock VSS0 $vss_low
m1_to $nflop VSS1 $vss_low
m1_to $nflop VSS2 $vss_low
m1_to $pflop VDD1 $vdd_low
foreach {c net} [list $pclock VDD0 $pflop VDD2] {
    set x [cx $c $net]
    rect locali [expr {$x-0.085}] [cy1 $c $net] [expr {$x+0.085}] $vdd_low
    rect locali [expr {$x-0.085}] [expr {$vdd_low-0.085}] 1.0 [expr {$vdd_low+0.085}]
}

# drain straps, ck's reaching both of its tracks
foreach {nc pc nets} [list $nclock $pclock {ckb ck} $nflop $pflop {D m mf mb s sf}] {
    foreach net $nets {
        contact_m1 $nc $net
        contact_m1 $pc $net
        rect metal1 [expr {[cx $nc $net]-0.115}] [cy1 $nc $net] [expr {[cx $nc $net]+0.115}] [cy2 $pc $net]
    }
}
set x_ck [cx $nclock ck]
rect metal1 [expr {$x_ck-0.115}] [expr {$ck_low-0.115}] [expr {$x_ck+0.115}] [expr {$ck_high+0.115}]

# inverter gates share one poly line
foreach {nc pc gn gp k} [list $nclock $pclock XD1N XD1P a $nclock $pclock XD2N XD2P c \
        $nflop $pflop XD5N XD5P a $nflop $pflop XD4N XD4P c $nflop $pflop XD9N XD9P c \
        $nflop $pflop XD8N XD8P a] {
    set x [gx $nc $gn]
    set l [dict get $nc $gn l]
    rect poly [expr {$x-$l/2.0}] [dict get $nc $gn y2] [expr {$x+$l/2.0}] [dict get $pc $gp y1]
    pcon $x $level($k) [expr {max(0.135, $l/2.0)}]
}

# transmission gates: ck outside the diffusions, ckb's neighbouring pads joined in poly
foreach {c gate y} [list $nflop XD3N $level(b) $pflop XD3P $ck_high $nflop XD6N $ck_low \
        $pflop XD6P $level(b) $nflop XD7N $ck_low $pflop XD7P $level(b) $nflop XD10N $level(b) \
        $pflop XD10P $ck_high] {
    gate_pad $c $gate $y
}
foreach {a b} {XD3N XD6N XD7N XD10N} {
    rect poly [gx $nflop $a] [expr {$level(b)-0.165}] [gx $nflop $b] [expr {$level(b)+0.165}]
}

# tracks
set x_clk_via [expr {[cx $nclock VSS0] + 0.035}]
track $level(a) [gx $nclock XD1N] $x_clk_via
track $ck_low $x_ck [gx $nflop XD7N]
track $ck_high $x_ck [gx $pflop XD10P]
foreach y [list $ck_low $ck_high] { at mcon $x_ck $y 0.085 0.085 }
at metal1 $x_ck $ck_high 0.145 0.115
at metal1 $x_ck $ck_low 0.145 0.115
track $level(b) [cx $nclock ckb] [gx $nflop XD10N]
mcon_at [cx $nclock ckb] $level(b)
# XD2's contact sits a level up, clear of XD1's next to it
track $level(c) [cx $nclock ckb] [gx $nclock XD2N]
vwire locali [cx $nclock ckb] $level(b) $level(c) 0.085
track $level(c) [cx $nflop m] [gx $nflop XD4N]
mcon_at [cx $nflop m] $level(c)
track $level(a) [gx $nflop XD5N] [cx $nflop mb]
mcon_at [cx $nflop mb] $level(a)
track $level(a) [cx $nflop s] [gx $nflop XD8N]
mcon_at [cx $nflop s] $level(a)
# dq's contacts lie under BLB, so its strap runs further in, at x_dq_strap
set x_dq_strap 5.3
track $level(c) [gx $nflop XD9N] $x_dq_strap
mcon_at $x_dq_strap $level(c)

# CLK from its strap, the via narrow in x to clear BL and the ck strap
mcon_at $x_clk_via $level(a)
at metal1 $x_clk_via $level(a) 0.13 0.16
at metal2 $x_clk_via $level(a) 0.13 0.16
at via1 $x_clk_via $level(a) 0.13 0.13
set y_clk $level(a)
via2v $x_clk_via $y_clk
strap $y_clk

rail $vss_low
tap p 0.3 [expr {$width-0.3}] $vss_low

# dq: jogs off both contacts to its strap, and out on metal2 from a via beside it
set x_dq [cx $pflop dq]
contact_m1 $nflop dq
contact_m1 $pflop dq
set y_dq_low [expr {$n1 + 0.42 + 0.17}]
rect metal1 [expr {$x_dq_strap-0.115}] [expr {$y_dq_low-0.16}] [expr {$x_dq+0.115}] [expr {$y_dq_low+0.16}]
rect metal1 [expr {$x_dq-0.115}] [cy2 $nflop dq] [expr {$x_dq+0.115}] $y_dq_low
set x_dq_via 5.1
set x_dq_riser 4.3
set y_dq_via [expr {([cy1 $pflop dq] + [cy2 $pflop dq])/2.0}]
rect metal1 $x_dq_via [expr {$y_dq_via-0.16}] $x_dq [expr {$y_dq_via+0.16}]
rect metal1 [expr {$x_dq_strap-0.115}] $y_dq_low [expr {$x_dq_strap+0.115}] $y_dq_via
via1 $x_dq_via $y_dq_via

# CLAMP
# Eight 5 um fingers across the strip on one diffusion, regions r0 to r8 from the bottom:
# BL drains at r1 and r3, BLB drains at r5 and r7, VDD sources between and at both ends,
# where the rails lie over them. The fingers meet in a poly bar at the left.
set vdd_high [expr {$vdd_low + 8*0.44}]
set clamp_x1 0.85
set clamp_x2 5.85
rect pdiff $clamp_x1 [expr {$vdd_low-0.145}] $clamp_x2 [expr {$vdd_high+0.145}]
for {set k 0} {$k <= 8} {incr k} { set region($k) [expr {$vdd_low + 0.44*$k}] }
for {set k 1} {$k <= 8} {incr k} {
    set y [expr {$region($k) - 0.22}]
    rect poly 0.5 [expr {$y-0.075}] [expr {$clamp_x2+0.13}] [expr {$y+0.075}]
}
rect poly 0.5 [expr {$region(0)+0.145}] 0.775 [expr {$region(8)-0.145}]
for {set k 0} {$k <= 8} {incr k} {
    set y $region($k)
    if {$k % 2 == 0} {
        # sources stop short of the BLB drains' join at the right edge
        rect pdiffc 1.0 [expr {$y-0.085}] 5.55 [expr {$y+0.085}]
        rect locali 0.92 [expr {$y-0.085}] 5.63 [expr {$y+0.085}]
    } else {
        rect pdiffc 0.91 [expr {$y-0.085}] 5.79 [expr {$y+0.085}]
        rect locali 0.83 [expr {$y-0.085}] 5.87 [expr {$y+0.085}]
    }
}
# sources: rails over the ends, a metal1 spine at the right for the rest
foreach k {0 8} {
    rect mcon 1.0 [expr {$region($k)-0.085}] 5.55 [expr {$region($k)+0.085}]
}
set x_spine 5.45
rect metal1 [expr {$x_spine-0.115}] $vdd_low [expr {$x_spine+0.115}] $vdd_high
foreach k {2 4 6} { at mcon $x_spine $region($k) 0.085 0.085 }
# BL drains out to the left, BLB drains to the right
rect locali 0.215 [expr {$region(1)-0.085}] 0.92 [expr {$region(1)+0.085}]
rect locali 0.215 [expr {$region(3)-0.085}] 0.92 [expr {$region(3)+0.085}]
rect locali 0.215 [expr {$region(1)-0.085}] 0.385 [expr {$region(3)+0.085}]
at mcon $x_bl $region(2) 0.085 0.085
via1 $x_bl $region(2)
rect locali 5.8 [expr {$region(5)-0.085}] 5.985 [expr {$region(5)+0.085}]
rect locali 5.8 [expr {$region(7)-0.085}] 5.985 [expr {$region(7)+0.085}]
rect locali 5.815 [expr {$region(5)-0.085}] 5.985 [expr {$region(7)+0.085}]
at mcon $x_blb $region(6) 0.085 0.085
via1 $x_blb $region(6)
# CLAMP_N on the bar
set y_clamp_n $region(4)
pcon 0.53 $y_clamp_n 0.165
mcon_at 0.53 $y_clamp_n
rect metal1 0.415 [expr {$y_clamp_n-0.145}] 0.96 [expr {$y_clamp_n+0.145}]
via1 0.8 $y_clamp_n
via2v 0.8 $y_clamp_n
strap $y_clamp_n

# UPPER ROW: WRITE DRIVER, PRECHARGE AND OUTPUT INVERTER
# The write driver stacks and the precharge devices sit at the ends, under the bitlines.
set p2 [expr {$vdd_high + 0.145 + 0.27}]
set lev_pre [expr {$p2 + 0.84 + 0.32}]
set lev_q [expr {$lev_pre + 0.34}]
set lev_wren [expr {$lev_q + 0.34}]
set n2_top [expr {$lev_wren + 0.275 + 1}]
set vss_high [expr {$n2_top + 0.5}]
set height $vss_high

set pl [chain p 0.635 $p2 up {BL {XMP1 0.42 0.15} VDDa {XD11P 0.84 0.15} dqb}]
set nl [chain n 0.155 $n2_top down {BL {XMN1 1 0.15} - {XMN2 1 0.15} VSSa {XD11N 0.42 0.15} dqb}]
set x_right [expr {6.045 - 0.29*2 - 0.15*2 - 0.33}]
set nr [chain n $x_right $n2_top down {VSSb {XMN4 1 0.15} - {XMN3 1 0.15} BLB}]
set x_pright [expr {[gx $nr XMN4] - 0.075 - 0.29}]
set pr [chain p $x_pright $p2 up {VDDb {XMP2 0.42 0.15} BLB}]

# supplies
foreach {c net} [list $nl VSSa $nr VSSb] { m1_to $c $net $vss_high }
foreach {c net} [list $pl VDDa $pr VDDb] { m1_to $c $net $vdd_high }

# dqb strap
contact_m1 $nl dqb
contact_m1 $pl dqb
rect metal1 [expr {[cx $nl dqb]-0.115}] [cy1 $pl dqb] [expr {[cx $nl dqb]+0.115}] [cy2 $nl dqb]

# bitlines
foreach {c net x} [list $nl BL $x_bl $pl BL $x_bl $nr BLB $x_blb $pr BLB $x_blb] {
    contact_m1 $c $net
    set y [expr {([cy1 $c $net] + [cy2 $c $net])/2.0}]
    rect metal1 [expr {min($x, [cx $c $net])-0.115}] [expr {$y-0.145}] [expr {max($x, [cx $c $net])+0.115}] [expr {$y+0.145}]
    via1 $x $y
}

# gates
set x [gx $nl XD11N]
rect poly [expr {$x-0.075}] [dict get $pl XD11P y2] [expr {$x+0.075}] [dict get $nl XD11N y1]
# its contact sits right of the line, past dqb's track on the same level
set x_dq_pad [expr {$x + 0.64}]
rect poly [expr {$x-0.075}] [expr {$lev_q-0.075}] $x_dq_pad [expr {$lev_q+0.075}]
pcon $x_dq_pad $lev_q
gate_pad $nl XMN1 $lev_q
gate_pad $nr XMN3 $lev_q
gate_pad $nl XMN2 $lev_wren
gate_pad $nr XMN4 $lev_wren
gate_pad $pl XMP1 $lev_pre
gate_pad $pr XMP2 $lev_pre

# tracks: dqb to the BL stack, dq from its riser to the output inverter and the BLB stack
track $lev_q [gx $nl XMN1] [cx $nl dqb]
mcon_at [cx $nl dqb] $lev_q
track $lev_q $x_dq_pad [gx $nr XMN3]
mcon_at $x_dq_riser $lev_q
via1 $x_dq_riser $lev_q
hwire metal2 $x_dq_via $x_dq_riser $y_dq_via
vwire metal2 $x_dq_riser $y_dq_via $lev_q

# n-well taps in the middle of the row
ntap 2.2 4.5 $p2 [expr {$p2 + 0.45}]
rect metal1 2.26 $vdd_high 4.44 [expr {$p2 + 0.36}]

# PRE_N and WREN straps, from stacks at both ends
set y_pre $lev_pre
foreach x [list [gx $pl XMP1] [gx $pr XMP2]] {
    mcon_at $x $lev_pre
    via1 $x $lev_pre
    via2v $x $lev_pre
}
strap $y_pre
# WREN's strap lies over the driver diffusion, away from PRE_N's.
set y_wren [expr {$lev_wren + 0.8}]
foreach x [list [gx $nl XMN2] [gx $nr XMN4]] {
    mcon_at $x $lev_wren
    via1 $x $lev_wren
    vwire metal2 $x $lev_wren $y_wren
    via2v $x $y_wren
}
strap $y_wren

# RAILS, WELL AND SUPPLY JOINS
rail $vdd_low
rail $vdd_high
rail $vss_high
rect nwell 0 [expr {($n1 + 0.42 + $p1)/2.0}] $width [expr {$p2 + 0.84 + 0.4}]
# The VSS rails meet on metal2.
set x_vss 3.1
foreach y [list $vss_low $vss_high] { via1 $x_vss $y }
vwire metal2 $x_vss $vss_low $vss_high

# BITLINES
rect metal2 [expr {$x_bl-0.16}] 0 [expr {$x_bl+0.16}] $height
rect metal2 [expr {$x_blb-0.16}] 0 [expr {$x_blb+0.16}] $height

# PORTS
proc port_at {name layer x y} {
    label_at $name $layer $x $y
    port make
}
port_at VDD metal1 3.1 $vdd_low
port_at VSS metal1 1.5 $vss_low
port_at CLK metal3 3.1 $y_clk
port_at D metal1 [cx $nflop D] [expr {($n1 + $p1)/2.0}]
port_at PRE_N metal3 3.1 $y_pre
port_at CLAMP_N metal3 3.1 $y_clamp_n
port_at WREN metal3 3.1 $y_wren
port_at BL metal2 $x_bl [expr {$height/2.0}]
port_at BLB metal2 $x_blb [expr {$height/2.0}]
puts "column strip $width x [format %.3f $height] um"

# OUTPUT
select top cell
drc catchup
puts "Magic DRC count (default style): [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "DRC: $why"
    foreach b [lrange $boxes 0 3] { puts "    [lmap v $b {expr {$v*0.005}}]" }
}
file mkdir [file dirname $out]
gds write $out
quit -noprompt
