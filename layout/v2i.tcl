# ============================================================================
# v2i.tcl : converter loop, Miller capacitor and trim string
# ============================================================================

# The part is drawn in its own coordinates and shifted by v2i_origin, which
# v2i_part sets to the lower-left corner it is given. Needs common.tcl.

set v2i_origin {0 0}

# ----------------------------------------------------------------------------
# Helpers in part coordinates
# ----------------------------------------------------------------------------

# rounded to 0.1 nm so that sums such as 9.6 + 1.85 stay exact in results
proc v2i_x {x} { return [expr {round(([lindex $::v2i_origin 0] + $x) * 1e4) / 1e4}] }
proc v2i_y {y} { return [expr {round(([lindex $::v2i_origin 1] + $y) * 1e4) / 1e4}] }

proc v2i_rect {layer x1 y1 x2 y2} {
    rect $layer [v2i_x $x1] [v2i_y $y1] [v2i_x $x2] [v2i_y $y2]
}

proc v2i_wire {layer w x1 y1 x2 y2} {
    wire $layer $w [v2i_x $x1] [v2i_y $y1] [v2i_x $x2] [v2i_y $y2]
}

proc v2i_via1 {x y} { via1 [v2i_x $x] [v2i_y $y] }

proc v2i_stack {x y top} { stack [v2i_x $x] [v2i_y $y] $top }

proc v2i_ptap {x1 y1 x2 y2} {
    ptap_strip [v2i_x $x1] [v2i_y $y1] [v2i_x $x2] [v2i_y $y2]
}

# nmos placed by its lower-left corner, terminal centres returned in part
# coordinates
proc v2i_nmos {name x y w l} {
    set placed [mos nmos $name [v2i_x $x] [v2i_y $y] $w $l]
    set result {}
    foreach key {D S G GB} {
        lassign [dict get $placed $key] px py
        dict set result $key [list [expr {$px - [lindex $::v2i_origin 0]}] \
                                   [expr {$py - [lindex $::v2i_origin 1]}]]
    }
    return $result
}

# rppd segment placed by the centre of its body. The generator puts Via1
# and a small Metal2 pad on each end unless told vias 0, which breaks M2.d
# at w 0.5 and collides with the Metal2 lines that run over the string.
proc v2i_rppd {name cx cy w l} {
    set x [v2i_x [expr {$cx - $w / 2.0}]]
    set y [v2i_y [expr {$cy - $l / 2.0 - 0.43}]]
    box $x $y $x $y
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0 vias 0
}

# Metal1 over a gate contact row that nothing else lands on, which alone is
# under the 0.09 um2 of M1.d. It grows away from the channel.
proc v2i_gate_patch {x y direction} {
    if {$direction eq "up"} {
        v2i_rect metal1 [expr {$x - 0.15}] [expr {$y - 0.08}] [expr {$x + 0.15}] [expr {$y + 0.26}]
    } else {
        v2i_rect metal1 [expr {$x - 0.15}] [expr {$y - 0.26}] [expr {$x + 0.15}] [expr {$y + 0.08}]
    }
}

# Metal1 across the end pads of resistor segments at x1 and x2. The pads'
# Metal1 is 0.29 um tall about y and reaches half past each centre.
proc v2i_join {x1 x2 y half} {
    v2i_rect metal1 [expr {min($x1, $x2) - $half}] [expr {$y - 0.145}] \
                    [expr {max($x1, $x2) + $half}] [expr {$y + 0.145}]
}

# ----------------------------------------------------------------------------
# The part
# ----------------------------------------------------------------------------

proc v2i_part {x0 y0} {
    set ::v2i_origin [list $x0 $y0]

    set seg_length    34.6
    set width         47.05
    set pitch         1.85
    set bank_x        9.6
    set lower_bottom  7.26
    set upper_bottom  48.46
    set rz_pitch      1.4
    set rz_x          2.05
    set rz_y          22.11
    set rz_pad        20.24
    set row_y         1.7
    set chain_y       4.07

    # Both banks keep their bottom end pads in place and take a shorter
    # segment from the top, so the taps, N1 and the pins do not move. The
    # lower bank has no room above 35 um under N1's tie strip. The end pads
    # sit 0.24 um past each end of the body.
    set seg_pad   [expr {$seg_length / 2.0 + 0.24}]
    set lower_y   [expr {$lower_bottom + $seg_pad}]
    set upper_y   [expr {$upper_bottom + $seg_pad}]
    set lower_top [expr {$lower_y + $seg_pad}]
    set upper_top [expr {$upper_y + $seg_pad}]
    set height    [expr {round(($upper_top + 1.86) * 1e4) / 1e4}]

    # ------------------------------------------------------------------------
    # Substrate ties
    # ------------------------------------------------------------------------

    # Ring, 0.05 um inside the footprint because pSD overhangs the
    # diffusion by 0.03 um
    set inner_x [expr {$width - 0.05}]
    set inner_y [expr {$height - 0.05}]
    v2i_ptap 0.05 0.05 $inner_x 1.25
    v2i_ptap 0.05 [expr {$height - 1.25}] $inner_x $inner_y
    v2i_ptap 0.05 0.05 1.25 $inner_y
    v2i_ptap [expr {$width - 1.25}] 0.05 $inner_x $inner_y

    # under N1, which is too long for the ring alone (LU.b)
    v2i_ptap 8.9 43.4 $inner_x 44.6

    # ------------------------------------------------------------------------
    # Trim string
    # ------------------------------------------------------------------------

    # Upper bank, left to right: dummy, XR01 to XR18, dummy. The lower bank
    # runs back right to left from XR19 to XR35 between its own dummies, so
    # that the taps T3 to T0 land on its bottom edge over the switches. Every
    # segment is drawn in the same orientation.
    for {set slot 0} {$slot <= 19} {incr slot} {
        set x [expr {$bank_x + $slot * $pitch}]
        if {$slot == 0} {
            set name v2i_xr_dummy_upper_left
        } elseif {$slot == 19} {
            set name v2i_xr_dummy_upper_right
        } else {
            set name [format v2i_xr%02d $slot]
        }
        v2i_rppd $name $x $upper_y 1 $seg_length
    }
    for {set slot 0} {$slot <= 18} {incr slot} {
        set x [expr {$bank_x + $slot * $pitch}]
        if {$slot == 0} {
            set name v2i_xr_dummy_lower_left
        } elseif {$slot == 18} {
            set name v2i_xr_dummy_lower_right
        } else {
            set name [format v2i_xr%02d [expr {36 - $slot}]]
        }
        v2i_rppd $name $x $lower_y 1 $seg_length
    }

    # serpentine joins
    for {set slot 1} {$slot <= 17} {incr slot 2} {
        set x [expr {$bank_x + $slot * $pitch}]
        v2i_join $x [expr {$x + $pitch}] $upper_top 0.48
    }
    for {set slot 2} {$slot <= 16} {incr slot 2} {
        set x [expr {$bank_x + $slot * $pitch}]
        v2i_join $x [expr {$x + $pitch}] $upper_bottom 0.48
    }
    for {set slot 3} {$slot <= 17} {incr slot 2} {
        set x [expr {$bank_x + $slot * $pitch}]
        v2i_join [expr {$x - $pitch}] $x $lower_top 0.48
    }
    for {set slot 2} {$slot <= 16} {incr slot 2} {
        set x [expr {$bank_x + $slot * $pitch}]
        v2i_join [expr {$x - $pitch}] $x $lower_bottom 0.48
    }

    # R18, from the upper bank's right end down over the lower bank's right
    # dummy and back along its bottom edge to XR19
    set r18_x [expr {$bank_x + 18 * $pitch}]
    set xr19_x [expr {$bank_x + 17 * $pitch}]
    v2i_via1 $r18_x $upper_bottom
    v2i_wire metal2 0.3 $r18_x $upper_bottom $r18_x $lower_bottom
    v2i_wire metal2 0.3 $r18_x $lower_bottom $xr19_x $lower_bottom
    v2i_via1 $xr19_x $lower_bottom

    # dummies tied to VSS at both ends
    set right_x [expr {$bank_x + 19 * $pitch}]
    v2i_wire metal1 0.5 $bank_x $upper_top $bank_x [expr {$height - 0.6}]
    v2i_rect metal1 0.6 [expr {$upper_bottom - 0.145}] [expr {$bank_x + 0.48}] [expr {$upper_bottom + 0.145}]
    v2i_wire metal1 0.5 $right_x $upper_top $right_x [expr {$height - 0.6}]
    v2i_rect metal1 [expr {$right_x - 0.48}] [expr {$upper_bottom - 0.145}] [expr {$width - 0.6}] [expr {$upper_bottom + 0.145}]
    v2i_wire metal1 0.5 $bank_x $lower_top $bank_x 44.0
    v2i_rect metal1 8.2 [expr {$lower_bottom - 0.145}] [expr {$bank_x + 0.48}] [expr {$lower_bottom + 0.145}]
    v2i_rect metal1 8.2 0.6 8.4 [expr {$lower_bottom + 0.145}]
    v2i_wire metal1 0.5 $r18_x $lower_top $r18_x 44.0
    v2i_wire metal1 0.5 $r18_x $lower_bottom $r18_x 0.6

    # ------------------------------------------------------------------------
    # Trim switches and string footer
    # ------------------------------------------------------------------------

    # One row under the lower bank, chained in Metal1 from VSS through RF,
    # T0, T1 and T2 to T3. Each switch sits between the taps that it shorts.
    set switch_x {XSF 9.0 XS0 11.2 XS1 14.2 XS2 19.8 XS3 30.9}
    foreach {name cx} $switch_x {
        set sw($name) [v2i_nmos v2i_[string tolower $name] [expr {$cx - 0.405}] $row_y 4 0.13]
    }

    set tap_x [dict create \
        T0 [expr {$bank_x + 1.5 * $pitch}] \
        T1 [expr {$bank_x + 3.5 * $pitch}] \
        T2 [expr {$bank_x + 7.5 * $pitch}] \
        T3 [expr {$bank_x + 15.5 * $pitch}]]

    # chain
    set chain [list \
        8.2                                       [lindex [dict get $sw(XSF) D] 0] \
        [lindex [dict get $sw(XSF) S] 0]          [lindex [dict get $sw(XS0) D] 0] \
        [lindex [dict get $sw(XS0) S] 0]          [lindex [dict get $sw(XS1) D] 0] \
        [lindex [dict get $sw(XS1) S] 0]          [lindex [dict get $sw(XS2) D] 0] \
        [lindex [dict get $sw(XS2) S] 0]          [lindex [dict get $sw(XS3) D] 0] \
        [lindex [dict get $sw(XS3) S] 0]          [dict get $tap_x T3]]
    foreach {xa xb} $chain {
        v2i_rect metal1 $xa [expr {$chain_y - 0.15}] $xb [expr {$chain_y + 0.15}]
    }

    # taps
    foreach tap {T0 T1 T2 T3} {
        set x [dict get $tap_x $tap]
        v2i_wire metal1 0.3 $x $chain_y $x $lower_bottom
    }

    # RF comes down from the top of XR35
    set rf_x 10.1
    set xr35_x [expr {$bank_x + $pitch}]
    v2i_via1 $xr35_x $lower_top
    v2i_wire metal2 0.3 $xr35_x $lower_top $rf_x $lower_top
    v2i_wire metal2 0.3 $rf_x $lower_top $rf_x $chain_y
    v2i_via1 $rf_x $chain_y

    # Gates are reached from below, with the via 0.25 um under the contact
    # row so that it stays 0.18 um clear of the drain and source strips.
    set pins [dict create]
    foreach {name cx} $switch_x {
        set gate_y [expr {[lindex [dict get $sw($name) GB] 1] - 0.25}]
        v2i_via1 $cx $gate_y
        v2i_gate_patch {*}[dict get $sw($name) G] up
        if {$name ne "XSF"} {
            v2i_rect metal2 [expr {$cx - 0.4}] 0.7 [expr {$cx + 0.4}] 1.5
            dict set pins TRIM[string index $name end] [list [list [v2i_x $cx] [v2i_y 1.1]]]
        }
    }

    # ------------------------------------------------------------------------
    # N1 and its footer
    # ------------------------------------------------------------------------

    # N1's drain on the left, next to the ND pin and the capacitor's stack
    set n1  [v2i_nmos v2i_xn1  10.2 45.0 2 28]
    set nf1 [v2i_nmos v2i_xnf1 39.2 45.5 1 0.13]

    v2i_gate_patch {*}[dict get $nf1 GB] down

    # NS1
    v2i_rect metal1 [lindex [dict get $n1 S] 0] 46.2 [lindex [dict get $nf1 D] 0] 46.54

    # footer source to the tie strip
    v2i_rect metal1 [lindex [dict get $nf1 S] 0] 46.2 40.6 46.54
    v2i_rect metal1 40.3 44.3 40.6 46.54

    # ------------------------------------------------------------------------
    # VA
    # ------------------------------------------------------------------------

    # XR01 sits over N1's upper gate row
    set xr01_x [expr {$bank_x + $pitch}]
    v2i_wire metal1 0.3 $xr01_x [lindex [dict get $n1 G] 1] $xr01_x $upper_bottom

    # XRZ's end to N1's lower gate row
    set va_x [expr {$rz_x + 4 * $rz_pitch}]
    set va_y [expr {$rz_y + $rz_pad}]
    set n1_gate_y [lindex [dict get $n1 GB] 1]
    v2i_wire metal1 0.3 $va_x $va_y $va_x $n1_gate_y
    v2i_wire metal1 0.2 $va_x $n1_gate_y 10.7 $n1_gate_y

    v2i_via1 $va_x 44.0
    v2i_wire metal2 0.3 1.0 44.0 $va_x 44.0
    v2i_rect metal2 0.2 43.6 1.0 44.4
    dict set pins VA [list [list [v2i_x 0.6] [v2i_y 44.0]]]

    # ------------------------------------------------------------------------
    # XRZ, folded into five segments of 40 um
    # ------------------------------------------------------------------------

    for {set segment 0} {$segment < 5} {incr segment} {
        v2i_rppd v2i_xrz$segment [expr {$rz_x + $segment * $rz_pitch}] $rz_y 0.5 40
    }
    set rz_top    [expr {$rz_y + $rz_pad}]
    set rz_bottom [expr {$rz_y - $rz_pad}]
    foreach {segment end} {3 bottom 2 top 1 bottom 0 top} {
        set x [expr {$rz_x + $segment * $rz_pitch}]
        v2i_join $x [expr {$x + $rz_pitch}] [set rz_$end] 0.23
    }

    # ------------------------------------------------------------------------
    # Miller capacitor
    # ------------------------------------------------------------------------

    # Drawn over the lower bank, with its top edge at N1's drain so that ND
    # stays short. The top plate comes down at XRZ's free end in the corner.
    set cap_x 1.6
    set cap_y 15.6
    box [v2i_x $cap_x] [v2i_y $cap_y] [v2i_x $cap_x] [v2i_y $cap_y]
    magic::gencell sg13g2::cap_cmim v2i_xcc w 26 l 26

    # ND: bottom plate tab down to the Metal1 line
    set nd_x 4.0
    set nd_y 46.0
    v2i_rect metal5 [expr {$nd_x - 0.5}] 42.5 [expr {$nd_x + 0.5}] [expr {$nd_y + 0.3}]
    v2i_stack $nd_x $nd_y 5

    # NC: TopMetal1 tab down to a stack on XRZ. TopVia1 stands beside Via4
    # rather than on it. The tab runs 2.2 um into the plate, because the two
    # inner corners where it meets the plate's edge must be 1.64 um apart
    # (TM1.a).
    set nc_x $rz_x
    set nc_y $rz_bottom
    v2i_stack $nc_x $nc_y 5
    v2i_rect metal5 [expr {$nc_x - 0.31}] [expr {$nc_y - 0.31}] [expr {$nc_x + 0.31}] 3.01
    v2i_rect via5   [expr {$nc_x - 0.31}] 2.39 [expr {$nc_x + 0.31}] 3.01
    v2i_rect metal6 [expr {$nc_x - 1.0}] 1.7 [expr {$nc_x + 1.0}] [expr {$cap_y + 3.0}]

    # ------------------------------------------------------------------------
    # ND
    # ------------------------------------------------------------------------

    v2i_wire metal1 0.3 1.7 $nd_y 6.95 $nd_y
    v2i_via1 1.7 $nd_y
    v2i_rect metal2 0.2 [expr {$nd_y - 0.4}] 1.9 [expr {$nd_y + 0.4}]
    dict set pins ND [list [list [v2i_x 0.6] [v2i_y $nd_y]]]

    # ------------------------------------------------------------------------
    # SN1, between ND and N1's drain
    # ------------------------------------------------------------------------

    # Between the ND line and the upper dummy's VSS bar, which leave room for
    # 1 um of width. ND steps up to its drain, its source runs across to N1's
    # drain, and its lower gate contact takes a via 0.25 um below the row,
    # with a Metal2 jog to the PDB line.
    set sn1 [v2i_nmos v2i_xsn1 7.21 46.36 1 0.5]
    lassign [dict get $sn1 D] sn1_d_x sn1_y
    set sn1_s_x [lindex [dict get $sn1 S] 0]
    lassign [dict get $sn1 GB] sn1_gate_x sn1_gate_y

    v2i_rect metal1 6.8 [expr {$nd_y - 0.15}] 7.1 47.1
    v2i_rect metal1 6.8 46.8 [expr {$sn1_d_x + 0.13}] 47.1
    v2i_rect metal1 [expr {$sn1_s_x - 0.13}] 46.95 [expr {[lindex [dict get $n1 D] 0] + 0.13}] 47.25

    v2i_rect metal1 [expr {$sn1_gate_x - 0.13}] [expr {$sn1_gate_y - 0.25}] [expr {$sn1_gate_x + 0.13}] [expr {$sn1_gate_y + 0.08}]
    v2i_via1 $sn1_gate_x [expr {$sn1_gate_y - 0.25}]
    v2i_wire metal2 0.3 $sn1_gate_x [expr {$sn1_gate_y - 0.25}] 9.0 [expr {$sn1_gate_y - 0.25}]

    # the upper gate contact, lengthened along the row for the Metal1 area
    set sn1_top_y [lindex [dict get $sn1 G] 1]
    v2i_rect metal1 [expr {$sn1_gate_x - 0.3}] [expr {$sn1_top_y - 0.08}] [expr {$sn1_gate_x + 0.3}] [expr {$sn1_top_y + 0.08}]

    # ------------------------------------------------------------------------
    # N2 and its footer
    # ------------------------------------------------------------------------

    # source on the left next to the footer, drain (VB2) on the right
    set n2  [v2i_nmos v2i_xn2  1.8 49.0 0.7 6]
    set nf2 [v2i_nmos v2i_xnf2 2.6 50.9 1 0.13]

    v2i_gate_patch {*}[dict get $nf2 GB] down

    # gate from the ND stack, over the dummy's VSS bar
    set n2_gate_y [lindex [dict get $n2 GB] 1]
    v2i_wire metal2 0.3 $nd_x $nd_y $nd_x $n2_gate_y
    v2i_via1 $nd_x $n2_gate_y

    # NS2
    lassign [dict get $n2 D] ns2_x ns2_y
    set nf2_ns2_x [expr {[lindex [dict get $nf2 S] 0] + 0.07}]
    set nf2_mid_y [lindex [dict get $nf2 S] 1]
    v2i_via1 $ns2_x $ns2_y
    v2i_via1 $nf2_ns2_x $nf2_mid_y
    v2i_wire metal2 0.3 $ns2_x $ns2_y $nf2_ns2_x $ns2_y
    v2i_wire metal2 0.3 $nf2_ns2_x $ns2_y $nf2_ns2_x $nf2_mid_y

    # footer source to the left tie
    v2i_rect metal1 0.6 [expr {$nf2_mid_y - 0.15}] [lindex [dict get $nf2 D] 0] [expr {$nf2_mid_y + 0.15}]

    # VB2
    lassign [dict get $n2 S] vb2_x vb2_y
    v2i_via1 $vb2_x $vb2_y
    v2i_wire metal2 0.3 $vb2_x $vb2_y $vb2_x 54.2
    v2i_wire metal2 0.3 1.0 54.2 $vb2_x 54.2
    v2i_rect metal2 0.2 53.8 1.0 54.6
    dict set pins VB2 [list [list [v2i_x 0.6] [v2i_y 54.2]]]

    # ------------------------------------------------------------------------
    # PDB
    # ------------------------------------------------------------------------

    # One Metal2 line down the left of the lower bank to XSF, past SN1's
    # gate. NF2 joins it by Metal1 above, across VB2.
    set pdb_x 9.0
    v2i_wire metal2 0.3 $pdb_x [expr {[lindex [dict get $sw(XSF) GB] 1] - 0.25}] $pdb_x 53.0

    lassign [dict get $nf2 G] nf2_gate_x nf2_gate_y
    v2i_rect metal1 [expr {$nf2_gate_x - 0.13}] [expr {$nf2_gate_y - 0.08}] [expr {$nf2_gate_x + 0.13}] 53.0
    v2i_wire metal1 0.3 1.7 53.0 $pdb_x 53.0
    v2i_via1 $pdb_x 53.0
    v2i_via1 1.7 53.0
    v2i_rect metal2 0.2 52.6 1.9 53.4
    dict set pins PDB [list [list [v2i_x 0.6] [v2i_y 53.0]]]

    # ------------------------------------------------------------------------
    # VDD
    # ------------------------------------------------------------------------

    # NF1 is held on like N0's footer. Its gate takes a pad for the top-level
    # stack, which comes down over the upper bank from the VDD strip above.
    lassign [dict get $nf1 G] nf1_gate_x nf1_gate_y
    set vdd_y [expr {$nf1_gate_y + 0.26}]
    v2i_via1 $nf1_gate_x $vdd_y
    v2i_rect metal2 [expr {$nf1_gate_x - 0.3}] [expr {$vdd_y - 0.3}] [expr {$nf1_gate_x + 0.3}] [expr {$vdd_y + 0.3}]
    dict set pins VDD [list [list [v2i_x $nf1_gate_x] [v2i_y $vdd_y]]]

    # ------------------------------------------------------------------------
    # VSS pin
    # ------------------------------------------------------------------------

    v2i_via1 0.6 56.0
    v2i_rect metal2 0.2 55.6 1.0 56.4
    dict set pins VSS [list [list [v2i_x 0.6] [v2i_y 56.0]]]

    # ------------------------------------------------------------------------
    # Result
    # ------------------------------------------------------------------------

    set keepout {}
    foreach {x1 y1 x2 y2} [list \
        $cap_x $cap_y [expr {$cap_x + 27.2}] [expr {$cap_y + 27.2}] \
        [expr {$nd_x - 0.6}] 42.5 [expr {$nd_x + 0.6}] [expr {$nd_y + 0.4}] \
        [expr {$nc_x - 1.05}] 1.5 [expr {$nc_x + 1.05}] [expr {$cap_y + 3.1}]] {
        lappend keepout [list [v2i_x $x1] [v2i_y $y1] [v2i_x $x2] [v2i_y $y2]]
    }

    return [dict create \
        box     [list $x0 $y0 [v2i_x $width] [v2i_y $height]] \
        keepout $keepout \
        pins    $pins]
}
