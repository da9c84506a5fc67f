# ---------------------------------------------------------------------------
# ronmux_dec.tcl : decoder slice leaf, drawn shape by shape
# ---------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] draw.tcl]

drc off
snap internal
load ronmux_dec -silent
select top cell
erase *

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# Two tiers share one n-well in the middle. Tier A holds the phase 2 delay
# and the four drivers, NMOS on the vss rail and PMOS above. Tier B is
# mirrored, PMOS on the middle well and NMOS below the vdd rail, and holds the
# address decode with its stack keepers and the phase 1 delay.
set width          13.00
set height         12.73
set rail           0.48
set vdd_rail       [expr {$height - $rail}]

set a_n_bottom     0.90
set a_p_top        6.70
set b_p_bottom     7.55
set b_n_top        11.40

set strap_y        7.15
set top_strap_y    11.80
set vss_riser      0.325
set vdd_riser      12.335

# d crosses between the tiers at x_d, the NOR3 output column of tier B
set x_d            5.885

# gate lengths of the two delays: switch, resistance and load of phase 1,
# first stage and load of phase 2
set switch_1       0.30
set resistor_1     1.70
set load_1         0.35
set first_2        1.60
set load_2         2.70

# tier B tracks, from the PMOS side up
set t1             8.88
set t2             9.25
set t3             9.70
set t4             10.10

# input stubs and the output via column
set band_left      0.40
set band_right     8.40
set stub_a0        8.62
set stub_a1        9.12
set stub_en_b      10.10
set stub_a2        10.62
set stub_a3        11.12
set y_phase2       1.50
set y_phase2_b     2.00
set y_phase1       2.90
set y_phase1_b     3.60

# tier A tracks
set y_e1           3.25
set y_ee           3.52
set y_d            3.95
set y_dd           4.35
set y_phase1_low   4.30
set y_phase1_high  4.62
set y_low1         2.45

# ---------------------------------------------------------------------------
# Local shapes
# ---------------------------------------------------------------------------

# Poly pad with its local interconnect spread sideways
proc poly_pad_h {x y} {
    draw::rect poly     [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    draw::rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    draw::rect locali   [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

# Contact on a wide gate, with its local interconnect spread sideways
proc wide_pad {x y} {
    draw::rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    draw::rect locali   [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

# mcon with the smallest metal1 pad, long side vertical
proc mcon {x y} {
    draw::rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    draw::rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    draw::rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# Wires run half their width past both end points, so that two wires
# meeting at a corner leave no notch.
proc wire_v {layer x y1 y2 w} {
    set half [expr {$w / 2.0}]
    draw::vwire $layer $x [expr {min($y1, $y2) - $half}] [expr {max($y1, $y2) + $half}] $w
}
proc wire_h {layer y x1 x2 w} {
    set half [expr {$w / 2.0}]
    draw::hwire $layer $y [expr {min($x1, $x2) - $half}] [expr {max($x1, $x2) + $half}] $w
}

proc li_v {x y1 y2} { wire_v locali $x $y1 $y2 0.17 }
proc li_h {y x1 x2} { wire_h locali $y $x1 $x2 0.17 }
proc m1_v {x y1 y2 {w 0.17}} { wire_v metal1 $x $y1 $y2 $w }
proc m1_h {y x1 x2 {w 0.17}} { wire_h metal1 $y $x1 $x2 $w }
proc m2_v {x y1 y2} { wire_v metal2 $x $y1 $y2 0.23 }
proc m2_h {y x1 x2} { wire_h metal2 $y $x1 $x2 0.23 }

# Gate poly joining the NMOS and PMOS of one column
proc join_gate {span y1 y2} {
    lassign $span left right
    draw::rect poly $left [expr {min($y1, $y2)}] $right [expr {max($y1, $y2)}]
}

proc to_vss {x bottom} {
    draw::vwire locali $x 0.24 $bottom 0.17
}

# Source columns join the local interconnect of a strap, which meets its
# metal1 through the strap's own mcons.
proc to_strap {x from} {
    global strap_y
    draw::vwire locali $x [expr {min($from, $strap_y)}] [expr {max($from, $strap_y)}] 0.17
}

proc to_top_strap {x from} {
    global top_strap_y
    draw::vwire locali $x [expr {min($from, $top_strap_y)}] [expr {max($from, $top_strap_y)}] 0.17
}

# Diffusion contact of one cut with its local interconnect, for devices
# drawn outside draw::row
proc diff_contact {kind x y} {
    draw::rect $kind   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    draw::rect locali  [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# Stacked via from local interconnect to metal2, pads included
proc li_to_m2 {x y} {
    mcon $x $y
    draw::via1 $x $y
}

# ---------------------------------------------------------------------------
# Rails, straps and taps
# ---------------------------------------------------------------------------

draw::rect metal1 0 0 $width $rail
draw::rect psd    0.30 0.06 [expr {$width - 0.50}] 0.42
draw::rect locali 0.30 0.06 [expr {$width - 0.50}] 0.42
for {set x 0.55} {$x < $width - 0.70} {set x [expr {$x + 0.50}]} {
    draw::rect psc  [expr {$x - 0.085}] 0.155 [expr {$x + 0.085}] 0.325
    draw::rect mcon [expr {$x - 0.085}] 0.155 [expr {$x + 0.085}] 0.325
}

draw::rect metal1 0 $vdd_rail $width $height
draw::rect nwell  0.30 [expr {$height - 0.84}] [expr {$width - 0.50}] $height
draw::rect nsd    0.50 [expr {$vdd_rail + 0.05}] [expr {$width - 0.70}] [expr {$vdd_rail + 0.30}]
draw::rect locali 0.50 [expr {$vdd_rail + 0.05}] [expr {$width - 0.70}] [expr {$vdd_rail + 0.30}]
for {set x 0.75} {$x < $width - 0.90} {set x [expr {$x + 0.50}]} {
    draw::rect nsc  [expr {$x - 0.085}] [expr {$vdd_rail + 0.09}] [expr {$x + 0.085}] [expr {$vdd_rail + 0.26}]
    draw::rect mcon [expr {$x - 0.085}] [expr {$vdd_rail + 0.09}] [expr {$x + 0.085}] [expr {$vdd_rail + 0.26}]
}

# vdd strap over the middle well, fed from the top rail
draw::rect metal1 0.60 [expr {$strap_y - 0.15}] [expr {$width - 0.70}] [expr {$strap_y + 0.15}]
m1_v $vdd_riser [expr {$strap_y - 0.15}] $vdd_rail 0.23

# Tier B's vss strap stops short of the vdd riser at the right end, and its
# local interconnect passes under the riser to the last source column.
m1_v $vss_riser $rail [expr {$top_strap_y + 0.15}] 0.25
draw::rect metal1 0.20 [expr {$top_strap_y - 0.15}] [expr {$vdd_riser - 0.255}] [expr {$top_strap_y + 0.15}]

# local interconnect along the vss strap, which gathers the source columns
draw::rect locali 0.60 [expr {$top_strap_y - 0.085}] [expr {$width - 0.55}] [expr {$top_strap_y + 0.085}]
for {set x 0.85} {$x < $width - 0.90} {set x [expr {$x + 0.50}]} {
    if {abs($x - $vdd_riser) < 0.50} { continue }
    draw::rect mcon [expr {$x - 0.085}] [expr {$top_strap_y - 0.085}] [expr {$x + 0.085}] [expr {$top_strap_y + 0.085}]
}

# middle well and its taps under the strap
draw::rect nwell 0.57 [expr {$a_p_top - 2.18}] [expr {$width - 0.50}] [expr {$b_p_bottom + 1.18}]
foreach {left right} {0.90 1.70 8.70 9.50} {
    draw::rect nsd $left 6.98 $right 7.27
    for {set x [expr {$left + 0.205}]} {$x < $right - 0.20} {set x [expr {$x + 0.40}]} {
        draw::rect nsc [expr {$x - 0.085}] [expr {$strap_y - 0.085}] [expr {$x + 0.085}] [expr {$strap_y + 0.085}]
    }
}

# local interconnect along the strap, which gathers the vdd columns and
# leaves a gap for d
draw::rect locali 0.60 [expr {$strap_y - 0.085}] [expr {$x_d - 0.26}] [expr {$strap_y + 0.085}]
draw::rect locali [expr {$x_d + 0.26}] [expr {$strap_y - 0.085}] [expr {$width - 0.70}] [expr {$strap_y + 0.085}]
for {set x 0.75} {$x < $width - 0.80} {set x [expr {$x + 0.50}]} {
    if {abs($x - $x_d) < 0.50} { continue }
    draw::rect mcon [expr {$x - 0.085}] [expr {$strap_y - 0.085}] [expr {$x + 0.085}] [expr {$strap_y + 0.085}]
}

# ---------------------------------------------------------------------------
# Tier A: phase 2 delay
# ---------------------------------------------------------------------------

# The first stage's NMOS stands upright at the left edge, source on the vss
# rail, so that the long load gate of the second stage fits in the row.
set x_first    0.75
set first_bottom [expr {$a_n_bottom + 0.34}]
set first_top  [expr {$first_bottom + $first_2}]
draw::rect ndiff $x_first $a_n_bottom [expr {$x_first + 0.42}] [expr {$first_top + 0.31}]
draw::rect nfet  $x_first $first_bottom [expr {$x_first + 0.42}] $first_top
draw::rect poly  0.45 $first_bottom [expr {$x_first + 0.55}] $first_top
set x_first_c [expr {$x_first + 0.21}]
diff_contact ndiffc $x_first_c [expr {$a_n_bottom + 0.17}]
diff_contact ndiffc $x_first_c [expr {$first_top + 0.14}]
to_vss $x_first_c [expr {$a_n_bottom + 0.17}]

# phase1 reaches the upright gate and the reset PMOS in poly up the left edge
draw::rect poly 0.45 $first_top 0.62 5.57
draw::rect poly 0.45 5.40 1.19 5.57
draw::poly_pad 0.535 $y_phase1_low

set pe1 [draw::row p 0.75 [expr {$a_p_top - 0.84}] 0.84 {vdd {0.15 phase1} e1}]
join_gate [dict get $pe1 g0] 5.40 [expr {$a_p_top - 0.84}]
to_strap [dict get $pe1 d0] [expr {$a_p_top - 0.04}]

# second stage: a long NMOS for the load and a short PMOS that absorbs its
# channel charge when e1 rises
set ne2 [draw::row n 1.44 $a_n_bottom 2.00 [list vss [list $load_2 e1] ee]]
set x_ee [dict get $ne2 d1]
lassign [dict get $ne2 g0] e1_left e1_right
set pe2 [draw::row p [expr {$e1_right - 0.44}] [expr {$a_p_top - 2.00}] 2.00 {vdd {0.15 e1} ee}]
to_vss [dict get $ne2 d0] $a_n_bottom
to_strap [dict get $pe2 d0] [expr {$a_p_top - 0.04}]

# e1 gate: widened above the NMOS for its contact, narrow into the PMOS
draw::rect poly $e1_left [expr {$a_n_bottom + 2.00}] $e1_right 3.45
draw::rect poly [expr {$e1_right - 0.27}] 3.45 $e1_right [expr {$a_p_top - 2.075}]
draw::rect poly [expr {$e1_right - 0.15}] [expr {$a_p_top - 2.13}] $e1_right [expr {$a_p_top - 2.00}]
set x_e1 [expr {$e1_left + 0.22}]
wide_pad $x_e1 $y_e1

# e1 from the upright NMOS, the reset PMOS (in metal1 over the phase1 wire)
# and the second stage gate
li_h $y_e1 $x_first_c $x_e1
li_v $x_first_c [expr {$first_top + 0.14}] $y_e1
set x_pe1_e1 [dict get $pe1 d1]
mcon $x_pe1_e1 6.10
m1_v $x_pe1_e1 3.60 6.10 0.23
mcon $x_pe1_e1 3.60
li_v $x_pe1_e1 $y_e1 3.60

# ee up in metal1, then to the phase 2 driver
mcon $x_ee 2.70
mcon $x_ee 5.00
m1_v $x_ee 2.70 5.00 0.23
mcon $x_ee $y_ee

# phase1 from the phase 1 inverter, low past the delay and high over the
# phase 2 driver
set x_phase1_jog [expr {$x_d - 0.385}]
li_h $y_phase1_low 0.535 $x_phase1_jog
li_v $x_phase1_jog $y_phase1_low $y_phase1_high

# ---------------------------------------------------------------------------
# Tier A: phase 2 driver, inverter then phase2_b = not (d and ee)
# ---------------------------------------------------------------------------

set x_nb 6.20
set nb [draw::row n $x_nb $a_n_bottom 1.00 {phase2 {0.15 phase2_b} vss {0.15 d} low2 {0.15 ee} phase2_b}]
set pb [draw::row p $x_nb [expr {$a_p_top - 1.26}] 1.26 {phase2 {0.15 phase2_b} vdd {0.15 d} phase2_b {0.15 ee} vdd}]
foreach gate {g0 g1 g2} {
    join_gate [dict get $nb $gate] [expr {$a_n_bottom + 1.00}] [expr {$a_p_top - 1.26}]
}
set x_nb_g0 [draw::middle [dict get $nb g0]]
set x_nb_g1 [draw::middle [dict get $nb g1]]
set x_nb_g2 [draw::middle [dict get $nb g2]]
draw::poly_pad $x_nb_g0 5.04
draw::poly_pad $x_nb_g1 $y_d
draw::poly_pad $x_nb_g2 $y_ee
li_h $y_ee $x_ee $x_nb_g2

# phase2, out at its own height
set x [dict get $nb d0]
mcon $x $y_phase2
m1_v $x $y_phase2 [expr {$a_p_top - 0.15}] 0.23
draw::mcon_strip $x [expr {$a_p_top - 1.26}] $a_p_top
set x_out_start $x

# phase2_b from the NMOS drain, over to the PMOS drain and the inverter gate
set x [dict get $nb d3]
li_v $x [expr {$a_n_bottom + 0.96}] $y_phase2_b
mcon $x $y_phase2_b
m1_v $x $y_phase2_b 5.04 0.23
set x_phase2_b_n $x
set x_p [dict get $pb d2]
m1_h 5.04 $x_p $x 0.23
m1_v $x_p 5.04 [expr {$a_p_top - 0.15}] 0.23
draw::mcon_strip $x_p [expr {$a_p_top - 1.26}] $a_p_top
mcon $x_p 5.04
li_h 5.04 $x_nb_g0 $x_p

to_vss [dict get $nb d1] $a_n_bottom
to_strap [dict get $pb d1] [expr {$a_p_top - 0.04}]
to_strap [dict get $pb d3] [expr {$a_p_top - 0.04}]

# ---------------------------------------------------------------------------
# Tier A: phase 1 driver, inverter then phase1_b = not (d and dd)
# ---------------------------------------------------------------------------

# dd drives the NMOS next to vss and d the one next to the output, so that
# dd holds the stack node at vss until the delay chain resets, and a keeper
# ties it to vdd once dd has fallen.
set x_nc 8.55
set nc [draw::row n $x_nc $a_n_bottom 1.00 {phase1 {0.15 phase1_b} {vss 0.44}}]
set x_nd [expr {$x_nc + 0.515}]
set nd [draw::row n $x_nd $a_n_bottom 2.00 {vss {0.15 dd} low1 {0.15 d} phase1_b}]
set pc [draw::row p $x_nc [expr {$a_p_top - 1.26}] 1.26 {phase1 {0.15 phase1_b} {vdd 0.44}}]
set pd [draw::row p $x_nd [expr {$a_p_top - 2.00}] 2.00 {vdd {0.15 dd} phase1_b {0.15 d} {vdd 0.35}}]
join_gate [dict get $nc g0] [expr {$a_n_bottom + 1.00}] [expr {$a_p_top - 1.26}]
join_gate [dict get $nd g0] [expr {$a_n_bottom + 2.00}] [expr {$a_p_top - 2.00}]
join_gate [dict get $nd g1] [expr {$a_n_bottom + 2.00}] [expr {$a_p_top - 2.00}]
set x_nc_g0 [draw::middle [dict get $nc g0]]
set x_nd_g0 [draw::middle [dict get $nd g0]]
set x_nd_g1 [draw::middle [dict get $nd g1]]
set x_out [dict get $nd d2]

draw::poly_pad $x_nc_g0 3.35
poly_pad_h [expr {$x_nd_g0 - 0.03}] $y_dd
draw::poly_pad $x_nd_g1 4.10

# d from the crossing to both NAND2 gates
li_h $y_d $x_d $x_nd_g1
li_v $x_nd_g1 $y_d 4.10

# phase1: out at its own height, and in local interconnect to the phase 2 delay
set x [dict get $nc d0]
li_v $x [expr {$a_n_bottom + 0.96}] $y_phase1
mcon $x $y_phase1
m1_v $x $y_phase1 [expr {$a_p_top - 0.15}] 0.23
draw::mcon_strip $x [expr {$a_p_top - 1.26}] $a_p_top
m1_h $y_phase1 $x $x_out 0.23
mcon $x $y_phase1_high
li_h $y_phase1_high $x_phase1_jog $x

# phase1_b: the NMOS drain rises in local interconnect to its output height,
# and the PMOS drain comes down in metal1 to meet it there
li_v $x_out [expr {$a_n_bottom + 1.96}] $y_phase1_b
li_h 3.35 $x_nc_g0 $x_out
mcon $x_out $y_phase1_b
set x_p [dict get $pd d1]
m1_h $y_phase1_b $x_p $x_out 0.23
m1_v $x_p $y_phase1_b [expr {$a_p_top - 0.15}] 0.23
draw::mcon_strip $x_p [expr {$a_p_top - 2.00}] $a_p_top

to_vss [dict get $nc d1] $a_n_bottom
to_strap [dict get $pc d1] [expr {$a_p_top - 0.04}]
to_strap [dict get $pd d0] [expr {$a_p_top - 0.04}]
to_strap [dict get $pd d2] [expr {$a_p_top - 0.04}]

# keeper of the stack node low1, a short PMOS beside the NAND2's last vdd
set x_keep_gate [expr {[dict get $pd right] + 0.445}]
draw::rect pdiff [dict get $pd right] [expr {$a_p_top - 2.00}] [expr {$x_keep_gate + 0.44}] [expr {$a_p_top - 1.58}]
draw::rect pfet  $x_keep_gate [expr {$a_p_top - 2.00}] [expr {$x_keep_gate + 0.15}] [expr {$a_p_top - 1.58}]
draw::rect poly  $x_keep_gate [expr {$a_p_top - 2.13}] [expr {$x_keep_gate + 0.15}] [expr {$a_p_top - 1.45}]
set x_low1_k [expr {$x_keep_gate + 0.295}]
diff_contact pdiffc $x_low1_k [expr {$a_p_top - 1.79}]
set x_keep_pad [expr {$x_keep_gate - 0.10}]
draw::rect poly [expr {$x_keep_pad - 0.135}] [expr {$y_dd - 0.165}] [expr {$x_keep_gate + 0.15}] [expr {$y_dd + 0.165}]
draw::rect poly $x_keep_gate [expr {$y_dd + 0.165}] [expr {$x_keep_gate + 0.15}] [expr {$a_p_top - 2.00}]
draw::rect polycont [expr {$x_keep_pad - 0.085}] [expr {$y_dd - 0.085}] [expr {$x_keep_pad + 0.085}] [expr {$y_dd + 0.085}]
draw::rect locali   [expr {$x_keep_pad - 0.085}] [expr {$y_dd - 0.165}] [expr {$x_keep_pad + 0.085}] [expr {$y_dd + 0.165}]
li_to_m2 $x_keep_pad $y_dd

# low1 from the keeper down to the NAND2 stack node
li_v $x_low1_k [expr {$a_p_top - 1.79}] $y_low1
mcon $x_low1_k $y_low1
m1_h $y_low1 [dict get $nd d1] $x_low1_k 0.17
mcon [dict get $nd d1] $y_low1

# phase2 and phase2_b over to the via column
m1_h $y_phase2 $x_out_start $x_out 0.23
m1_h $y_phase2_b $x_phase2_b_n $x_out 0.23

# outputs to the right edge
foreach y [list $y_phase2 $y_phase2_b $y_phase1 $y_phase1_b] {
    draw::via1 $x_out $y
    draw::hwire metal2 $y [expr {$x_out - 0.16}] $width 0.32
}

# ---------------------------------------------------------------------------
# Crossings between the tiers
# ---------------------------------------------------------------------------

# d comes down in metal1 from the NOR3 output column and passes under the
# vdd strap in local interconnect. dd comes down in metal2 right of the
# select-line band and runs left over the phase 1 driver.
mcon $x_d $y_d
m1_v $x_d $y_d 6.68 0.23
mcon $x_d 6.68
li_v $x_d 6.68 7.62
mcon $x_d 7.62

set x_dd_a [expr {$x_nd_g0 - 0.28}]
li_to_m2 $x_dd_a $y_dd
li_h $y_dd $x_dd_a $x_nd_g0

# ---------------------------------------------------------------------------
# Tier B: address decode
# ---------------------------------------------------------------------------

set n_nand [expr {$b_n_top - 0.84}]
set p_nand_top [expr {$b_p_bottom + 0.84}]

# A NAND2 with the keeper of its stack node. The keeper PMOS shares the vdd
# of the NAND2's first pull-up, and its gate joins that pull-up's gate in a
# poly bridge above the row. Its drain reaches the stack node in metal1.
proc nand_pair {x first second out node} {
    global b_p_bottom n_nand p_nand_top t4
    set p [draw::row p $x $b_p_bottom 0.84 [list ${node}_k [list 0.15 ${first}_k] {vdd 0.35} \
        [list 0.15 $first] [list $out 0.55] [list 0.15 $second] vdd]]
    set n [draw::row n [expr {$x + 0.50}] $n_nand 0.84 [list vss [list 0.15 $first] [list $node 0.55] \
        [list 0.15 $second] [list $out 0.55]]]
    foreach gate {g0 g1} {
        join_gate [dict get $n $gate] $p_nand_top $n_nand
    }
    lassign [dict get $p g0] bridge_left
    lassign [dict get $p g1] - bridge_right
    draw::rect poly $bridge_left [expr {$p_nand_top + 0.075}] $bridge_right [expr {$p_nand_top + 0.225}]
    draw::poly_pad [draw::middle [dict get $n g0]] $t4
    draw::poly_pad [draw::middle [dict get $n g1]] $t4
    to_top_strap [dict get $n d0] [expr {$n_nand + 0.80}]
    to_strap [dict get $p d1] [expr {$b_p_bottom + 0.04}]
    to_strap [dict get $p d3] [expr {$b_p_bottom + 0.04}]
    mcon [dict get $p d0] 8.05
    return [list $p $n]
}

# n01 = not (a0 and a1), keeper of low01 on a0
lassign [nand_pair 0.75 a0 a1 n01 low01] pe ne
set x_a0 [draw::middle [dict get $ne g0]]
set x_a1 [draw::middle [dict get $ne g1]]
set x [dict get $pe d0]
m1_v $x 8.05 10.90 0.23
m1_h 10.90 $x [dict get $ne d1] 0.23
mcon [dict get $ne d1] 10.90
li_v [dict get $pe d2] [expr {$p_nand_top - 0.04}] $t1
li_v [dict get $ne d2] $t1 [expr {$n_nand + 0.04}]

# n23 = not (a2 and a3), keeper of low23 on a3
lassign [nand_pair 2.95 a3 a2 n23 low23] pg ng
set x_a3 [draw::middle [dict get $ng g0]]
set x_a2 [draw::middle [dict get $ng g1]]
set y_low23 9.70
set x [dict get $pg d0]
m1_v $x 8.05 $y_low23 0.23
m1_h $y_low23 $x [dict get $ng d1] 0.17
mcon [dict get $ng d1] $y_low23
li_v [dict get $ng d1] $y_low23 [expr {$n_nand + 0.04}]
set x [dict get $pg d2]
mcon $x 8.05
m1_v $x 8.05 $t2 0.23
mcon $x $t2
li_v [dict get $ng d2] $t2 [expr {$n_nand + 0.04}]

# d = not (n01 or en_b or n23), with the keepers of its pull-up stack on the
# same row: high1 to vss on n23 and on en_b, high2 to vss on n23
set x_nor [expr {$x_d - 0.275}]
set nf [draw::row n $x_nor [expr {$b_n_top - 1.00}] 1.00 {{d 0.55} {0.15 n01} {vss 0.35} {0.15 en_b}
    {d 0.55} {0.15 n23} {vss 0.35} {0.15 n23} {high1 0.35} {0.15 en_b} {vss 0.35} {0.15 n23} high2}]
set pf [draw::row p $x_nor $b_p_bottom 1.00 {{d 0.55} {0.15 n01} high1 {0.15 en_b} {high2 0.55} {0.15 n23} vdd}]
foreach gate {g0 g1 g2} {
    join_gate [dict get $nf $gate] [expr {$b_p_bottom + 1.00}] [expr {$b_n_top - 1.00}]
}
foreach gate {g3 g5} {
    join_gate [dict get $nf $gate] $t2 [expr {$b_n_top - 1.00}]
}
join_gate [dict get $nf g4] $stub_en_b [expr {$b_n_top - 1.00}]
poly_pad_h [draw::middle [dict get $nf g0]] $t1
poly_pad_h [draw::middle [dict get $nf g1]] $stub_en_b
draw::poly_pad [draw::middle [dict get $nf g2]] $t2
draw::poly_pad [draw::middle [dict get $nf g3]] $t2
poly_pad_h [draw::middle [dict get $nf g5]] $t2
poly_pad_h [draw::middle [dict get $nf g4]] $stub_en_b
set x_en_b_k [dict get $nf d5]
li_h $stub_en_b [draw::middle [dict get $nf g4]] $x_en_b_k

# n01 and n23 from their NAND2s
li_h $t1 [dict get $pe d2] [draw::middle [dict get $nf g0]]
li_h $t2 [dict get $pg d2] [draw::middle [dict get $nf g5]]

# d: the NMOS and PMOS drains in metal1, then in local interconnect at t3
set x [dict get $nf d0]
mcon $x 8.05
mcon $x 10.90
m1_v $x 7.62 10.90 0.23
set x [dict get $nf d2]
mcon $x 10.90
m1_h 10.90 [dict get $nf d0] $x 0.23
mcon [dict get $nf d0] $t3

# high1 and high2 from the PMOS row to their keepers
set x_high1 [dict get $pf d1]
set x_high2 [dict get $pf d2]
mcon $x_high1 8.30
m1_h 8.30 $x_high1 [dict get $nf d4] 0.17
m1_v [dict get $nf d4] 8.30 10.90 0.23
mcon [dict get $nf d4] 10.90
mcon $x_high2 7.75
m1_h 7.75 $x_high2 [dict get $nf d6] 0.17
m1_v [dict get $nf d6] 7.75 10.90 0.23
mcon [dict get $nf d6] 10.90

foreach d {d1 d3 d5} {
    to_top_strap [dict get $nf $d] [expr {$b_n_top - 0.04}]
}
to_strap [dict get $pf d3] [expr {$b_p_bottom + 0.04}]

# ---------------------------------------------------------------------------
# Tier B: phase 1 delay
# ---------------------------------------------------------------------------

# The first stage is a short NMOS on d in series with a long NMOS whose gate
# is held at vdd, so that the slow fall of c1 comes from a resistance that no
# edge couples into. The load of c1 is the two-finger NMOS of the second
# stage below the resistor, and its PMOS is small.
set x_delay [expr {[dict get $nf right] + 0.27}]
set nh [draw::row n $x_delay [expr {$b_n_top - 0.42}] 0.42 [list c1 [list $switch_1 d] {r1 0.35} \
    [list $resistor_1 vdd] vss]]
set x_load [expr {[lindex [dict get $nh g0] 1] + 0.24}]
set nl [draw::row n $x_load 9.10 1.40 [list vss [list $load_1 c1] {dd 0.35} [list $load_1 c1] vss]]
lassign [dict get $nh g0] d_left d_right

# r1 needs no contact, and the load's source column passes beside it
set x [dict get $nh d1]
draw::erase ndiffc [expr {$x - 0.10}] [expr {$b_n_top - 0.40}] [expr {$x + 0.10}] [expr {$b_n_top - 0.02}]
draw::erase locali [expr {$x - 0.10}] [expr {$b_n_top - 0.50}] [expr {$x + 0.10}] [expr {$b_n_top + 0.08}]
draw::rect ndiff [expr {$x - 0.175}] [expr {$b_n_top - 0.42}] [expr {$x + 0.175}] $b_n_top
set x_d_gate [draw::middle [dict get $nh g0]]
set ph [draw::row p $x_delay $b_p_bottom 0.84 [list [list c1 [expr {$x_d_gate - 0.075 - $x_delay}]] \
    {0.15 d} vdd]]
set pl [draw::row p [expr {[dict get $nl d1] - 0.365}] $b_p_bottom 0.84 {vdd {0.15 c1} dd}]

# d column: wide at the switch, narrow into the reset PMOS
draw::rect poly $d_left 8.90 $d_right [expr {$b_n_top - 0.42}]
join_gate [dict get $ph g0] [expr {$b_p_bottom + 0.84}] 8.95
wide_pad $x_d_gate $t3
li_h $t3 [dict get $nf d0] $x_d_gate

# c1 gates of the load fingers and the second-stage PMOS, joined below the
# load and contacted on the bar
lassign [dict get $nl g0] c1_left
lassign [dict get $nl g1] - c1_right
draw::rect poly $c1_left 8.62 $c1_right 9.02
join_gate [dict get $pl g0] [expr {$b_p_bottom + 0.84}] 8.62
set x_c1_pad [expr {$c1_left + 0.17}]
draw::rect polycont [expr {$x_c1_pad - 0.085}] 8.67 [expr {$x_c1_pad + 0.085}] 8.84
draw::rect locali   [expr {$x_c1_pad - 0.165}] 8.67 [expr {$x_c1_pad + 0.165}] 8.84

# c1 from the switch drain and the reset PMOS in metal1, to the load in
# local interconnect
set x [dict get $nh d0]
mcon $x [expr {$b_n_top - 0.21}]
mcon $x 7.95
m1_v $x 7.95 [expr {$b_n_top - 0.21}] 0.23
mcon $x 8.755
li_h 8.755 $x $x_c1_pad

# the resistor's gate to vdd through a pad below its right end, on the riser
set x_vdd_pad $vdd_riser
draw::rect poly [expr {[dict get $nl right] - 0.03}] 10.70 [expr {$x_vdd_pad + 0.135}] \
    [expr {$b_n_top - 0.495}]
draw::rect poly [expr {$x_vdd_pad - 0.135}] 10.20 [expr {$x_vdd_pad + 0.135}] 10.70
draw::rect polycont [expr {$x_vdd_pad - 0.085}] 10.365 [expr {$x_vdd_pad + 0.085}] 10.535
draw::rect locali [expr {$x_vdd_pad - 0.085}] 10.285 [expr {$x_vdd_pad + 0.085}] 10.615
mcon $x_vdd_pad 10.45

# dd from the load and the second-stage PMOS, then down in metal2
set x_dd_b [dict get $nl d1]
set x_dd_p [dict get $pl d1]
mcon $x_dd_b 9.80
mcon $x_dd_p 7.76
m1_v $x_dd_b 8.35 9.80 0.23
m1_h 8.35 $x_dd_b $x_dd_p 0.23
m1_v $x_dd_p 7.76 8.35 0.23
draw::via1 $x_dd_b 9.80
m2_v $x_dd_b $y_dd 9.80
m2_h $y_dd $x_dd_a $x_dd_b

to_top_strap [dict get $nh d2] [expr {$b_n_top - 0.04}]
to_top_strap [dict get $nl d0] [expr {9.10 + 1.36}]
to_top_strap [dict get $nl d2] [expr {9.10 + 1.36}]
to_strap [dict get $ph d1] [expr {$b_p_bottom + 0.04}]
to_strap [dict get $pl d0] [expr {$b_p_bottom + 0.04}]

# ---------------------------------------------------------------------------
# Input stubs across the select-line band
# ---------------------------------------------------------------------------

foreach {x y_pad y} [list $x_a0 $t4 $stub_a0 $x_a1 $t4 $stub_a1 [draw::middle [dict get $nf g1]] \
        $stub_en_b $stub_en_b $x_en_b_k $stub_en_b $stub_en_b $x_a2 $t4 $stub_a2 $x_a3 $t4 $stub_a3] {
    mcon $x $y_pad
    m1_v $x $y_pad $y
    draw::via1 $x $y
}
foreach y [list $stub_a0 $stub_a1 $stub_a2 $stub_a3] {
    draw::hwire metal2 $y $band_left $band_right 0.32
}
draw::hwire metal2 $stub_en_b $band_left [expr {$x_en_b_k + 0.16}] 0.32

# ---------------------------------------------------------------------------
# Ports, in the schematic's order
# ---------------------------------------------------------------------------

set port_places [list \
    a0       metal2 [list 0.50 $stub_a0] \
    a1       metal2 [list 0.50 $stub_a1] \
    a2       metal2 [list 0.50 $stub_a2] \
    a3       metal2 [list 0.50 $stub_a3] \
    en_b     metal2 [list 0.50 $stub_en_b] \
    phase1   metal2 [list [expr {$width - 0.10}] $y_phase1] \
    phase1_b metal2 [list [expr {$width - 0.10}] $y_phase1_b] \
    phase2   metal2 [list [expr {$width - 0.10}] $y_phase2] \
    phase2_b metal2 [list [expr {$width - 0.10}] $y_phase2_b] \
    vdd      metal1 [list 0.30 [expr {$vdd_rail + $rail / 2.0}]] \
    vss      metal1 [list 0.30 [expr {$rail / 2.0}]]]

draw::ports $port_places

save ronmux_dec
