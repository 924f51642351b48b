# ============================================================================
# timing.tcl : timing capacitors, comparator row and PMOS mirrors
# ============================================================================

# The part is drawn relative to its lower-left corner. The helpers below take
# part coordinates and add the origin held in timing_ox and timing_oy.

set timing_ox 0.0
set timing_oy 0.0

# ----------------------------------------------------------------------------
# Offset helpers
# ----------------------------------------------------------------------------

proc timing_round {v} { expr {round($v * 1000.0) / 1000.0} }

proc timing_x {x} { timing_round [expr {$::timing_ox + $x}] }
proc timing_y {y} { timing_round [expr {$::timing_oy + $y}] }

proc timing_rect {layer x1 y1 x2 y2} {
    rect $layer [timing_x $x1] [timing_y $y1] [timing_x $x2] [timing_y $y2]
}

proc timing_erase {layer x1 y1 x2 y2} {
    box [timing_x $x1] [timing_y $y1] [timing_x $x2] [timing_y $y2]
    erase $layer
}

proc timing_wire {layer w x1 y1 x2 y2} {
    wire $layer $w [timing_x $x1] [timing_y $y1] [timing_x $x2] [timing_y $y2]
}

proc timing_via {n x y} { via$n [timing_x $x] [timing_y $y] }

# TopVia1 is painted 0.62 um square so that Magic cuts one 0.42 um via with
# 0.1 um of Metal5 around it.
proc timing_via5 {x y} {
    timing_rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

proc timing_pad {x y} {
    timing_rect metal2 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
}

proc timing_ptap {x1 y1 x2 y2} { ptap_strip [timing_x $x1] [timing_y $y1] [timing_x $x2] [timing_y $y2] }
proc timing_ntap {x1 y1 x2 y2} { ntap_strip [timing_x $x1] [timing_y $y1] [timing_x $x2] [timing_y $y2] }

# MOS placed at part coordinates; terminal centres come back in part
# coordinates as well
proc timing_mos {type name x y w l} {
    set m [mos $type $name [timing_x $x] [timing_y $y] $w $l]
    set out [dict create]
    foreach key {D S G GB} {
        lassign [dict get $m $key] px py
        dict set out $key [list [timing_round [expr {$px - $::timing_ox}]] [timing_round [expr {$py - $::timing_oy}]]]
    }
    return $out
}

proc timing_cap {name x y w l} {
    box [timing_x $x] [timing_y $y] [timing_x $x] [timing_y $y]
    magic::gencell sg13g2::cap_cmim $name w $w l $l
}

# M2 drop from a via on a device terminal to an M1 track, with the via
proc timing_drop {x y1 y2} {
    timing_via 1 $x $y1
    timing_wire metal2 0.3 $x $y1 $x $y2
    timing_via 1 $x $y2
}

# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------

# Dummy ring of 2.1 um strips, then two rows A B B A / B A A B of 13 um units
# with a 3.4 um channel round them and between the rows. The TopMetal1
# wiring has 180 degree symmetry that swaps A and B, so both branches see the
# same plate wiring.

set timing_cap_width  71.4
set timing_cap_height 45.2

proc timing_rot {x1 y1 x2 y2} {
    list [expr {$::timing_cap_width - $x2}] [expr {$::timing_cap_height - $y2}] \
         [expr {$::timing_cap_width - $x1}] [expr {$::timing_cap_height - $y1}]
}

proc timing_caps {} {
    set unit 14.2
    set strip 3.3
    set columns {6.7 21.3 35.9 50.5}
    set rows    {6.7 24.3}

    # dummy ring, all plates on VSS
    set index 0
    foreach y {0 41.9} {
        foreach x {0 68.1} { timing_cap timing_cd[incr index] $x $y 2.1 2.1 }
        foreach x $columns  { timing_cap timing_cd[incr index] $x $y 13 2.1 }
    }
    foreach x {0 68.1} {
        foreach y $rows { timing_cap timing_cd[incr index] $x $y 2.1 13 }
    }

    # matched units, bottom row first
    set pattern {{B A A B} {A B B A}}
    set count(A) 0
    set count(B) 0
    foreach y $rows line $pattern {
        foreach x $columns unit_net $line {
            timing_cap timing_c[string tolower $unit_net][incr count($unit_net)] $x $y 13 13
        }
    }

    # Metal5 bottom plates joined into one VSS sheet. The sheet is erased
    # again over the units, which carry their own Metal5, to keep parent paint
    # off the generated cells.
    timing_rect metal5 0 0 $::timing_cap_width $::timing_cap_height
    foreach x {0 68.1} { foreach y {0 41.9} { timing_erase metal5 $x $y [expr {$x + $strip}] [expr {$y + $strip}] } }
    foreach x $columns {
        foreach y {0 41.9} { timing_erase metal5 $x $y [expr {$x + $unit}] [expr {$y + $strip}] }
        foreach y $rows    { timing_erase metal5 $x $y [expr {$x + $unit}] [expr {$y + $unit}] }
    }
    foreach x {0 68.1} { foreach y $rows { timing_erase metal5 $x $y [expr {$x + $strip}] [expr {$y + $unit}] } }

    # dummy top plates: one TopMetal1 band round the ring
    timing_rect metal6 0.8 0.8 70.6 2.5
    timing_rect metal6 0.8 42.7 70.6 44.4
    timing_rect metal6 0.8 0.8 2.5 44.4
    timing_rect metal6 68.9 0.8 70.6 44.4
    foreach {x y} {5.0 1.65  66.4 1.65  5.0 43.55  66.4 43.55
                   1.65 5.0  1.65 22.6  1.65 40.2  69.75 5.0  69.75 22.6  69.75 40.2} {
        timing_via5 $x $y
    }

    # CB half of the plate wiring; its rotation is the CA half
    set half {
        4.15 11.8  8.0  15.8
        4.15 11.8  5.85 41.05
        4.15 39.35 30.4 41.05
        26.4 37.2  30.4 41.05
        11.8 21.75 30.4 23.45
        11.8 23.0  15.8 25.6
        26.4 19.6  30.4 22.2
        34.0 29.4  37.4 33.4
    }
    foreach {x1 y1 x2 y2} $half {
        timing_rect metal6 $x1 $y1 $x2 $y2
        timing_rect metal6 {*}[timing_rot $x1 $y1 $x2 $y2]
    }

    # plate stacks down to Metal2, each on an island cut out of the sheet
    foreach {x y} {5.0 22.6  66.4 22.6} {
        timing_erase metal5 [expr {$x - 0.91}] [expr {$y - 0.91}] [expr {$x + 0.91}] [expr {$y + 0.91}]
        timing_via 2 $x $y
        timing_via 3 $x $y
        timing_via 4 $x $y
        timing_via5 $x $y
    }
}

# ----------------------------------------------------------------------------
# Comparator row
# ----------------------------------------------------------------------------

# N devices are stacked with the channel along x: DUM N4 N0 N7 DUM from the
# bottom, with the footers (dummy NF4 NF0 NF7 dummy) in a column on the right.
# N4 and N7 sit either side of N0 so that both comparators copy it alike.

proc timing_comparators {} {
    set bx 0.6
    set rows_y 45.9
    set pitch 3.04
    set names {dummy n4 n0 n7 dummy}
    set footers {dummy nf4 nf0 nf7 dummy}

    # substrate ring
    timing_ptap $bx 44.3 [expr {$bx + 18.99}] 45.4
    timing_ptap $bx 61.3 [expr {$bx + 18.99}] 62.4
    timing_ptap $bx 44.3 [expr {$bx + 1.1}] 62.4
    timing_ptap [expr {$bx + 17.89}] 44.3 [expr {$bx + 18.99}] 62.4

    set result [dict create]
    for {set k 0} {$k < 5} {incr k} {
        set y [expr {$rows_y + $k * $pitch}]
        set cy [expr {$y + 1.37}]
        set n [timing_mos nmos timing_[lindex $names $k]$k [expr {$bx + 1.6}] $y 2 14]
        set f [timing_mos nmos timing_[lindex $footers $k]f$k [expr {$bx + 16.58}] [expr {$cy - 0.87}] 1 0.13]
        dict set result [lindex $names $k] $n
        dict set result [lindex $footers $k] $f

        # N source to footer drain, footer source to the ring
        set ns [lindex [dict get $n S] 0]
        set fd [lindex [dict get $f D] 0]
        set fs [lindex [dict get $f S] 0]
        timing_rect metal1 [expr {$ns - 0.13}] [expr {$cy - 0.15}] [expr {$fd + 0.13}] [expr {$cy + 0.15}]
        timing_rect metal1 [expr {$fs - 0.13}] [expr {$cy - 0.15}] [expr {$bx + 17.99}] [expr {$cy + 0.15}]

        # The small footers' unused gate contact is under the Metal1 minimum
        # area, so it is lengthened away from the device.
        set fg [lindex [dict get $f G] 0]
        if {$k == 0} {
            timing_rect metal1 [expr {$fg - 0.13}] [expr {$cy + 0.64}] [expr {$fg + 0.13}] [expr {$cy + 1.0}]
        } else {
            timing_rect metal1 [expr {$fg - 0.13}] [expr {$cy - 1.0}] [expr {$fg + 0.13}] [expr {$cy - 0.64}]
        }
    }

    # row end dummies: drain to the left ring, source and footer across to the
    # right ring, gates to the bottom and top strips
    foreach k {0 4} {
        set cy [expr {$rows_y + $k * $pitch + 1.37}]
        timing_rect metal1 [expr {$bx + 1.0}] [expr {$cy - 0.15}] [expr {$bx + 1.88}] [expr {$cy + 0.15}]
        timing_rect metal1 [expr {$bx + 16.0}] [expr {$cy - 0.15}] [expr {$bx + 17.99}] [expr {$cy + 0.15}]
    }
    set gx [expr {$bx + 10.4}]
    set fx [expr {$bx + 16.985}]
    timing_rect metal1 $gx 45.3 [expr {$gx + 1.0}] [expr {$rows_y + 0.23}]
    timing_rect metal1 [expr {$fx - 0.13}] 45.3 [expr {$fx + 0.13}] [expr {$rows_y + 0.5 + 0.23}]
    set top_row [expr {$rows_y + 4 * $pitch}]
    timing_rect metal1 $gx [expr {$top_row + 2.51}] [expr {$gx + 1.0}] 61.4
    timing_rect metal1 [expr {$fx - 0.13}] [expr {$top_row + 0.5 + 1.51}] [expr {$fx + 0.13}] 61.4

    # drain fingers over the channel to their M2 drops
    foreach k {1 2 3} x {3.6 4.6 5.6} {
        set cy [expr {$rows_y + $k * $pitch + 1.37}]
        timing_rect metal1 [expr {$bx + 1.62}] [expr {$cy - 0.15}] [expr {$x + 0.2}] [expr {$cy + 0.15}]
        timing_via 1 $x $cy
    }

    # footer gates: a via above each gate contact
    foreach k {1 2 3} {
        set cy [expr {$rows_y + $k * $pitch + 1.37}]
        timing_rect metal1 [expr {$fx - 0.13}] [expr {$cy + 0.64}] [expr {$fx + 0.13}] [expr {$cy + 1.2}]
        timing_via 1 $fx [expr {$cy + 1.2}]
    }

    # comparator gates: vias on the upper gate contact rows
    foreach k {1 2 3} x {7.1 8.6 10.1} {
        timing_via 1 $x [expr {$rows_y + $k * $pitch + 1.37 + 1.22}]
    }
    return $result
}

# ----------------------------------------------------------------------------
# PMOS mirrors
# ----------------------------------------------------------------------------

# Two rows in one NWell, both on a 4.5 um pitch. The 2/2 row sits 0.3 um to
# the right of the 4/3 row so that its drain drops pass between the 4/3
# row's own vias.

# One PMOS row of six on a 4.5 um pitch: a dummy at each end, one gate bar
# over the four inner devices and the diode (the third) joined to it. Sources
# and the dummies' drains drop to the N-well tie strip at tap.
proc timing_pmos_row {names x y w l tap} {
    set result [dict create]
    for {set i 0} {$i < 6} {incr i} {
        set m [timing_mos pmos timing_[lindex $names $i] [expr {$x + $i * 4.5}] $y $w $l]
        dict set result [lindex $names $i] $m
        lassign [dict get $m S] sx sy
        timing_via 1 $sx $sy
        timing_wire metal2 0.3 $sx $sy $sx $tap
        timing_via 1 $sx $tap
        lassign [dict get $m D] dx dy
        timing_via 1 $dx $dy
    }
    foreach name [list [lindex $names 0] [lindex $names end]] {
        lassign [dict get $result $name D] dx dy
        timing_wire metal2 0.3 $dx $dy $dx $tap
        timing_via 1 $dx $tap
        lassign [dict get $result $name S] sx sy
        lassign [dict get $result $name G] gx gy
        timing_rect metal1 [expr {$sx - 0.34}] [expr {$gy - 0.41}] [expr {$sx + 0.13}] [expr {$gy + 0.08}]
    }
    set reach [expr {$l / 2.0 - 0.02}]
    set gy [lindex [dict get $result [lindex $names 1] G] 1]
    timing_rect metal1 [expr {[lindex [dict get $result [lindex $names 1] G] 0] - $reach}] [expr {$gy - 0.08}] \
                       [expr {[lindex [dict get $result [lindex $names 4] G] 0] + $reach}] [expr {$gy + 0.08}]
    lassign [dict get $result [lindex $names 2] D] dx dy
    timing_rect metal1 [expr {$dx - 0.13}] [expr {$dy + $w / 2.0 - 0.2}] [expr {$dx + 0.13}] [expr {$gy + 0.08}]
    return $result
}

proc timing_mirrors {} {
    set px 22.5
    set py 51.32

    timing_rect nwell [expr {$px - 0.3}] [expr {$py - 0.3}] [expr {$px + 30.3}] [expr {$py + 11.38}]
    timing_ntap $px $py [expr {$px + 30}] [expr {$py + 1.1}]
    timing_ntap $px [expr {$py + 9.98}] [expr {$px + 30}] [expr {$py + 11.08}]
    timing_ntap $px $py [expr {$px + 1.1}] [expr {$py + 11.08}]
    timing_ntap [expr {$px + 28.9}] $py [expr {$px + 30}] [expr {$py + 11.08}]
    set low_tap  [expr {$py + 0.55}]
    set high_tap [expr {$py + 10.53}]

    # 4/3 row: XPD1 P6 P3 P4 P7 XPD2, copies of P3 symmetric about its centre
    set result [timing_pmos_row {pd1 p6 p3 p4 p7 pd2} [expr {$px + 1.6}] [expr {$py + 1.6}] 4 3 $low_tap]

    # 2/2 row: dummy P5 P0 P1 P8 dummy, P0 central between its copies
    set small [timing_pmos_row {pu1 p5 p0 p1 p8 pu2} [expr {$px + 2.4}] [expr {$py + 6.74}] 2 2 $high_tap]
    return [dict merge $result $small]
}

# ----------------------------------------------------------------------------
# Discharge switches
# ----------------------------------------------------------------------------

# N5 and N6 are 1/1 devices centred under the DA and DB pads. There is no
# room for a tie strip between them at this length, so each source drops on
# Metal2 to the strip under the edge of the dummy ring, which also serves as
# their substrate tie.
proc timing_switches {} {
    timing_ptap 53.5 44.3 71.0 45.4
    timing_ptap 69.9 44.3 71.0 47.2
    set result [dict create]
    foreach name {n5 n6} x {53.565 56.565} {
        set m [timing_mos nmos timing_$name $x 45.9 1 1]
        dict set result $name $m
        lassign [dict get $m S] sx sy
        timing_drop $sx $sy 44.85
        lassign [dict get $m G] gx gy
        timing_via 1 $gx $gy
    }
    return $result
}

# ----------------------------------------------------------------------------
# The part
# ----------------------------------------------------------------------------

proc timing_part {x0 y0} {
    set ::timing_ox $x0
    set ::timing_oy $y0

    timing_caps
    set n [timing_comparators]
    set p [timing_mirrors]
    set s [timing_switches]

    # M1 tracks under the capacitor array; CA and CB lowest so that the
    # plate risers cross no other drop
    set track [dict create CA 35.0 CB 35.9 TA 36.8 TB 37.7 VB1 38.6 VB2 39.5 \
                           VA 40.4 ND 41.3 VDD 42.2 PDB 43.1]
    set reach [dict create \
        CA  {7.1 66.4}   CB  {5.0 56.715}  TA  {3.6 29.86}  TB  {5.6 43.36} \
        VB1 {4.6 61.0}   VB2 {33.56 62.2} VA  {38.06 63.4} ND  {38.86 64.6} \
        VDD {12.6 65.8}  PDB {20.4 67.0}]
    dict for {net y} $track {
        lassign [dict get $reach $net] xa xb
        timing_wire metal1 0.3 $xa $y $xb $y
    }

    # plate risers
    timing_wire metal2 0.3 5.0 22.6 5.0 [dict get $track CB]
    timing_via 1 5.0 [dict get $track CB]
    timing_wire metal2 0.3 66.4 22.6 66.4 [dict get $track CA]
    timing_via 1 66.4 [dict get $track CA]

    # comparator row drops and top pins
    set top 61.85
    set cy [dict create 1 50.31 2 53.35 3 56.39]
    timing_drop 3.6  [dict get $cy 1] [dict get $track TA]
    timing_wire metal2 0.3 3.6 [dict get $cy 1] 3.6 $top
    timing_drop 4.6  [dict get $cy 2] [dict get $track VB1]
    timing_drop 5.6  [dict get $cy 3] [dict get $track TB]
    timing_wire metal2 0.3 5.6 [dict get $cy 3] 5.6 $top
    timing_wire metal2 0.3 7.1 $top 7.1 [dict get $track CA]
    timing_via 1 7.1 [dict get $track CA]
    timing_wire metal2 0.3 8.6 [expr {[dict get $cy 2] + 1.22}] 8.6 $top
    timing_wire metal2 0.3 10.1 $top 10.1 [dict get $track CB]
    timing_via 1 10.1 [dict get $track CB]

    # NF0 gate on VDD, NF4 and NF7 gates on PDB
    set fx 17.585
    timing_wire metal2 0.3 $fx [expr {[dict get $cy 2] + 1.2}] 12.6 [expr {[dict get $cy 2] + 1.2}]
    timing_wire metal2 0.3 12.6 [expr {[dict get $cy 2] + 1.2}] 12.6 [dict get $track VDD]
    timing_via 1 12.6 [dict get $track VDD]
    foreach k {1 3} {
        timing_wire metal2 0.3 $fx [expr {[dict get $cy $k] + 1.2}] 20.4 [expr {[dict get $cy $k] + 1.2}]
    }
    timing_wire metal2 0.3 20.4 $top 20.4 [dict get $track PDB]
    timing_via 1 20.4 [dict get $track PDB]

    # mirror drains
    foreach {name net} {p6 CA p3 VB2 p4 VA p7 CB p5 TA p0 VB1 p1 ND p8 TB} {
        lassign [dict get $p $name D] dx dy
        timing_wire metal2 0.3 $dx $dy $dx [dict get $track $net]
        timing_via 1 $dx [dict get $track $net]
    }
    timing_via 1 51.9 51.87
    timing_wire metal2 0.3 51.9 51.87 51.9 [dict get $track VDD]
    timing_via 1 51.9 [dict get $track VDD]

    # switch drains and gates
    foreach {name net pin} {n5 CA DA n6 CB DB} {
        lassign [dict get $s $name D] dx dy
        timing_drop $dx $dy [dict get $track $net]
        lassign [dict get $s $name G] gx gy
        timing_wire metal2 0.3 $gx $gy $gx $top
    }

    # substrate ties to the Metal5 sheet
    foreach x {1.15 15.0 19.04 55.85 68.6} {
        stack [timing_x $x] [timing_y 44.85] 5
    }

    # pads on the top edge
    set pins [dict create]
    foreach {net x} {TA 3.6 TB 5.6 CA 7.1 VREFI 8.6 CB 10.1 VSS 14.0 PDB 20.4 \
                     VDD 38.0 DA 54.405 DB 57.405} {
        timing_pad $x $top
        dict lappend pins $net [list [timing_x $x] [timing_y $top]]
    }
    timing_via 1 14.0 $top
    timing_via 1 38.0 $top

    # pads on the right edge, fed in a staircase from the tracks
    foreach {net x y} {VB1 61.0 61.6  VB2 62.2 60.1  VA 63.4 58.6  ND 64.6 57.1 \
                       VDD 65.8 55.6  PDB 67.0 54.1} {
        timing_wire metal2 0.3 $x [dict get $track $net] $x $y
        timing_via 1 $x [dict get $track $net]
        timing_wire metal2 0.4 $x $y 70.4 $y
        timing_pad 70.4 $y
        dict lappend pins $net [list [timing_x 70.4] [timing_y $y]]
    }
    timing_via 1 70.45 46.6
    timing_pad 70.45 46.6
    dict lappend pins VSS [list [timing_x 70.45] [timing_y 46.6]]

    return [dict create \
        box     [list $x0 $y0 [timing_x 71.4] [timing_y 62.7]] \
        keepout [list [list $x0 $y0 [timing_x $::timing_cap_width] [timing_y $::timing_cap_height]]] \
        pins    $pins]
}
