# ---------------------------------------------------------------------------
# ronmux_cap.tcl : 2 x 2 sampling capacitor array from its unit
# ---------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] draw.tcl]

drc off
snap internal

# ---------------------------------------------------------------------------
# Unit geometry
# ---------------------------------------------------------------------------

# Size of the unit and the span of its plates, from its bounding box and
# the places of its port labels in the run folder's view
load ronmux_mim -silent
select top cell
lassign [box values] x1 y1 x2 y2
set size [expr {($x2 - $x1) / 200.0}]

set plate_edge [lindex [draw::label_centre ronmux_mim bottom] 0]
set plate_left [expr {$plate_edge - 0.07}]
set cap_left   [expr {$plate_left + 0.14}]

# An array of an earlier run would keep its instances through erase, so
# its view is deleted before the array is loaded.
file delete -force ronmux_cap.mag
load ronmux_cap -silent
select top cell
erase *

# ---------------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------------

# The shields abut and merge into one.
set columns 2
set rows    2
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        getcell ronmux_mim child 0 0 parent \
            [draw::units [expr {$column * $size}]] [draw::units [expr {$row * $size}]]
    }
}

# ---------------------------------------------------------------------------
# Plates joined
# ---------------------------------------------------------------------------

# The bottom plates are joined by one metal3 sheet over the whole array.
# Bridges across the gaps would put metal3 edges within the 1.34 um that a
# capacitor keeps from metal3 other than its own plate's edge.
set far [expr {$columns * $size - $plate_left}]
set top [expr {$rows * $size - $plate_left}]
draw::rect metal3 $plate_left $plate_left $far $top

# A tab of the sheet leaves it below the middle gap, and ends 1.54 um clear
# of the nearest capacitor, where the block's out bus may meet it.
set tab_x   [expr {$columns * $size / 2.0}]
set tab_end -1.00
draw::rect metal3 [expr {$tab_x - 0.20}] $tab_end [expr {$tab_x + 0.20}] $plate_left

# top plates in metal4, across each gap over the middle half of the side
set quarter [expr {$size / 4.0}]
for {set index 1} {$index < $columns} {incr index} {
    set gap_left  [expr {$index * $size - $cap_left}]
    set gap_right [expr {$index * $size + $cap_left}]
    for {set row 0} {$row < $rows} {incr row} {
        draw::rect metal4 $gap_left [expr {$row * $size + $quarter}] $gap_right [expr {$row * $size + 3 * $quarter}]
    }
}
for {set index 1} {$index < $rows} {incr index} {
    set gap_bottom [expr {$index * $size - $cap_left}]
    set gap_top    [expr {$index * $size + $cap_left}]
    for {set column 0} {$column < $columns} {incr column} {
        draw::rect metal4 [expr {$column * $size + $quarter}] $gap_bottom [expr {$column * $size + 3 * $quarter}] $gap_top
    }
}

# ---------------------------------------------------------------------------
# Ports, in the schematic's order
# ---------------------------------------------------------------------------

set middle [expr {$size / 2.0}]
draw::ports [list \
    top    metal4 [list $middle $middle] \
    bottom metal3 [list $tab_x [expr {$tab_end + 0.10}]] \
    vss    metal2 [list [expr {$plate_left / 2.0}] $middle]]

save ronmux_cap
