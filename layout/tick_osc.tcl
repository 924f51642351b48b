# ============================================================================
# tick_osc.tcl : the tick macro, four parts placed and joined
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $here timing.tcl]
source [file join $here v2i.tcl]
source [file join $here logic.tcl]
source [file join $here start.tcl]

if {![info exists env(TICK_GDS)]} {
    puts stderr "tick_osc.tcl: TICK_GDS names no output file"
    quit -noprompt
}

drc off
load tick_osc

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# The timing part sits at the origin with its capacitor array at the bottom.
# The converter part stands to its right and the logic part above it, with a
# routing channel between the timing part and the logic part. The start-up
# part continues the logic part's rails to the right. The logic part is
# placed first, because TA and TB run in the timing part up to its columns.
proc at {part net {index 0}} { lindex [dict get $part pins $net] $index }

set logic  [logic_part 1 73]
set timing [timing_part 0 0 [lindex [at $logic TA] 0] [lindex [at $logic TB] 0]]
set edge   [lindex [dict get $timing box] 2]
set v2i    [v2i_part [expr {$edge + 1.1}] 0]
set start  [start_part [lindex [dict get $logic box] 2] 73]

# ----------------------------------------------------------------------------
# Top-level wiring
# ----------------------------------------------------------------------------

# Metal3 runs along x and Metal4 along y, over the parts' Metal1 and Metal2.
# Every part pin is a Metal2 pad that takes a via2.
proc rise {point} { via2 {*}$point }

proc track {y x1 x2} {
    if {$x1 != $x2} { wire metal3 0.3 $x1 $y $x2 $y }
}

proc drop {x y1 y2} {
    via3 $x $y1
    if {$y1 != $y2} {
        wire metal4 0.3 $x $y1 $x $y2
        via3 $x $y2
    }
}

# pins joined by one channel track, each by a drop from its pad; the track
# also reaches any column x given in reach
proc channel {y points {reach {}}} {
    set xs $reach
    foreach point $points {
        lassign $point x py
        rise $point
        drop $x $py $y
        lappend xs $x
    }
    track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# a channel track carried east to column x, then down to side pins
proc column {y x points} {
    set low $y
    foreach point $points {
        lassign $point px py
        rise $point
        track $py $px $x
        set low [expr {min($low, $py)}]
    }
    drop $x $y $low
    foreach point $points {
        lassign $point px py
        if {$py != $low && $py != $y} { via3 $x $py }
    }
}

# Channel tracks, from the timing part upward. The lowest two places are
# left empty, so that the channel keeps clear of TA along the top of the
# timing part.
set lane [dict create DA 65.1 DB 65.9 VREFI 66.7 PDB 67.5 \
                      VSS 68.3 VDD 69.1 VB1 69.9 VB2 70.7 VA 71.5 ND 72.3]

# columns in the gap beside the converter part
set post [dict create]
foreach net {VB1 VB2 ND VA PDB VSS} offset {-0.3 0.5 1.3 2.1 2.9 3.7} {
    dict set post $net [expr {$edge + $offset}]
}

# discharge nets and VREFI
foreach net {DA DB VREFI} {
    channel [dict get $lane $net] [list [at $timing $net] [at $logic $net]]
}

# comparator outputs, dropped from the logic part onto their lines in the
# timing part
foreach net {TA TB} {
    set point [at $logic $net]
    rise $point
    drop {*}$point [dict get $timing lines $net]
}

# a net on its channel track and down its column to the side pins
proc joined {net points side} {
    global lane post
    channel [dict get $lane $net] $points [dict get $post $net]
    column  [dict get $lane $net] [dict get $post $net] $side
}

# supplies and power-down
foreach net {VSS PDB} {
    joined $net [list [at $timing $net] [at $logic $net]] [list [at $v2i $net]]
}

# VDD comes down from the logic part's upper rail
channel [dict get $lane VDD] [list [at $timing VDD] [at $logic VDD 1]]

# bias nets; VB1 and VB2 also come down from the start-up part's top edge
foreach net {VB1 VB2 VA ND} {
    set side [list [lindex [dict get $timing pins $net] end]]
    if {[dict exists $v2i pins $net]} { lappend side [at $v2i $net] }
    set points [list [at $logic $net]]
    if {[dict exists $start pins $net]} { lappend points [at $start $net] }
    joined $net $points $side
}

# N1's footer gate, from the start-up part's VDD pad across the top and
# down over the converter part
set from [at $start VDD]
set to   [at $v2i VDD]
rise $from
rise $to
track [lindex $from 1] [lindex $from 0] [lindex $to 0]
drop [lindex $to 0] [lindex $to 1] [lindex $from 1]

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

proc tag {name point {port 0}} {
    lassign $point x y
    box [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $name c metal2
    if {$port} { port make }
}

# macro pins
tag VDD   [at $logic VDD 0] 1
tag VREF  [at $logic VREF]  1
tag PD    [at $logic PD]    1
tag OSC   [at $logic OSC]   1
tag VSS   [at $timing VSS]  1
foreach bit {0 1 2 3} { tag TRIM$bit [at $v2i TRIM$bit] 1 }

# inner nets that benches probe
foreach net {CA CB TA TB} { tag $net [at $timing $net] }
foreach net {VA ND VB1 VB2} { tag $net [lindex [dict get $timing pins $net] end] }

select top cell
gds write $env(TICK_GDS)
quit -noprompt
