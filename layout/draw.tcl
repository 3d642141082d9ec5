proc f {v} { format %.3f $v }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}

proc at {layer x y hw hh} {
    rect $layer [expr {$x-$hw}] [expr {$y-$hh}] [expr {$x+$hw}] [expr {$y+$hh}]
}

proc via1 {x y} {
    at metal1 $x $y 0.16 0.16
    at metal2 $x $y 0.16 0.16
    at via1 $x $y 0.13 0.13
}

proc via2 {x y} {
    at metal2 $x $y 0.24 0.15
    at metal3 $x $y 0.19 0.19
    at via2 $x $y 0.14 0.14
}

proc via3 {x y} {
    at metal3 $x $y 0.2 0.2
    at metal4 $x $y 0.2 0.2
    at via3 $x $y 0.16 0.16
}

# Labels need a shape of their own in the top cell
proc label_at {name layer x y} {
    at $layer $x $y 0.1 0.1
    box [f $x]um [f $y]um [f $x]um [f $y]um
    label $name c $layer
}

# Substrate or well tap strip with a contact row, local interconnect and metal1
proc tap {kind x1 x2 y} {
    if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    rect $d $x1 [expr {$y-0.205}] $x2 [expr {$y+0.205}]
    rect $c [expr {$x1+0.12}] [expr {$y-0.085}] [expr {$x2-0.12}] [expr {$y+0.085}]
    rect locali [expr {$x1+0.04}] [expr {$y-0.085}] [expr {$x2-0.04}] [expr {$y+0.085}]
    rect mcon [expr {$x1+0.12}] [expr {$y-0.085}] [expr {$x2-0.12}] [expr {$y+0.085}]
}

# Diffusion bottom and top, generator origin and gate-contact height of a MOS whose
# diffusion edge is at y: a device with its gate contact on top sits on y, one with the
# contact below hangs from y.
proc mos_frame {kind w y gate} {
    set shift [expr {$kind eq "nfet" ? 0.155 : 0.18}]
    set pad [expr {$kind eq "nfet" ? 0.275 : 0.32}]
    if {$gate eq "top"} {
        set yb $y
        set yt [expr {$y + $w}]
        set oy [expr {$yb + $w/2.0 + $shift}]
        set gy [expr {$yt + $pad}]
    } else {
        set yt $y
        set yb [expr {$y - $w}]
        set oy [expr {$yb + $w/2.0 - $shift}]
        set gy [expr {$yb - $pad}]
    }
    return [list $yb $yt $oy $gy]
}

# Generator parameters of a MOS with no guard ring and its gate contact on one side
proc mos_params {kind w l gate} {
    set p [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    dict set p w $w
    dict set p l $l
    dict set p guard 0
    dict set p topc [expr {$gate eq "top"}]
    dict set p botc [expr {$gate eq "bottom"}]
    return $p
}
