# ---------------------------------------------------------------------------
# ronmux_guard.tcl : p-tap guard strip beside one switch row
# ---------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] draw.tcl]

drc off
snap internal
load ronmux_guard -silent
select top cell
erase *

# ---------------------------------------------------------------------------
# Strip
# ---------------------------------------------------------------------------

# The strip spans one row and the gap above it, so that strips of stacked
# rows join. It carries no metal1 above its contact band at the bottom,
# since the rows' vdd rails cross it there.
set strip_width  0.48
set strip_height 13.33
set band         0.48

draw::rect psd    0.00 0.00 $strip_width $strip_height
draw::rect locali 0.04 0.00 [expr {$strip_width - 0.04}] $strip_height
for {set y 0.25} {$y < $strip_height - 0.20} {set y [expr {$y + 0.50}]} {
    draw::rect psc 0.155 [expr {$y - 0.085}] 0.325 [expr {$y + 0.085}]
}

# contact band to the vss rail
draw::rect metal1 0.00 0.00 $strip_width $band
draw::rect mcon 0.155 0.155 0.325 0.325

# ---------------------------------------------------------------------------
# Port
# ---------------------------------------------------------------------------

draw::ports [list vss metal1 {0.24 0.24}]

save ronmux_guard
