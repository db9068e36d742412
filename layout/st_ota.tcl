# ---------------------------------------------------------------------------
# st_ota.tcl  Magic layout of the folded-cascode integrator OTA
# ---------------------------------------------------------------------------

units internal
snap internal
load st_ota -silent

# device rows, straps and tracks shared with the other row-built leaf
source [file join [file dirname [info script]] rows.tcl]

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------

# Rows from the bottom: bias NMOS, sinks, NMOS cascodes, input pair in its
# own well, PMOS cascodes, PMOS sources, tail and PMOS bias, unit stack.
# The signal groups are centred on one axis, path A (FA, TA, OUTN) to its
# left and path B (FB, TB, OUTP) mirrored to its right.
set axis 42.0
set island_gap 0.6
set track_pitch 1.1

set row_nets(bias)    {VSS NREF VP1 VP2 VN2 VY}
set row_nets(sink)    {VSS FA FB CMC}
set row_nets(ncasc)   {VSS FA FB OUTN OUTP VN2}
set row_nets(pair)    {TAIL FA FB}
set row_nets(pcasc)   {VDD TA TB OUTN OUTP VP2}
set row_nets(psource) {VDD TA TB VP1}
set row_nets(tail)    {VDD TAIL VP1 VN2}
set row_nets(stack)   {VDD PGATE}

# tracks from BASE, then a tap strip; returns the y of the tap strip
proc open_row {row base} {
    global row_nets tracks track_pitch
    set k 0
    foreach net $row_nets($row) {
        set tracks($row,$net) [expr {$base + 0.4 + $k * $track_pitch}]
        incr k
    }
    return [expr {$base + 0.4 + $k * $track_pitch + 0.5}]
}

# islands D A B B A D of one pair, mirrored about the axis; returns names
proc abba {prefix kind w l ytop} {
    global axis island_gap
    set width [expr {$l + 0.58}]
    set step  [expr {$width + $island_gap}]
    set names {}
    set k 0
    foreach role {D A B B A D} {
        set xc [expr {$axis + ($k - 2.5) * $step}]
        set name ${prefix}_${k}_$role
        mos $name $kind $w $l 1 $xc $ytop
        lappend names $name
        incr k
    }
    return $names
}

# source and drain columns of an island, mirrored about the axis
proc island_ends {name} {
    global axis device
    lassign $device($name) kind w l nf cx
    if {$cx < $axis} {
        return {0 1}
    }
    return {1 0}
}

set row_base 0.0

# ---------------------------------------------------------------------------
# Bias NMOS
# ---------------------------------------------------------------------------

set tap_y [open_row bias $row_base]
set ytop  [expr {$tap_y + 0.9 + 3.6}]

# top-aligned so that one gate bar joins each run
set x [expr {$axis - 22.0}]
foreach {name w l} {MNB4 3.6 6  MNB5 0.42 10  MNB1 2.5 8  MNB2 1.25 8  MNB3 0.5 8} {
    set width [expr {$l + 0.58}]
    mos $name n $w $l 1 [expr {$x + $width / 2}] $ytop
    set x [expr {$x + $width + 0.9}]
}
set bias_x2 $x

column_strap bias MNB4 0 VY
column_strap bias MNB4 1 VN2
column_strap bias MNB5 0 VY
column_strap bias MNB5 1 VSS
column_strap bias MNB1 0 NREF
column_strap bias MNB1 1 VSS
column_strap bias MNB2 0 VP1
column_strap bias MNB2 1 VSS
column_strap bias MNB3 0 VP2
column_strap bias MNB3 1 VSS
gate_bar bias VN2  {MNB4 MNB5}
gate_bar bias NREF {MNB1 MNB2 MNB3}

set tap(bias) [list p [expr {$axis - 22.5}] [expr {$bias_x2 - 0.4}] $tap_y]
set row_base [expr {$ytop + 1.4}]

# ---------------------------------------------------------------------------
# NMOS sinks
# ---------------------------------------------------------------------------

set tap_y [open_row sink $row_base]
set ytop  [expr {$tap_y + 0.9 + 4.0}]
set sinks [abba MNS n 4 4 $ytop]
foreach name $sinks {
    if {[string match *_D $name]} {
        dummy sink $name VSS
        continue
    }
    lassign [island_ends $name] source drain
    set path [expr {[string match *_A $name] ? "FA" : "FB"}]
    column_strap sink $name $source VSS
    column_strap sink $name $drain $path
}
gate_bar sink CMC [lrange $sinks 1 4]
set tap(sink) [list p [expr {$axis - 16.0}] [expr {$axis + 16.0}] $tap_y]
set row_base [expr {$ytop + 1.4}]

# ---------------------------------------------------------------------------
# NMOS cascodes
# ---------------------------------------------------------------------------

set tap_y [open_row ncasc $row_base]
set ytop  [expr {$tap_y + 0.9 + 3.0}]
set ncasc [abba MNC n 3 6 $ytop]
foreach name $ncasc {
    if {[string match *_D $name]} {
        dummy ncasc $name VSS
        continue
    }
    lassign [island_ends $name] source drain
    if {[string match *_A $name]} {
        column_strap ncasc $name $source FA
        column_strap ncasc $name $drain OUTN
    } else {
        column_strap ncasc $name $source FB
        column_strap ncasc $name $drain OUTP
    }
}
gate_bar ncasc VN2 [lrange $ncasc 1 4]
set tap(ncasc) [list p [expr {$axis - 22.0}] [expr {$axis + 22.0}] $tap_y]
set row_base [expr {$ytop + 1.4}]

# ---------------------------------------------------------------------------
# Input pair
# ---------------------------------------------------------------------------

# 26 units of two 10/0.85 um fingers around a drain, sharing their source
# columns. Units 1 to 24 run A B B A six times (A = MP1 on INP), and the
# end units are dummies on TAIL. The A gates join above the row and the B
# gates below, each through stubs from their own pads only.
set tail_tap_low [open_row pair $row_base]
set pair_w     10.0
set pair_l     0.85
set unit_pitch [expr {2 * ($pair_l + 0.29)}]
set units      26
set pair_ytop  [expr {$tail_tap_low + 2.3 + $pair_w}]
set pair_cy    [expr {$pair_ytop - $pair_w / 2}]

for {set u 0} {$u < $units} {incr u} {
    set xc [expr {$axis + ($u - ($units - 1) / 2.0) * $unit_pitch}]
    mos MP_$u p $pair_w $pair_l 2 $xc $pair_ytop
}

lassign [pad_y MP_0 top] top_y1 top_y2
lassign [pad_y MP_0 bottom] bottom_y1 bottom_y2
set inp_y1 [expr {$top_y2 + 0.2}]
set inn_y2 [expr {$bottom_y1 - 0.2}]
set pair_x1 [expr {[column_x MP_0 0] - 0.5}]
set pair_x2 [expr {[column_x MP_[expr {$units - 1}] 2] + 0.5}]
rect metal1 $pair_x1 $inp_y1 $pair_x2 [expr {$inp_y1 + 0.5}]
rect metal1 $pair_x1 [expr {$inn_y2 - 0.5}] $pair_x2 $inn_y2

for {set u 0} {$u < $units} {incr u} {
    set name MP_$u
    if {$u == 0 || $u == $units - 1} {
        # dummy: outer and middle columns shorted to the gate pads
        if {$u == 0} {
            set c1 [column_x $name 0]
            set c2 [column_x $name 1]
            set xp [expr {[column_x $name 2] - 0.165}]
            rect metal1 [expr {$c1 - 0.115}] [expr {$pair_cy - $pair_w / 2}] [expr {$c2 + 0.115}] $top_y2
            rect metal1 [expr {$c1 - 0.115}] $top_y1 $xp $top_y2
            column_strap pair $name 0 TAIL
        } else {
            set c1 [column_x $name 1]
            set c2 [column_x $name 2]
            set xp [expr {[column_x $name 0] + 0.165}]
            rect metal1 [expr {$c1 - 0.115}] [expr {$pair_cy - $pair_w / 2}] [expr {$c2 + 0.115}] $top_y2
            rect metal1 $xp $top_y1 [expr {$c2 + 0.115}] $top_y2
            column_strap pair $name 2 TAIL
        }
        continue
    }
    set role [expr {(($u - 1) % 4 == 0 || ($u - 1) % 4 == 3) ? "A" : "B"}]
    column_strap pair $name 0 TAIL
    column_strap pair $name 1 [expr {$role eq "A" ? "FA" : "FB"}]
    # gate stubs, up to INP for A and down to INN for B
    foreach k {0 1} {
        set xf [expr {([column_x $name $k] + [column_x $name [expr {$k + 1}]]) / 2}]
        set half [expr {$pair_l / 2 - 0.02}]
        if {$role eq "A"} {
            rect metal1 [expr {$xf - $half}] $top_y1 [expr {$xf + $half}] [expr {$inp_y1 + 0.1}]
        } else {
            rect metal1 [expr {$xf - $half}] [expr {$inn_y2 - 0.1}] [expr {$xf + $half}] $bottom_y2
        }
    }
}
# the last shared column is a source too
column_strap pair MP_[expr {$units - 2}] 2 TAIL

# own well on TAIL, tapped above and below
set tail_tap_high [expr {$inp_y1 + 0.5 + 0.9}]
set tail_tap_low  [expr {$inn_y2 - 0.5 - 0.9}]
set pair_well_y1  [expr {$tail_tap_low - 0.6}]
set pair_well_y2  [expr {$tail_tap_high + 0.6}]
rect nwell [expr {$pair_x1 - 0.6}] $pair_well_y1 [expr {$pair_x2 + 0.6}] $pair_well_y2
foreach y [list $tail_tap_low $tail_tap_high] {
    tap_strip n [expr {$pair_x1 - 0.2}] [expr {$pair_x2 + 0.2}] $y
}
set row_base [expr {$pair_well_y2 + 1.0}]

# ---------------------------------------------------------------------------
# PMOS cascodes and sources
# ---------------------------------------------------------------------------

set well_y1 [expr {$row_base + 1.3}]
set row_base [expr {$row_base + 1.3}]

set tap_y [open_row pcasc $row_base]
set ytop  [expr {$tap_y + 1.0 + 2.0}]
set pcasc [abba MPC p 2 2 $ytop]
foreach name $pcasc {
    if {[string match *_D $name]} {
        dummy pcasc $name VDD
        continue
    }
    lassign [island_ends $name] source drain
    if {[string match *_A $name]} {
        column_strap pcasc $name $source TA
        column_strap pcasc $name $drain OUTN
    } else {
        column_strap pcasc $name $source TB
        column_strap pcasc $name $drain OUTP
    }
}
gate_bar pcasc VP2 [lrange $pcasc 1 4]

# MPB2, the 0.42/20 um diode of VP2, on the free side of the row
mos MPB2 p 0.42 20 1 [expr {$axis - 9.7 - 10.47}] $ytop
column_strap pcasc MPB2 0 VDD
column_strap pcasc MPB2 1 VP2
gate_bar pcasc VP2 {MPB2}
set tap(pcasc) [list n [expr {$axis - 30.5}] [expr {$axis + 11.0}] $tap_y]
set row_base [expr {$ytop + 1.4}]

set tap_y [open_row psource $row_base]
set ytop  [expr {$tap_y + 1.0 + 2.0}]
set psource [abba MPS p 2 2 $ytop]
foreach name $psource {
    if {[string match *_D $name]} {
        dummy psource $name VDD
        continue
    }
    lassign [island_ends $name] source drain
    column_strap psource $name $source VDD
    column_strap psource $name $drain [expr {[string match *_A $name] ? "TA" : "TB"}]
}
gate_bar psource VP1 [lrange $psource 1 4]
set tap(psource) [list n [expr {$axis - 11.0}] [expr {$axis + 11.0}] $tap_y]
set row_base [expr {$ytop + 1.4}]

# ---------------------------------------------------------------------------
# Tail and PMOS bias
# ---------------------------------------------------------------------------

set tap_y [open_row tail $row_base]
set ytop  [expr {$tap_y + 1.0 + 4.0}]
set x [expr {$axis - 19.6}]
foreach {name w l nf} {MPB1 2 2 1  MPB3 2 2 1  MPT 2 2 14} {
    set width [expr {$nf * $l + ($nf + 1) * 0.29 + 0.36}]
    mos $name p $w $l $nf [expr {$x + $width / 2}] $ytop
    set x [expr {$x + $width + 0.4}]
}
set tail_x2 $x

column_strap tail MPB1 0 VDD
column_strap tail MPB1 1 VP1
column_strap tail MPB3 0 VDD
column_strap tail MPB3 1 VN2
for {set k 0} {$k <= 14} {incr k} {
    column_strap tail MPT $k [expr {$k % 2 ? "TAIL" : "VDD"}]
}
gate_bar tail VP1 {MPB1 MPB3 MPT}
set tap(tail) [list n [expr {$axis - 19.6}] [expr {$tail_x2 - 0.4}] $tap_y]
set row_base [expr {$ytop + 1.4}]

# ---------------------------------------------------------------------------
# Unit stack
# ---------------------------------------------------------------------------

# four pfet_01v8_lvt 4/20 at the pitch where neighbours share their
# diffusion, so the series stack needs no wiring inside it
set tap_y [open_row stack $row_base]
set ytop  [expr {$tap_y + 1.0 + 4.0}]
set fet_pitch 20.29
for {set j 0} {$j < 4} {incr j} {
    mos MU$j p 4 20 1 [expr {$axis + ($j - 1.5) * $fet_pitch}] $ytop
}
# NREF's trunk rises straight onto the stack's top column
set nref_x [column_x MU0 0]
via12 $nref_x [lindex $device(MU0) 5]
column_strap stack MU3 1 VDD
gate_bar stack PGATE {MU0 MU1 MU2 MU3}
set stack_x1 [expr {[column_x MU0 0] - 0.5}]
set stack_x2 [expr {[column_x MU3 1] + 0.5}]
set tap(stack) [list n $stack_x1 $stack_x2 $tap_y]
set stack_top [expr {$ytop + 1.4}]

# one well over the PMOS rows
rect nwell [expr {$stack_x1 - 1.0}] $well_y1 [expr {$stack_x2 + 1.0}] $stack_top

# ---------------------------------------------------------------------------
# Trunks
# ---------------------------------------------------------------------------

# metal2 columns at the sides, inner to outer
set left_trunks  {FA OUTN TA TAIL VP1 VP2 VN2 NREF}
set right_trunks {FB OUTP TB VSS VDD}
set trunk_pitch 1.2
set trunk_x0 31.6
set k 0
foreach net $left_trunks {
    set trunk_x($net) [expr {$axis - $trunk_x0 - $k * $trunk_pitch}]
    incr k
}
set trunk_x(NREF) $nref_x
set trunk_y(NREF) [lindex $device(MU0) 5]
set k 0
foreach net $right_trunks {
    set trunk_x($net) [expr {$axis + $trunk_x0 + $k * $trunk_pitch}]
    incr k
}

# tracks, each out to its trunk where it has one
foreach key [lsort [array names tracks]] {
    lassign [split $key ,] row net
    set y $tracks($key)
    set xs $track_points($key)
    if {[info exists trunk_x($net)]} {
        lappend xs $trunk_x($net)
        via23 $trunk_x($net) $y
        lappend trunk_y($net) $y
    }
    set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    # symmetric about the axis, so that OUTP's and OUTN's trunks and the
    # two paths cross the same tracks
    set reach [expr {max($axis - $xa, $xb - $axis)}]
    set xa [expr {$axis - $reach}]
    set xb [expr {$axis + $reach}]
    rect metal3 $xa [expr {$y - $track_width / 2}] $xb [expr {$y + $track_width / 2}]
}

# tap strips out to the supply trunk
foreach row {bias sink ncasc pcasc psource tail stack} {
    lassign $tap($row) kind x1 x2 y
    tap_strip $kind $x1 $x2 $y
    set net [expr {$kind eq "n" ? "VDD" : "VSS"}]
    set xt $trunk_x($net)
    rect metal1 $x2 [expr {$y - 0.3}] [expr {$xt + 0.25}] [expr {$y + 0.3}]
    via12 $xt $y
    lappend trunk_y($net) $y
}
foreach y [list $tail_tap_low $tail_tap_high] {
    set xt $trunk_x(TAIL)
    rect metal1 $xt [expr {$y - 0.3}] [expr {$pair_x1 - 0.2}] [expr {$y + 0.3}]
    via12 $xt $y
    lappend trunk_y(TAIL) $y
}

trunk_bars [concat $left_trunks $right_trunks]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

trunk_label VDD 1
trunk_label VSS 2
port_label INP metal1 $pair_x1 $inp_y1 [expr {$pair_x1 + 0.5}] [expr {$inp_y1 + 0.5}] 3
port_label INN metal1 $pair_x1 [expr {$inn_y2 - 0.5}] [expr {$pair_x1 + 0.5}] $inn_y2 4
trunk_label OUTP 5
trunk_label OUTN 6
track_label CMC sink 7
track_label PGATE stack 8

select top cell
set size [box size]
puts [format "st_ota: %.2f x %.2f um" [expr {[lindex $size 0] * 0.005}] [expr {[lindex $size 1] * 0.005}]]

gds write st_ota.gds
quit -noprompt
