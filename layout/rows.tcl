# ---------------------------------------------------------------------------
# rows.tcl  Device rows, straps and tracks of the OTA and CMFB layouts
# ---------------------------------------------------------------------------

# coordinates in um

proc at {v} { return [format "%.3fum" $v] }

proc snap5 {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box [at [expr {min($x1, $x2)}]] [at [expr {min($y1, $y2)}]] \
        [at [expr {max($x1, $x2)}]] [at [expr {max($y1, $y2)}]]
    paint $layer
}

proc via12 {x y} {
    rect metal1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via1   [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
}
# on a device narrower than 0.6 um the pad must clear the gate pads
proc via12_narrow {x y} {
    rect metal1 [expr {$x - 0.25}] [expr {$y - 0.13}] [expr {$x + 0.25}] [expr {$y + 0.13}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via23 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2   [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box [at $x1] [at $y1] [at $x2] [at $y2]
    label $name c $layer
    port make $index
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# The generator centres a device on its own origin. Its gate pads sit
# above and below the diffusion, at a height that differs for n and p.
array set pad_low  {n 0.16  p 0.205}
array set pad_high {n 0.39  p 0.435}

# mos NAME n|p W L NF XC YTOP: a device whose diffusion top is at YTOP
proc mos {name kind w l nf xc ytop} {
    global device
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    set pitch [expr {$l + 0.29}]
    set width [expr {$nf * $l + ($nf + 1) * 0.29}]
    if {$kind eq "p"} {
        set margin_x 0.18
        set margin_y 0.5
    } else {
        set margin_x 0.0
        set margin_y 0.44
    }
    set x0 [snap5 [expr {$xc - $width / 2 - $margin_x}]]
    set y0 [snap5 [expr {$ytop - $w - $margin_y}]]
    box [at $x0] [at $y0] [at $x0] [at $y0]
    magic::gencell sky130::sky130_fd_pr__${kind}fet_01v8_lvt $name w $w l $l nf $nf guard 0
    set cx [expr {$x0 + $width / 2 + $margin_x}]
    set cy [expr {$y0 + $margin_y + $w / 2}]
    set device($name) [list $kind $w $l $nf $cx $cy $pitch]
}

proc column_x {name k} {
    global device
    lassign $device($name) kind w l nf cx cy pitch
    return [expr {$cx + ($k - $nf / 2.0) * $pitch}]
}

# gate pad row of a device, top or bottom, as {y1 y2}
proc pad_y {name side} {
    global device pad_low pad_high
    lassign $device($name) kind w l nf cx cy pitch
    if {$side eq "top"} {
        return [list [expr {$cy + $w / 2 + $pad_low($kind)}] [expr {$cy + $w / 2 + $pad_high($kind)}]]
    }
    return [list [expr {$cy - $w / 2 - $pad_high($kind)}] [expr {$cy - $w / 2 - $pad_low($kind)}]]
}

# ---------------------------------------------------------------------------
# Straps, tracks and trunks
# ---------------------------------------------------------------------------

# Every device terminal drops on a metal2 strap to a metal3 track of its
# net below its row. Tracks reach metal2 trunks at the sides.
set track_width 0.6

proc track_y {row net} {
    global tracks
    return $tracks($row,$net)
}

proc add_point {row net x} {
    global track_points
    lappend track_points($row,$net) $x
}

proc strap {row net x y {narrow 0}} {
    if {$narrow} {
        via12_narrow $x $y
    } else {
        via12 $x $y
    }
    set yt [track_y $row $net]
    rect metal2 [expr {$x - 0.25}] [expr {min($yt, $y) - 0.25}] [expr {$x + 0.25}] [expr {max($yt, $y) + 0.25}]
    via23 $x $yt
    add_point $row $net $x
}

# column K of a device onto the track of NET
proc column_strap {row name k net} {
    global device
    lassign $device($name) kind w l nf cx cy pitch
    strap $row $net [column_x $name $k] $cy [expr {$w < 0.6}]
}

# gate bar over the top pads of a run of devices, strapped from finger 0
# of the first
proc gate_bar {row net names} {
    global device
    set first [lindex $names 0]
    set last  [lindex $names end]
    lassign [pad_y $first top] y1 y2
    set xa [expr {[column_x $first 0] + 0.165}]
    lassign $device($last) kind w l nf
    set xb [expr {[column_x $last $nf] - 0.165}]
    rect metal1 $xa $y1 $xb [expr {$y1 + 0.5}]
    set xg [expr {([column_x $first 0] + [column_x $first 1]) / 2}]
    via12 $xg [expr {$y1 + 0.25}]
    set yt [track_y $row $net]
    rect metal2 [expr {$xg - 0.25}] [expr {$yt - 0.25}] [expr {$xg + 0.25}] [expr {$y1 + 0.5}]
    via23 $xg $yt
    add_point $row $net $xg
}

# a dummy with gate, source and drain shorted in metal1, on NET: both
# columns rise onto a bar over the top pad, kept narrow because metal1
# wider than 3 um needs 0.28 um to its neighbours
proc dummy {row name net} {
    global device
    lassign $device($name) kind w l nf cx cy pitch
    lassign [pad_y $name top] y1 y2
    set xa [column_x $name 0]
    set xb [column_x $name $nf]
    set yc [expr {$cy + $w / 2 - 0.3}]
    rect metal1 [expr {$xa - 0.115}] $yc [expr {$xa + 0.215}] $y2
    rect metal1 [expr {$xb - 0.215}] $yc [expr {$xb + 0.115}] $y2
    rect metal1 [expr {$xa - 0.115}] $y1 [expr {$xb + 0.115}] $y2
    column_strap $row $name 0 $net
}

# ---------------------------------------------------------------------------
# Taps
# ---------------------------------------------------------------------------

proc tap_strip {kind x1 x2 y} {
    if {$kind eq "n"} {
        set diff nsubdiff
        set cont nsubdiffcont
    } else {
        set diff psubdiff
        set cont psubdiffcont
    }
    rect $diff   $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect locali  $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $cont   [expr {$x1 + 0.15}] [expr {$y - 0.17}] [expr {$x2 - 0.15}] [expr {$y + 0.17}]
    rect viali   [expr {$x1 + 0.15}] [expr {$y - 0.17}] [expr {$x2 - 0.15}] [expr {$y + 0.17}]
    rect metal1  $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}

# each trunk in metal2 over the span of the rows that reach it
proc trunk_bars {nets} {
    global trunk_x trunk_y
    foreach net $nets {
        set ys $trunk_y($net)
        set x $trunk_x($net)
        rect metal2 [expr {$x - 0.25}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] \
            [expr {$x + 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    }
}

# port labels on a trunk's top end and a track's left end
proc trunk_label {name index} {
    global trunk_x trunk_y
    set x $trunk_x($name)
    set y [tcl::mathfunc::max {*}$trunk_y($name)]
    port_label $name metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] $index
}

proc track_label {name row index} {
    global track_points tracks
    set x [tcl::mathfunc::min {*}$track_points($row,$name)]
    set y $tracks($row,$name)
    port_label $name metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] $index
}
