# ============================================================================
# start.tcl : start-up of VB2, its window and replica
# ============================================================================

# One row pair beside the logic part, on the same rails, so that VSS and VDD
# run straight through. PD and VREFI arrive on the logic part's Metal2 tracks
# at the same heights. NMOS sit on one centre line and PMOS on another. A
# net crosses between them on a Metal1 riser and runs along on Metal2.

set start_origin {0 0}

# ----------------------------------------------------------------------------
# Helpers in part coordinates
# ----------------------------------------------------------------------------

proc start_x {u} { return [expr {round(([lindex $::start_origin 0] + $u) * 1e4) / 1e4}] }
proc start_y {v} { return [expr {round(([lindex $::start_origin 1] + $v) * 1e4) / 1e4}] }

proc start_rect {layer u1 v1 u2 v2} {
    rect $layer [start_x $u1] [start_y $v1] [start_x $u2] [start_y $v2]
}

proc start_via1 {u v} { via1 [start_x $u] [start_y $v] }

# Metal1 riser of width 0.2
proc start_riser {u v1 v2} { start_rect metal1 [expr {$u - 0.1}] $v1 [expr {$u + 0.1}] $v2 }

# Metal1 bar across a row at height v, no taller than the strips it joins,
# so that it keeps clear of the gate contacts
proc start_bar {u1 u2 v {half 0.15}} { start_rect metal1 $u1 [expr {$v - $half}] $u2 [expr {$v + $half}] }

# Metal2 track of width 0.24 from u1 to u2, with a via at each riser in vias
proc start_track {v u1 u2 vias} {
    start_rect metal2 [expr {$u1 - 0.2}] [expr {$v - 0.12}] [expr {$u2 + 0.2}] [expr {$v + 0.12}]
    foreach u $vias { start_via1 $u $v }
}

# Device by its centre. The result holds the centres of D (left), S (right),
# G (above) and GB (below), and the half heights of the drain and source
# strips, all in part coordinates.
proc start_mos {type name cu cv w l} {
    set hx [expr {$l / 2.0 + ($type eq "pmos" ? 0.65 : 0.34)}]
    set hy [expr {$w / 2.0 + 0.37}]
    mos $type start_$name [start_x [expr {$cu - $hx}]] [start_y [expr {$cv - $hy}]] $w $l
    set sd [expr {$l / 2.0 + 0.19}]
    set gy [expr {$w / 2.0 + 0.22}]
    return [dict create \
        D  [expr {$cu - $sd}] \
        S  [expr {$cu + $sd}] \
        G  [expr {$cv + $gy}] \
        GB [expr {$cv - $gy}] \
        h  [expr {$w / 2.0 - 0.07}]]
}

# terminal of a placed device
proc start_at {name key} { dict get $::start_terminals($name) $key }

# The gate contact of a short device is under the Metal1 minimum area, so
# an unused one is lengthened away from the channel.
proc start_stub {u v direction} {
    if {$direction eq "up"} {
        start_rect metal1 [expr {$u - 0.13}] [expr {$v - 0.08}] [expr {$u + 0.13}] [expr {$v + 0.33}]
    } else {
        start_rect metal1 [expr {$u - 0.13}] [expr {$v - 0.33}] [expr {$u + 0.13}] [expr {$v + 0.08}]
    }
}

# ----------------------------------------------------------------------------
# The part
# ----------------------------------------------------------------------------

proc start_part {x0 y0} {
    set ::start_origin [list $x0 $y0]
    set width  20.9
    set height 12.7
    set vn     3.0     ;# NMOS centre line
    set vp     8.6     ;# PMOS centre line

    # Metal2 tracks. PD and VREFI sit at the heights of the logic part's
    # tracks 2 and 3.
    set track [dict create W 4.22 PD 5.0 VREFI 5.65 EN 6.3 ENB 6.95]

    # Rails, overlapping the logic part's, and one NWell over the PMOS line
    ptap_strip [start_x -0.4] [start_y 0.1] [start_x [expr {$width - 0.2}]] [start_y 1.2]
    ntap_strip [start_x -0.6] [start_y [expr {$height - 1.5}]] [start_x [expr {$width - 0.4}]] [start_y [expr {$height - 0.3}]]
    start_rect nwell 0 6.0 $width $height
    set rail_n 1.1
    set rail_p [expr {$height - 1.4}]

    # ------------------------------------------------------------------------
    # Devices, left to right
    # ------------------------------------------------------------------------

    foreach {name type cu w l} {
        pws pmos  1.2  0.42 0.13
        nw  nmos  1.2  0.3  0.13
        pw  pmos  3.3  0.5  2
        cw  nmos  3.8  2    3
        epa pmos  6.6  0.42 0.3
        ena nmos  6.6  0.3  0.13
        epb pmos  8.0  0.42 0.3
        enb nmos  8.0  0.3  0.13
        ibp pmos 10.2  0.42 0.3
        ibn nmos 10.2  0.3  0.13
        nrf nmos 12.0  1    0.13
        pr  pmos 14.2  4    3
        nr  nmos 14.8  2.5  3.5
        tp  pmos 16.9  2    0.13
        tn  nmos 18.0  2    0.13
    } {
        set v [expr {$type eq "pmos" ? $vp : $vn}]
        set ::start_terminals($name) [start_mos $type $name $cu $v $w $l]
        set c($name) $cu
    }

    # unused gate contacts of the short devices
    foreach name {pws epa epb ibp tp} { start_stub $c($name) [start_at $name G] up }
    foreach name {nw ena enb ibn nrf tn} { start_stub $c($name) [start_at $name GB] down }

    # ------------------------------------------------------------------------
    # Window: PWS and PW over NW and the gate capacitor CW
    # ------------------------------------------------------------------------

    # W on the left of PWS and NW, joined by a riser
    start_bar 0.5 [expr {[start_at pws D] + 0.13}] $vp 0.14
    start_bar 0.5 [expr {[start_at nw D] + 0.13}] $vn 0.08
    start_riser 0.6 [expr {$vn - 0.15}] [expr {$vp + 0.15}]

    # PD on the shared gate riser
    start_riser $c(pws) [start_at nw G] [start_at pws GB]

    # WS between PWS and PW
    start_bar [expr {[start_at pws S] - 0.13}] [expr {[start_at pw D] + 0.13}] $vp 0.14

    # NW and CW sources to VSS
    start_bar [expr {[start_at nw S] - 0.13}] [expr {[start_at cw D] + 0.13}] $vn 0.08
    start_riser 1.65 $rail_n [expr {$vn + 0.15}]

    # CW's far side and ENA's source to VSS
    start_bar [expr {[start_at cw S] - 0.13}] [expr {[start_at ena D] + 0.13}] $vn 0.08
    start_riser 5.95 $rail_n [expr {$vn + 0.15}]

    # PW and EPA sources to VDD
    start_bar [expr {[start_at pw S] - 0.13}] [expr {[start_at epa D] + 0.13}] $vp 0.14
    start_riser 5.0 [expr {$vp - 0.15}] $rail_p

    # ------------------------------------------------------------------------
    # NOR of PD and W, and its inverter
    # ------------------------------------------------------------------------

    # gate risers: PD, W and EN
    foreach name {epa epb ibp} { start_riser $c($name) [start_at [string map {p n} $name] G] [start_at $name GB] }

    # EM between EPA and EPB
    start_bar [expr {[start_at epa S] - 0.13}] [expr {[start_at epb D] + 0.13}] $vp 0.14

    # EN: the NMOS pair's middle and EPB's drain, each on its own riser
    start_bar [expr {[start_at ena S] - 0.13}] [expr {[start_at enb D] + 0.13}] $vn 0.08
    start_riser 7.3 [expr {$vn - 0.15}] [dict get $track EN]
    start_bar [expr {[start_at epb S] - 0.13}] 9.04 $vp 0.14
    start_riser 8.94 [dict get $track EN] [expr {$vp + 0.15}]

    # ENB and IBN sources to VSS
    start_bar [expr {[start_at enb S] - 0.13}] [expr {[start_at ibn D] + 0.13}] $vn 0.08
    start_riser 9.1 $rail_n [expr {$vn + 0.15}]

    # IBP source to VDD
    start_bar 9.5 [expr {[start_at ibp D] + 0.13}] $vp 0.14
    start_riser 9.6 [expr {$vp - 0.15}] $rail_p

    # ENB out of the inverter
    start_bar [expr {[start_at ibp S] - 0.13}] 10.9 $vp 0.14
    start_bar [expr {[start_at ibn S] - 0.13}] 10.9 $vn 0.08
    start_riser 10.8 [expr {$vn - 0.15}] [expr {$vp + 0.15}]

    # ------------------------------------------------------------------------
    # Replica: NRF and NR under PR, then the gate TN and TP
    # ------------------------------------------------------------------------

    # NRF source to VSS, and its gate on EN
    start_bar 11.3 [expr {[start_at nrf D] + 0.13}] $vn 0.43
    start_riser 11.4 $rail_n [expr {$vn + 0.15}]
    start_riser $c(nrf) [start_at nrf G] [dict get $track EN]

    # NSR between NRF and NR
    start_bar [expr {[start_at nrf S] - 0.13}] [expr {[start_at nr D] + 0.13}] $vn

    # NR's gate row up to VREFI
    start_riser 13.5 [start_at nr G] [dict get $track VREFI]

    # PR source to VDD
    start_rect metal1 11.7 9.0 [expr {[start_at pr D] + 0.13}] 9.3
    start_riser 11.8 9.0 $rail_p

    # VR: PR's drain strip and its lower gate row meet a riser from NR and
    # TN under the row
    set pr_bottom [expr {$vp - [start_at pr h]}]
    set row_low   [expr {[start_at pr GB] - 0.08}]
    start_rect metal1 [expr {[start_at pr S] - 0.13}] $row_low [expr {[start_at pr S] + 0.13}] [expr {$pr_bottom + 0.1}]
    start_rect metal1 [expr {[start_at pr S] - 0.4}] $row_low 17.35 [expr {$row_low + 0.16}]
    start_bar [expr {[start_at nr S] - 0.13}] [expr {[start_at tn D] + 0.13}] $vn 0.18
    start_riser 17.25 [expr {$vn - 0.18}] [expr {$row_low + 0.16}]
    start_bar [expr {[start_at pr S] - 0.13}] [expr {[start_at tp D] + 0.13}] $vp

    # Gates of the transmission gate. The ENB via stands closer to TP's gate
    # contact than the Metal1 space, so the gap between them is filled.
    start_riser $c(tn) [start_at tn G] [dict get $track EN]
    start_riser $c(tp) [dict get $track ENB] [start_at tp GB]
    start_rect metal1 [expr {$c(tp) - 0.2}] [dict get $track ENB] [expr {$c(tp) + 0.2}] [expr {[start_at tp GB] + 0.08}]

    # VB2 from both sides of the gate, up to its pad
    start_bar [expr {[start_at tp S] - 0.13}] 18.8 $vp
    start_bar [expr {[start_at tn S] - 0.13}] 18.8 $vn 0.18
    start_riser 18.7 [expr {$vn - 0.18}] 9.5

    # ------------------------------------------------------------------------
    # Metal2 tracks
    # ------------------------------------------------------------------------

    start_track [dict get $track W]     0.6   8.0  [list 0.6 3.0 8.0]
    start_track [dict get $track PD]   -0.2   6.6  [list $c(pws) $c(epa)]
    start_track [dict get $track VREFI] -0.2 13.5  [list 13.5]
    start_track [dict get $track EN]    7.3  18.0  [list 7.3 8.94 $c(ibp) $c(nrf) $c(tn)]
    start_track [dict get $track ENB]  10.8  16.9  [list 10.8 $c(tp)]

    # ------------------------------------------------------------------------
    # Pads on the VDD strip
    # ------------------------------------------------------------------------

    # VB1 from PW's upper gate row, VB2 from its riser, and a VDD pad for
    # the top-level join to N1's footer
    set pad_v [expr {$height - 0.9}]
    set pins [dict create]
    foreach {net u v} [list VB1 $c(pw) [start_at pw G] VB2 18.7 9.3] {
        start_via1 $u $v
        start_rect metal2 [expr {$u - 0.15}] $v [expr {$u + 0.15}] $pad_v
        start_rect metal2 [expr {$u - 0.4}] [expr {$pad_v - 0.4}] [expr {$u + 0.4}] [expr {$pad_v + 0.4}]
        dict set pins $net [list [list [start_x $u] [start_y $pad_v]]]
    }
    set u 19.9
    start_via1 $u $pad_v
    start_rect metal2 [expr {$u - 0.4}] [expr {$pad_v - 0.4}] [expr {$u + 0.4}] [expr {$pad_v + 0.4}]
    dict set pins VDD [list [list [start_x $u] [start_y $pad_v]]]

    return [dict create \
        box  [list $x0 $y0 [start_x $width] [start_y $height]] \
        pins $pins]
}
