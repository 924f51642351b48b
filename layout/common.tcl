# ============================================================================
# common.tcl : drawing helpers for the tick layout scripts
# ============================================================================

# Coordinates are microns (the kit's magicrc sets that unit). Every helper
# paints into the edit cell.

# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# wire of width w between two points on one axis
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    } elseif {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    } else {
        error "wire $layer from ($x1,$y1) to ($x2,$y2) is not straight"
    }
}

# ----------------------------------------------------------------------------
# Vias, centred on a point
# ----------------------------------------------------------------------------

proc via1 {x y} { rect via1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
proc via2 {x y} { rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
proc via3 {x y} { rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
proc via4 {x y} { rect via4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }

# stack from metal1 up to metal n
proc stack {x y top} {
    for {set n 1} {$n < $top} {incr n} { via$n $x $y }
}

# ----------------------------------------------------------------------------
# Substrate and well ties
# ----------------------------------------------------------------------------

# A tie strip is at least 1.1 um across: diffusion over the whole box, the
# contact row 0.2 um inside it and Metal1 0.1 um inside it.
proc ptap_strip {x1 y1 x2 y2} {
    rect ptap $x1 $y1 $x2 $y2
    rect ptapc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# NWell reaches 0.3 um past the strip (0.24 is the least that NW.e allows)
proc ntap_strip {x1 y1 x2 y2} {
    rect nwell [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    rect ntap $x1 $y1 $x2 $y2
    rect ntapc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# ----------------------------------------------------------------------------
# Devices from the kit's generators
# ----------------------------------------------------------------------------

# A sg13_lv MOS with nf 1 is drawn with its channel length along x: D on the
# left, S on the right, and gate contact rows above and below. It is placed
# with its lower-left corner at (x, y). The result holds the centres of the
# terminals' Metal1 (D, S, G above, GB below) and the box. The generator
# is told to draw no Metal2 on the terminals, which breaks M2 rules on small
# devices.
proc mos {type name x y w l} {
    box $x $y $x $y
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 viasrc 0 viadrn 0 viagate 0
    set hx [expr {$l / 2.0 + ($type eq "pmos" ? 0.65 : 0.34)}]
    set hy [expr {$w / 2.0 + 0.37}]
    set cx [expr {$x + $hx}]
    set cy [expr {$y + $hy}]
    set sd [expr {$l / 2.0 + 0.19}]
    set gy [expr {$w / 2.0 + 0.22}]
    return [dict create \
        D   [list [expr {$cx - $sd}] $cy] \
        S   [list [expr {$cx + $sd}] $cy] \
        G   [list $cx [expr {$cy + $gy}]] \
        GB  [list $cx [expr {$cy - $gy}]] \
        box [list $x $y [expr {$cx + $hx}] [expr {$cy + $hy}]]]
}

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

# a port label on a drawn pad of the edit cell
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    label $name c $layer
    port make
}
