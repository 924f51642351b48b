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

# Dummy ring of 2.1 um strips round two rows of 13 um units, A A B B over
# B B A A. Each pair of one branch is a single TopMetal1 plate, and a
# grounded TopMetal1 cross between the pairs keeps every A plate away from
# every B plate. The centre column gap is widened to take the cross. The
# layout is mirror-symmetric about its centre line, which swaps A and B, so
# both branches see the same plate wiring. Each pair comes down to Metal2 on
# one stack at its outer edge.

set timing_cap_width  74.6
set timing_cap_height 45.2

# stacks of the four pairs, mirror images across the centre line
set timing_plate_stacks [dict create \
    CA_low  {5.0 13.8}  CB_low  {69.6 13.8} \
    CB_high {14.0 40.2} CA_high {60.6 40.2}]

proc timing_caps {} {
    set unit    14.2
    set strip   3.3
    set width   $::timing_cap_width
    set height  $::timing_cap_height
    set right   [expr {$width - $strip}]
    set top     [expr {$height - $strip}]
    set columns {6.7 21.3 39.1 53.7}
    set rows    {6.7 24.3}

    # dummy ring, all plates on VSS
    set index 0
    foreach y [list 0 $top] {
        foreach x [list 0 $right] { timing_cap timing_cd[incr index] $x $y 2.1 2.1 }
        foreach x $columns        { timing_cap timing_cd[incr index] $x $y 13 2.1 }
    }
    foreach x [list 0 $right] {
        foreach y $rows { timing_cap timing_cd[incr index] $x $y 2.1 13 }
    }

    # matched units, bottom row first
    set pattern {{A A B B} {B B A A}}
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
    timing_rect metal5 0 0 $width $height
    foreach x [list 0 $right] { foreach y [list 0 $top] { timing_erase metal5 $x $y [expr {$x + $strip}] [expr {$y + $strip}] } }
    foreach x $columns {
        foreach y [list 0 $top] { timing_erase metal5 $x $y [expr {$x + $unit}] [expr {$y + $strip}] }
        foreach y $rows         { timing_erase metal5 $x $y [expr {$x + $unit}] [expr {$y + $unit}] }
    }
    foreach x [list 0 $right] { foreach y $rows { timing_erase metal5 $x $y [expr {$x + $strip}] [expr {$y + $unit}] } }

    # dummy top plates: one TopMetal1 band round the ring
    set inner [expr {$width - 0.8}]
    timing_rect metal6 0.8 0.8 $inner 2.5
    timing_rect metal6 0.8 42.7 $inner 44.4
    timing_rect metal6 0.8 0.8 2.5 44.4
    timing_rect metal6 [expr {$width - 2.5}] 0.8 $inner 44.4

    # grounded cross, joined to the band at its four ends
    timing_rect metal6 36.44 0.8 38.16 44.4
    timing_rect metal6 0.8 21.78 $inner 23.42

    # band and cross down to the sheet
    set far [expr {$width - 5.0}]
    set edge [expr {$width - 1.65}]
    foreach {x y} [list 5.0 1.65  $far 1.65  5.0 43.55  $far 43.55 \
                        1.65 5.0  1.65 22.6  1.65 40.2  $edge 5.0  $edge 22.6  $edge 40.2 \
                        37.3 5.0  37.3 13.8  37.3 31.4  37.3 40.2 \
                        5.0 22.6  14.0 22.6  28.4 22.6  37.3 22.6  46.2 22.6  60.6 22.6  69.6 22.6] {
        timing_via5 $x $y
    }

    # pairs: the two plates of one branch bridged at mid-height
    foreach y $rows {
        set mid [expr {$y + 7.1}]
        foreach {xa xb} {20.1 22.1  52.5 54.5} {
            timing_rect metal6 $xa [expr {$mid - 0.85}] $xb [expr {$mid + 0.85}]
        }
    }

    # tabs from each pair out to its stack
    dict for {name point} $::timing_plate_stacks {
        lassign $point x y
        if {$y < 20} {
            set inside [expr {$x < 37.3 ? 7.5 : $width - 7.5}]
            timing_rect metal6 [expr {$x < 37.3 ? $x - 0.85 : $x + 0.85}] [expr {$y - 0.85}] $inside [expr {$y + 0.85}]
        } else {
            timing_rect metal6 [expr {$x - 0.85}] 37.7 [expr {$x + 0.85}] [expr {$y + 0.85}]
        }
    }

    # plate stacks down to Metal2, each on an island cut out of the sheet
    dict for {name point} $::timing_plate_stacks {
        lassign $point x y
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
# bottom, with the footers (dummy NF4 NF0 NF7 dummy) in a column on the left.
# N4 and N7 sit either side of N0 so that both comparators copy it alike.
# Every device is drawn alike and wired with its left diffusion as source,
# so the drains face the mirror on the right. Drain and gate points come
# back under D and G.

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
        set n [timing_mos nmos timing_[lindex $names $k]$k [expr {$bx + 2.71}] $y 2 14]
        set f [timing_mos nmos timing_[lindex $footers $k]f$k [expr {$bx + 1.6}] [expr {$cy - 0.87}] 1 0.13]
        dict set result [lindex $names $k] [dict create D [dict get $n S] G [dict get $n G] GB [dict get $n GB]]
        dict set result [lindex $footers $k] [dict create G [dict get $f G]]

        # N source to footer drain, footer source to the ring
        set ns [lindex [dict get $n D] 0]
        set fd [lindex [dict get $f S] 0]
        set fs [lindex [dict get $f D] 0]
        timing_rect metal1 [expr {$fd - 0.13}] [expr {$cy - 0.15}] [expr {$ns + 0.13}] [expr {$cy + 0.15}]
        timing_rect metal1 [expr {$bx + 1.0}] [expr {$cy - 0.15}] [expr {$fs + 0.13}] [expr {$cy + 0.15}]

        # The small footers' unused gate contact is under the Metal1 minimum
        # area, so it is lengthened away from the device.
        set fg [lindex [dict get $f G] 0]
        if {$k == 0} {
            timing_rect metal1 [expr {$fg - 0.13}] [expr {$cy + 0.64}] [expr {$fg + 0.13}] [expr {$cy + 1.0}]
        } else {
            timing_rect metal1 [expr {$fg - 0.13}] [expr {$cy - 1.0}] [expr {$fg + 0.13}] [expr {$cy - 0.64}]
        }
    }

    # row end dummies: drain to the right ring, source and footer across to
    # the left ring, gates to the bottom and top strips
    foreach k {0 4} {
        set cy [expr {$rows_y + $k * $pitch + 1.37}]
        timing_rect metal1 [expr {$bx + 17.11}] [expr {$cy - 0.15}] [expr {$bx + 17.99}] [expr {$cy + 0.15}]
        timing_rect metal1 [expr {$bx + 1.0}] [expr {$cy - 0.15}] [expr {$bx + 2.99}] [expr {$cy + 0.15}]
    }
    set gx [expr {$bx + 7.59}]
    set fx [expr {$bx + 2.005}]
    timing_rect metal1 $gx 45.3 [expr {$gx + 1.0}] [expr {$rows_y + 0.23}]
    timing_rect metal1 [expr {$fx - 0.13}] 45.3 [expr {$fx + 0.13}] [expr {$rows_y + 0.5 + 0.23}]
    set top_row [expr {$rows_y + 4 * $pitch}]
    timing_rect metal1 $gx [expr {$top_row + 2.51}] [expr {$gx + 1.0}] 61.4
    timing_rect metal1 [expr {$fx - 0.13}] [expr {$top_row + 0.5 + 1.51}] [expr {$fx + 0.13}] 61.4

    # drains: a via on each drain strip
    foreach name {n4 n0 n7} {
        timing_via 1 {*}[dict get $result $name D]
    }

    # footer gates: a via above each gate contact
    foreach k {1 2 3} {
        set cy [expr {$rows_y + $k * $pitch + 1.37}]
        timing_rect metal1 [expr {$fx - 0.13}] [expr {$cy + 0.64}] [expr {$fx + 0.13}] [expr {$cy + 1.2}]
        timing_via 1 $fx [expr {$cy + 1.2}]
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

# N6 and N5 are 1/1 devices centred under the DB and DA pads, N5 on the
# right over the CA plate stack. There is no room for a tie strip between
# them at this length, so each source drops on Metal2 to the strip under the
# edge of the dummy ring, which also serves as their substrate tie.
proc timing_switches {} {
    timing_ptap 56.7 44.3 74.2 45.4
    timing_ptap 73.1 44.3 74.2 47.2
    set result [dict create]
    foreach name {n6 n5} x {57.45 60.45} {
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

# ta_x and tb_x are the columns, in part coordinates, where the logic part
# takes TA and TB from above.
proc timing_part {x0 y0 ta_x tb_x} {
    set ::timing_ox $x0
    set ::timing_oy $y0

    timing_caps
    set n [timing_comparators]
    set p [timing_mirrors]
    set s [timing_switches]
    set stacks $::timing_plate_stacks

    # M1 tracks under the capacitor array, with a VSS track between CA and CB
    set track [dict create CA 35.0 VSS 35.9 CB 36.8 VB1 38.6 VB2 39.5 \
                           VA 40.4 ND 41.3 VDD 42.2 PDB 43.1]
    set reach [dict create \
        CA  {5.0 60.6}    VSS {1.15 61.6}   CB  {14.0 69.6}   VB1 {21.5 64.2} \
        VB2 {33.56 65.4}  VA  {38.06 66.6}  ND  {38.86 67.8}  VDD {10.0 69.0} \
        PDB {1.9 70.2}]
    dict for {net y} $track {
        lassign [dict get $reach $net] xa xb
        timing_wire metal1 0.3 $xa $y $xb $y
    }

    # ------------------------------------------------------------------------
    # Plate nets
    # ------------------------------------------------------------------------

    # CA: the lower stack rises straight to N4's lower gate row. The upper
    # stack sits under N5's drain, whose drop joins it.
    set ca_x [lindex [dict get $stacks CA_low] 0]
    set n4_gate [list $ca_x [lindex [dict get $n n4 GB] 1]]
    timing_wire metal2 0.3 $ca_x [lindex [dict get $stacks CA_low] 1] $ca_x [lindex $n4_gate 1]
    timing_via 1 $ca_x [dict get $track CA]
    timing_via 1 {*}$n4_gate

    # CB: the upper stack stands on the line from the track to N7's lower
    # gate row, and the lower stack rises to the track
    set cb_x [lindex [dict get $stacks CB_high] 0]
    set n7_gate [list $cb_x [lindex [dict get $n n7 GB] 1]]
    timing_wire metal2 0.3 $cb_x [dict get $track CB] $cb_x [lindex $n7_gate 1]
    timing_via 1 $cb_x [dict get $track CB]
    timing_via 1 {*}$n7_gate
    lassign [dict get $stacks CB_low] x y
    timing_wire metal2 0.3 $x $y $x [dict get $track CB]
    timing_via 1 $x [dict get $track CB]

    # VSS track from the ring's tie stack
    timing_wire metal2 0.3 1.15 44.85 1.15 [dict get $track VSS]
    timing_via 1 1.15 [dict get $track VSS]

    # ------------------------------------------------------------------------
    # Comparator outputs
    # ------------------------------------------------------------------------

    # TA leaves N4 on Metal3 for a Metal4 riser beside the row, and runs
    # along the top of the part on Metal3 from the logic column to P5
    set ta_y 61.0
    lassign [dict get $n n4 D] dx dy
    timing_via 2 $dx $dy
    timing_wire metal3 0.3 $dx $dy 20.6 $dy
    timing_via 3 20.6 $dy
    timing_wire metal4 0.3 20.6 $dy 20.6 $ta_y
    timing_via 3 20.6 $ta_y
    lassign [dict get $p p5 D] px py
    timing_wire metal3 0.3 $ta_x $ta_y $px $ta_y
    timing_wire metal2 0.3 $px $py $px $ta_y
    timing_via 2 $px $ta_y

    # TB runs on Metal3 at N7's drain, from the logic column to P8
    lassign [dict get $n n7 D] dx tb_y
    timing_via 2 $dx $tb_y
    lassign [dict get $p p8 D] px py
    timing_wire metal3 0.3 $tb_x $tb_y $px $tb_y
    timing_wire metal2 0.3 $px $py $px $tb_y
    timing_via 2 $px $tb_y

    # VB1 from N0's drain round TA's riser to its track
    lassign [dict get $n n0 D] dx dy
    timing_wire metal2 0.3 $dx $dy 21.5 $dy
    timing_wire metal2 0.3 21.5 $dy 21.5 [dict get $track VB1]
    timing_via 1 21.5 [dict get $track VB1]

    # ------------------------------------------------------------------------
    # Comparator gates and footers
    # ------------------------------------------------------------------------

    set top 61.85

    # VREFI on N0's upper gate row, up to its pad
    set vrefi_x 16.0
    set gy [lindex [dict get $n n0 G] 1]
    timing_via 1 $vrefi_x $gy
    timing_wire metal2 0.3 $vrefi_x $gy $vrefi_x $top

    # NF4 and NF7 gates on PDB, which comes down the left edge. Its pad
    # stands off the edge, clear of the logic part's DA drop above.
    set pdb_x 1.9
    set pdb_pad 3.4
    foreach name {nf4 nf7} {
        lassign [dict get $n $name G] fx fy
        timing_wire metal2 0.3 $fx [expr {$fy + 0.48}] $pdb_x [expr {$fy + 0.48}]
    }
    timing_wire metal2 0.3 $pdb_x [dict get $track PDB] $pdb_x $top
    timing_wire metal2 0.3 $pdb_x $top $pdb_pad $top
    timing_via 1 $pdb_x [dict get $track PDB]

    # NF0 gate on VDD
    set vdd_x 10.0
    lassign [dict get $n nf0 G] fx fy
    set fy [expr {$fy + 0.48}]
    timing_wire metal2 0.3 $fx $fy $vdd_x $fy
    timing_wire metal2 0.3 $vdd_x $fy $vdd_x [dict get $track VDD]
    timing_via 1 $vdd_x [dict get $track VDD]

    # ------------------------------------------------------------------------
    # Mirror and switches
    # ------------------------------------------------------------------------

    # mirror drains
    foreach {name net} {p6 CA p3 VB2 p4 VA p7 CB p0 VB1 p1 ND} {
        lassign [dict get $p $name D] dx dy
        timing_wire metal2 0.3 $dx $dy $dx [dict get $track $net]
        timing_via 1 $dx [dict get $track $net]
    }
    timing_via 1 51.9 51.87
    timing_wire metal2 0.3 51.9 51.87 51.9 [dict get $track VDD]
    timing_via 1 51.9 [dict get $track VDD]

    # switch drains and gates
    foreach {name net} {n5 CA n6 CB} {
        lassign [dict get $s $name D] dx dy
        timing_drop $dx $dy [dict get $track $net]
        lassign [dict get $s $name G] gx gy
        timing_wire metal2 0.3 $gx $gy $gx $top
    }

    # N6's source drop goes on down to the VSS track, between the two drains
    lassign [dict get $s n6 S] sx sy
    timing_wire metal2 0.3 $sx 44.85 $sx [dict get $track VSS]
    timing_via 1 $sx [dict get $track VSS]

    # substrate ties to the Metal5 sheet
    foreach x {1.15 15.0 19.04 63.5 71.8} {
        stack [timing_x $x] [timing_y 44.85] 5
    }

    # ------------------------------------------------------------------------
    # Pads
    # ------------------------------------------------------------------------

    # top edge
    set pins [dict create]
    foreach {net x} [list PDB $pdb_pad VREFI $vrefi_x VSS 18.5 VDD 38.0 \
                          DB [lindex [dict get $s n6 G] 0] DA [lindex [dict get $s n5 G] 0]] {
        timing_pad $x $top
        dict lappend pins $net [list [timing_x $x] [timing_y $top]]
    }
    timing_via 1 18.5 $top
    timing_via 1 38.0 $top

    # right edge, fed in a staircase from the tracks
    set edge [expr {$::timing_cap_width - 1.0}]
    foreach {net x y} {VB1 64.2 61.6  VB2 65.4 60.1  VA 66.6 58.6  ND 67.8 57.1 \
                       VDD 69.0 55.6  PDB 70.2 54.1} {
        timing_wire metal2 0.3 $x [dict get $track $net] $x $y
        timing_via 1 $x [dict get $track $net]
        timing_wire metal2 0.4 $x $y $edge $y
        timing_pad $edge $y
        dict lappend pins $net [list [timing_x $edge] [timing_y $y]]
    }
    set vss_x [expr {$::timing_cap_width - 0.95}]
    timing_via 1 $vss_x 46.6
    timing_pad $vss_x 46.6
    dict lappend pins VSS [list [timing_x $vss_x] [timing_y 46.6]]

    # probe points of the inner nets, on their Metal2
    foreach {net point} [list TA [dict get $n n4 D] TB [dict get $n n7 D] CA $n4_gate CB $n7_gate] {
        dict set pins $net [list [list [timing_x [lindex $point 0]] [timing_y [lindex $point 1]]]]
    }

    return [dict create \
        box     [list $x0 $y0 [timing_x $::timing_cap_width] [timing_y 62.7]] \
        keepout [list [list $x0 $y0 [timing_x $::timing_cap_width] [timing_y $::timing_cap_height]]] \
        lines   [dict create TA [timing_y $ta_y] TB [timing_y $tb_y]] \
        pins    $pins]
}
