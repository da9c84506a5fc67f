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

# Two tiers share one n-well in the middle. Tier A holds the phase 2 delay and
# the four drivers, NMOS on the vss rail and PMOS above. Tier B is mirrored,
# PMOS on the middle well and NMOS below the vdd rail, and holds the address
# decode and the phase 1 delay.
set width          10.90
set height         12.73
set rail           0.48
set vdd_rail       [expr {$height - $rail}]

set a_n_bottom     0.90
set a_p_top        6.70
set b_p_bottom     7.55
set b_n_top        11.40

# gate lengths of the two delays, first and second stage
set first_1        0.80
set second_1       0.70
set first_2        1.50
set second_2       1.20

# left end of the phase 1 delay, and the d contact over its first gate
set x_delay        7.22
set x_d_pad        [expr {$x_delay + 0.29 + $first_1 / 2.0}]

set strap_y        7.15
set top_strap_y    11.80
set vss_riser      0.325
set vdd_riser      2.59

# tier B tracks, from the PMOS side up
set t1             8.88
set t2             9.20
set t3             9.60
set t4             10.10

# input stubs and the output via column
set band_left      0.40
set band_right     8.40
set stub_a0        8.62
set stub_a1        9.12
set stub_en_b      10.02
set stub_a2        10.62
set stub_a3        11.12
set x_out          9.05
set y_phase2       1.50
set y_phase2_b     2.00
set y_phase1       2.90
set y_phase1_b     3.60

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
# mcon with its metal1 pad long side horizontal
proc mcon_h {x y} {
    draw::rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    draw::rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    draw::rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

proc li_v {x y1 y2} { wire_v locali $x $y1 $y2 0.17 }
proc li_h {y x1 x2} { wire_h locali $y $x1 $x2 0.17 }
proc m1_v {x y1 y2 {w 0.17}} { wire_v metal1 $x $y1 $y2 $w }
proc m1_h {y x1 x2 {w 0.17}} { wire_h metal1 $y $x1 $x2 $w }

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

# Tier B's vss strap is split where the vdd riser crosses it, and the two
# halves are joined in local interconnect under the riser.
m1_v $vss_riser $rail [expr {$top_strap_y + 0.15}] 0.25
draw::rect metal1 0.20 [expr {$top_strap_y - 0.15}] 2.335 [expr {$top_strap_y + 0.15}]
draw::rect metal1 2.845 [expr {$top_strap_y - 0.15}] [expr {$width - 0.70}] [expr {$top_strap_y + 0.15}]

# local interconnect along the vss strap, which gathers the source columns
# and joins the two halves under the vdd riser
draw::rect locali 0.60 [expr {$top_strap_y - 0.085}] [expr {$width - 0.70}] [expr {$top_strap_y + 0.085}]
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
draw::rect locali 0.60 [expr {$strap_y - 0.085}] 6.89 [expr {$strap_y + 0.085}]
draw::rect locali 7.41 [expr {$strap_y - 0.085}] [expr {$width - 0.70}] [expr {$strap_y + 0.085}]
for {set x 0.75} {$x < $width - 0.80} {set x [expr {$x + 0.50}]} {
    if {$x > 6.65 && $x < 7.65} { continue }
    draw::rect mcon [expr {$x - 0.085}] [expr {$strap_y - 0.085}] [expr {$x + 0.085}] [expr {$strap_y + 0.085}]
}

# ---------------------------------------------------------------------------
# Tier A: phase 2 delay
# ---------------------------------------------------------------------------

# First stage slow on the fall of e1 (long NMOS), second stage loads it with
# both its wide long gates, so that the delay costs little width.
# The shared vss column is longer on the narrow row and the wide row starts
# 75 nm in, to keep the first gate's end cap clear of the wide diffusion.
set x_wide [expr {0.75 + 0.29 + $first_2 + 0.075}]
set na1 [draw::row n 0.75 $a_n_bottom 0.42 [list e1 [list $first_2 phase1] {vss 0.44}]]
set na2 [draw::row n $x_wide $a_n_bottom 2.00 [list vss [list $second_2 e1] ee]]
set pa1 [draw::row p 0.75 [expr {$a_p_top - 0.84}] 0.84 \
    [list [list e1 [expr {0.215 + $first_2 / 2.0}]] {0.15 phase1} [list vdd [expr {$first_2 / 2.0}]]]]
set pa2 [draw::row p $x_wide [expr {$a_p_top - 2.00}] 2.00 [list vdd [list $second_2 e1] ee]]
set x_e1 [draw::middle [dict get $na2 g0]]
set x_phase1_pad [draw::middle [dict get $pa1 g0]]

join_gate [dict get $pa1 g0] [expr {$a_n_bottom + 0.42}] [expr {$a_p_top - 0.84}]
join_gate [dict get $na2 g0] [expr {$a_n_bottom + 2.00}] [expr {$a_p_top - 2.00}]

draw::poly_pad $x_phase1_pad 4.20
wide_pad $x_e1 3.60

# e1 from both drains to the second stage
li_v [dict get $na1 d0] [expr {$a_n_bottom + 0.38}] 3.60
li_v [dict get $pa1 d0] 3.60 [expr {$a_p_top - 0.80}]
li_h 3.60 [dict get $na1 d0] $x_e1

# ee up in metal1, then to the phase 2 driver
set x_ee [dict get $na2 d1]
mcon $x_ee 2.70
mcon $x_ee 5.00
m1_v $x_ee 2.70 5.00 0.23
mcon $x_ee 3.60
li_h 3.60 $x_ee 5.965

to_vss [dict get $na1 d1] $a_n_bottom
to_strap [dict get $pa1 d1] [expr {$a_p_top - 0.04}]
to_strap [dict get $pa2 d0] [expr {$a_p_top - 0.04}]

# ---------------------------------------------------------------------------
# Tier A: phase 2 driver, inverter then phase2_b = not (d and ee)
# ---------------------------------------------------------------------------

set nb [draw::row n 5.10 $a_n_bottom 1.00 {phase2 {0.15 phase2_b} vss {0.15 ee} low2 {0.15 d} phase2_b}]
set pb [draw::row p 5.10 [expr {$a_p_top - 1.26}] 1.26 {phase2 {0.15 phase2_b} vdd {0.15 ee} phase2_b {0.15 d} vdd}]
foreach gate {g0 g1 g2} {
    join_gate [dict get $nb $gate] [expr {$a_n_bottom + 1.00}] [expr {$a_p_top - 1.26}]
}

draw::poly_pad 5.465 5.04
draw::poly_pad 5.965 3.60
draw::poly_pad 6.465 4.20

# phase2, out at its own height
set x [dict get $nb d0]
mcon $x $y_phase2
m1_v $x $y_phase2 [expr {$a_p_top - 0.15}] 0.23
draw::mcon_strip $x [expr {$a_p_top - 1.26}] $a_p_top
m1_h $y_phase2 $x $x_out 0.23

# phase2_b from the NMOS drain, over to the PMOS drain and the inverter gate
set x [dict get $nb d3]
li_v $x [expr {$a_n_bottom + 0.96}] $y_phase2_b
mcon $x $y_phase2_b
m1_v $x $y_phase2_b 5.04 0.23
m1_h $y_phase2_b $x $x_out 0.23
set x_p [dict get $pb d2]
m1_h 5.04 $x_p $x 0.23
m1_v $x_p 5.04 [expr {$a_p_top - 0.15}] 0.23
draw::mcon_strip $x_p [expr {$a_p_top - 1.26}] $a_p_top
mcon $x_p 5.04
li_h 5.04 5.465 $x_p

to_vss [dict get $nb d1] $a_n_bottom
to_strap [dict get $pb d1] [expr {$a_p_top - 0.04}]
to_strap [dict get $pb d3] [expr {$a_p_top - 0.04}]

# ---------------------------------------------------------------------------
# Tier A: phase 1 driver, inverter then phase1_b = not (d and dd)
# ---------------------------------------------------------------------------

set nc [draw::row n 7.45 $a_n_bottom 1.00 {phase1 {0.15 phase1_b} {vss 0.44}}]
set nd [draw::row n 7.965 $a_n_bottom 2.00 {vss {0.15 d} low1 {0.15 dd} phase1_b}]
set pc [draw::row p 7.45 [expr {$a_p_top - 1.26}] 1.26 {phase1 {0.15 phase1_b} {vdd 0.44}}]
set pd [draw::row p 7.965 [expr {$a_p_top - 2.00}] 2.00 {vdd {0.15 d} phase1_b {0.15 dd} vdd}]
join_gate [dict get $nc g0] [expr {$a_n_bottom + 1.00}] [expr {$a_p_top - 1.26}]
join_gate [dict get $nd g0] [expr {$a_n_bottom + 2.00}] [expr {$a_p_top - 2.00}]
join_gate [dict get $nd g1] [expr {$a_n_bottom + 2.00}] [expr {$a_p_top - 2.00}]

draw::poly_pad 7.815 3.35
draw::poly_pad 8.33 3.82
draw::poly_pad 8.83 4.20

# phase1: out at its own height, and in local interconnect to the phase 2 delay
set x [dict get $nc d0]
li_v $x [expr {$a_n_bottom + 0.96}] $y_phase1
mcon $x $y_phase1
m1_v $x $y_phase1 [expr {$a_p_top - 0.15}] 0.23
draw::mcon_strip $x [expr {$a_p_top - 1.26}] $a_p_top
m1_h $y_phase1 $x $x_out 0.23
mcon $x 4.62
li_h 4.62 5.00 $x
li_v 5.00 4.20 4.62
li_h 4.20 $x_phase1_pad 5.00

# phase1_b: the NMOS drain rises in local interconnect to its output height,
# clear of the three output wires that pass under it to the via column
li_v $x_out [expr {$a_n_bottom + 1.96}] $y_phase1_b
li_h 3.35 7.815 $x_out
mcon $x_out $y_phase1_b
m1_v $x_out $y_phase1_b 4.45 0.23
set x_p [dict get $pd d1]
m1_h 4.45 $x_p $x_out 0.23
m1_v $x_p 4.45 [expr {$a_p_top - 0.15}] 0.23
draw::mcon_strip $x_p [expr {$a_p_top - 2.00}] $a_p_top

to_vss [dict get $nc d1] $a_n_bottom
to_strap [dict get $pc d1] [expr {$a_p_top - 0.04}]
to_strap [dict get $pd d2] [expr {$a_p_top - 0.04}]

# outputs to the right edge
foreach y [list $y_phase2 $y_phase2_b $y_phase1 $y_phase1_b] {
    draw::via1 $x_out $y
    draw::hwire metal2 $y [expr {$x_out - 0.16}] $width 0.32
}

# ---------------------------------------------------------------------------
# Crossings between the tiers
# ---------------------------------------------------------------------------

# d comes down in metal1 between the rows and passes under the vdd strap in
# local interconnect. dd comes down in metal2 right of the select-line band.
set x_d 7.15
m1_v $x_d 3.82 6.68 0.23
mcon $x_d 3.82
li_h 3.82 $x_d 8.33
mcon $x_d 4.20
li_h 4.20 6.465 $x_d
mcon $x_d 6.68
li_v $x_d 6.68 7.62
mcon $x_d 7.62
m1_v $x_d 7.62 $t3

set x_dd [expr {$x_delay + 0.29 + $first_1 + 0.075 + 0.29 + $second_1 + 0.145}]
li_h 4.20 8.83 $x_dd
mcon $x_dd 4.20
draw::via1 $x_dd 4.20
draw::vwire metal2 $x_dd 4.20 $t2 0.23
draw::via1 $x_dd $t2
mcon $x_dd $t2

# ---------------------------------------------------------------------------
# Tier B: address decode
# ---------------------------------------------------------------------------

set n_nand [expr {$b_n_top - 0.84}]
set p_nand_top [expr {$b_p_bottom + 0.84}]

# n01 = not (a0 and a1)
set ne [draw::row n 0.75 $n_nand 0.84 {vss {0.15 a0} {low01 0.55} {0.15 a1} {n01 0.55}}]
set pe [draw::row p 0.75 $b_p_bottom 0.84 {vdd {0.15 a0} {n01 0.55} {0.15 a1} {vdd 0.55}}]
foreach gate {g0 g1} {
    join_gate [dict get $ne $gate] $p_nand_top $n_nand
}
draw::poly_pad 1.115 $t4
draw::poly_pad 1.815 $t4
li_v [dict get $ne d2] $t1 [expr {$n_nand + 0.04}]
li_v [dict get $pe d1] [expr {$p_nand_top - 0.04}] $t1
li_h $t1 [dict get $pe d1] 3.365
to_top_strap [dict get $ne d0] [expr {$b_n_top - 0.04}]
to_strap [dict get $pe d0] [expr {$b_p_bottom + 0.04}]
to_strap [dict get $pe d2] [expr {$b_p_bottom + 0.04}]

# d = not (n01 or en_b or n23)
set nf [draw::row n 2.74 [expr {$b_n_top - 1.00}] 1.00 {{d 0.55} {0.15 n01} vss {0.15 en_b} {d 0.55} {0.15 n23} vss}]
set pf [draw::row p 2.74 $b_p_bottom 1.00 {{d 0.55} {0.15 n01} high1 {0.15 en_b} {high2 0.55} {0.15 n23} vdd}]
foreach gate {g0 g1 g2} {
    join_gate [dict get $nf $gate] [expr {$b_p_bottom + 1.00}] [expr {$b_n_top - 1.00}]
}
poly_pad_h 3.365 $t1
draw::poly_pad 3.865 $stub_en_b
draw::poly_pad 4.565 $t2
set x [dict get $nf d0]
mcon $x 8.05
mcon $x 10.90
m1_v $x 8.05 10.90 0.23
set x [dict get $nf d2]
li_v $x $t3 [expr {$b_n_top - 0.96}]
mcon_h $x $t3
m1_h $t3 [dict get $nf d0] $x_d_pad 0.23
to_top_strap [dict get $nf d1] [expr {$b_n_top - 0.04}]
to_top_strap [dict get $nf d3] [expr {$b_n_top - 0.04}]
to_strap [dict get $pf d3] [expr {$b_p_bottom + 0.04}]

# n23 = not (a2 and a3)
set ng [draw::row n 5.23 $n_nand 0.84 {{n23 0.55} {0.15 a2} {low23 0.55} {0.15 a3} vss}]
set pg [draw::row p 5.23 $b_p_bottom 0.84 {{vdd 0.55} {0.15 a2} {n23 0.55} {0.15 a3} vdd}]
foreach gate {g0 g1} {
    join_gate [dict get $ng $gate] $p_nand_top $n_nand
}
draw::poly_pad 5.855 $t4
draw::poly_pad 6.555 $t4
li_v [dict get $ng d0] $t2 [expr {$n_nand + 0.04}]
li_v [dict get $pg d1] [expr {$p_nand_top - 0.04}] $t2
li_h $t2 4.565 [dict get $pg d1]
to_top_strap [dict get $ng d2] [expr {$b_n_top - 0.04}]
to_strap [dict get $pg d0] [expr {$b_p_bottom + 0.04}]
to_strap [dict get $pg d2] [expr {$b_p_bottom + 0.04}]

# ---------------------------------------------------------------------------
# Tier B: phase 1 delay
# ---------------------------------------------------------------------------

set x_wide [expr {$x_delay + 0.29 + $first_1 + 0.075}]
set nh1 [draw::row n $x_delay [expr {$b_n_top - 0.42}] 0.42 [list c1 [list $first_1 d] {vss 0.44}]]
set nh2 [draw::row n $x_wide [expr {$b_n_top - 1.00}] 1.00 [list vss [list $second_1 c1] dd]]
set ph1 [draw::row p $x_delay $b_p_bottom 0.84 \
    [list [list c1 [expr {0.215 + $first_1 / 2.0}]] {0.15 d} [list vdd [expr {$first_1 / 2.0}]]]]
set ph2 [draw::row p $x_wide $b_p_bottom 1.00 [list vdd [list $second_1 c1] dd]]
set x_c1 [draw::middle [dict get $nh2 g0]]
join_gate [dict get $ph1 g0] $p_nand_top [expr {$b_n_top - 0.42}]
join_gate [dict get $nh2 g0] [expr {$b_p_bottom + 1.00}] [expr {$b_n_top - 1.00}]

draw::poly_pad $x_d_pad $t3
mcon $x_d_pad $t3
wide_pad $x_c1 10.10

# c1 from both drains to the second stage
li_v [dict get $nh1 d0] 10.10 [expr {$b_n_top - 0.38}]
li_v [dict get $ph1 d0] [expr {$p_nand_top - 0.04}] 10.10
li_h 10.10 [dict get $nh1 d0] $x_c1

# dd straight through the gap
li_v $x_dd [expr {$b_p_bottom + 1.00}] [expr {$b_n_top - 1.00}]

to_top_strap [dict get $nh2 d0] [expr {$b_n_top - 0.04}]
to_strap [dict get $ph1 d1] [expr {$b_p_bottom + 0.04}]
to_strap [dict get $ph2 d0] [expr {$b_p_bottom + 0.04}]

# ---------------------------------------------------------------------------
# Input stubs across the select-line band
# ---------------------------------------------------------------------------

foreach {x y_pad y} [list 1.115 $t4 $stub_a0 1.815 $t4 $stub_a1 3.865 $stub_en_b $stub_en_b \
        5.855 $t4 $stub_a2 6.555 $t4 $stub_a3] {
    mcon $x $y_pad
    m1_v $x $y_pad $y
    draw::via1 $x $y
    draw::hwire metal2 $y $band_left $band_right 0.32
}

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
