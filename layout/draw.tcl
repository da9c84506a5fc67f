# ---------------------------------------------------------------------------
# draw.tcl : shape procedures for the ronmux leaf cells
# ---------------------------------------------------------------------------
# Every coordinate is in microns and lands on the 5 nm manufacturing grid.

namespace eval draw {
    variable grid 0.005
}

proc draw::units {value} {
    return [expr {round($value * 200.0)}]
}

proc draw::rect {layer x1 y1 x2 y2} {
    box values [units $x1] [units $y1] [units $x2] [units $y2]
    paint $layer
}

proc draw::erase {layer x1 y1 x2 y2} {
    box values [units $x1] [units $y1] [units $x2] [units $y2]
    magic::erase $layer
}

# ---------------------------------------------------------------------------
# Rules used for placement
# ---------------------------------------------------------------------------

namespace eval draw {
    variable contact      0.17
    variable segment_end  0.29
    variable segment      0.35
    variable poly_overhang 0.13
    variable li_overhang  0.08
}

# ---------------------------------------------------------------------------
# Transistor row
# ---------------------------------------------------------------------------
# items alternate diffusion names and gates {length name}. A diffusion may
# be {name length columns}, with that many contact columns. Returns a dict
# with the x centre of each diffusion column (key d0, d1, ...) and the
# x span of each gate (key g0, g1, ...).

proc draw::row {kind x y width items} {
    variable contact
    variable segment_end
    variable segment
    variable poly_overhang
    variable li_overhang

    switch -- $kind {
        n    { set diff ndiff; set diffc ndiffc; set fet nfet }
        nlvt { set diff ndiff; set diffc ndiffc; set fet nfetlvt }
        p    { set diff pdiff; set diffc pdiffc; set fet pfet }
        default { error "draw::row: unknown kind $kind" }
    }

    set places [dict create]
    set cursor $x
    set last [expr {[llength $items] - 1}]
    set diffusion 0
    set gate 0
    set index 0
    foreach item $items {
        if {$index % 2 == 0} {
            set length [expr {($index == 0 || $index == $last) ? $segment_end : $segment}]
            if {[llength $item] > 1} {
                set length [lindex $item 1]
            }
            set left $cursor
            set right [expr {$cursor + $length}]
            rect $diff $left $y $right [expr {$y + $width}]
            set centre [expr {round(($left + $right) * 100.0) / 200.0}]
            set columns [expr {[llength $item] > 2 ? [lindex $item 2] : 1}]
            set span [expr {($columns - 1) * 2 * $contact}]
            for {set column 0} {$column < $columns} {incr column} {
                set cx [expr {$centre - $span / 2.0 + $column * 2 * $contact}]
                rect $diffc [expr {$cx - $contact / 2.0}] [expr {$y + 0.04}] \
                    [expr {$cx + $contact / 2.0}] [expr {$y + $width - 0.04}]
            }
            set cl [expr {$centre - $span / 2.0 - $contact / 2.0}]
            set cr [expr {$centre + $span / 2.0 + $contact / 2.0}]
            rect locali $cl [expr {$y + 0.04 - $li_overhang}] $cr [expr {$y + $width - 0.04 + $li_overhang}]
            dict set places d$diffusion $centre
            incr diffusion
            set cursor $right
        } else {
            lassign $item length name threshold
            set left $cursor
            set right [expr {$cursor + $length}]
            set gatefet $fet
            switch -- $threshold {
                lvt { set gatefet nfetlvt }
                hvt { set gatefet pfethvt }
            }
            rect poly $left [expr {$y - $poly_overhang}] $right [expr {$y + $width + $poly_overhang}]
            rect $gatefet $left $y $right [expr {$y + $width}]
            dict set places g$gate [list $left $right]
            incr gate
            set cursor $right
        }
        incr index
    }
    dict set places right $cursor
    return $places
}

# ---------------------------------------------------------------------------
# Gate contact
# ---------------------------------------------------------------------------
# Puts a poly pad with one contact above (side top) or below a gate, clear
# of the diffusion contacts' local interconnect. Returns the contact centre.

proc draw::gate_contact {span side edge} {
    lassign $span left right
    set centre [expr {round(($left + $right) * 100.0) / 200.0}]
    if {$side eq "top"} {
        set low  [expr {$edge + 0.29}]
        set high [expr {$low + 0.17}]
        rect poly $left $edge $right $low
    } else {
        set high [expr {$edge - 0.29}]
        set low  [expr {$high - 0.17}]
        rect poly $left $high $right $edge
    }
    rect poly [expr {$centre - 0.135}] [expr {$low - 0.08}] [expr {$centre + 0.135}] [expr {$high + 0.08}]
    rect polycont [expr {$centre - 0.085}] $low [expr {$centre + 0.085}] $high
    rect locali [expr {$centre - 0.085}] [expr {$low - 0.08}] [expr {$centre + 0.085}] [expr {$high + 0.08}]
    return [list $centre [expr {($low + $high) / 2.0}]]
}

# ---------------------------------------------------------------------------
# Wires and single cuts
# ---------------------------------------------------------------------------

proc draw::vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc draw::hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# One cut centred at (x, y) with square pads on both metals
proc draw::cut {x y cut size below pad_below above pad_above} {
    foreach {layer pad} [list $below $pad_below $above $pad_above] {
        set half [expr {$pad / 2.0}]
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    set half [expr {$size / 2.0}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc draw::mcon {x y} { cut $x $y mcon 0.17 locali 0.25 metal1 0.32 }
proc draw::via1 {x y} { cut $x $y via1 0.26 metal1 0.32 metal2 0.32 }
proc draw::via2 {x y} { cut $x $y via2 0.28 metal2 0.38 metal3 0.40 }
proc draw::via3 {x y} { cut $x $y via3 0.32 metal3 0.40 metal4 0.40 }

# Local interconnect link between two diffusion contacts of one row
proc draw::bridge {places from to y} {
    set x1 [dict get $places $from]
    set x2 [dict get $places $to]
    rect locali [expr {min($x1, $x2) - 0.085}] [expr {$y - 0.085}] [expr {max($x1, $x2) + 0.085}] [expr {$y + 0.085}]
}

# Centre of a gate span
proc draw::middle {span} {
    lassign $span left right
    return [expr {round(($left + $right) * 100.0) / 200.0}]
}

# Row of mcon cuts along a diffusion column, at the minimum pitch
proc draw::mcon_strip {x bottom top} {
    set pitch 0.36
    set count [expr {int(floor(($top - $bottom - 0.25 + 0.19) / $pitch))}]
    set first [expr {($bottom + $top) / 2.0 - ($count - 1) * $pitch / 2.0}]
    for {set index 0} {$index < $count} {incr index} {
        set y [expr {$first + $index * $pitch}]
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# ---------------------------------------------------------------------------
# Gate pads and ports
# ---------------------------------------------------------------------------

# Poly pad with one contact and its local interconnect, long side vertical
proc draw::poly_pad {x y} {
    rect poly     [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali   [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# Port labels from {name layer {x y}} triples, numbered in their order,
# which must be the schematic's.
proc draw::ports {places} {
    set index 0
    foreach {name layer place} $places {
        lassign $place x y
        box values [units [expr {$x - 0.05}]] [units [expr {$y - 0.05}]] \
            [units [expr {$x + 0.05}]] [units [expr {$y + 0.05}]]
        label $name c $layer
        port make [incr index]
    }
}

# Centre of a port label of a cell, in its own microns, read from its view
# in the run folder, since findlabel sets no box without a window.
proc draw::label_centre {cell name} {
    set channel [open $cell.mag r]
    set lines [split [read $channel] \n]
    close $channel
    set scale 1.0
    set found {}
    foreach line $lines {
        if {[lindex $line 0] eq "magscale"} {
            set scale [expr {double([lindex $line 2]) / [lindex $line 1]}]
        }
        if {[lindex $line 0] eq "rlabel" && [lindex $line end] eq $name} {
            lappend found $line
        }
    }
    if {[llength $found] != 1} {
        error "$cell.mag has [llength $found] labels $name, not one"
    }
    lassign [lrange [lindex $found 0] 2 5] x1 y1 x2 y2
    set lambda [expr {0.01 / $scale}]
    return [list [expr {($x1 + $x2) * $lambda / 2.0}] [expr {($y1 + $y2) * $lambda / 2.0}]]
}
