# ---------------------------------------------------------------------------
# ronmux_mim.tcl : sampling capacitor unit over its met2 shield
# ---------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] draw.tcl]

drc off
snap internal
load ronmux_mim -silent
select top cell
erase *

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# The side is the sizing engine's mim_side_um; `bin/ronmux check` holds the
# schematic to it and LVS holds this layout to the schematic.
set side           11.02
set enclosure      0.14
set shield_margin  0.40
set contact_inset  0.30

set plate_left     $shield_margin
set cap_left       [expr {$plate_left + $enclosure}]
set cap_right      [expr {$cap_left + $side}]
set plate_right    [expr {$cap_right + $enclosure}]
set size           [expr {$plate_right + $shield_margin}]
set middle         [expr {$size / 2.0}]

# ---------------------------------------------------------------------------
# Shield, bottom plate, capacitor and top plate
# ---------------------------------------------------------------------------

# The shield covers the bottom plate and its margin whole, so that the plate
# couples to vss and nothing else below it.
draw::rect metal2 0 0 $size $size
draw::rect metal3 $plate_left $plate_left $plate_right $plate_right
draw::rect mimcap $cap_left $cap_left $cap_right $cap_right
draw::rect mimcc  [expr {$cap_left + $contact_inset}] [expr {$cap_left + $contact_inset}] \
    [expr {$cap_right - $contact_inset}] [expr {$cap_right - $contact_inset}]
draw::rect metal4 $cap_left $cap_left $cap_right $cap_right

# ---------------------------------------------------------------------------
# Ports, in the schematic's order
# ---------------------------------------------------------------------------

draw::ports [list \
    top    metal4 [list $middle $middle] \
    bottom metal3 [list [expr {$plate_left + $enclosure / 2.0}] $middle] \
    vss    metal2 [list [expr {$shield_margin / 2.0}] $middle]]

save ronmux_mim
