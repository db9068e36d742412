# ---------------------------------------------------------------------------
# st_comparator.tcl  Magic layout of the StrongARM comparator
# ---------------------------------------------------------------------------

units internal
snap internal
load st_comparator -silent

# coordinates in um

proc at {v} { return [format "%.3fum" $v] }

proc rect {layer x1 y1 x2 y2} {
    box [at [expr {min($x1, $x2)}]] [at [expr {min($y1, $y2)}]] \
        [at [expr {max($x1, $x2)}]] [at [expr {max($y1, $y2)}]]
    paint $layer
}

proc via12 {x y {half 0.25}} {
    rect metal1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect via1   [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
}
proc via23 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2   [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
}

proc place {x y args} {
    box [at $x] [at $y] [at $x] [at $y]
    magic::gencell {*}$args
}

proc bbox {name} {
    select cell $name
    set v [box values]
    select clear
    return [lmap c $v { expr {$c * 0.005} }]
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box [at $x1] [at $y1] [at $x2] [at $y2]
    label $name c $layer
    port make $index
}

# tap strip under a supply rail
proc rail {net x1 x2 y1 y2} {
    set tap [expr {$net eq "VDD" ? "nsubdiff" : "psubdiff"}]
    set cont [expr {$net eq "VDD" ? "nsubdiffcont" : "psubdiffcont"}]
    rect $tap    [expr {$x1 + 0.3}]  [expr {$y1 + 0.15}] [expr {$x2 - 0.3}]  [expr {$y2 - 0.15}]
    rect locali  [expr {$x1 + 0.3}]  [expr {$y1 + 0.15}] [expr {$x2 - 0.3}]  [expr {$y2 - 0.15}]
    rect $cont   [expr {$x1 + 0.45}] [expr {$y1 + 0.3}]  [expr {$x2 - 0.45}] [expr {$y2 - 0.3}]
    rect viali   [expr {$x1 + 0.5}]  [expr {$y1 + 0.35}] [expr {$x2 - 0.5}]  [expr {$y2 - 0.35}]
    rect metal1  $x1 $y1 $x2 $y2
}

# ---------------------------------------------------------------------------
# Columns
# ---------------------------------------------------------------------------

# Each column holds a pfet above the channel and an nfet below it on one
# gate net, so a single metal1 line through the channel joins both gates.
# Fields: pfet name W, its left and right diffusion nets, nfet name W, its
# left and right nets, gate. The right half mirrors the left about the input
# pair, with each net swapped for its partner, so ON and OP, XP and XN, SET
# and RESET, SN and RN, QI and QBI see the same wiring. Q and QB leave from
# the two outer columns. The 2 um tail switch MT is drawn as two 1 um
# halves under the X precharge devices, which LVS merges.
set left {
    {MOQ3 1.3  QB   VDD   MOQ4 0.65 QB   VSS   QI}
    {MLC1 0.84 VDD  CLRB  MLC2 0.42 VSS  CLRB  CLR}
    {MLA2 1.5  VDD  QI    MLA4 0.84 VSS  SA1   QBI}
    {MLA1 1.5  VDD  QI    MLA3 0.84 SA1  QI    SN}
    {MSN3 0.84 VDD  SN    MSN6 0.42 VSS  SN2   CLRB}
    {MSN2 0.84 SN   VDD   MSN5 0.42 SN2  SN1   SET}
    {MSN1 0.84 VDD  SN    MSN4 0.42 SN1  SN    STROBE}
    {MBS1 0.84 VDD  SET   MBS2 0.42 VSS  SET   ON}
    {MPO1 0.5  VDD  ON    -    0    -    -     STROBE}
    {MC1  1.0  VDD  ON    MC3  1.0  XP   ON    OP}
    {MPX1 0.5  VDD  XP    MT_A 1.0  VSS  TAIL  STROBE}
}
set right {
    {MPX2 0.5  XN   VDD   MT_B 1.0  TAIL VSS   STROBE}
    {MC2  1.0  OP   VDD   MC4  1.0  OP   XN    ON}
    {MPO2 0.5  OP   VDD   -    0    -    -     STROBE}
    {MBR1 0.84 RESET VDD  MBR2 0.42 RESET VSS  OP}
    {MRN1 0.84 RN   VDD   MRN4 0.42 RN   RN1   STROBE}
    {MRN2 0.84 VDD  RN    MRN5 0.42 RN1  RN2   RESET}
    {MRN3 0.84 RN   VDD   MRN6 0.42 RN2  VSS   CLRB}
    {MLB1 1.5  QBI  VDD   MLB4 0.84 QBI  SB1   RN}
    {MLB2 1.5  QBI  VDD   MLB5 0.84 SB1  SB2   QI}
    {MLB3 1.5  QBI  VDD   MLB6 0.84 SB2  VSS   CLRB}
    {MOQ1 1.3  VDD  Q     MOQ2 0.65 VSS  Q     QBI}
}

# Stack nodes between neighbouring nfets are joined below the row in
# metal1 and need no lane.
set bridged {SA1 SN1 SN2 RN1 RN2 SB1 SB2}
set rails   {VDD VSS}

set lane_step  0.7
set column_gap 0.2
set p_length   0.25
set n_length   0.15

# lanes of one side: the pfet's net nearest the device, then the nfet's
proc side_lanes {pnet nnet} {
    global bridged rails
    set nets {}
    foreach net [list $pnet $nnet] {
        if {$net eq "-" || $net in $rails || $net in $bridged} continue
        if {$net ni $nets} { lappend nets $net }
    }
    return $nets
}

proc extent {lanes} {
    global lane_step
    return [expr {max(0.55, [llength $lanes] * $lane_step + 0.25)}]
}

# ---------------------------------------------------------------------------
# Vertical plan
# ---------------------------------------------------------------------------

# nfets hang from y_ntop and pfets stand on y_pbot, with the metal3 tracks
# in the channel between them. The input pair reaches 6.3 um below y_ntop.
set vss_y1      0.0
set rail_h      1.0
set finger_w    1.5
set y_ntop      [expr {$vss_y1 + $rail_h + 6.3}]
set y_njog      [expr {$y_ntop - 1.0 - 0.45}]
set track_y0    [expr {$y_ntop + 1.2}]
set track_pitch 0.7
set track_width 0.4

# Rows of the channel from the bottom. Mirror partners share a row where
# their tracks stay on their own side of the axis, and are then mirror
# images. XP and XN, ON and OP cross the axis and cannot. Each of these
# pairs takes two rows between two full-width tracks of CLRB, which stays
# high while the comparator decides and screens them from the rest, and
# every lane of one also runs past the other's track, so both have the
# same neighbours. STROBE is kept out of these rows.
set rows {
    {SET TAIL RESET}
    {CLRB}
    {XP}
    {XN}
    {CLRB}
    {ON}
    {OP}
    {CLRB}
    {STROBE}
    {SN RN}
    {QI}
    {QBI}
}

array set reach {ON OP OP ON XP XN XN XP}

# ---------------------------------------------------------------------------
# Column positions
# ---------------------------------------------------------------------------

set columns {}
foreach column $left { lappend columns $column }
lappend columns PAIR
foreach column $right { lappend columns $column }

# the pair and the TAIL ring around it span 2.65 um either side
set pair_half 2.65
set x 0.3
set previous 0
foreach column $columns {
    if {$column eq "PAIR"} {
        set x [expr {$x + $previous + $column_gap + $pair_half}]
        set pair_x $x
        set previous $pair_half
        lappend centres $x
        continue
    }
    lassign $column pname pw pl pr nname nw nl nr gate
    set lanes_l [side_lanes $pl $nl]
    set lanes_r [side_lanes $pr $nr]
    set x [expr {$x + $previous + $column_gap + [extent $lanes_l]}]
    lappend centres $x
    set previous [extent $lanes_r]
}
set x_right [expr {$x + $previous + 0.3}]

# ---------------------------------------------------------------------------
# Tracks
# ---------------------------------------------------------------------------

proc point {net x} {
    global points
    lappend points($net) $x
}

# every lane and gate that a track must reach
foreach column $columns xc $centres {
    if {$column eq "PAIR"} {
        foreach net {XN XP TAIL XN XP} k {-1.6 -0.64 0 0.64 1.6} {
            point $net [expr {$xc + $k}]
        }
        continue
    }
    lassign $column pname pw pl pr nname nw nl nr gate
    set k 1
    foreach net [side_lanes $pl $nl] {
        point $net [expr {$xc - $k * $lane_step}]
        incr k
    }
    set k 1
    foreach net [side_lanes $pr $nr] {
        point $net [expr {$xc + $k * $lane_step}]
        incr k
    }
    point $gate $xc
}

set row 0
foreach nets $rows {
    set y [expr {$track_y0 + $row * $track_pitch}]
    set taken {}
    foreach net $nets {
        set xs [lsort -real $points($net)]
        set xa [expr {[lindex $xs 0] - 0.25}]
        set xb [expr {[lindex $xs end] + 0.25}]
        foreach interval $taken {
            lassign $interval ta tb
            if {$xa < $tb + 0.3 && $xb > $ta - 0.3} { error "tracks overlap in row $row at $net" }
        }
        lappend taken [list $xa $xb]
        lappend track($net) $y
        set span($net) [list $xa $xb]
        rect metal3 $xa [expr {$y - $track_width / 2}] $xb [expr {$y + $track_width / 2}]
    }
    incr row
}
foreach net [array names points] {
    set n [llength [lsort -unique $points($net)]]
    if {$n > 1 && ![info exists track($net)]} { error "no track for $net" }
}
set y_pbot [expr {$track_y0 + ($row - 1) * $track_pitch + 1.0}]
set y_pjog [expr {$y_pbot + 1.5 + 0.45}]
set vdd_y1 [expr {$y_pjog + 0.6}]

# ---------------------------------------------------------------------------
# Devices and lanes
# ---------------------------------------------------------------------------

# a diffusion strip joined to its lane, rail or bridge
proc strip {row net x_strip y_dev lane_x} {
    global y_njog y_pjog vdd_y1 vss_y1 rail_h bridged rails bridge_x
    if {$net eq "-"} return
    if {$row eq "p"} {
        set y_jog $y_pjog
        set y_rail $vdd_y1
    } else {
        set y_jog $y_njog
        set y_rail [expr {$vss_y1 + $rail_h}]
    }
    if {$net in $rails} {
        rect metal1 [expr {$x_strip - 0.115}] $y_dev [expr {$x_strip + 0.115}] $y_rail
        return
    }
    rect metal1 [expr {$x_strip - 0.115}] $y_dev [expr {$x_strip + 0.115}] [expr {$y_jog + ($row eq "p" ? 0.25 : -0.25)}]
    if {$net in $bridged} {
        lappend bridge_x($net) $x_strip
        return
    }
    rect metal1 $x_strip [expr {$y_jog - 0.25}] $lane_x [expr {$y_jog + 0.25}]
    via12 $lane_x $y_jog
}

# a lane from its jog (or jogs) through the net's tracks
proc lane {net x y_from y_to} {
    global track reach
    set ys [list $y_from $y_to]
    if {[info exists track($net)]} {
        foreach y $track($net) {
            lappend ys $y
            via23 $x $y
        }
    }
    if {[info exists reach($net)]} {
        lappend ys {*}$track($reach($net))
    }
    rect metal2 [expr {$x - 0.1}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.1}] [tcl::mathfunc::max {*}$ys]
}

foreach column $columns xc $centres {
    if {$column eq "PAIR"} continue
    lassign $column pname pw pl pr nname nw nl nr gate
    set lanes_l [side_lanes $pl $nl]
    set lanes_r [side_lanes $pr $nr]
    set gate_ys {}

    if {$pname ne "-"} {
        place 0 0 sky130::sky130_fd_pr__pfet_01v8 $pname w $pw l $p_length guard 0 topc 0 botc 1
        lassign [bbox $pname] x1 y1 x2 y2
        select cell $pname
        move [at [expr {$xc - ($x1 + $x2) / 2}]] [at [expr {$y_pbot - 0.5 - $y1}]]
        select clear
        set s [expr {$p_length / 2 + 0.145}]
        set yc [expr {$y_pbot + $pw / 2}]
        strip p $pl [expr {$xc - $s}] $yc [expr {$xc - $lane_step}]
        strip p $pr [expr {$xc + $s}] $yc [expr {$xc + $lane_step}]
        lappend gate_ys [expr {$y_pbot - 0.3}]
    }

    if {$nname ne "-"} {
        place 0 0 sky130::sky130_fd_pr__nfet_01v8 $nname w $nw l $n_length guard 0 topc 1 botc 0
        lassign [bbox $nname] x1 y1 x2 y2
        select cell $nname
        move [at [expr {$xc - ($x1 + $x2) / 2}]] [at [expr {$y_ntop - $nw - 0.13 - $y1}]]
        select clear
        set s [expr {$n_length / 2 + 0.145}]
        set yc [expr {$y_ntop - $nw / 2}]
        set kl [expr {[lsearch $lanes_l $nl] + 1}]
        set kr [expr {[lsearch $lanes_r $nr] + 1}]
        strip n $nl [expr {$xc - $s}] $yc [expr {$xc - $kl * $lane_step}]
        strip n $nr [expr {$xc + $s}] $yc [expr {$xc + $kr * $lane_step}]
        lappend gate_ys [expr {$y_ntop + 0.3}]
    }

    foreach side {-1 1} pnet [list $pl $pr] nnet [list $nl $nr] {
        set k 1
        foreach net [side_lanes $pnet $nnet] {
            set ys {}
            if {$net eq $pnet} { lappend ys $y_pjog }
            if {$net eq $nnet} { lappend ys $y_njog }
            lane $net [expr {$xc + $side * $k * $lane_step}] [lindex $ys 0] [lindex $ys end]
            incr k
        }
    }

    # gate line through the channel, with a via stack at each of its tracks
    if {[info exists track($gate)]} {
        foreach y $track($gate) {
            lappend gate_ys $y
            via12 $xc $y
            via23 $xc $y
        }
    }
    rect metal1 [expr {$xc - 0.145}] [tcl::mathfunc::min {*}$gate_ys] \
        [expr {$xc + 0.145}] [tcl::mathfunc::max {*}$gate_ys]
    set gate_x($gate) $xc
}

# stack nodes joined at the jog height
foreach net $bridged {
    lassign [lsort -real $bridge_x($net)] xa xb
    rect metal1 $xa [expr {$y_njog - 0.25}] $xb [expr {$y_njog + 0.25}]
}

# ---------------------------------------------------------------------------
# Input pair
# ---------------------------------------------------------------------------

# A cross-quad of two nf = 6 rows, each finger 1.5 um wide:
#
#   top     TAIL  d  TAIL MIP XP MIP TAIL MIN XN MIN TAIL  d  TAIL
#   bottom  TAIL  d  TAIL MIN XN MIN TAIL MIP XP MIP TAIL  d  TAIL
#
# Both devices have their centroid at the centre, and the quad is its own
# mirror image with MIP and MIN, XP and XN exchanged, as is the latch above
# it. The end fingers are dummies with gate, source and drain on TAIL.
# Gates are contacted in the gap between the rows only, so the drains and
# TAIL leave the top row upwards and the bottom row downwards. XP and XN
# each have one lane either side of the axis.
set top_y  [expr {$y_ntop - $finger_w / 2}]
set gap    1.8
set bot_y  [expr {$y_ntop - 1.5 * $finger_w - $gap}]
set strips {-1.92 -1.28 -0.64 0 0.64 1.28 1.92}

place 0 0 sky130::sky130_fd_pr__nfet_01v8_lvt MQUAD_T w $finger_w l 0.35 nf 6 guard 0 topc 0 botc 1
lassign [bbox MQUAD_T] x1 y1 x2 y2
select cell MQUAD_T
move [at [expr {$pair_x - ($x1 + $x2) / 2}]] [at [expr {$y_ntop + 0.13 - $y2}]]
select clear
place 0 0 sky130::sky130_fd_pr__nfet_01v8_lvt MQUAD_B w $finger_w l 0.35 nf 6 guard 0 topc 1 botc 0
lassign [bbox MQUAD_B] x1 y1 x2 y2
select cell MQUAD_B
move [at [expr {$pair_x - ($x1 + $x2) / 2}]] [at [expr {$bot_y - $finger_w / 2 - 0.13 - $y1}]]
select clear

set top_edge [expr {$y_ntop}]
set yt_b     [expr {$y_ntop - $finger_w}]
set yb_t     [expr {$bot_y + $finger_w / 2}]
set yb       [expr {$bot_y - $finger_w / 2}]

# TAIL ring: a bar over the top row, a bar under the bottom row, and sides
set ring_x 2.365
set bar_t  [expr {$top_edge + 0.3}]
set y_drain [expr {$yb - 0.45}]
set bar_b  [expr {$y_drain - 0.7}]
rect metal1 [expr {$pair_x - $ring_x - 0.15}] $bar_t [expr {$pair_x + $ring_x + 0.15}] [expr {$bar_t + 0.3}]
rect metal1 [expr {$pair_x - $ring_x - 0.15}] $bar_b [expr {$pair_x + $ring_x + 0.15}] [expr {$bar_b + 0.3}]
foreach k {-1 1} {
    set xr [expr {$pair_x + $k * $ring_x}]
    rect metal1 [expr {$xr - 0.15}] $bar_b [expr {$xr + 0.15}] [expr {$bar_t + 0.3}]
}
foreach k {0 1 3 5 6} {
    set xs [expr {$pair_x + [lindex $strips $k]}]
    rect metal1 [expr {$xs - 0.115}] $top_y [expr {$xs + 0.115}] [expr {$bar_t + 0.15}]
    rect metal1 [expr {$xs - 0.115}] [expr {$bar_b + 0.15}] [expr {$xs + 0.115}] $bot_y
}
via12 $pair_x [expr {$bar_t + 0.15}]
lane TAIL $pair_x [expr {$bar_t + 0.15}] [expr {$bar_t + 0.15}]

# drains of the top row straight up through mid-strip vias
foreach net {XP XN} k {2 4} {
    set xs [expr {$pair_x + [lindex $strips $k]}]
    via12 $xs $top_y 0.2
    lane $net $xs $top_y $top_y
}

# drains of the bottom row down and out to lanes beside the quad
foreach net {XN XP} k {2 4} side {-1 1} {
    set xs [expr {$pair_x + [lindex $strips $k]}]
    set xl [expr {$pair_x + $side * 1.6}]
    rect metal1 [expr {$xs - 0.115}] [expr {$y_drain - 0.25}] [expr {$xs + 0.115}] $bot_y
    via12 $xs $y_drain
    rect metal2 [expr {min($xs, $xl) - 0.1}] [expr {$y_drain - 0.15}] [expr {max($xs, $xl) + 0.1}] [expr {$y_drain + 0.15}]
    lane $net $xl $y_drain $y_drain
}

# Gate bars in the gap, grown to 0.32 um for the vias: MIP's upper left
# and lower right, MIN's upper right and lower left
set bar_u [expr {$yt_b - 0.48}]
set bar_l [expr {$yb_t + 0.16}]
foreach k {-1 1} {
    rect metal1 [expr {$pair_x + $k * 0.165}] $bar_u [expr {$pair_x + $k * 1.115}] [expr {$bar_u + 0.32}]
    rect metal1 [expr {$pair_x + $k * 0.165}] $bar_l [expr {$pair_x + $k * 1.115}] [expr {$bar_l + 0.32}]
}

# MIN crosses in metal1 and MIP in metal2. This way round the crossing's
# coupling to XP and XN makes up for the rest of the block, and the two
# differ by 0.004 fF in the extraction against 0.05 fF the other way.
set mid [expr {$yt_b - 0.9}]
rect metal1 [expr {$pair_x - 0.79}] [expr {$mid - 0.15}] [expr {$pair_x + 0.79}] [expr {$mid + 0.15}]
rect metal1 [expr {$pair_x + 0.49}] [expr {$mid - 0.15}] [expr {$pair_x + 0.79}] [expr {$bar_u + 0.1}]
rect metal1 [expr {$pair_x - 0.79}] [expr {$bar_l + 0.2}] [expr {$pair_x - 0.49}] [expr {$mid + 0.15}]
foreach {xv yv} [list [expr {$pair_x - 0.64}] [expr {$bar_u + 0.16}] [expr {$pair_x + 0.64}] [expr {$bar_l + 0.16}]] {
    rect via1   [expr {$xv - 0.13}] [expr {$yv - 0.13}] [expr {$xv + 0.13}] [expr {$yv + 0.13}]
    rect metal2 [expr {$xv - 0.16}] [expr {$yv - 0.13}] [expr {$xv + 0.16}] [expr {$yv + 0.13}]
}
rect metal2 [expr {$pair_x - 0.74}] [expr {$mid - 0.13}] [expr {$pair_x - 0.54}] [expr {$bar_u + 0.16}]
rect metal2 [expr {$pair_x - 0.74}] [expr {$mid - 0.13}] [expr {$pair_x + 0.74}] [expr {$mid + 0.13}]
rect metal2 [expr {$pair_x + 0.54}] [expr {$bar_l + 0.16}] [expr {$pair_x + 0.74}] [expr {$mid + 0.13}]

# dummy gates to the ring
foreach k {-1 1} {
    set xg [expr {$pair_x + $k * 1.6}]
    set xr [expr {$pair_x + $k * $ring_x}]
    rect metal1 [expr {min($xg, $xr) - 0.155}] [expr {$yt_b - 0.39}] [expr {max($xg, $xr) + 0.155}] [expr {$yt_b - 0.16}]
    rect metal1 [expr {min($xg, $xr) - 0.155}] [expr {$yb_t + 0.16}] [expr {max($xg, $xr) + 0.155}] [expr {$yb_t + 0.39}]
}

# ---------------------------------------------------------------------------
# Rails, taps and well
# ---------------------------------------------------------------------------

rail VSS 0 $x_right $vss_y1 [expr {$vss_y1 + $rail_h}]
rail VDD 0 $x_right $vdd_y1 [expr {$vdd_y1 + $rail_h}]
rect nwell 0 [expr {$y_pbot - 0.8}] $x_right [expr {$vdd_y1 + $rail_h + 0.3}]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

set xq  [lindex $centres end]
set xqb [lindex $centres 0]
port_label VDD    metal1 0.2 [expr {$vdd_y1 + 0.2}] 1.2 [expr {$vdd_y1 + 0.8}] 1
port_label VSS    metal1 0.2 [expr {$vss_y1 + 0.2}] 1.2 [expr {$vss_y1 + 0.8}] 2
port_label INP    metal2 [expr {$pair_x - 0.2}] [expr {$mid - 0.13}] [expr {$pair_x + 0.2}] [expr {$mid + 0.13}] 3
port_label INN    metal1 [expr {$pair_x - 0.2}] [expr {$mid - 0.15}] [expr {$pair_x + 0.2}] [expr {$mid + 0.15}] 4
set xs [lindex $span(STROBE) 0]
set ys [lindex $track(STROBE) 0]
port_label STROBE metal3 $xs [expr {$ys - 0.2}] [expr {$xs + 0.4}] [expr {$ys + 0.2}] 5
set xc $gate_x(CLR)
port_label CLR    metal1 [expr {$xc - 0.145}] [expr {$track_y0 - 0.2}] [expr {$xc + 0.145}] [expr {$track_y0 + 0.2}] 6
port_label Q      metal2 [expr {$xq + 0.6}] [expr {$track_y0 - 0.2}] [expr {$xq + 0.8}] [expr {$track_y0 + 0.2}] 7
port_label QB     metal2 [expr {$xqb - 0.8}] [expr {$track_y0 - 0.2}] [expr {$xqb - 0.6}] [expr {$track_y0 + 0.2}] 8

select top cell
set size [box size]
puts [format "st_comparator: %.2f x %.2f um" [expr {[lindex $size 0] * 0.005}] [expr {[lindex $size 1] * 0.005}]]

gds write st_comparator.gds
quit -noprompt
