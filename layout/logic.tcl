# ============================================================================
# logic.tcl : tick ring, OSC driver and power-down switches
# ============================================================================

# One row pair: NMOS on a VSS strip at the bottom, PMOS in one NWell under a
# VDD strip at the top, gates in columns on a 1.8 um pitch. The channel
# between the rows carries Metal2 tracks, every vertical in it is Metal1.
# Bottom pins sit over the VSS strip and top pins over the VDD strip, each
# reached by a Metal2 drop from a via on its own net's riser.

# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------

# Each column holds a PMOS and an NMOS, either may be missing. A device is
# {name w l left right gate ?offset?}, with left on the D strip and right on
# the S strip, and its name follows the schematic (gda_pa is XGDA/XPA, pd_tp
# is XPD/XTP). The gate riser stands at the column centre, or offset from it
# along a long gate. Neighbours that share a net across a gap are joined by
# one bar.
#
# The gates run left to right as GDA, GQ, GQB, GDB, GO1, GO2 and the PD
# buffer, with the power-down switches after them. The pull-ups of TA and TB
# (XUTA, XUTB) stand between GQ and GQB, so that each comparator output is
# one short track in this part. XIS feeds XTP's source over track 4.
#
# The VREF pass gate is 8 um long, so XTP and XTN share a wide column of
# their own at the right end, VREFP and VREF on the left and VREFI on the
# right. Their PD and PDB risers overlap in height and stand 1.8 um either
# side of the centre. Column 16 stays empty because VREFI crosses it to
# reach its track.
proc logic_columns {} {
    return {
        {{gda_pa  0.42 0.3  VDD   DA    QN}  {gda_na  0.5 0.13 DA    a1    QN}}
        {{gda_pb  0.42 0.3  DA    VDD   PDB} {gda_nb  0.5 0.13 a1    VSS   PDB}}
        {{gq_pb   0.42 0.3  VDD   Q     QB}  {gq_nb   0.5 0.13 VSS   b1    QB}}
        {{gq_pa   0.42 0.3  Q     VDD   TA}  {gq_na   0.5 0.13 b1    Q     TA}}
        {{pd_uta  0.42 0.3  VDD   TA    PDB} {}}
        {{pd_utb  0.42 0.3  VDD   TB    PDB} {}}
        {{gqb_pa  0.42 0.3  QB    VDD   TB}  {gqb_na  0.6 0.13 QB    m1    TB}}
        {{gqb_pb  0.42 0.3  VDD   QB    Q}   {gqb_nb  0.6 0.13 m1    m2    Q}}
        {{gqb_pc  0.42 0.3  QB    VDD   PDB} {gqb_nc  0.6 0.13 m2    VSS   PDB}}
        {{gdb_pb  0.42 0.3  VDD   DB    PDB} {gdb_nb  0.5 0.13 VSS   d1    PDB}}
        {{gdb_pa  0.42 0.3  DB    VDD   Q}   {gdb_na  0.5 0.13 d1    DB    Q}}
        {{go1_p   0.42 0.3  VDD   QN    Q}   {go1_n   0.3 0.13 VSS   QN    Q}}
        {{go2_pa  2    0.3  VDD   nm    QN}  {go2_na  0.5 0.13 OSC   VSS   QN}}
        {{go2_pb  2    0.3  nm    OSC   PD}  {go2_nb  0.5 0.13 VSS   OSC   PD}}
        {{pd_bp   1    0.3  VDD   PDB   PD}  {pd_bn   0.5 0.13 VSS   PDB   PD}}
        {{}                                  {pd_rn   0.3 0.13 VSS   VREFI PD}}
        {{} {}}
        {{}                                  {pd_van  0.3 0.13 VREF  VA    PD}}
        {{}                                  {pd_hn   0.3 0.13 VREF  ND    PD}}
        {{}                                  {pd_is   0.5 0.13 VREF  VREFP PDB}}
        {{pd_ub1  0.42 0.3  VDD   VB1   PDB} {}}
        {{pd_ub2  0.42 0.3  VDD   VB2   PDB} {}}
        {{pd_tp   0.3  8    VREFP VREFI PD -1.8} {pd_tn 0.3 8    VREF  VREFI PDB 1.8}}
    }
}

# TA and VREFI share track 3, and TB and VREFP share track 4.
# QN runs from GO1 back to GDA over the whole latch, so it has track 6 at
# the top of the channel to itself. The top pins start at column 13, right
# of its end.
proc logic_tracks {} {
    return {
        DA 1  Q 1  OSC 1  VREF 1
        QB 2  DB 2  PD 2
        TA 3  VREFI 3
        TB 4  VREFP 4
        PDB 5
        QN 6
    }
}

# pins as {net edge column riser}, the riser being L, R (slots) or G (gate)
proc logic_pads {} {
    return {
        {DA    bottom  0 L}
        {TA    bottom  3 G}
        {TB    bottom  6 G}
        {DB    bottom 10 R}
        {PDB   bottom 14 R}
        {VREFI bottom 15 R}
        {VA    bottom 17 R}
        {ND    bottom 18 R}
        {VB1   bottom 20 R}
        {VB2   bottom 21 R}
        {OSC   top    13 R}
        {PD    top    14 G}
        {VREF  top    15 L}
    }
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc logic_key {net x} { return "$net [format %.3f $x]" }

proc logic_round {value} { return [expr {round($value * 1000) / 1000.0}] }

# Column centres and slot reaches. A slot riser stands 0.6 um from the
# centre, or 0.26 um beyond a long device's strip, and neighbouring slots
# keep 0.6 um apart, which gives the 1.8 um pitch of the short columns.
proc logic_place {columns x0} {
    set centres {}
    set reaches {}
    set x [expr {$x0 + 0.6}]
    foreach column $columns {
        set reach 0.6
        foreach device $column {
            if {$device ne ""} { set reach [expr {max($reach, [lindex $device 2] / 2.0 + 0.45)}] }
        }
        set xc [logic_round [expr {$x + $reach}]]
        lappend centres $xc
        lappend reaches $reach
        set x [logic_round [expr {$xc + $reach + 0.6}]]
    }
    return [list $centres $reaches $x]
}

# add a y that the Metal1 vertical of net at x must reach
proc logic_reach {pointsVar net x y} {
    upvar $pointsVar points
    dict lappend points [logic_key $net $x] $y
}

# Metal1 from a strip centre at (x, y), h tall, across a riser at xr
proc logic_bar {x y h xr} {
    rect metal1 [expr {min($x, $xr - 0.1)}] [expr {$y - $h / 2}] [expr {max($x, $xr + 0.1)}] [expr {$y + $h / 2}]
}

# ----------------------------------------------------------------------------
# Part
# ----------------------------------------------------------------------------

proc logic_part {x0 y0} {
    set columns [logic_columns]
    set count   [llength $columns]
    lassign [logic_place $columns $x0] centres reaches xright
    set height  12.7

    set xleft   $x0
    set ytop    [expr {$y0 + $height}]
    set ynrow   [expr {$y0 + 2.5}]
    set yprow   [expr {$y0 + 9.35}]
    set ybottom [expr {$y0 + 3.7}]
    set ychtop  [expr {$y0 + 7.6}]
    set ytrack  0.65
    set yvss    [expr {$y0 + 0.6}]
    set yvdd    [expr {$ytop - 0.9}]
    set internal {a1 b1 m1 m2 d1 nm}   ;# stack nodes, bar only
    set tracks  [logic_tracks]

    # Rails, and one NWell over the whole PMOS row. The substrate strip keeps
    # 0.1 um off the edges because its pSD is drawn 0.03 um past the diffusion.
    ptap_strip [expr {$xleft + 0.1}] [expr {$y0 + 0.1}] [expr {$xright - 0.1}] [expr {$y0 + 1.2}]
    ntap_strip [expr {$xleft + 0.3}] [expr {$ytop - 1.5}] [expr {$xright - 0.3}] [expr {$ytop - 0.3}]
    rect nwell $xleft [expr {$yprow - 1.4}] $xright $ytop

    # devices
    set terminals [dict create]
    for {set c 0} {$c < $count} {incr c} {
        set xc [lindex $centres $c]
        foreach row {P N} device [lindex $columns $c] {
            if {$device eq ""} { continue }
            lassign $device name w l left right gate offset
            if {$offset eq ""} { set offset 0 }
            set type [expr {$row eq "P" ? "pmos" : "nmos"}]
            set ycentre [expr {$row eq "P" ? $yprow : $ynrow}]
            set hx [expr {$l / 2.0 + ($type eq "pmos" ? 0.65 : 0.34)}]
            set hy [expr {$w / 2.0 + 0.37}]
            set t [mos $type logic_$name [expr {$xc - $hx}] [expr {$ycentre - $hy}] $w $l]
            set gy [lindex [dict get $t [expr {$row eq "P" ? "GB" : "G"}]] 1]
            dict set terminals $c $row [list $left [lindex [dict get $t D] 0] \
                $right [lindex [dict get $t S] 0] $gate $gy $ycentre [expr {$w - 0.14}] \
                [expr {$xc + $offset}]]

            # The contact row on the rail side stays unused. Lengthen its
            # Metal1 away from the device to meet the minimum area.
            lassign [dict get $t [expr {$row eq "P" ? "G" : "GB"}]] ux uy
            set reach [expr {$row eq "P" ? 0.33 : -0.33}]
            rect metal1 [expr {$ux - 0.13}] [expr {$uy - 0.08 * ($row eq "P" ? 1 : -1)}] \
                        [expr {$ux + 0.13}] [expr {$uy + $reach}]
        }
    }

    # Bars across the gaps, and where each terminal's riser stands. A bar
    # is as tall as its strip: a thinner one leaves a Metal1 notch between
    # the strip and a riser 0.03 um away.
    set points [dict create]
    for {set c -1} {$c < $count} {incr c} {
        set xl [expr {$c < 0 ? 0 : [lindex $centres $c] + [lindex $reaches $c]}]
        set xh [expr {$c + 1 >= $count ? 0 : [lindex $centres $c+1] - [lindex $reaches $c+1]}]
        set xb [expr {($xl + $xh) / 2.0}]
        foreach row {P N} {
            set ends($row) {}
            if {[dict exists $terminals $c $row]} {
                lassign [dict get $terminals $c $row] - - net x - - y h
                lappend ends($row) $net $x $y $h
            } else {
                lappend ends($row) "" 0 0 0
            }
            if {[dict exists $terminals [expr {$c + 1}] $row]} {
                lassign [dict get $terminals [expr {$c + 1}] $row] net x - - - - y h
                lappend ends($row) $net $x $y $h
            } else {
                lappend ends($row) "" 0 0 0
            }
        }
        foreach row {P N} other {N P} {
            lassign $ends($row) lnet lx ly lh rnet rx ry rh
            lassign $ends($other) olnet - - - ornet - - -
            if {$lnet ne "" && $lnet eq $rnet} {
                rect metal1 $lx [expr {$ly - min($lh, $rh) / 2}] $rx [expr {$ly + min($lh, $rh) / 2}]
                if {$lnet in $internal} { continue }
                # line up with a slot of the same net in the other row
                set xr $xb
                if {$olnet eq $lnet && $ornet ne $lnet} { set xr $xl }
                if {$ornet eq $lnet && $olnet ne $lnet} { set xr $xh }
                logic_bar $lx $ly $lh $xr
                logic_bar $rx $ry $rh $xr
                logic_reach points $lnet $xr $ly
                continue
            }
            if {$lnet ne ""} {
                if {$lnet in $internal} { error "logic: $lnet has no partner at gap $c" }
                set xr $xl
                logic_bar $lx $ly $lh $xr
                logic_reach points $lnet $xr $ly
            }
            if {$rnet ne ""} {
                if {$rnet in $internal} { error "logic: $rnet has no partner at gap $c" }
                set xr $xh
                logic_bar $rx $ry $rh $xr
                logic_reach points $rnet $xr $ry
            }
        }
    }

    # gates, one riser per column where both gates are on one net
    for {set c 0} {$c < $count} {incr c} {
        foreach row {P N} {
            if {[dict exists $terminals $c $row]} {
                lassign [dict get $terminals $c $row] - - - - gate gy - - xg
                logic_reach points $gate $xg $gy
            }
        }
    }

    # VREFI tap. The pin riser beside XRN stops short of the track, and a bar
    # along the empty NMOS slot of column 16 takes VREFI to a riser there.
    set xstub [expr {[lindex $centres 15] + [lindex $reaches 15]}]
    set xtap  [lindex $centres 16]
    set stubs [list [logic_key VREFI $xstub]]
    rect metal1 [expr {$xstub - 0.1}] [expr {$ynrow - 0.08}] [expr {$xtap + 0.1}] [expr {$ynrow + 0.08}]
    logic_reach points VREFI $xtap $ynrow

    # rails and tracks as end points of the verticals
    dict for {key ys} $points {
        lassign $key net x
        if {$net eq "VDD"} { logic_reach points $net $x $yvdd }
        if {$net eq "VSS"} { logic_reach points $net $x $yvss }
        if {[dict exists $tracks $net] && $key ni $stubs} {
            logic_reach points $net $x [expr {$ybottom + [dict get $tracks $net] * $ytrack}]
        }
    }

    # Pin pads, each dropped on Metal2 from a via on its own riser. A pad
    # with no device riser under it gets one from its net's track.
    set pins [dict create]
    foreach pad [logic_pads] {
        lassign $pad net edge c riser
        set xc    [lindex $centres $c]
        set reach [lindex $reaches $c]
        set x [expr {$xc + ($riser eq "L" ? -$reach : ($riser eq "R" ? $reach : 0))}]
        if {![dict exists $points [logic_key $net $x]]} {
            if {![dict exists $tracks $net]} { error "logic: no riser of $net at column $c $riser" }
            logic_reach points $net $x [expr {$ybottom + [dict get $tracks $net] * $ytrack}]
        }
        set ymargin [expr {$edge eq "top" ? $ychtop : $ybottom}]
        set ypad    [expr {$edge eq "top" ? $yvdd : $yvss}]
        logic_reach points $net $x $ymargin
        via1 $x $ymargin
        wire metal2 0.3 $x $ymargin $x $ypad
        rect metal2 [expr {$x - 0.4}] [expr {$ypad - 0.4}] [expr {$x + 0.4}] [expr {$ypad + 0.4}]
        dict lappend pins $net [list [logic_round $x] [logic_round $ypad]]
    }

    # supply pads on the strips
    foreach {net c} {VSS 8 VSS 19 VDD 1 VDD 20} {
        set x [lindex $centres $c]
        set y [expr {$net eq "VDD" ? $yvdd : $yvss}]
        via1 $x $y
        rect metal2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
        dict lappend pins $net [list [logic_round $x] [logic_round $y]]
    }

    # Metal1 verticals, with their track vias
    set spans {}
    dict for {key ys} $points {
        lassign $key net x
        set ylo [tcl::mathfunc::min {*}$ys]
        set yhi [tcl::mathfunc::max {*}$ys]
        if {$yhi > $ylo} {
            rect metal1 [expr {$x - 0.1}] $ylo [expr {$x + 0.1}] $yhi
        }
        if {[dict exists $tracks $net] && $key ni $stubs} {
            via1 $x [expr {$ybottom + [dict get $tracks $net] * $ytrack}]
        }
        lappend spans [list $net $x $ylo $yhi]
    }

    # Two verticals of different nets must keep Metal1 space, counting the
    # 0.4 um via pads that may sit anywhere along them.
    foreach a $spans {
        lassign $a net1 x1 lo1 hi1
        foreach b $spans {
            lassign $b net2 x2 lo2 hi2
            if {$net1 eq $net2} { continue }
            if {abs($x1 - $x2) < 0.579 && $lo1 < $hi2 + 0.579 && $lo2 < $hi1 + 0.579} {
                error "logic: $net1 at $x1 ($lo1..$hi1) crowds $net2 at $x2 ($lo2..$hi2)"
            }
        }
    }

    # Metal2 tracks. PD and VREFI run on to the right edge, where the
    # start-up part continues them.
    foreach {net track} $tracks {
        set xs {}
        dict for {key ys} $points {
            lassign $key n x
            if {$n eq $net && $key ni $stubs} { lappend xs $x }
        }
        if {$net in {PD VREFI}} { lappend xs [expr {$xright - 0.2}] }
        set y [expr {$ybottom + $track * $ytrack}]
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.12}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.12}]
    }

    set box [list [logic_round $xleft] [logic_round $y0] [logic_round $xright] [logic_round $ytop]]
    return [dict create box $box keepout {} pins $pins]
}
