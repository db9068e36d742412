# ---------------------------------------------------------------------------
# st_sc_network.tcl  Magic layout of the sampling network
# ---------------------------------------------------------------------------

units internal
snap internal
load st_sc_network -silent

# coordinates in um

proc at {v} { return [format "%.3fum" $v] }

proc rect {layer x1 y1 x2 y2} {
    box [at [expr {min($x1, $x2)}]] [at [expr {min($y1, $y2)}]] \
        [at [expr {max($x1, $x2)}]] [at [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via stacks centred on (x, y)
proc via1 {x y} {
    square metal1 $x $y 0.2
    square via1   $x $y 0.13
    square metal2 $x $y 0.22
}
proc via2 {x y} {
    square metal2 $x $y 0.22
    square via2   $x $y 0.14
    square metal3 $x $y 0.3
}
proc via3 {x y} {
    square metal3 $x $y 0.3
    square via3   $x $y 0.16
    square metal4 $x $y 0.3
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box [at $x1] [at $y1] [at $x2] [at $y2]
    label $name c $layer
    port make $index
}

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------

# Unit cells at the generator's pitch. Columns -1 and 8 and rows -1 and 8
# are the dummy ring, columns 0 to 7 and rows 0 to 7 the core.
set pitch_x 14.09
set pitch_y 12.63
set array_x 12.0
set array_y 47.0

proc unit_x {i} { global array_x pitch_x; return [expr {$array_x + ($i + 1) * $pitch_x}] }
proc unit_y {j} { global array_y pitch_y; return [expr {$array_y + ($j + 1) * $pitch_y}] }

# Offsets from a unit's origin, the centre of its metal3 plate. The top
# plate's metal4 spans x -6.05 to 4.59 and y +-5.32, the bottom plate's
# via3 strip x 5.945 to 6.425, and a via2 must keep 0.1 um off the MIM.
set top_x        -0.73
set bottom_via_x  5.4

# Checkerboard of the two halves, P where i + j is even. P's V_BE unit sits
# at (4, 2), and its sixteen dV_BE units in eight pairs point-symmetric
# about it, so a linear gradient in either axis leaves 16:1 unchanged. No
# unit has a neighbour of its own half beside it, so the wiring between a
# top plate and a bottom plate is a unit's own and the same for every unit.
# N is P mirrored about the vertical centre line. X is a dummy.
#
# C_INT takes rows 6 and 7, above a row of dummies. Its bottom plates float
# while INT is open, and a sampling plate beside one moved the held charge
# by the bs of the cycle before. The VEL and VER reservoirs sit in the
# bottom row of the ring, so no reservoir line runs between sampling units.
set core_rows 8
set core_p {
    {X  D  D  D}
    {D  D  D  D}
    {T  D  B  D}
    {D  D  D  D}
    {X  D  D  D}
    {X  X  X  X}
    {I  I  I  I}
    {I  I  I  I}
}

array set bottom_net {
    P,D DP    P,B BP    P,T TP    P,I INTN    P,X VSS
    N,D DN    N,B BN    N,T TN    N,I INTP    N,X VSS
}

for {set j 0} {$j < $core_rows} {incr j} {
    set row [lindex $core_p $j]
    set k 0
    for {set i 0} {$i < 8} {incr i} {
        if {($i + $j) % 2} continue
        set role [lindex $row $k]
        incr k
        set unit($i,$j) [list P $role]
        set unit([expr {7 - $i}],$j) [list N $role]
    }
}

# Metal1 trunk slots under each column. In the core the C_INT trunks come
# first, and the VSS trunk beside them screens them from the plate trunks.
# P's jogs run away from them, and N's mirrored jogs cross both alike.
proc slot_x {i s} { return [expr {[unit_x $i] - 5.4 + $s}] }

for {set i -1} {$i <= 8} {incr i} { set column_nets($i) {VSS} }
for {set i 0} {$i <= 7} {incr i} { set column_nets($i) {INTN INTP VSS} }
for {set j 0} {$j < $core_rows} {incr j} {
    for {set i 0} {$i < 8} {incr i} {
        lassign $unit($i,$j) half role
        set net $bottom_net($half,$role)
        if {[lsearch $column_nets($i) $net] < 0} { lappend column_nets($i) $net }
    }
}

# Channel lines in metal3, counted from the bottom: plate nets between the
# array and the switches, sources and controls below the switches. VSS
# lies between the C_INT lines and the sampling plates' lines.
set channel_a {SUM INTN INTP VSS TN TP BN BP DN DP}
set channel_b {INTB RST INT UG B_S B_L T_R T_L D_R D_L OUTP OUTN VSS VER VEL}
proc line_a {net} { global channel_a; return [expr {28.3 + 1.2 * [lsearch $channel_a $net]}] }
proc line_b {net} { global channel_b; return [expr {1.3 + 1.2 * [lsearch $channel_b $net]}] }

set switch_y 23.0
set tap_y    26.3

# ---------------------------------------------------------------------------
# Capacitor array
# ---------------------------------------------------------------------------

# N's sampling units are drawn mirrored, bottom-plate strip on the left.
# With every strip on the right, a plate's strip faced the top plate of its
# right neighbour, and the ring and the dummies on the right of N's groups
# left N's dV_BE units with less cross coupling than its V_BE unit.
proc flipped {i j} {
    global unit core_rows
    if {$i < 0 || $i > 7 || $j < 0 || $j >= $core_rows} { return 0 }
    lassign $unit($i,$j) half role
    return [expr {$half eq "N" && $role in {D B T}}]
}
proc mirror {i j} { return [expr {[flipped $i $j] ? -1 : 1}] }

for {set j -1} {$j <= $core_rows} {incr j} {
    for {set i -1} {$i <= 8} {incr i} {
        set x [unit_x $i]
        set y [unit_y $j]
        box [at [expr {$x - 6.445}]] [at [expr {$y - 5.715}]] [at [expr {$x - 6.445}]] [at [expr {$y - 5.715}]]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C_${i}_$j w 11.03 l 11.03 nx 1 ny 1 bconnect 1 tconnect 0
        if {[flipped $i $j]} {
            select cell C_${i}_$j
            sideways
            select clear
        }
    }
}

# bottom plate down to its trunk at the unit's centre line
proc bottom_tap {i j net} {
    global column_nets bottom_via_x
    set x [unit_x $i]
    set y [unit_y $j]
    set xs [slot_x $i [lsearch $column_nets($i) $net]]
    set xb [expr {$x + [mirror $i $j] * $bottom_via_x}]
    via1 $xs $y
    rect metal2 $xs [expr {$y - 0.22}] $xb [expr {$y + 0.22}]
    via2 $xb $y
    return $xs
}

# Core units: bottom plate to its trunk, top plate up to a stub toward the
# summing line. The via4 sits 3.2 um off the centre because Magic splits
# the MIM contact under it, and nearer the edge the pieces fall below the
# via3 width.
for {set j 0} {$j < $core_rows} {incr j} {
    for {set i 0} {$i < 8} {incr i} {
        lassign $unit($i,$j) half role
        set net $bottom_net($half,$role)
        set xs [bottom_tap $i $j $net]
        if {![info exists trunk_top($i,$net)]} { set trunk_top($i,$net) [unit_y $j] }
        set trunk_top($i,$net) [expr {max($trunk_top($i,$net), [unit_y $j])}]

        if {$role eq "X"} {
            rect metal4 [expr {[unit_x $i] + 4.4}] [expr {[unit_y $j] - 1.0}] [expr {[unit_x $i] + 6.2}] [expr {[unit_y $j] + 1.0}]
            continue
        }
        set side [expr {(($j % 2) == 1) == ($half eq "P") ? 1 : -1}]
        set xv [expr {[unit_x $i] + [mirror $i $j] * $top_x}]
        set yv [expr {[unit_y $j] + $side * 3.2}]
        square via4 $xv $yv 0.59
        rect metal5 [expr {$xv - 0.8}] [expr {$yv - $side * 0.71}] [expr {$xv + 0.8}] [expr {[unit_y $j] + $side * 7.115}]
    }
}

# Dummy ring: each top plate strapped to its own bottom strip, neighbours
# joined on metal4, and every bottom unit tied to the VSS trunk below it.
# The bottom row holds the reservoirs and stays open where their lines
# come down.
set reservoir_net(0) VEL
set reservoir_net(1) VER
set reservoir_net(6) VER
set reservoir_net(7) VEL
set reservoir_gaps {-1 0 5 6}
for {set j -1} {$j <= $core_rows} {incr j} {
    for {set i -1} {$i <= 8} {incr i} {
        if {$i >= 0 && $i <= 7 && $j >= 0 && $j < $core_rows} continue
        set x [unit_x $i]
        set y [unit_y $j]
        if {!($j == -1 && [info exists reservoir_net($i)])} {
            rect metal4 [expr {$x + 4.4}] [expr {$y - 1.0}] [expr {$x + 6.2}] [expr {$y + 1.0}]
        }
        if {($j == -1 || $j == $core_rows) && $i < 8} {
            if {!($j == -1 && [lsearch $reservoir_gaps $i] >= 0)} {
                rect metal4 [expr {$x + 6.2}] [expr {$y - 1.0}] [expr {$x + 8.3}] [expr {$y + 1.0}]
            }
        }
        if {($i == -1 || $i == 8) && $j < $core_rows} {
            rect metal4 [expr {$x - 2.0}] [expr {$y + 5.0}] [expr {$x + 2.0}] [expr {$y + 7.6}]
        }
        if {$j == -1} {
            bottom_tap $i $j VSS
            if {![info exists trunk_top($i,VSS)]} { set trunk_top($i,VSS) $y }
        }
    }
}

# trunks down to their channel line
foreach key [array names trunk_top] {
    lassign [split $key ,] i net
    set xs [slot_x $i [lsearch $column_nets($i) $net]]
    set yl [line_a $net]
    rect metal1 [expr {$xs - 0.2}] [expr {$yl - 0.2}] [expr {$xs + 0.2}] [expr {$trunk_top($key) + 0.2}]
    via1 $xs $yl
    via2 $xs $yl
    lappend reach_a($net) $xs
}

# ---------------------------------------------------------------------------
# Top plates
# ---------------------------------------------------------------------------

# The summing lines run in metal5 along the gaps between rows, SUMP in the
# even gaps (counted from the bottom of row 0) and SUMN in the odd ones, so
# neither crosses a top plate of the other half. Each unit reaches the
# line of its half above or below it through a stub over its own plate,
# the same on every unit but mirrored from row to row. SUMP's bus runs
# outside the left edge of the ring and SUMN's outside the right.
set core_left  [expr {[unit_x 0] - 8.0}]
set core_right [expr {[unit_x 7] + 8.0}]
set sump_x  2.8
set sumn_x  [expr {[unit_x 8] + 9.4}]

proc gap_y {g} { global pitch_y; return [expr {[unit_y $g] - $pitch_y / 2}] }

for {set g 0} {$g <= $core_rows} {incr g} {
    set y [gap_y $g]
    if {$g % 2 == 0} {
        rect metal5 [expr {$sump_x - 0.9}] [expr {$y - 0.8}] $core_right [expr {$y + 0.8}]
    } else {
        rect metal5 $core_left [expr {$y - 0.8}] [expr {$sumn_x + 0.9}] [expr {$y + 0.8}]
    }
}

# buses down to the SUM line, through metal4 beside the channel
foreach {net xb y_top} [list SUMP $sump_x [expr {[gap_y 8] + 0.8}] SUMN $sumn_x [expr {[gap_y 7] + 0.8}]] {
    rect metal5 [expr {$xb - 0.9}] [expr {[line_a SUM] + 0.6}] [expr {$xb + 0.9}] $y_top
    rect metal4 [expr {$xb - 0.9}] [expr {[line_a SUM] - 0.3}] [expr {$xb + 0.9}] [expr {[line_a SUM] + 2.4}]
    square via4 $xb [expr {[line_a SUM] + 1.5}] 0.59
    via3 $xb [line_a SUM]
    lappend reach_sum($net) $xb
}

# Reservoir top plates go down on metal4 in the gap to their left to VEL
# or VER below the switches.
foreach {i net} [array get reservoir_net] {
    set x [unit_x $i]
    set y [unit_y -1]
    set xg [expr {$x - 6.86}]
    rect metal4 [expr {$xg - 0.2}] [expr {$y - 0.5}] [expr {$x - 5.9}] [expr {$y + 0.5}]
    rect metal4 [expr {$xg - 0.2}] [expr {[line_b $net] - 0.3}] [expr {$xg + 0.2}] [expr {$y + 0.5}]
    via3 $xg [line_b $net]
    lappend reach_b($net) $xg
}

# ---------------------------------------------------------------------------
# Switches
# ---------------------------------------------------------------------------

# Generated devices, one finger each. Per model: half width, half height,
# strip inner and outer edge, strip half height, gate pad half width and
# its inner and outer edge.
array set shape {
    lvt4   {0.365 2.44  0.105 0.335 2.0   0.145 2.16 2.39}
    lvt2   {0.54  1.44  0.28  0.51  1.0   0.23  1.16 1.39}
    lvt1   {0.365 0.94  0.105 0.335 0.5   0.145 0.66 0.89}
    lvt05  {0.365 0.69  0.105 0.335 0.25  0.145 0.41 0.64}
    std1   {0.54  0.94  0.28  0.51  0.5   0.23  0.66 0.89}
    std042 {0.79  0.65  0.53  0.76  0.21  0.48  0.37 0.60}
}
array set model {
    lvt4   {sky130_fd_pr__nfet_01v8_lvt 4    0.15}
    lvt2   {sky130_fd_pr__nfet_01v8_lvt 2    0.5}
    lvt1   {sky130_fd_pr__nfet_01v8_lvt 1    0.15}
    lvt05  {sky130_fd_pr__nfet_01v8_lvt 0.5  0.15}
    std1   {sky130_fd_pr__nfet_01v8     1    0.5}
    std042 {sky130_fd_pr__nfet_01v8     0.42 1}
}

# A strip is "up" to its plate line, "down" to its source line, or "local".
# Up strips take their via high on a tall device and down strips low.
proc nfet {name kind x left_net left_dir right_net right_dir gate_net} {
    global shape model switch_y risers
    lassign $shape($kind) hw hh s1 s2 sh g1 gy1 gy2
    set y $switch_y
    box [at [expr {$x - $hw}]] [at [expr {$y - $hh}]] [at [expr {$x - $hw}]] [at [expr {$y - $hh}]]
    lassign $model($kind) cell w l
    magic::gencell sky130::$cell $name w $w l $l nf 1 guard 0

    set pad_y [expr {$sh > 1.0 ? $sh / 2 : 0.0}]
    set pad_h [expr {max(0.2, min(0.25, $sh))}]

    foreach side {-1 1} net [list $left_net $right_net] dir [list $left_dir $right_dir] {
        if {$dir eq "local"} continue
        set xv [expr {$x + $side * ($s1 + 0.25)}]
        set yv [expr {$y + ($dir eq "up" ? $pad_y : -$pad_y)}]
        rect metal1 [expr {$x + $side * $s1}] [expr {$yv - $pad_h}] [expr {$x + $side * ($s1 + 0.5)}] [expr {$yv + $pad_h}]
        via1 $xv $yv
        lappend risers [list $net $dir $xv $yv]
    }

    # top gate pad grown to the met1 minimum area
    rect metal1 [expr {$x - $g1}] [expr {$y + $gy1}] [expr {$x + $g1}] [expr {$y + $gy2 + 0.1}]

    # bottom gate pad down to a landing under the right strip
    set yl [expr {$y - $hh - 0.45}]
    set xl [expr {$x + $s1 + 0.25}]
    rect metal1 [expr {$x - $g1}] [expr {$yl - 0.2}] [expr {$x + $g1}] [expr {$y - $gy1}]
    rect metal1 [expr {$x - $g1}] [expr {$yl - 0.2}] [expr {$xl + 0.2}] [expr {$yl + 0.2}]
    via1 $xl $yl
    lappend risers [list $gate_net down $xl $yl]
}

# strips of two neighbours joined on metal1 at mid height
proc strip_bridge {x_left x_right s1} {
    global switch_y
    rect metal1 [expr {$x_left + $s1}] [expr {$switch_y - 0.2}] [expr {$x_right - $s1}] [expr {$switch_y + 0.2}]
}

# Three devices fit between the trunks of each column. P's switches sit
# under the left half and N's under the right, in mirrored order of groups.
proc slot {c k} { return [expr {[unit_x $c] + 0.6 + 2.6 * $k}] }

# dummy switches, both strips on their C_INT plate
proc short_strips {x} {
    global switch_y
    rect metal1 [expr {$x - 0.335}] [expr {$switch_y - 0.12}] [expr {$x + 0.335}] [expr {$switch_y + 0.12}]
}

# P: unity-gain, reset, integrate and its dummy
nfet MUGP   lvt1   [slot -1 0] OUTN down  SUMP up    UG
nfet MRSTP  lvt2   [slot -1 1] SUMP up    INTN up    RST
nfet MINTP  lvt1   [slot -1 2] OUTN down  INTN up    INT
nfet MDINTP lvt05  [slot  0 0] INTN local INTN up    INTB
short_strips [slot 0 0]

# P: trim and dV_BE
nfet MTPL   lvt4   [slot  0 1] VEL  down  TP   up    T_L
nfet MTPR   lvt4   [slot  0 2] VER  down  TP   up    T_R
nfet MDPL   lvt4   [slot  1 0] VEL  down  DP   up    D_L
nfet MDPR   lvt4   [slot  1 1] VER  down  DP   up    D_R

# P: V_BE, the series pair to VEL with its hold device, and the switch to VSS
nfet MBPS   std1   [slot  2 0] VSS  down  BP   up    B_S
nfet MBPL1  lvt4   [slot  2 1] VEL  down  XBP  local B_L
nfet MBPL2  lvt4   [slot  2 2] XBP  local BP   up    B_L
strip_bridge [slot 2 1] [slot 2 2] 0.105
nfet MBPH   std042 [slot  3 0] XBP  local B_S  local B_S

# N, groups in mirrored order
nfet MBNL   std1   [slot  4 2] VSS  down  BN   up    B_L
nfet MBNS1  lvt4   [slot  5 0] VEL  down  XBN  local B_S
nfet MBNS2  lvt4   [slot  5 1] XBN  local BN   up    B_S
strip_bridge [slot 5 0] [slot 5 1] 0.105
nfet MBNH   std042 [slot  5 2] XBN  local B_L  local B_L

nfet MDNR   lvt4   [slot  6 1] VEL  down  DN   up    D_R
nfet MDNL   lvt4   [slot  6 2] VER  down  DN   up    D_L
nfet MTNR   lvt4   [slot  7 0] VEL  down  TN   up    T_R
nfet MTNL   lvt4   [slot  7 1] VER  down  TN   up    T_L

nfet MDINTN lvt05  [slot  7 2] INTP local INTP up    INTB
short_strips [slot 7 2]
nfet MINTN  lvt1   [slot  8 0] OUTP down  INTP up    INT
nfet MRSTN  lvt2   [slot  8 1] SUMN up    INTP up    RST
nfet MUGN   lvt1   [slot  8 2] OUTP down  SUMN up    UG

# Hold devices: drain onto the gate pad, source back to the pair's middle
# node on metal2 at mid height, clear of the pair's own vias
foreach {xh pair_x} [list [slot 3 0] [slot 2 1] [slot 5 2] [slot 5 0]] {
    set y $switch_y
    rect metal1 [expr {$xh + 0.3}] [expr {$y - 0.60}] [expr {$xh + 0.76}] [expr {$y + 0.0}]
    rect metal1 [expr {$xh - 1.03}] [expr {$y - 0.2}] [expr {$xh - 0.53}] [expr {$y + 0.2}]
    via1 [expr {$xh - 0.78}] $y
    set xm [expr {$pair_x + 1.3}]
    via1 $xm $y
    rect metal2 [expr {min($xm, $xh - 0.78) - 0.22}] [expr {$y - 0.22}] [expr {max($xm, $xh - 0.78) + 0.22}] [expr {$y + 0.22}]
}

# risers: plate strips up to channel A, sources and gates down to channel B
foreach riser $risers {
    lassign $riser net dir x y
    if {$dir eq "up"} {
        set net_line [expr {$net eq "SUMP" || $net eq "SUMN" ? "SUM" : $net}]
        set yl [line_a $net_line]
        rect metal2 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $yl
        via2 $x $yl
        if {$net_line eq "SUM"} { lappend reach_sum($net) $x } else { lappend reach_a($net) $x }
    } else {
        set yl [line_b $net]
        rect metal2 [expr {$x - 0.2}] $yl [expr {$x + 0.2}] $y
        via2 $x $yl
        lappend reach_b($net) $x
    }
}

# p-tap strip above the switches, tied to both VSS lines at three places
set row_x1 [expr {[slot -1 0] - 1.5}]
set row_x2 [expr {[slot 8 2] + 1.5}]
box [at $row_x1] [at [expr {$tap_y - 0.25}]] [at $row_x2] [at [expr {$tap_y + 0.25}]]
sky130::subconn_draw
sky130::mcon_draw
foreach x [list [expr {[unit_x -1] - 0.5}] [expr {[unit_x 4] - 0.5}] [expr {[slot 8 2] + 1.2}]] {
    rect metal2 [expr {$x - 0.2}] [line_b VSS] [expr {$x + 0.2}] [line_a VSS]
    via2 $x [line_b VSS]
    via1 $x $tap_y
    via2 $x [line_a VSS]
    lappend reach_a(VSS) $x
    lappend reach_b(VSS) $x
}

# ---------------------------------------------------------------------------
# Channel lines
# ---------------------------------------------------------------------------

foreach net [array names reach_a] {
    set xs [lsort -real $reach_a($net)]
    set y [line_a $net]
    rect metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.3}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.3}]
}
foreach net {SUMP SUMN} {
    set xs [lsort -real $reach_sum($net)]
    set y [line_a SUM]
    rect metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.3}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.3}]
}
set left_x 1.0
foreach net $channel_b {
    set xs [lsort -real $reach_b($net)]
    set y [line_b $net]
    rect metal3 $left_x [expr {$y - 0.3}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.3}]
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

set index 1
foreach net {VEL VER VSS SUMP SUMN OUTP OUTN INTP INTN D_L D_R B_L B_S T_L T_R UG INT RST INTB} {
    switch -- $net {
        SUMP {
            port_label $net metal5 [expr {$sump_x - 0.9}] [expr {[gap_y 4] - 0.8}] [expr {$sump_x + 0.9}] [expr {[gap_y 4] + 0.8}] $index
        }
        SUMN {
            port_label $net metal5 [expr {$sumn_x - 0.9}] [expr {[gap_y 3] - 0.8}] [expr {$sumn_x + 0.9}] [expr {[gap_y 3] + 0.8}] $index
        }
        INTP - INTN {
            set x [lindex [lsort -real $reach_a($net)] 0]
            set y [line_a $net]
            port_label $net metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] $index
        }
        default {
            set y [line_b $net]
            port_label $net metal3 $left_x [expr {$y - 0.3}] [expr {$left_x + 0.6}] [expr {$y + 0.3}] $index
        }
    }
    incr index
}

select top cell
set size [box size]
puts [format "st_sc_network: %.2f x %.2f um" [expr {[lindex $size 0] * 0.005}] [expr {[lindex $size 1] * 0.005}]]

gds write st_sc_network.gds
quit -noprompt
