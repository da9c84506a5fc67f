# ---------------------------------------------------------------------------
# ronmux_decap.tcl : vref decoupling array, drawn shape by shape
# ---------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] draw.tcl]

drc off
snap internal
load ronmux_decap -silent
select top cell
erase *

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# The finger count is the sizing engine's decap_fingers; `bin/ronmux check`
# holds the schematic to it and LVS holds this layout to the schematic.
set fingers        24
set per_row        6
set finger_w       5.00
set finger_l       4.30

set tap            0.29
set tap_gap        0.34
set band           0.75
set join_width     0.40
set margin         0.00

set rows           [expr {($fingers + $per_row - 1) / $per_row}]
set pitch          [expr {$tap + $tap_gap + $finger_w + $band}]
set row_left       [expr {$margin + $join_width + 0.30}]
set row_length     [expr {2 * 0.29 + ($per_row - 1) * 0.35 + $per_row * $finger_l}]
set width          [expr {$row_left + $row_length + 0.30 + $join_width + $margin}]
set height         [expr {$rows * $pitch + $tap}]

set vref_x         [expr {$margin + $join_width / 2.0}]
set vss_x          [expr {$width - $margin - $join_width / 2.0}]

# ---------------------------------------------------------------------------
# Taps
# ---------------------------------------------------------------------------

# A p-tap strip under each row and one over the last, each with a metal1
# vss strap to the join at the right edge
proc tap_strip {y} {
    global width margin join_width vref_x tap
    set left  [expr {$vref_x + $join_width / 2.0 + 0.30}]
    set right [expr {$width - $margin}]
    set middle [expr {$y + $tap / 2.0}]
    draw::rect psd    $left $y $right [expr {$y + $tap}]
    draw::rect locali $left $y $right [expr {$y + $tap}]
    for {set x [expr {$left + 0.25}]} {$x < $right - 0.20} {set x [expr {$x + 0.50}]} {
        draw::rect psc  [expr {$x - 0.085}] [expr {$middle - 0.085}] [expr {$x + 0.085}] [expr {$middle + 0.085}]
        draw::rect mcon [expr {$x - 0.085}] [expr {$middle - 0.085}] [expr {$x + 0.085}] [expr {$middle + 0.085}]
    }
    draw::hwire metal1 $middle $left $right $tap
}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

set items vss
for {set gate 0} {$gate < $per_row} {incr gate} {
    lappend items [list $finger_l vref] vss
}

set placed 0
for {set row 0} {$row < $rows} {incr row} {
    set base [expr {$row * $pitch}]
    tap_strip $base

    set count  [expr {min($per_row, $fingers - $placed)}]
    set bottom [expr {$base + $tap + $tap_gap}]
    set top    [expr {$bottom + $finger_w}]
    set row_items [lrange $items 0 [expr {2 * $count}]]
    set places [draw::row n $row_left $bottom $finger_w $row_items]
    incr placed $count

    # source and drain columns down to the tap strip in local interconnect
    for {set column 0} {$column <= $count} {incr column} {
        draw::vwire locali [dict get $places d$column] [expr {$base + 0.04}] $bottom 0.17
    }

    # each finger's poly carried up into the band, contacted along its length
    set pad_y [expr {$top + 0.375}]
    for {set gate 0} {$gate < $count} {incr gate} {
        lassign [dict get $places g$gate] left right
        draw::rect poly $left $top $right [expr {$pad_y + 0.165}]
        for {set x [expr {$left + 0.30}]} {$x < $right - 0.25} {set x [expr {$x + 0.50}]} {
            draw::poly_pad $x $pad_y
            draw::mcon $x $pad_y
        }
        draw::hwire locali $pad_y [expr {$left + 0.215}] [expr {$right - 0.215}] 0.33
    }

    # vref strap to the join at the left edge
    draw::hwire metal1 $pad_y [expr {$vref_x - $join_width / 2.0}] [dict get $places right] 0.34
}
tap_strip [expr {$rows * $pitch}]

# ---------------------------------------------------------------------------
# Joins
# ---------------------------------------------------------------------------

draw::vwire metal1 $vref_x [expr {$tap + $tap_gap + $finger_w + 0.205}] \
    [expr {($rows - 1) * $pitch + $tap + $tap_gap + $finger_w + 0.545}] $join_width
draw::vwire metal1 $vss_x 0 $height $join_width

# ---------------------------------------------------------------------------
# Ports, in the schematic's order
# ---------------------------------------------------------------------------

draw::ports [list \
    vref metal1 [list $vref_x [expr {$tap + $tap_gap + $finger_w + 0.375}]] \
    vss  metal1 [list $vss_x [expr {$tap / 2.0}]]]

save ronmux_decap
