# ---------------------------------------------------------------------------
# ronmux_seldrv.tcl : select-line driver leaf, drawn shape by shape
# ---------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] draw.tcl]

drc off
snap internal
load ronmux_seldrv -silent
select top cell
erase *

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# One row of thirteen single-finger inverters, paired on shared source
# columns. Inputs arrive on metal2 tracks in the gap between the rows, the
# outputs leave on metal2 tracks over the PMOS row to metal3 stubs on the
# select-line pitch of the decoder slice.
set width          10.90
set height         7.48
set rail           0.48
set vdd_rail       [expr {$height - $rail}]

set n_bottom       0.90
set n_width        1.00
set p_bottom       4.60
set p_width        2.00
set n_top          [expr {$n_bottom + $n_width}]
set p_top          [expr {$p_bottom + $p_width}]

# input tracks in the gap
set y_en           2.30
set y_sel3         2.78
set y_sel2         3.26
set y_sel1         3.74
set y_sel0         4.22

# output track levels over the PMOS row
set level1         4.85
set level2         5.35
set level3         5.85
set level4         6.35

# ---------------------------------------------------------------------------
# Local shapes
# ---------------------------------------------------------------------------

proc mcon_cut {x y} {
    draw::rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    draw::rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc li_h {y x1 x2} {
    draw::hwire locali $y [expr {min($x1, $x2) - 0.085}] [expr {max($x1, $x2) + 0.085}] 0.17
}

# Gate joined to its pad in the gap, and the pad to an input stack on the
# pair's source column
proc gate_input {span x_stack y} {
    global n_top p_bottom
    draw::rect poly [lindex $span 0] $n_top [lindex $span 1] $p_bottom
    set x [draw::middle $span]
    draw::poly_pad $x $y
    li_h $y $x $x_stack
    mcon_cut $x_stack $y
    draw::via1 $x_stack $y
}

# Drain column from NMOS to PMOS in metal1
proc drain_column {x} {
    global n_bottom n_top p_bottom p_top
    draw::vwire metal1 $x [expr {$n_bottom + 0.10}] [expr {$p_top - 0.10}] 0.23
    draw::mcon_strip $x $n_bottom $n_top
    draw::mcon_strip $x $p_bottom $p_top
}

# Source column to both rails
proc source_column {x} {
    global n_bottom p_top vdd_rail
    draw::vwire locali $x 0.24 $n_bottom 0.17
    draw::vwire locali $x $p_top [expr {$vdd_rail + 0.24}] 0.17
}

# Output from its drain column to its metal3 stub, which runs to the top edge
proc output {x_drain x_line y} {
    global height
    draw::via1 $x_drain $y
    draw::hwire metal2 $y [expr {min($x_drain, $x_line) - 0.16}] [expr {max($x_drain, $x_line) + 0.16}] 0.32
    draw::via2 $x_line $y
    draw::vwire metal3 $x_line [expr {$y - 0.20}] $height 0.40
}

# ---------------------------------------------------------------------------
# Rails and taps
# ---------------------------------------------------------------------------

draw::rect metal1 0 0 $width $rail
draw::rect psd    0.30 0.06 [expr {$width - 0.50}] 0.42
draw::rect locali 0.30 0.06 [expr {$width - 0.50}] 0.42
for {set x 0.55} {$x < $width - 0.70} {set x [expr {$x + 0.50}]} {
    draw::rect psc  [expr {$x - 0.085}] 0.155 [expr {$x + 0.085}] 0.325
    draw::rect mcon [expr {$x - 0.085}] 0.155 [expr {$x + 0.085}] 0.325
}

draw::rect metal1 0 $vdd_rail $width $height
draw::rect nwell  0.25 [expr {$p_bottom - 0.18}] [expr {$width - 0.50}] $height
draw::rect nsd    0.50 [expr {$vdd_rail + 0.05}] [expr {$width - 0.70}] [expr {$vdd_rail + 0.30}]
draw::rect locali 0.50 [expr {$vdd_rail + 0.05}] [expr {$width - 0.70}] [expr {$vdd_rail + 0.30}]
for {set x 0.75} {$x < $width - 0.90} {set x [expr {$x + 0.50}]} {
    draw::rect nsc  [expr {$x - 0.085}] [expr {$vdd_rail + 0.09}] [expr {$x + 0.085}] [expr {$vdd_rail + 0.26}]
    draw::rect mcon [expr {$x - 0.085}] [expr {$vdd_rail + 0.09}] [expr {$x + 0.085}] [expr {$vdd_rail + 0.26}]
}

# ---------------------------------------------------------------------------
# Inverter pairs
# ---------------------------------------------------------------------------

# Each bit has a buffer pair (sel to sel_b, sel_b to the true line) and shares
# a complement pair with its neighbour bit.
proc pair {x} {
    global n_bottom n_width p_bottom p_width
    set n [draw::row n $x $n_bottom $n_width {drain {0.15 first} source {0.15 second} drain}]
    draw::row p $x $p_bottom $p_width {drain {0.15 first} source {0.15 second} drain}
    drain_column [dict get $n d0]
    drain_column [dict get $n d2]
    source_column [dict get $n d1]
    return $n
}

# buffer of bit k: input track, the track of its internal sel_b, and the line
proc buffer {x y_input y_internal x_line y_line} {
    global p_bottom n_top
    set places [pair $x]
    set x_source [dict get $places d1]
    gate_input [dict get $places g0] $x_source $y_input
    set span [dict get $places g1]
    draw::rect poly [lindex $span 0] $n_top [lindex $span 1] $p_bottom
    set x_gate [draw::middle $span]
    draw::poly_pad $x_gate $y_internal
    set x_internal [dict get $places d0]
    mcon_cut $x_internal $y_internal
    li_h $y_internal $x_internal $x_gate
    output [dict get $places d2] $x_line $y_line
}

# complement pair of two bits
proc complements {x y_left x_line_left y_line_left y_right x_line_right y_line_right} {
    set places [pair $x]
    set x_source [dict get $places d1]
    gate_input [dict get $places g0] $x_source $y_left
    gate_input [dict get $places g1] $x_source $y_right
    output [dict get $places d0] $x_line_left $y_line_left
    output [dict get $places d2] $x_line_right $y_line_right
}

buffer      0.45 $y_sel0 $y_en   0.80 $level1
complements 1.95 $y_sel0 1.60 $level2 $y_sel1 3.20 $level2
buffer      3.45 $y_sel1 $y_en   2.40 $level1
buffer      4.95 $y_sel2 $y_en   4.00 $level2
complements 6.45 $y_sel2 4.80 $level3 $y_sel3 6.40 $level1
buffer      7.95 $y_sel3 $y_sel0 5.60 $level4

# enable, one inverter
set n [draw::row n 9.45 $n_bottom $n_width {source {0.15 en} drain}]
draw::row p 9.45 $p_bottom $p_width {source {0.15 en} drain}
source_column [dict get $n d0]
drain_column [dict get $n d1]
gate_input [dict get $n g0] [dict get $n d0] $y_en
output [dict get $n d1] 7.20 $level2

# input tracks from the left edge to the last stack of each input
foreach {y x_last} [list $y_sel0 2.565 $y_sel1 4.065 $y_sel2 7.065 $y_sel3 8.565 $y_en 9.595] {
    draw::hwire metal2 $y 0 [expr {$x_last + 0.16}] 0.32
}

# ---------------------------------------------------------------------------
# Ports, in the schematic's order
# ---------------------------------------------------------------------------

set port_places [list \
    sel0 metal2 [list 0.10 $y_sel0] \
    sel1 metal2 [list 0.10 $y_sel1] \
    sel2 metal2 [list 0.10 $y_sel2] \
    sel3 metal2 [list 0.10 $y_sel3] \
    en   metal2 [list 0.10 $y_en]]
set index 0
foreach name {s0 s0_b s1 s1_b s2 s2_b s3 s3_b en_b} {
    lappend port_places $name metal3 [list [expr {0.80 + 0.80 * $index}] [expr {$height - 0.10}]]
    incr index
}
lappend port_places \
    vdd metal1 [list 0.30 [expr {$vdd_rail + $rail / 2.0}]] \
    vss metal1 [list 0.30 [expr {$rail / 2.0}]]

draw::ports $port_places

save ronmux_seldrv
