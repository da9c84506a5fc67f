# ---------------------------------------------------------------------------
# ronmux_sw.tcl : channel switch leaf, drawn shape by shape
# ---------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] draw.tcl]

drc off
snap internal
load ronmux_sw -silent
select top cell
erase *

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# Source and drain segments of the transmission gate are drawn 1.2 um long,
# not at the 0.35 um minimum, to keep in and out apart, and carry two contact
# columns, since a p+ contact is 585 ohm. Everything right of row A moves
# over by the extra length.
set n_finger       2.00
set p_finger       6.00
set segment        1.20
set widening       [expr {3 * ($segment - 0.35)}]

# Room for the n-tap ring around the vdd well: its left strip needs the
# PMOS rows 0.30 um further right, and its right strip needs the boosted
# group 0.80 um further right, 1.27 um clear of the vdd well.
set gate_shift     0.30
set ring_shift     0.80

set width          [expr {14.40 + $widening + $ring_shift}]
set rail           0.48
set track_width    0.20

# lower zone tracks, below the NMOS row
set t1             1.00
set t2             1.50
set t3             2.00

# middle channel tracks, between the NMOS and PMOS rows
set n_bottom       2.40
set m1             [expr {$n_bottom + $n_finger + 0.30}]
set m2             [expr {$m1 + 0.50}]
set m3             [expr {$m2 + 0.50}]

# PMOS rows and the vdd rail, with the ring's lower strip below them
set p_bottom       [expr {$m3 - 0.20}]
set f_bottom       [expr {$p_bottom + 0.10}]
set boost_bottom   [expr {$m3 + 0.55}]
set vdd_rail       [expr {$p_bottom + $p_finger + 0.75}]
set height         [expr {$vdd_rail + $rail}]

# risers
set riser_gate     [expr {4.75 + $widening + $ring_shift}]
set riser_phase1   [expr {5.30 + $widening + $ring_shift}]
set riser_phase1_b [expr {5.80 + $widening + $ring_shift}]
set riser_vdd      [expr {13.80 + $widening + $ring_shift}]

# ---------------------------------------------------------------------------
# Local shapes
# ---------------------------------------------------------------------------

# Gate poly from the diffusion edge to a pad at (x, y), through a jog
proc gate_to_pad {span edge x y} {
    lassign $span left right
    if {$y < $edge} {
        draw::rect poly $left [expr {$y}] $right $edge
    } else {
        draw::rect poly $left $edge $right [expr {$y}]
    }
    draw::rect poly [expr {min($left, $x - 0.075)}] [expr {$y - 0.075}] \
        [expr {max($right, $x + 0.075)}] [expr {$y + 0.075}]
    draw::poly_pad $x $y
}

# Pad stacked up to metal2
proc pad_to_metal2 {x y} {
    draw::mcon $x $y
    draw::via1 $x $y
}

# Diffusion column carried up or down in metal1 to a track
proc column_to {x from to} {
    draw::mcon $x $from
    draw::vwire metal1 $x $from $to 0.23
    draw::via1 $x $to
}

# Dummy gate pad below an NMOS row, tied to the vss rail in local interconnect
proc dummy_to_rail {span edge} {
    set x [draw::middle $span]
    set y [expr {$edge - 0.375}]
    gate_to_pad $span $edge $x $y
    draw::vwire locali $x $y 0.24 0.17
}

# Dummy gate pad above a PMOS row, tied to the vdd rail in local interconnect
proc dummy_to_top {span edge top} {
    set x [draw::middle $span]
    set y [expr {$edge + 0.375}]
    gate_to_pad $span $edge $x $y
    draw::vwire locali $x $y [expr {$top + 0.10}] 0.17
}

# ---------------------------------------------------------------------------
# Rails and substrate tap
# ---------------------------------------------------------------------------

draw::rect metal1 0 0 $width $rail
draw::rect psd    0.30 0.06 [expr {$width - 0.30}] 0.42
draw::rect locali 0.30 0.06 [expr {$width - 0.30}] 0.42
for {set x 0.55} {$x < $width - 0.50} {set x [expr {$x + 0.50}]} {
    draw::rect psc  [expr {$x - 0.085}] 0.155 [expr {$x + 0.085}] 0.325
    draw::rect mcon [expr {$x - 0.085}] 0.155 [expr {$x + 0.085}] 0.325
}

draw::rect metal1 0 $vdd_rail $width $height

# ---------------------------------------------------------------------------
# NMOS row A: MN and the bottom-plate switch
# ---------------------------------------------------------------------------

set a [draw::row n [expr {0.60 + $gate_shift}] $n_bottom $n_finger [subst {
    in {0.15 dummy} {in $segment 2} {0.15 gate} {out $segment 2} {0.15 gate} {in $segment 2} {0.15 dummy}
    {in 0.50} {0.15 phase2 lvt} cb_bottom {0.15 dummy lvt} cb_bottom
}]]
set a_top [expr {$n_bottom + $n_finger}]
set a_mid [expr {$n_bottom + $n_finger / 2.0}]

draw::bridge $a d0 d1 $a_mid
draw::bridge $a d3 d4 $a_mid
draw::bridge $a d5 d6 $a_mid

dummy_to_rail [dict get $a g0] $n_bottom
dummy_to_rail [dict get $a g3] $n_bottom
dummy_to_rail [dict get $a g5] $n_bottom

# MN gates joined below, pad under the out column
set x_out [dict get $a d2]
lassign [dict get $a g1] g1_left g1_right
lassign [dict get $a g2] g2_left g2_right
draw::rect poly $g1_left $t1 $g1_right $n_bottom
draw::rect poly $g2_left $t1 $g2_right $n_bottom
draw::rect poly $g1_left [expr {$t1 - 0.165}] $g2_right [expr {$t1 + 0.165}]
draw::poly_pad $x_out $t1
pad_to_metal2 $x_out $t1
draw::hwire metal2 $t1 $x_out $riser_gate $track_width

# phase2 to the left edge
set x_phase2 [draw::middle [dict get $a g4]]
gate_to_pad [dict get $a g4] $n_bottom $x_phase2 $t2
pad_to_metal2 $x_phase2 $t2
draw::hwire metal2 $t2 0 $x_phase2 $track_width

# ---------------------------------------------------------------------------
# NMOS row B: reset and boost-drive pull-down
# ---------------------------------------------------------------------------

set b [draw::row n [expr {6.30 + $widening + $ring_shift}] $n_bottom 1.50 {
    vss {0.15 dummy} vss {0.15 phase2_b} cb_bottom {0.30 phase1} boost_drive {0.15 dummy} boost_drive
}]
set b_mid [expr {$n_bottom + 0.75}]

draw::bridge $b d0 d1 $b_mid
draw::bridge $b d3 d4 $b_mid

# outer vss column and its dummy to the rail
set x_vss [dict get $b d0]
draw::vwire locali $x_vss 0.24 $n_bottom 0.17
set span [dict get $b g0]
gate_to_pad $span $n_bottom [draw::middle $span] [expr {$n_bottom - 0.375}]
draw::rect locali [expr {$x_vss - 0.085}] [expr {$n_bottom - 0.54}] [expr {[draw::middle $span] + 0.085}] [expr {$n_bottom - 0.21}]
dummy_to_rail [dict get $b g3] $n_bottom

# phase2_b to the left edge, phase1 to its riser
set x_phase2_b [draw::middle [dict get $b g1]]
gate_to_pad [dict get $b g1] $n_bottom $x_phase2_b $t3
pad_to_metal2 $x_phase2_b $t3
draw::hwire metal2 $t3 0 $x_phase2_b $track_width

set x_phase1 [draw::middle [dict get $b g2]]
gate_to_pad [dict get $b g2] $n_bottom $x_phase1 $t1
pad_to_metal2 $x_phase1 $t1
draw::hwire metal2 $t1 $riser_phase1 $x_phase1 $track_width

# ---------------------------------------------------------------------------
# NMOS row C: cascode and its pull-down
# ---------------------------------------------------------------------------

set c [draw::row n [expr {9.20 + $widening + $ring_shift}] $n_bottom 0.50 {
    vss {0.15 dummy} vss {0.15 phase1_b} {cascode 0.50} {0.50 vdd lvt} gate
    {0.50 vdd lvt} {cascode 0.50} {0.15 dummy} cascode
}]
set c_mid [expr {$n_bottom + 0.25}]

draw::bridge $c d0 d1 $c_mid
draw::bridge $c d4 d5 $c_mid

# outer vss column and its dummy to the rail
set x_vss [dict get $c d0]
set span  [dict get $c g0]
set x_pad [draw::middle $span]
draw::vwire locali $x_vss 0.24 $n_bottom 0.17
gate_to_pad $span $n_bottom $x_pad [expr {$n_bottom - 0.375}]
draw::rect locali [expr {$x_vss - 0.085}] [expr {$n_bottom - 0.54}] [expr {$x_pad + 0.085}] [expr {$n_bottom - 0.21}]
dummy_to_rail [dict get $c g4] $n_bottom

# The pull-down is one narrow finger, so that at turn-off the cascode node
# falls no faster than the boosted gate, which holds the cascode's drain to
# source within the peak stress limit.
set x_pull_down [draw::middle [dict get $c g1]]
gate_to_pad [dict get $c g1] $n_bottom $x_pull_down $t2
pad_to_metal2 $x_pull_down $t2
draw::hwire metal2 $t2 $riser_phase1_b $x_pull_down $track_width

# cascode gates joined below, pad under the gate column
set x_cascode_gate [dict get $c d3]
lassign [dict get $c g2] left_2 right_2
lassign [dict get $c g3] left_3 right_3
draw::rect poly $left_2 $t1 $right_2 $n_bottom
draw::rect poly $left_3 $t1 $right_3 $n_bottom
draw::rect poly $left_2 [expr {$t1 - 0.165}] $right_3 [expr {$t1 + 0.165}]
draw::poly_pad $x_cascode_gate $t1
pad_to_metal2 $x_cascode_gate $t1
draw::hwire metal2 $t1 $x_cascode_gate $riser_vdd $track_width

# ---------------------------------------------------------------------------
# PMOS row E: MP, in the vdd well
# ---------------------------------------------------------------------------

set e [draw::row p [expr {0.60 + $gate_shift}] $p_bottom $p_finger [subst {
    in {0.15 dummy hvt} {in $segment 2} {0.15 phase1_b hvt} {out $segment 2} {0.15 phase1_b hvt} {in $segment 2} {0.15 dummy hvt} in
}]]
set e_top [expr {$p_bottom + $p_finger}]
set e_mid [expr {$p_bottom + $p_finger / 2.0}]

draw::bridge $e d0 d1 $e_mid
draw::bridge $e d3 d4 $e_mid

dummy_to_top [dict get $e g0] $e_top $vdd_rail
dummy_to_top [dict get $e g3] $e_top $vdd_rail

# MP gates joined above, pad over the out column
set y_phase1_b [expr {$e_top + 0.375}]
lassign [dict get $e g1] g1_left g1_right
lassign [dict get $e g2] g2_left g2_right
draw::rect poly $g1_left $e_top $g1_right $y_phase1_b
draw::rect poly $g2_left $e_top $g2_right $y_phase1_b
draw::rect poly $g1_left [expr {$y_phase1_b - 0.165}] $g2_right [expr {$y_phase1_b + 0.165}]
draw::poly_pad $x_out $y_phase1_b
pad_to_metal2 $x_out $y_phase1_b
draw::hwire metal2 $y_phase1_b $x_out $riser_phase1_b $track_width

# in and out columns straight from row A to row E, contacted along their
# whole length so that the channel current leaves the local interconnect at once
foreach column {d1 d2 d3} {
    set x [dict get $a $column]
    draw::vwire metal1 $x [expr {$n_bottom + 0.04}] [expr {$e_top - 0.04}] 0.23
    draw::mcon_strip $x $n_bottom $a_top
    draw::mcon_strip $x $p_bottom $e_top
}

# both in columns joined once over the out column, since a second link
# added 0.06 fF of coupling to out
draw::via1 [dict get $a d1] $m1
draw::via1 [dict get $a d3] $m1
draw::hwire metal2 $m1 [dict get $a d1] [dict get $a d3] $track_width

# ---------------------------------------------------------------------------
# PMOS row F: boost-drive pull-up, in the vdd well
# ---------------------------------------------------------------------------

set f [draw::row p [expr {3.10 + $widening + $gate_shift}] $f_bottom 0.42 {
    vdd {0.15 dummy} vdd {0.15 phase1} boost_drive {0.15 dummy} boost_drive
}]
set f_top [expr {$f_bottom + 0.42}]
set f_mid [expr {$f_bottom + 0.21}]

draw::bridge $f d0 d1 $f_mid
draw::bridge $f d2 d3 $f_mid

dummy_to_top [dict get $f g0] $f_top $vdd_rail
dummy_to_top [dict get $f g2] $f_top $vdd_rail

set x [dict get $f d0]
draw::mcon $x $f_mid
draw::vwire metal1 $x $f_mid $height 0.23

set x_up [draw::middle [dict get $f g1]]
set y_up [expr {$f_top + 0.40}]
gate_to_pad [dict get $f g1] $f_top $x_up $y_up
pad_to_metal2 $x_up $y_up
draw::hwire metal2 $y_up $x_up $riser_phase1 $track_width

# ---------------------------------------------------------------------------
# vdd well and its n-tap ring
# ---------------------------------------------------------------------------

# The ring runs along the vdd rail, down both sides of the well and under
# the PMOS rows, where it keeps 0.34 um of well clear of the NMOS row below.
set strip          0.25
set ring_left      [expr {0.60 + $gate_shift - 0.27 - $strip}]
set ring_right     [expr {[dict get $f right] + 0.27 + $strip}]
set ring_bottom    [expr {$a_top + 0.34 + 0.18}]
set ring_top       [expr {$vdd_rail + 0.30}]

draw::rect nwell [expr {$ring_left - 0.18}] [expr {$ring_bottom - 0.18}] [expr {$ring_right + 0.18}] $height

foreach {x1 y1 x2 y2} [list     $ring_left                      [expr {$vdd_rail + 0.05}]        $ring_right                     $ring_top     $ring_left                      $ring_bottom                     $ring_right                     [expr {$ring_bottom + $strip}]     $ring_left                      $ring_bottom                     [expr {$ring_left + $strip}]   $ring_top     [expr {$ring_right - $strip}]   $ring_bottom                     $ring_right                     $ring_top] {
    draw::rect nsd    $x1 $y1 $x2 $y2
    draw::rect locali $x1 $y1 $x2 $y2
}

# contacts, on the rail strip down to metal1
set rail_y [expr {$vdd_rail + 0.175}]
for {set x [expr {$ring_left + 0.25}]} {$x < $ring_right - 0.20} {set x [expr {$x + 0.50}]} {
    draw::rect nsc  [expr {$x - 0.085}] [expr {$rail_y - 0.085}] [expr {$x + 0.085}] [expr {$rail_y + 0.085}]
    draw::rect mcon [expr {$x - 0.085}] [expr {$rail_y - 0.085}] [expr {$x + 0.085}] [expr {$rail_y + 0.085}]
}
set bottom_y [expr {$ring_bottom + $strip / 2.0}]
for {set x [expr {$ring_left + 0.25}]} {$x < $ring_right - 0.20} {set x [expr {$x + 0.50}]} {
    draw::rect nsc [expr {$x - 0.085}] [expr {$bottom_y - 0.085}] [expr {$x + 0.085}] [expr {$bottom_y + 0.085}]
}
foreach x [list [expr {$ring_left + $strip / 2.0}] [expr {$ring_right - $strip / 2.0}]] {
    for {set y [expr {$ring_bottom + 0.75}]} {$y < $vdd_rail - 0.30} {set y [expr {$y + 0.50}]} {
        draw::rect nsc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# ---------------------------------------------------------------------------
# Risers
# ---------------------------------------------------------------------------

draw::via1 $riser_gate $t1
draw::vwire metal1 $riser_gate $t1 $m3 0.23
draw::via1 $riser_gate $m3

draw::via1 $riser_phase1 $t1
draw::vwire metal1 $riser_phase1 $t1 $y_up 0.23
draw::via1 $riser_phase1 $y_up

draw::via1 $riser_phase1_b $t2
draw::vwire metal1 $riser_phase1_b $t2 $y_phase1_b 0.23
draw::via1 $riser_phase1_b $y_phase1_b

draw::via1 $riser_vdd $t1
draw::vwire metal1 $riser_vdd $t1 $height 0.23

# phase1 and phase1_b lanes to the left edge, where the decoder slice meets them
set lane_phase1   2.90
set lane_phase1_b 3.60
draw::hwire metal2 $lane_phase1 0 $riser_phase1 0.32
draw::via1 $riser_phase1 $lane_phase1
draw::hwire metal2 $lane_phase1_b 0 $riser_phase1_b 0.32
draw::via1 $riser_phase1_b $lane_phase1_b

# ---------------------------------------------------------------------------
# PMOS row G: C_B top-plate precharge, in the boosted well
# ---------------------------------------------------------------------------

set g [draw::row p [expr {6.50 + $widening + $ring_shift}] $boost_bottom 0.42 {
    cb_top {0.15 dummy} cb_top {0.50 gate} vdd {0.50 gate} cb_top {0.15 dummy} cb_top
}]
set g_top [expr {$boost_bottom + 0.42}]
set g_mid [expr {$boost_bottom + 0.21}]

draw::bridge $g d0 d1 $g_mid
draw::bridge $g d3 d4 $g_mid

# precharge gates joined below, pad under the vdd column
set x_precharge [dict get $g d2]
lassign [dict get $g g1] left_1 right_1
lassign [dict get $g g2] left_2 right_2
draw::rect poly $left_1 $m3 $right_1 $boost_bottom
draw::rect poly $left_2 $m3 $right_2 $boost_bottom
draw::rect poly $left_1 [expr {$m3 - 0.165}] $right_2 [expr {$m3 + 0.165}]
draw::poly_pad $x_precharge $m3
pad_to_metal2 $x_precharge $m3

draw::mcon $x_precharge $g_mid
draw::vwire metal1 $x_precharge $g_mid $vdd_rail 0.23

# ---------------------------------------------------------------------------
# PMOS row H: boost switch, in the boosted well
# ---------------------------------------------------------------------------

set h [draw::row p [expr {9.70 + $widening + $ring_shift}] $boost_bottom 1.00 {
    gate {0.15 dummy} gate {0.15 boost_drive} cb_top {0.15 boost_drive} gate {0.15 dummy} gate
}]
set h_top [expr {$boost_bottom + 1.00}]
set h_mid [expr {$boost_bottom + 0.50}]

draw::bridge $h d0 d1 $h_mid
draw::bridge $h d3 d4 $h_mid

# boost gates joined below, pad under the cb_top column
set x_boost [dict get $h d2]
lassign [dict get $h g1] left_1 right_1
lassign [dict get $h g2] left_2 right_2
draw::rect poly $left_1 $m2 $right_1 $boost_bottom
draw::rect poly $left_2 $m2 $right_2 $boost_bottom
draw::rect poly $left_1 [expr {$m2 - 0.165}] $right_2 [expr {$m2 + 0.165}]
draw::poly_pad $x_boost $m2
pad_to_metal2 $x_boost $m2

# ---------------------------------------------------------------------------
# Boosted well and its cb_top tap
# ---------------------------------------------------------------------------

set tap_bottom [expr {$h_top + 0.75}]
set tap_top    [expr {$tap_bottom + 0.25}]
set tap_y      [expr {($tap_bottom + $tap_top) / 2.0}]
set boost_left  [expr {6.50 + $widening + $ring_shift - 0.18}]
set boost_right [expr {[dict get $h right] + 0.18}]
draw::rect nwell $boost_left [expr {$boost_bottom - 0.18}] $boost_right [expr {$tap_top + 0.18}]
draw::rect nsd    [expr {$boost_left + 0.18}] $tap_bottom [expr {$boost_right - 0.28}] $tap_top
draw::rect locali [expr {$boost_left + 0.13}] $tap_bottom [expr {$boost_right - 0.28}] $tap_top
for {set x [expr {$boost_left + 0.53}]} {$x < $boost_right - 0.55} {set x [expr {$x + 0.50}]} {
    draw::rect nsc [expr {$x - 0.085}] [expr {$tap_y - 0.085}] [expr {$x + 0.085}] [expr {$tap_y + 0.085}]
}

foreach {row gate} {g g0 g g3 h g0 h g3} {
    dummy_to_top [dict get [set $row] $gate] [set ${row}_top] [expr {$tap_bottom - 0.10}]
}

# cb_top columns up to the tap
foreach {row column} {g d1 g d3 h d2} {
    set x [dict get [set $row] $column]
    draw::mcon $x [set ${row}_mid]
    draw::vwire metal1 $x [set ${row}_mid] $tap_y 0.23
    draw::mcon $x $tap_y
}

# ---------------------------------------------------------------------------
# Middle channel
# ---------------------------------------------------------------------------

# cb_bottom
column_to [dict get $a d5] $a_mid $m1
column_to [dict get $b d2] $b_mid $m1
draw::hwire metal2 $m1 [dict get $a d5] [dict get $b d2] $track_width

# cascode
column_to [dict get $c d2] $c_mid $m1
column_to [dict get $c d4] $c_mid $m1
draw::hwire metal2 $m1 [dict get $c d2] [dict get $c d4] $track_width

# boost_drive
column_to [dict get $f d2] $f_mid $m2
column_to [dict get $b d3] $b_mid $m2
draw::hwire metal2 $m2 [dict get $f d2] $x_boost $track_width

# gate: the cascode drain runs straight up into the boost switch
column_to [dict get $h d1] $h_mid $m3
set x [dict get $c d3]
draw::mcon $x $c_mid
draw::mcon $x $h_mid
draw::vwire metal1 $x $c_mid $h_mid 0.23
draw::via1 $x $m3
draw::hwire metal2 $m3 $riser_gate $x $track_width

# ---------------------------------------------------------------------------
# Bootstrap capacitor
# ---------------------------------------------------------------------------

set cap_left   [expr {6.90 + $widening + $ring_shift}]
set cap_bottom 1.00
set cap_width  7.25
set cap_length 11.00
set cap_right  [expr {$cap_left + $cap_width}]
set cap_top    [expr {$cap_bottom + $cap_length}]

# bottom plate, with a tongue to the cb_bottom track
draw::rect metal3 [expr {$cap_left - 0.14}] [expr {$cap_bottom - 0.14}] [expr {$cap_right + 0.14}] [expr {$cap_top + 0.14}]
set x_plate    [expr {5.55 + $widening + $ring_shift}]
draw::rect metal3 [expr {$x_plate - 0.20}] [expr {$m1 - 0.25}] $cap_left [expr {$m1 + 0.25}]
draw::hwire metal2 $m1 [dict get $b d2] $x_plate $track_width
draw::via2 $x_plate $m1

# top plate
draw::rect mimcap $cap_left $cap_bottom $cap_right $cap_top
draw::rect mimcc  [expr {$cap_left + 0.30}] [expr {$cap_bottom + 0.30}] [expr {$cap_right - 0.30}] [expr {$cap_top - 0.30}]
draw::rect metal4 $cap_left $cap_bottom $cap_right $cap_top

# top plate down to the cb_top tap, through a metal3 island clear of the plate
set x_island   [expr {4.90 + $widening + $ring_shift}]
set y_island [expr {$tap_y + 0.40}]
draw::rect metal4 [expr {$x_island - 0.25}] [expr {$y_island - 0.25}] $cap_left [expr {$y_island + 0.25}]
draw::rect metal3 [expr {$x_island - 0.30}] [expr {$y_island - 0.30}] [expr {$x_island + 0.30}] [expr {$y_island + 0.30}]
draw::via3 $x_island $y_island
draw::via2 $x_island $y_island
set x_tap      [expr {$boost_left + 0.33}]
draw::hwire metal2 $y_island $x_island $x_tap $track_width
draw::via1 $x_tap $y_island
draw::vwire metal1 $x_tap $y_island $tap_y 0.32
draw::mcon $x_tap $tap_y

# ---------------------------------------------------------------------------
# Ports, in the schematic's order
# ---------------------------------------------------------------------------

set x_in [dict get $a d1]
set port_places [list \
    in       metal1 [list $x_in 4.60] \
    out      metal1 [list $x_out 4.60] \
    phase1   metal2 [list 0.10 $lane_phase1] \
    phase1_b metal2 [list 0.10 $lane_phase1_b] \
    phase2   metal2 [list 0.10 $t2] \
    phase2_b metal2 [list 0.10 $t3] \
    vdd      metal1 [list 0.30 [expr {$vdd_rail + $rail / 2.0}]] \
    vss      metal1 [list 0.30 [expr {$rail / 2.0}]]]

draw::ports $port_places

save ronmux_sw
