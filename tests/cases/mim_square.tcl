# ---------------------------------------------------------------------------
# mim_square.tcl : lone 22.2 um MIM square, extracted by Magic
# ---------------------------------------------------------------------------
# Run from an empty folder, where Magic leaves its .mag and .ext files:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       ROOT/tests/cases/mim_square.tcl </dev/null
# It writes ROOT/tests/fixtures/mim_square.spice.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root layout draw.tcl]

drc off
snap internal
load mim_square -silent
select top cell
erase *

# ---------------------------------------------------------------------------
# Capacitor
# ---------------------------------------------------------------------------

# Drawn as the leaf ronmux_sw draws C_B: met3 plate 0.14 um beyond the
# capm, one mimcc 0.30 um inside it, met4 over the capm alone.
set side 22.20
set rim  0.14

draw::rect metal3 [expr {-$rim}] [expr {-$rim}] [expr {$side + $rim}] [expr {$side + $rim}]
draw::rect mimcap 0 0 $side $side
draw::rect mimcc  0.30 0.30 [expr {$side - 0.30}] [expr {$side - 0.30}]
draw::rect metal4 0 0 $side $side

draw::ports [list \
    top    metal4 [list [expr {$side / 2.0}] [expr {$side / 2.0}]] \
    bottom metal3 [list [expr {-$rim / 2.0}] [expr {$side / 2.0}]]]

save mim_square

# ---------------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------------

extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice -o mim_square.raw.spice

set channel [open mim_square.raw.spice r]
set text [read $channel]
close $channel

set fixture [file join $root tests fixtures mim_square.spice]
set channel [open $fixture w]
puts $channel "* written by tests/cases/mim_square.tcl: Magic [package present Tclmagic] with the kit's\
    sky130A magicrc, extract all, ext2spice format ngspice, cthresh 0"
puts -nonewline $channel $text
close $channel

quit -noprompt
