# ---------------------------------------------------------------------------
# tile.tcl : ronmux block of N channels from its leaf cells
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout draw.tcl]
source [file join $root ronmux blocknet.tcl]

set channels $env(CHANNELS)
set block    ronmux$channels
set bits     [::blocknet::bits $channels]

drc off
snap internal

# ---------------------------------------------------------------------------
# Leaf geometry
# ---------------------------------------------------------------------------

proc microns {value} {
    return [expr {$value / 200.0}]
}

# Width and height of a leaf, from its bounding box.
proc leaf_size {cell} {
    load $cell -silent
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [microns [expr {$x2 - $x1}]] [microns [expr {$y2 - $y1}]]]
}

lassign [leaf_size ronmux_dec]    dec_width dec_height
lassign [leaf_size ronmux_seldrv] select_width select_height
lassign [leaf_size ronmux_sw]     switch_width switch_height
lassign [leaf_size ronmux_guard]  guard_width guard_height
lassign [leaf_size ronmux_decap]  decap_width decap_height
lassign [leaf_size ronmux_cap]    cap_width cap_height
if {abs($dec_height - $switch_height) > 1e-6} {
    error "ronmux_dec is $dec_height um high, ronmux_sw $switch_height um"
}

set stubs [dict create]
foreach name {a0 a1 a2 a3 en_b} {
    dict set stubs $name [lindex [draw::label_centre ronmux_dec $name] 1]
}
set select_inputs [dict create]
foreach name {sel0 sel1 sel2 sel3 en} {
    dict set select_inputs $name [lindex [draw::label_centre ronmux_seldrv $name] 1]
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# Select lines over the decoder slices, one track each
set line_names   {s0 s0_b s1 s1_b s2 s2_b s3 s3_b en_b vdd}
set line_pitch   0.80
set line_first   0.80
set line_width   0.40

set rail         0.48
set gap          0.60
set pitch        [expr {$switch_height + $gap}]
set lanes        {phase2 1.50 phase2_b 2.00 phase1 2.90 phase1_b 3.60}
set lane_width   0.32

# in and out of the switch, in its own microns: in through the metal2 bridge
# of its two columns, out on its metal1 column above the bridge
set in_x         2.50
set io_y         4.70
set out_x        3.29
set out_y        7.50

set guard_left   [expr {$dec_width + 0.50}]
set switch_x     [expr {$dec_width + 1.50}]
set guard_right  [expr {$switch_x + $switch_width + 0.50}]
set row_base     [expr {$select_height + $gap}]
set column_top   [expr {$row_base + $channels * $pitch}]
set strap_x      [expr {$guard_right + $guard_width / 2.0}]

proc line_x {name} {
    global line_names line_pitch line_first
    set index [lsearch -exact $line_names $name]
    if {$index < 0} {
        error "no select line $name"
    }
    return [expr {$line_first + $index * $line_pitch}]
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [draw::units $x] [draw::units $y]
}

# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

# A block of an earlier run would keep its instances through erase, so its
# view is deleted before the block is loaded.
file delete -force $block.mag
load $block -silent

place ronmux_seldrv 0 0
for {set k 0} {$k < $channels} {incr k} {
    set y [expr {$row_base + $k * $pitch}]
    place ronmux_dec   0             $y
    place ronmux_sw    $switch_x     $y
    place ronmux_guard $guard_left   $y
    place ronmux_guard $guard_right  $y
}

# ---------------------------------------------------------------------------
# Guard ring top
# ---------------------------------------------------------------------------

# The vss rail of each switch closes the ring below it, and this strip
# closes the ring above the last one.
set ring_right [expr {$guard_right + $guard_width}]
draw::rect psd    $guard_left $column_top $ring_right [expr {$column_top + $guard_width}]
draw::rect locali [expr {$guard_left + 0.04}] $column_top [expr {$ring_right - 0.04}] \
    [expr {$column_top + $guard_width}]
for {set x [expr {$guard_left + 0.25}]} {$x < $ring_right - 0.20} {set x [expr {$x + 0.50}]} {
    draw::rect psc [expr {$x - 0.085}] [expr {$column_top + 0.155}] [expr {$x + 0.085}] \
        [expr {$column_top + 0.325}]
}

# ---------------------------------------------------------------------------
# vref decoupling
# ---------------------------------------------------------------------------

# The array sits above the ring top, flush with the block's right edge, so
# that its vss join meets the strap over the right guard strips. vref runs
# out to the left edge on metal1.
set decap_x [expr {$ring_right - $decap_width}]
set decap_y [expr {$column_top + $guard_width + $gap}]
place ronmux_decap $decap_x $decap_y

lassign [draw::label_centre ronmux_decap vref] vref_x vref_y
set vref_y [expr {$decap_y + $vref_y}]
draw::hwire metal1 $vref_y 0 [expr {$decap_x + $vref_x}] 0.34

set decap_vss [expr {$decap_y + [lindex [draw::label_centre ronmux_decap vss] 1]}]
draw::vwire metal2 $strap_x [expr {$column_top + $guard_width / 2.0}] $decap_vss $lane_width
draw::via1 $strap_x $decap_vss

# ---------------------------------------------------------------------------
# Sampling capacitor
# ---------------------------------------------------------------------------

# The array sits over the decoupling, its bottom-plate tab straight above
# the out bus, which runs up to meet it. The vss strap runs on up the right
# edge and meets the array's met2 shield in metal2.
set out_bus_x [expr {$switch_x + $out_x}]
lassign [draw::label_centre ronmux_cap bottom] tab_x tab_y
set cap_x [expr {$out_bus_x - $tab_x}]
set cap_y [expr {$decap_y + 0.80}]
place ronmux_cap $cap_x $cap_y
set tab_end [expr {$cap_y + $tab_y - 0.10}]

lassign [draw::label_centre ronmux_cap top] top_x top_y
set top_x [expr {$cap_x + $top_x}]
set top_y [expr {$cap_y + $top_y}]

set shield_y [expr {$cap_y + $cap_height / 2.0}]
draw::vwire metal2 $strap_x $decap_vss $shield_y $lane_width
draw::hwire metal2 $shield_y [expr {$cap_x + $cap_width - 0.50}] $strap_x 1.00

# ---------------------------------------------------------------------------
# Rows: rails, phase lanes, straps, in and out
# ---------------------------------------------------------------------------

for {set k 0} {$k < $channels} {incr k} {
    set y [expr {$row_base + $k * $pitch}]

    # rails across the left guard strip, and vss on to the right strap
    draw::rect metal1 $dec_width $y $switch_x [expr {$y + $rail}]
    draw::rect metal1 $dec_width [expr {$y + $switch_height - $rail}] $switch_x [expr {$y + $switch_height}]
    draw::rect metal1 [expr {$switch_x + $switch_width}] $y $ring_right [expr {$y + $rail}]
    draw::via1 $strap_x [expr {$y + $rail / 2.0}]

    # vdd rail to the vdd line
    set vdd_y [expr {$y + $switch_height - $rail / 2.0}]
    draw::via1 [line_x vdd] $vdd_y
    draw::via2 [line_x vdd] $vdd_y

    foreach {name height} $lanes {
        draw::hwire metal2 [expr {$y + $height}] $dec_width $switch_x $lane_width
    }

    # address straps, one via2 at the line of each input
    foreach bit {0 1 2 3} {
        set line [::blocknet::strap $channels $k $bit]
        draw::via2 [line_x $line] [expr {$y + [dict get $stubs a$bit]}]
    }
    draw::via2 [line_x en_b] [expr {$y + [dict get $stubs en_b]}]

    # input from the block's left edge on metal4, down to the switch's in
    set in_y [expr {$y + $io_y}]
    draw::hwire metal4 $in_y 0 [expr {$switch_x + $in_x + 0.25}] 0.50
    draw::via3 [expr {$switch_x + $in_x}] $in_y
    draw::via2 [expr {$switch_x + $in_x}] $in_y
    draw::vwire metal3 [expr {$switch_x + $in_x}] [expr {$in_y - 0.35}] [expr {$in_y + 0.35}] 0.40

    # out to the common bus
    set out_tap [expr {$y + $out_y}]
    draw::via1 [expr {$switch_x + $out_x}] $out_tap
    draw::via2 [expr {$switch_x + $out_x}] $out_tap
}

# ---------------------------------------------------------------------------
# Column lines
# ---------------------------------------------------------------------------

set line_top [expr {$row_base + ($channels - 1) * $pitch + $switch_height}]
foreach name [lrange $line_names 0 end-1] {
    draw::vwire metal3 [line_x $name] [expr {$select_height - 0.20}] $line_top $line_width
}
set select_vdd [expr {$select_height - $rail / 2.0}]
draw::vwire metal3 [line_x vdd] $select_vdd $line_top $line_width
draw::via1 [line_x vdd] $select_vdd
draw::via2 [line_x vdd] $select_vdd

draw::vwire metal3 [expr {$switch_x + $out_x}] $row_base $tab_end $line_width

# vss strap on metal2 over the right guard strips, down to the select driver
draw::vwire metal2 $strap_x [expr {$rail / 2.0}] [expr {$column_top + $guard_width}] $lane_width
draw::rect metal1 $select_width 0 $ring_right $rail
draw::via1 $strap_x [expr {$rail / 2.0}]
draw::mcon $strap_x [expr {$column_top + $guard_width / 2.0}]
draw::via1 $strap_x [expr {$column_top + $guard_width / 2.0}]

# unused select inputs to vss, through a metal2 wire left of the driver
set unused {}
for {set bit $bits} {$bit < 4} {incr bit} {
    lappend unused [dict get $select_inputs sel$bit]
}
if {[llength $unused]} {
    set tie_x -0.40
    draw::rect metal1 [expr {$tie_x - 0.16}] 0 0 $rail
    draw::via1 $tie_x [expr {$rail / 2.0}]
    draw::vwire metal2 $tie_x [expr {$rail / 2.0}] [tcl::mathfunc::max {*}$unused] $lane_width
    foreach height $unused {
        draw::hwire metal2 $height [expr {$tie_x - 0.16}] 0.20 $lane_width
    }
}

# ---------------------------------------------------------------------------
# Ports, in the schematic's order
# ---------------------------------------------------------------------------

set port_places {}
for {set k 0} {$k < $channels} {incr k} {
    lappend port_places in$k metal4 [list 0.25 [expr {$row_base + $k * $pitch + $io_y}]]
}
lappend port_places \
    out metal3 [list [expr {$switch_x + $out_x}] [expr {$line_top - 0.30}]] \
    top metal4 [list $top_x $top_y]
for {set bit 0} {$bit < $bits} {incr bit} {
    lappend port_places sel$bit metal2 [list 0.10 [dict get $select_inputs sel$bit]]
}
lappend port_places \
    en   metal2 [list 0.10 [dict get $select_inputs en]] \
    vref metal1 [list 0.25 $vref_y] \
    vdd metal3 [list [line_x vdd] [expr {$line_top - 0.30}]] \
    vss metal2 [list $strap_x [expr {$column_top - 0.30}]]
draw::ports $port_places

# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

save $block
gds write [file join $root build gds $block.gds]
::blocknet::write [file join $root cells $block.spice] $channels
quit -noprompt
