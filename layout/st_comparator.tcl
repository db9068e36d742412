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
# the two outer columns.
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

# nfets hang from y_ntop and pfets stand on y_pbot; the channel between
# them carries one metal3 track a net, packed by x span
set vss_y1   0.0
set rail_h   1.0
set pair_w   3.0
set y_ntop   [expr {$vss_y1 + $rail_h + 0.3 + 0.96 + $pair_w}]
set y_njog   [expr {$y_ntop - 1.0 - 0.45}]
set track_y0 [expr {$y_ntop + 1.0}]
set track_pitch 0.7
set track_width 0.4

# ---------------------------------------------------------------------------
# Column positions
# ---------------------------------------------------------------------------

set columns {}
foreach column $left { lappend columns $column }
lappend columns PAIR
foreach column $right { lappend columns $column }

# the pair, its dummies and their tie blocks span 2.7 um either side
set pair_half 2.7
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

# connection points of each net that leaves its column: x of a lane or gate
proc point {net x} {
    global points
    lappend points($net) $x
}

# ---------------------------------------------------------------------------
# Tracks
# ---------------------------------------------------------------------------

# First pass: every lane and gate that needs a track.
foreach column $columns xc $centres {
    if {$column eq "PAIR"} {
        foreach net {XP TAIL XN TAIL XP} k {-2 -1 0 1 2} {
            point $net [expr {$xc + $k * 0.64}]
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

# nets met in one column only stay off the channel
foreach net [array names points] {
    set xs [lsort -real -unique $points($net)]
    if {[llength $xs] < 2} continue
    set span($net) [list [lindex $xs 0] [lindex $xs end]]
}

# left-edge packing: each net takes the lowest row free over its span
set rows_end {}
foreach net [lsort -command {apply {{a b} {
        global span
        expr {[lindex $span($a) 0] < [lindex $span($b) 0] ? -1 : 1}
    }}} [array names span]] {
    lassign $span($net) xa xb
    set row 0
    while {$row < [llength $rows_end] && [lindex $rows_end $row] > $xa - 0.8} { incr row }
    if {$row == [llength $rows_end]} { lappend rows_end $xb } else { lset rows_end $row $xb }
    set track($net) [expr {$track_y0 + $row * $track_pitch}]
    rect metal3 [expr {$xa - 0.25}] [expr {$track($net) - $track_width / 2}] \
        [expr {$xb + 0.25}] [expr {$track($net) + $track_width / 2}]
}
set y_pbot [expr {$track_y0 + ([llength $rows_end] - 1) * $track_pitch + 1.0}]
set y_pjog [expr {$y_pbot + 1.5 + 0.45}]
set vdd_y1 [expr {$y_pjog + 0.6}]

# ---------------------------------------------------------------------------
# Devices and lanes
# ---------------------------------------------------------------------------

# a diffusion strip joined to its lane, rail or bridge; side -1 left, +1 right
proc strip {row net xc side x_strip y_dev lane_x} {
    global y_njog y_pjog vdd_y1 vss_y1 rail_h bridged rails track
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
        global bridge_x
        lappend bridge_x($net) $x_strip
        return
    }
    rect metal1 $x_strip [expr {$y_jog - 0.25}] $lane_x [expr {$y_jog + 0.25}]
    via12 $lane_x $y_jog
}

# a lane from its jog (or jogs) to the net's track
proc lane {net x y_from y_to} {
    global track
    set ys [list $y_from $y_to]
    if {[info exists track($net)]} {
        lappend ys $track($net)
        via23 $x $track($net)
    }
    rect metal2 [expr {$x - 0.1}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.1}] [tcl::mathfunc::max {*}$ys]
}

proc gate_via {net x} {
    global track
    if {![info exists track($net)]} return
    via12 $x $track($net)
    via23 $x $track($net)
}

foreach column $columns xc $centres {
    if {$column eq "PAIR"} continue
    lassign $column pname pw pl pr nname nw nl nr gate
    set gate_ys {}

    if {$pname ne "-"} {
        place 0 0 sky130::sky130_fd_pr__pfet_01v8 $pname w $pw l $p_length guard 0 topc 0 botc 1
        lassign [bbox $pname] x1 y1 x2 y2
        select cell $pname
        move [at [expr {$xc - ($x1 + $x2) / 2}]] [at [expr {$y_pbot - 0.5 - $y1}]]
        select clear
        set s [expr {$p_length / 2 + 0.145}]
        set yc [expr {$y_pbot + $pw / 2}]
        set lanes_l [side_lanes $pl $nl]
        set lanes_r [side_lanes $pr $nr]
        strip p $pl $xc -1 [expr {$xc - $s}] $yc [expr {$xc - 0.7}]
        strip p $pr $xc  1 [expr {$xc + $s}] $yc [expr {$xc + 0.7}]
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
        set lanes_l [side_lanes $pl $nl]
        set lanes_r [side_lanes $pr $nr]
        set kl [expr {[lsearch $lanes_l $nl] + 1}]
        set kr [expr {[lsearch $lanes_r $nr] + 1}]
        strip n $nl $xc -1 [expr {$xc - $s}] $yc [expr {$xc - $kl * 0.7}]
        strip n $nr $xc  1 [expr {$xc + $s}] $yc [expr {$xc + $kr * 0.7}]
        lappend gate_ys [expr {$y_ntop + 0.3}]
    }

    # lanes of this column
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

    # gate line through the channel
    if {[info exists track($gate)]} { lappend gate_ys $track($gate) }
    rect metal1 [expr {$xc - 0.145}] [tcl::mathfunc::min {*}$gate_ys] \
        [expr {$xc + 0.145}] [tcl::mathfunc::max {*}$gate_ys]
    gate_via $gate $xc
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

# One nf = 4 device gives fingers MIP MIN MIN MIP (A B B A) with XP on the
# outer strips, TAIL on the second and fourth and XN in the middle, so the
# pair's centroids coincide and a linear gradient cancels.
set pair_y [expr {$y_ntop - $pair_w / 2}]
place 0 0 sky130::sky130_fd_pr__nfet_01v8_lvt MPAIR w $pair_w l 0.35 nf 4 guard 0
lassign [bbox MPAIR] x1 y1 x2 y2
select cell MPAIR
move [at [expr {$pair_x - ($x1 + $x2) / 2}]] [at [expr {$pair_y - ($y1 + $y2) / 2}]]
select clear

# strips up to their tracks through mid-strip vias
foreach net {XP TAIL XN TAIL XP} k {-2 -1 0 1 2} {
    set xs [expr {$pair_x + $k * 0.64}]
    via12 $xs $pair_y 0.2
    lane $net $xs $pair_y $pair_y
}

# MIN's gates (inner fingers) joined over the top, MIP's (outer) under the
# bottom, where the bar passes below MIN's unused pads. Unused pads are
# grown to the metal1 minimum area.
set pad_top [expr {$y_ntop + 0.16}]
rect metal1 [expr {$pair_x - 0.475}] $pad_top [expr {$pair_x + 0.475}] [expr {$pad_top + 0.23}]
set pad_bot [expr {$y_ntop - $pair_w - 0.16}]
foreach k {-1 1} {
    set xg [expr {$pair_x + $k * 0.96}]
    rect metal1 [expr {$xg - 0.155}] [expr {$pad_bot - 0.8}] [expr {$xg + 0.155}] [expr {$pad_bot - 0.1}]
    rect metal1 [expr {$xg - 0.155}] $pad_top [expr {$xg + 0.155}] [expr {$pad_top + 0.3}]
    set xg [expr {$pair_x + $k * 0.32}]
    rect metal1 [expr {$xg - 0.155}] [expr {$pad_bot - 0.3}] [expr {$xg + 0.155}] $pad_bot
}
rect metal1 [expr {$pair_x - 1.115}] [expr {$pad_bot - 0.8}] [expr {$pair_x + 1.115}] [expr {$pad_bot - 0.5}]

# Dummies: one lvt finger either side, every terminal tied to VSS.
# Shared diffusion would leave a live device on XP, so each stands apart.
foreach k {-1 1} name {MDUM_L MDUM_R} {
    set xd [expr {$pair_x + $k * 2.2}]
    place 0 0 sky130::sky130_fd_pr__nfet_01v8_lvt $name w $pair_w l 0.35 guard 0 topc 0 botc 1
    lassign [bbox $name] x1 y1 x2 y2
    select cell $name
    move [at [expr {$xd - ($x1 + $x2) / 2}]] [at [expr {$y_ntop + 0.13 - $y2}]]
    select clear
    rect metal1 [expr {$xd - 0.435}] [expr {$vss_y1 + $rail_h}] [expr {$xd + 0.435}] [expr {$y_ntop - $pair_w + 0.5}]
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
port_label INP    metal1 [expr {$pair_x - 1.0}] [expr {$pad_bot - 0.8}] [expr {$pair_x - 0.6}] [expr {$pad_bot - 0.5}] 3
port_label INN    metal1 [expr {$pair_x - 0.2}] $pad_top [expr {$pair_x + 0.2}] [expr {$pad_top + 0.23}] 4
set xs [lindex $span(STROBE) 0]
port_label STROBE metal3 $xs [expr {$track(STROBE) - 0.2}] [expr {$xs + 0.4}] [expr {$track(STROBE) + 0.2}] 5
set xc $gate_x(CLR)
port_label CLR    metal1 [expr {$xc - 0.145}] [expr {$track_y0 - 0.2}] [expr {$xc + 0.145}] [expr {$track_y0 + 0.2}] 6
port_label Q      metal2 [expr {$xq + 0.6}] [expr {$track_y0 - 0.2}] [expr {$xq + 0.8}] [expr {$track_y0 + 0.2}] 7
port_label QB     metal2 [expr {$xqb - 0.8}] [expr {$track_y0 - 0.2}] [expr {$xqb - 0.6}] [expr {$track_y0 + 0.2}] 8

select top cell
set size [box size]
puts [format "st_comparator: %.2f x %.2f um" [expr {[lindex $size 0] * 0.005}] [expr {[lindex $size 1] * 0.005}]]

gds write st_comparator.gds
quit -noprompt
