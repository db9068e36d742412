# ---------------------------------------------------------------------------
# st_cmfb.tcl  Magic layout of the switched-capacitor common-mode feedback
# ---------------------------------------------------------------------------

units internal
snap internal
load st_cmfb -silent

# device rows, straps and tracks shared with the other row-built leaf
source [file join [file dirname [info script]] rows.tcl]

# ---------------------------------------------------------------------------
# Switches and capacitors
# ---------------------------------------------------------------------------

proc via34 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3   [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# A 1/0.15 um switch. Its columns lie 0.44 um apart, too close for two
# straps side by side, so the outer column (OUTER) drops from a via below
# the centre and the inner column (INNER, a capacitor plate) rises from a
# via above it, each via moved 0.1 um away from the other column. The gate leaves its bottom pad sideways. FLIP = -1 mirrors.
proc plate_switch {name xc ytop flip outer inner gate} {
    global device
    mos $name n 1 0.15 1 $xc $ytop
    lassign $device($name) kind w l nf cx cy
    set xo [expr {$cx - $flip * 0.32}]
    set xi [expr {$cx + $flip * 0.32}]
    strap below $outer $xo [expr {$cy - 0.3}] 1
    strap above $inner $xi [expr {$cy + 0.3}] 1

    # the unused top pad grown to the minimum metal1 area
    rect metal1 [expr {$cx - 0.145}] [expr {$cy + 0.66}] [expr {$cx + 0.145}] [expr {$cy + 0.99}]
    set xg [expr {$cx + $flip * 0.9}]
    set y1 [expr {$cy - 0.89}]
    rect metal1 [expr {$cx - $flip * 0.145}] $y1 $xg [expr {$cy - 0.66}]
    strap below $gate $xg [expr {$cy - 0.775}]
}

# MIM unit of W x L centred at (XC, YC), mirrored when FLIP = -1. The top
# plate is metal4 over the contact, the bottom plate metal3 with a via3
# column and a metal4 strip at the outer edge.
proc mim {name w l xc yc flip} {
    global mim_top mim_strip
    set hw [expr {$w / 2.0 + 0.93}]
    set hh [expr {$l / 2.0 + 0.2}]
    box [at [expr {$xc - $hw}]] [at [expr {$yc - $hh}]] [at [expr {$xc - $hw}]] [at [expr {$yc - $hh}]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l nx 1 ny 1 bconnect 1 tconnect 0
    if {$flip < 0} {
        select cell $name
        sideways
        select clear
    }
    set mim_top($name)   [expr {$xc - $flip * 0.73}]
    set mim_strip($name) [expr {$xc + $flip * ($w / 2.0 + 0.67)}]
}

# metal4 from a plate's edge at Y_EDGE to the track of NET
proc plate_drop {row net x y_edge} {
    global track_points
    set yt [track_y $row $net]
    rect metal4 [expr {$x - 0.25}] [expr {min($yt - 0.3, $y_edge)}] [expr {$x + 0.25}] [expr {max($yt + 0.3, $y_edge)}]
    via34 $x $yt
    lappend track_points($row,$net) $x
}

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------

# Rows from the bottom: followers and the VB replica, the twelve switches,
# the switched and sense capacitors, the decoupling capacitors with R1, and
# the unit stack. OUTP's side lies left of the axis and OUTN's side is its
# mirror image.
set axis 46.0
set track_pitch 1.1

set row_nets(follow) {VSS VDD CMC VB OUTP OUTN}
set row_nets(below)  {OUTP OUTN VCM CMC VB PHI1 PHI2}
set row_nets(above)  {OA1 OB1 OA2 OB2 MA MB}
set row_nets(stack)  {VSS VB VCM VDD PGATE}

proc open_row {row base} {
    global row_nets tracks track_pitch
    set k 0
    foreach net $row_nets($row) {
        set tracks($row,$net) [expr {$base + 0.4 + $k * $track_pitch}]
        incr k
    }
    return [expr {$base + 0.4 + $k * $track_pitch + 0.5}]
}

# ---------------------------------------------------------------------------
# Followers and VB replica
# ---------------------------------------------------------------------------

set tap_y [open_row follow 0.0]
set ytop  [expr {$tap_y + 0.9 + 1.8}]

# MCL1 and MCL2 mirrored about the axis, MNR between them
set step [expr {20.58 / 2 + 4.58 / 2 + 1.0}]
mos MCL1 n 0.42 20 1 [expr {$axis - $step}] $ytop
mos MNR  n 1.8 4 1 $axis $ytop
mos MCL2 n 0.42 20 1 [expr {$axis + $step}] $ytop
column_strap follow MCL1 0 VDD
column_strap follow MCL1 1 CMC
column_strap follow MCL2 1 VDD
column_strap follow MCL2 0 CMC
column_strap follow MNR 0 VB
column_strap follow MNR 1 VSS
gate_bar follow OUTP {MCL1}
gate_bar follow VB {MNR}
gate_bar follow OUTN {MCL2}
set tap(follow) [list p [expr {$axis - $step - 10.3}] [expr {$axis + $step + 10.3}] $tap_y]
set row_base [expr {$ytop + 1.4}]

# ---------------------------------------------------------------------------
# Switches
# ---------------------------------------------------------------------------

# OUTP's four switches left of the axis, the plate switches of MA and MB
# about it, OUTN's four mirrored on the right
set tap_y [open_row below $row_base]
set ytop  [expr {$tap_y + 1.4 + 1.0}]
set switch_pitch 2.4
set above_base [expr {$ytop + 1.0}]
open_row above $above_base
set switches {
    MSB4 VCM  OB1 PHI2   MSB1 OUTP OB1 PHI1   MSA1 OUTP OA1 PHI2   MSA4 VCM  OA1 PHI1
    MSA6 VB   MA  PHI1   MSA3 CMC  MA  PHI2   MSB3 CMC  MB  PHI1   MSB6 VB   MB  PHI2
    MSA5 VCM  OA2 PHI1   MSA2 OUTN OA2 PHI2   MSB2 OUTN OB2 PHI1   MSB5 VCM  OB2 PHI2
}
set k 0
foreach {name outer inner gate} $switches {
    set group [lindex {-1.2 -1.2 -1.2 -1.2 -0.4 -0.4 0.4 0.4 1.2 1.2 1.2 1.2} $k]
    set xc [expr {$axis + ($k - 5.5) * $switch_pitch + $group}]
    plate_switch $name $xc $ytop [expr {$xc < $axis ? 1 : -1}] $outer $inner $gate
    incr k
}
set tap(below) [list p [expr {$axis - 16.0}] [expr {$axis + 16.0}] $tap_y]
set row_base [expr {$above_base + 6 * $track_pitch + 2.2}]

# ---------------------------------------------------------------------------
# Switched and sense capacitors
# ---------------------------------------------------------------------------

# CSA1 CSB1 CSB2 CSA2 in common centroid, the sense capacitors outside
# them, OUTN's side mirrored so that both outputs meet the same plates
set gap 1.5
set wide [expr {14.0 + 1.86}]
set small [expr {3.4 + 1.86}]
set yc [expr {$row_base + 7.2}]
set x [expr {$axis - (2 * $small + 4 * $wide + 5 * $gap) / 2}]
foreach {name w} {CC1 3.4  CSA1 14  CSB1 14  CSB2 14  CSA2 14  CC2 3.4} {
    set width [expr {$w + 1.86}]
    set xc [expr {$x + $width / 2}]
    set flip [expr {$xc < $axis ? 1 : -1}]
    mim $name $w $w $xc [expr {$yc - 7.2 + $w / 2 + 0.2}] $flip
    set cap_y1($name) [expr {$yc - 7.2 + 0.34}]
    set x [expr {$x + $width + $gap}]
}
set caps_x1 [expr {$axis - (2 * $small + 4 * $wide + 5 * $gap) / 2}]

foreach {name top bottom row_top row_bottom} {
    CSA1 MA   OA1  above above
    CSB1 MB   OB1  above above
    CSB2 MB   OB2  above above
    CSA2 MA   OA2  above above
    CC1  CMC  OUTP below below
    CC2  CMC  OUTN below below
} {
    plate_drop $row_top $top $mim_top($name) [expr {$cap_y1($name) + 0.2}]
    plate_drop $row_bottom $bottom $mim_strip($name) $cap_y1($name)
}
set row_base [expr {$row_base + 14.4 + 2.0}]

# ---------------------------------------------------------------------------
# Decoupling capacitors and R1
# ---------------------------------------------------------------------------

# R1, fourteen 17.5 um segments in series between two dummies, both ends
# at the top; CDC and CDB on either side
set res_pitch 0.83
set res_segments 14
set res_count [expr {$res_segments + 2}]
set res_x [expr {$axis - $res_count * $res_pitch / 2}]
box [at $res_x] [at $row_base] [at $res_x] [at $row_base]
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 R1 l 17.5 nx $res_count guard 0
select cell R1
lassign [lmap c [box values] { expr {$c * 0.005} }] rx1 ry1 rx2 ry2
select clear
set rxc [expr {($rx1 + $rx2) / 2}]
set res_xs {}
for {set k 0} {$k < $res_count} {incr k} {
    lappend res_xs [expr {$rxc + ($k - ($res_count - 1) / 2.0) * $res_pitch}]
}
for {set k 1} {$k < $res_segments} {incr k} {
    set ya [expr {$k % 2 ? $ry1 + 0.03 : $ry2 - 0.53}]
    rect metal1 [expr {[lindex $res_xs $k] - 0.125}] $ya [expr {[lindex $res_xs [expr {$k + 1}]] + 0.125}] [expr {$ya + 0.5}]
}

set res_top [expr {$ry2 - 0.6}]
set cap_yc [expr {$row_base + 8.2}]
mim CDC 15 15 [expr {$rx1 - 1.5 - 8.43}] $cap_yc 1
mim CDB 15 15 [expr {$rx2 + 1.5 + 8.43}] $cap_yc -1
set row_base [expr {max($ry2, $cap_yc + 7.7) + 2.0}]

# ---------------------------------------------------------------------------
# Unit stack
# ---------------------------------------------------------------------------

set tap_y [open_row stack $row_base]
set ytop  [expr {$tap_y + 1.0 + 4.0}]
set fet_pitch 20.29
for {set j 0} {$j < 4} {incr j} {
    mos MU$j p 4 20 1 [expr {$axis + ($j - 1.5) * $fet_pitch}] $ytop
}
column_strap stack MU0 0 VCM
column_strap stack MU3 1 VDD
gate_bar stack PGATE {MU0 MU1 MU2 MU3}
set stack_x1 [expr {[column_x MU0 0] - 0.5}]
set stack_x2 [expr {[column_x MU3 1] + 0.5}]
set tap(stack) [list n $stack_x1 $stack_x2 $tap_y]
rect nwell [expr {$stack_x1 - 1.0}] [expr {$tap_y - 1.0}] [expr {$stack_x2 + 1.0}] [expr {$ytop + 1.4}]

# R1's ends and dummies, and the decoupling plates, up to the stack's tracks
foreach {k net} [list 1 VB $res_segments VCM] {
    strap stack $net [lindex $res_xs $k] $res_top
}
foreach k [list 0 [expr {$res_count - 1}]] {
    set x [lindex $res_xs $k]
    rect metal1 [expr {$x - 0.125}] [expr {$ry1 + 0.03}] [expr {$x + 0.125}] [expr {$ry2 - 0.03}]
    strap stack VSS $x $res_top
}
foreach {name top} {CDC VCM  CDB VB} {
    set y_edge [expr {$cap_yc + 7.3}]
    plate_drop stack $top $mim_top($name) [expr {$cap_yc + 7.1}]
    plate_drop stack VSS $mim_strip($name) [expr {$cap_yc + 7.64}]
}

# ---------------------------------------------------------------------------
# Trunks
# ---------------------------------------------------------------------------

set left_trunks  {OUTP CMC VCM}
set right_trunks {OUTN VB VSS VDD}
set trunk_pitch 1.2
set trunk_x0 [expr {$axis - $caps_x1 + 1.0}]
set k 0
foreach net $left_trunks {
    set trunk_x($net) [expr {$axis - $trunk_x0 - $k * $trunk_pitch}]
    incr k
}
set k 0
foreach net $right_trunks {
    set trunk_x($net) [expr {$axis + $trunk_x0 + $k * $trunk_pitch}]
    incr k
}

foreach key [lsort [array names tracks]] {
    lassign [split $key ,] row net
    set y $tracks($key)
    if {![info exists track_points($key)]} continue
    set xs $track_points($key)
    if {[info exists trunk_x($net)]} {
        lappend xs $trunk_x($net)
        via23 $trunk_x($net) $y
        lappend trunk_y($net) $y
    }
    set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    # symmetric about the axis, so that both outputs cross the same tracks
    set reach [expr {max($axis - $xa, $xb - $axis)}]
    rect metal3 [expr {$axis - $reach}] [expr {$y - $track_width / 2}] [expr {$axis + $reach}] [expr {$y + $track_width / 2}]
}

foreach row {follow below stack} {
    lassign $tap($row) kind x1 x2 y
    tap_strip $kind $x1 $x2 $y
    set net [expr {$kind eq "n" ? "VDD" : "VSS"}]
    set xt $trunk_x($net)
    rect metal1 $x2 [expr {$y - 0.3}] [expr {$xt + 0.25}] [expr {$y + 0.3}]
    via12 $xt $y
    lappend trunk_y($net) $y
}

trunk_bars [concat $left_trunks $right_trunks]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

trunk_label VDD 1
trunk_label VSS 2
trunk_label OUTP 3
trunk_label OUTN 4
trunk_label CMC 5
track_label PHI1 below 6
track_label PHI2 below 7
track_label PGATE stack 8

select top cell
set size [box size]
puts [format "st_cmfb: %.2f x %.2f um" [expr {[lindex $size 0] * 0.005}] [expr {[lindex $size 1] * 0.005}]]

gds write st_cmfb.gds
quit -noprompt
