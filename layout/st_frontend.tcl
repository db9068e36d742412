# ---------------------------------------------------------------------------
# st_frontend.tcl  Magic layout of the PNP core and sources
# ---------------------------------------------------------------------------

load st_frontend -silent

# coordinates in um

proc at {v} { return [format "%.3fum" $v] }

proc rect {layer x1 y1 x2 y2} {
    box [at [expr {min($x1, $x2)}]] [at [expr {min($y1, $y2)}]] \
        [at [expr {max($x1, $x2)}]] [at [expr {max($y1, $y2)}]]
    paint $layer
}

# via stack centred on (x, y), from metal1 up to metal2 or metal3
proc via12 {x y} {
    rect metal1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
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

# ---------------------------------------------------------------------------
# Metal3 channel
# ---------------------------------------------------------------------------

# one horizontal line a net, reached by metal2 risers from above and below
array set channel {VA 13.0  VB 14.4  VEL 15.8  VER 17.2  E1 18.6  B2 20.0}
set channel_width 0.6

proc channel_y {net} {
    global channel channel_width
    return [expr {$channel($net) + $channel_width / 2}]
}

proc riser {net x y_top} {
    set y [channel_y $net]
    rect metal2 [expr {$x - 0.2}] [expr {min($y - 0.3, $y_top)}] [expr {$x + 0.2}] [expr {max($y + 0.3, $y_top)}]
    via23 $x $y
}

# ---------------------------------------------------------------------------
# PMOS source units
# ---------------------------------------------------------------------------

# Each unit is one row of four pfet_01v8_lvt (W 4, L 20) placed at the
# 20.29 um pitch where neighbours share their source and drain diffusion,
# so the four devices form a series stack with no wiring between them.
set fet_pitch 20.29
set row_pitch 6.0
set fet_x0    17.0
set row_y0    30.0

# Rows from the bottom, dummies at both ends. Q1's unit (VA) and QL's unit
# (VEL) sit at the centre. The five VB units have the centroid of the VA
# unit, and the five VER units that of the VEL unit, so a linear gradient
# along the column leaves both 1:5 ratios unchanged.
set rows {dummy VB VER VB VER VB VA VEL VER VB VER VER VB dummy}

array set bus_x {VA 89.63  VB 90.83  VEL 92.03  VER 93.23}
set bus_width 0.6
set pgate_x   5.05

set x_right [expr {$fet_x0 + 3 * $fet_pitch}]

for {set k 0} {$k < [llength $rows]} {incr k} {
    set net [lindex $rows $k]
    set yc  [expr {$row_y0 + $k * $row_pitch}]

    for {set j 0} {$j < 4} {incr j} {
        set xc [expr {$fet_x0 + $j * $fet_pitch}]
        place [expr {$xc - 10.47}] [expr {$yc - 2.5}] \
            sky130::sky130_fd_pr__pfet_01v8_lvt MP_${k}_$j w 4 l 20 guard 0
    }

    # gate strips, top and bottom, joined along the row
    foreach side {1 -1} {
        set y1 [expr {$yc + $side * 2.205}]
        set y2 [expr {$yc + $side * 2.435}]
        if {$net eq "dummy"} {
            rect metal1 2.5 $y1 [expr {$x_right + 10.26}] $y2
        } else {
            rect metal1 $pgate_x $y1 [expr {$x_right + 9.98}] $y2
        }
    }

    # source end to the VDD ring
    rect metal1 2.5 [expr {$yc - 0.6}] [expr {$fet_x0 - 10.03}] [expr {$yc + 0.6}]

    if {$net eq "dummy"} {
        # every diffusion column onto the gate strips, so the stack is shorted
        for {set j 0} {$j <= 4} {incr j} {
            set xcol [expr {$fet_x0 - 10.26 + $j * $fet_pitch}]
            rect metal1 $xcol [expr {$yc - 2.3}] [expr {$xcol + 0.23}] [expr {$yc + 2.3}]
        }
        continue
    }

    # gate pads onto the PGATE line
    foreach side {1 -1} {
        set yp [expr {$yc + $side * 2.35}]
        rect metal1 $pgate_x [expr {$yp - 0.25}] [expr {$pgate_x + 0.7}] [expr {$yp + 0.25}]
        rect via1 [expr {$pgate_x + 0.17}] [expr {$yp - 0.18}] [expr {$pgate_x + 0.53}] [expr {$yp + 0.18}]
    }

    # drain end to its bus
    set xb $bus_x($net)
    rect metal1 [expr {$x_right + 10.03}] [expr {$yc - 0.6}] [expr {$xb + $bus_width}] [expr {$yc + 0.6}]
    rect via1 [expr {$xb + 0.12}] [expr {$yc - 0.18}] [expr {$xb + 0.48}] [expr {$yc + 0.18}]
    set bus_top($net) [expr {$yc + 0.6}]
}

set row_top [expr {$row_y0 + ([llength $rows] - 1) * $row_pitch}]

# PGATE line
rect metal2 $pgate_x [expr {$row_y0 + $row_pitch - 2.6}] [expr {$pgate_x + 0.7}] [expr {$row_top + 9.0}]

# drain buses down to the channel
foreach net {VA VB VEL VER} {
    set xb $bus_x($net)
    rect metal2 $xb [expr {[channel_y $net] - 0.3}] [expr {$xb + $bus_width}] $bus_top($net)
    via23 [expr {$xb + 0.3}] [channel_y $net]
}

# n-tap strips between the rows, which keep every source and drain within
# 15 um of a tap (latch-up rule) on 80 um long stacks
for {set k 0} {$k < [llength $rows] - 1} {incr k} {
    set yt [expr {$row_y0 + ($k + 0.5) * $row_pitch}]
    rect nsubdiff     1.85 [expr {$yt - 0.25}] 97.15 [expr {$yt + 0.25}]
    rect locali       1.85 [expr {$yt - 0.25}] 97.15 [expr {$yt + 0.25}]
    rect nsubdiffcont 2.0  [expr {$yt - 0.17}] 97.0  [expr {$yt + 0.17}]
}

# shared n-tap ring and well
set ring_x1 1.5
set ring_x2 97.5
set ring_y1 [expr {$row_y0 - 5.0}]
set ring_y2 [expr {$row_top + 5.0}]
rect nwell [expr {$ring_x1 - 1.0}] [expr {$ring_y1 - 1.0}] [expr {$ring_x2 + 1.0}] [expr {$ring_y2 + 1.0}]
foreach {x1 y1 x2 y2} [list \
        $ring_x1 $ring_y1 [expr {$ring_x1 + 1.5}] $ring_y2 \
        [expr {$ring_x2 - 1.5}] $ring_y1 $ring_x2 $ring_y2 \
        $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + 1.5}] \
        $ring_x1 [expr {$ring_y2 - 1.5}] $ring_x2 $ring_y2] {
    rect nsubdiff     [expr {$x1 + 0.35}] [expr {$y1 + 0.35}] [expr {$x2 - 0.35}] [expr {$y2 - 0.35}]
    rect locali       [expr {$x1 + 0.35}] [expr {$y1 + 0.35}] [expr {$x2 - 0.35}] [expr {$y2 - 0.35}]
    rect nsubdiffcont [expr {$x1 + 0.5}]  [expr {$y1 + 0.5}]  [expr {$x2 - 0.5}]  [expr {$y2 - 0.5}]
    rect viali        [expr {$x1 + 0.55}] [expr {$y1 + 0.55}] [expr {$x2 - 0.55}] [expr {$y2 - 0.55}]
    rect metal1 $x1 $y1 $x2 $y2
}

# ---------------------------------------------------------------------------
# PNP array
# ---------------------------------------------------------------------------

# 6 x 6 units of the kit's pnp_05v5_W3p40L3p40 at a 7 um pitch. The
# outer ring is dummies. In the 4 x 4 core every group has one unit in
# each row and column and its centroid at the array centre.
set pnp_pitch 7.0
set pnp_x0    108.0
set pnp_y0    40.0
set core {
    {Q1 Q2 QL QR}
    {QL QR Q1 Q2}
    {Q2 Q1 QR QL}
    {QR QL Q2 Q1}
}
array set emitter_net {Q1 E1  Q2 VB  QL VEL  QR VER}

# metal3 tracks over each row, in cell coordinates
array set track_y {B2 0.82  E1 2.15  VB 2.95  VEL 3.75  VER 4.55}
set track_width 0.5
array set strap_x {E1 152.0  VB 153.2  VEL 154.4  VER 155.6  B2 156.8}

for {set j 0} {$j < 6} {incr j} {
    for {set i 0} {$i < 6} {incr i} {
        set x [expr {$pnp_x0 + $i * $pnp_pitch}]
        set y [expr {$pnp_y0 + $j * $pnp_pitch}]
        place $x $y sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 Q_${i}_$j

        if {$i == 0 || $i == 5 || $j == 0 || $j == 5} {
            # dummy, emitter and base strapped to the collector ring
            rect locali [expr {$x + 3.0}] [expr {$y + 0.5}] [expr {$x + 3.7}] [expr {$y + 1.7}]
            continue
        }

        set unit [lindex $core [expr {$j - 1}] [expr {$i - 1}]]
        set net $emitter_net($unit)
        set xv [expr {$x + 3.35}]
        via12 $xv [expr {$y + $track_y($net)}]
        via23 $xv [expr {$y + $track_y($net)}]

        if {$unit eq "Q2"} {
            # base ring up to the B2 track
            rect metal1 [expr {$x + 2.9}] [expr {$y + 0.5}] [expr {$x + 3.8}] [expr {$y + 1.305}]
            rect viali  [expr {$x + 3.0}] [expr {$y + 1.03}] [expr {$x + 3.7}] [expr {$y + 1.22}]
            via12 $xv [expr {$y + $track_y(B2)}]
            via23 $xv [expr {$y + $track_y(B2)}]
        } else {
            # base strapped to the collector ring
            rect locali [expr {$x + 3.0}] [expr {$y + 0.5}] [expr {$x + 3.7}] [expr {$y + 1.1}]
        }
    }

    if {$j == 0 || $j == 5} continue
    set y [expr {$pnp_y0 + $j * $pnp_pitch}]
    foreach net {B2 E1 VB VEL VER} {
        set yt [expr {$y + $track_y($net)}]
        rect metal3 [expr {$pnp_x0 + 2.0}] [expr {$yt - $track_width / 2}] \
            [expr {$strap_x($net) + 0.6}] [expr {$yt + $track_width / 2}]
        via23 [expr {$strap_x($net) + 0.3}] $yt
        set strap_top($net) [expr {$yt + 0.3}]
    }
}

foreach net {E1 VB VEL VER B2} {
    set xs $strap_x($net)
    rect metal2 $xs [expr {[channel_y $net] - 0.3}] [expr {$xs + 0.6}] $strap_top($net)
    via23 [expr {$xs + 0.3}] [channel_y $net]
}

# collector rings joined in tap and local interconnect, VSS ring on metal1
set pnp_x1 [expr {$pnp_x0 + 5 * $pnp_pitch + 6.7}]
set pnp_y1 [expr {$pnp_y0 + 5 * $pnp_pitch + 6.7}]
for {set i 0} {$i < 5} {incr i} {
    set g [expr {$i * $pnp_pitch + 6.45}]
    foreach {layer e} {psubdiff 0.125 locali 0.13} {
        rect $layer [expr {$pnp_x0 + $g}] [expr {$pnp_y0 + $e}] [expr {$pnp_x0 + $g + 0.8}] [expr {$pnp_y1 - $e}]
        rect $layer [expr {$pnp_x0 + $e}] [expr {$pnp_y0 + $g}] [expr {$pnp_x1 - $e}] [expr {$pnp_y0 + $g + 0.8}]
    }
}
foreach {x1 y1 x2 y2} [list \
        [expr {$pnp_x0 + 0.13}] $pnp_y0 [expr {$pnp_x0 + 0.625}] $pnp_y1 \
        [expr {$pnp_x1 - 0.625}] $pnp_y0 [expr {$pnp_x1 - 0.13}] $pnp_y1 \
        $pnp_x0 [expr {$pnp_y0 + 0.13}] $pnp_x1 [expr {$pnp_y0 + 0.625}] \
        $pnp_x0 [expr {$pnp_y1 - 0.625}] $pnp_x1 [expr {$pnp_y1 - 0.13}]] {
    rect metal1 [expr {max($x1, $pnp_x0 + 0.13)}] [expr {max($y1, $pnp_y0 + 0.13)}] \
        [expr {min($x2, $pnp_x1 - 0.13)}] [expr {min($y2, $pnp_y1 - 0.13)}]
    rect viali [expr {max($x1 + 0.12, $pnp_x0 + 0.3)}] [expr {max($y1 + 0.12, $pnp_y0 + 0.3)}] \
        [expr {min($x2 - 0.12, $pnp_x1 - 0.3)}] [expr {min($y2 - 0.12, $pnp_y1 - 0.3)}]
}

# ---------------------------------------------------------------------------
# R1 and R2
# ---------------------------------------------------------------------------

set vss_y 35.5
set res_pitch 0.83

# segment centres and pad spans of a generated resistor of n segments
proc segments {name n} {
    global res_pitch
    lassign [bbox $name] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2}]
    set xs {}
    for {set k 0} {$k < $n} {incr k} {
        lappend xs [expr {$xc + ($k - ($n - 1) / 2.0) * $res_pitch}]
    }
    return [list $xs $y1 $y2]
}

# dummy segment shorted along its length and dropped to the VSS line
proc res_dummy {x y1 y2} {
    global vss_y
    rect metal1 [expr {$x - 0.125}] $vss_y [expr {$x + 0.125}] [expr {$y2 - 0.03}]
}

# R1, four 20 um segments in series between two dummies
place 161.0 40.0 sky130::sky130_fd_pr__res_high_po_0p35 R1 l 20 nx 6 guard 0
lassign [segments R1 6] xs y1 y2
res_dummy [lindex $xs 0] $y1 $y2
res_dummy [lindex $xs 5] $y1 $y2
foreach {a b end} {1 2 bottom 2 3 top 3 4 bottom} {
    set ya [expr {$end eq "top" ? $y2 - 0.53 : $y1 + 0.03}]
    rect metal1 [expr {[lindex $xs $a] - 0.125}] $ya [expr {[lindex $xs $b] + 0.125}] [expr {$ya + 0.5}]
}
foreach {k net} {1 VA 4 E1} {
    set x [lindex $xs $k]
    set end_x($net) $x
    via12 $x [expr {$y2 - 0.6}]
    riser $net $x [expr {$y2 - 0.35}]
}

# R2, one 18 um segment between two dummies
place 166.0 40.0 sky130::sky130_fd_pr__res_high_po_0p35 R2 l 18 nx 3 guard 0
lassign [segments R2 3] xs y1 y2
res_dummy [lindex $xs 0] $y1 $y2
res_dummy [lindex $xs 2] $y1 $y2
set x [lindex $xs 1]
set end_x(B2) $x
rect metal1 [expr {$x - 0.125}] $vss_y [expr {$x + 0.125}] [expr {$y1 + 0.5}]
via12 $x [expr {$y2 - 0.6}]
riser B2 $x [expr {$y2 - 0.35}]

# VSS line, PNP ring and resistor dummies
rect metal1 [expr {$pnp_x0 + 0.13}] [expr {$vss_y - 0.5}] 170.0 [expr {$vss_y + 0.5}]
rect metal1 [expr {$pnp_x0 + 0.13}] [expr {$vss_y - 0.5}] [expr {$pnp_x0 + 0.625}] [expr {$pnp_y0 + 0.5}]

# ---------------------------------------------------------------------------
# R3
# ---------------------------------------------------------------------------

# Twelve 200 um segments in series between two dummies, turned to run
# along the bottom of the block. Segment 0 lands on top after the turn.
place 2.0 1.0 sky130::sky130_fd_pr__res_high_po_0p35 R3 l 200 nx 14 guard 0
select cell R3
rotate 90
select clear
lassign [bbox R3] x1 y1 x2 y2
set yc [expr {($y1 + $y2) / 2}]
set ys {}
for {set k 0} {$k < 14} {incr k} {
    lappend ys [expr {$yc - ($k - 6.5) * $res_pitch}]
}

set riser_x [expr {$x2 + 0.5}]
foreach k {0 13} {
    set y [lindex $ys $k]
    rect metal1 [expr {$x1 + 0.03}] [expr {$y - 0.125}] [expr {$riser_x + 0.8}] [expr {$y + 0.125}]
}
rect metal1 $riser_x [lindex $ys 13] [expr {$riser_x + 0.8}] [expr {$vss_y + 0.5}]
rect metal1 $riser_x [expr {$vss_y - 0.5}] [expr {$pnp_x0 + 0.625}] [expr {$vss_y + 0.5}]

# bridges alternate ends, and segment 12 ends on the bottom dummy
for {set k 1} {$k < 13} {incr k} {
    set xa [expr {$k % 2 ? $x2 - 0.53 : $x1 + 0.03}]
    rect metal1 $xa [expr {[lindex $ys [expr {$k + 1}]] - 0.125}] [expr {$xa + 0.5}] [expr {[lindex $ys $k] + 0.125}]
}

set y [lindex $ys 1]
via12 [expr {$x1 + 0.6}] $y
riser VB [expr {$x1 + 0.6}] $y

# ---------------------------------------------------------------------------
# Channel lines
# ---------------------------------------------------------------------------

set reach(VA)  [list $bus_x(VA) [expr {$end_x(VA) + 0.3}]]
set reach(VB)  [list [expr {$x1 + 0.2}] [expr {$strap_x(VB) + 0.6}]]
set reach(VEL) [list $bus_x(VEL) [expr {$strap_x(VEL) + 0.6}]]
set reach(VER) [list $bus_x(VER) [expr {$strap_x(VER) + 0.6}]]
set reach(E1)  [list $strap_x(E1) [expr {$end_x(E1) + 0.3}]]
set reach(B2)  [list $strap_x(B2) [expr {$end_x(B2) + 0.3}]]
foreach net {VA VB VEL VER E1 B2} {
    lassign $reach($net) xa xb
    rect metal3 [expr {$xa - 0.1}] $channel($net) [expr {$xb + 0.1}] [expr {$channel($net) + $channel_width}]
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

port_label VDD   metal1 $ring_x1 60.0 [expr {$ring_x1 + 1.5}] 61.0 1
port_label VSS   metal1 150.0 [expr {$vss_y - 0.5}] 151.0 [expr {$vss_y + 0.5}] 2
port_label PGATE metal2 $pgate_x [expr {$row_top + 8.0}] [expr {$pgate_x + 0.7}] [expr {$row_top + 9.0}] 3
set p 4
foreach net {VA VB VEL VER} {
    port_label $net metal2 $bus_x($net) [expr {$bus_top($net) - 1.0}] [expr {$bus_x($net) + $bus_width}] $bus_top($net) $p
    incr p
}

select top cell
set size [box size]
puts [format "st_frontend: %.2f x %.2f um" [expr {[lindex $size 0] * 0.005}] [expr {[lindex $size 1] * 0.005}]]

gds write st_frontend.gds
quit -noprompt
