# ---------------------------------------------------------------------------
# chargeshare.tcl : hand charge-sharing point of the gate curve
# ---------------------------------------------------------------------------

namespace eval ::chargeshare {
    # nfet_01v8 model card at tt: toxe, and cgso = cgdo in F/m
    variable oxide        4.148e-9
    variable overlap      2.449068e-10
    variable permittivity [expr {3.9 * 8.854e-12}]

    # The transient may stand below the ideal value by the junctions, well
    # and wiring of the boosted node, which the hand value leaves out.
    variable below        0.10
    variable above        0.01
}

# Gate voltage after phase 2 with C_B charged to vdd and shared with the
# switch gate alone. The channel and both overlaps sit at the input once
# the gate is on; before, only the overlaps did, with the gate at 0.
proc ::chargeshare::ideal {vdd input boost width length} {
    variable oxide
    variable overlap
    variable permittivity
    foreach {name value} [list vdd $vdd input $input boost $boost width $width length $length] {
        if {![string is double -strict $value] || !($value > 0 && $value < 1e300)} {
            error "charge sharing needs a positive $name, not '$value'"
        }
    }
    set channel  [expr {$permittivity / $oxide * $width * $length * 1e-12}]
    set overlaps [expr {2 * $overlap * $width * 1e-6}]
    return [expr {$input + ($boost * $vdd - $overlaps * $input) / ($boost + $overlaps + $channel)}]
}

# Ratio of the transient to the ideal value, which must lie in the band.
proc ::chargeshare::hold {measured ideal} {
    variable below
    variable above
    if {![string is double -strict $measured] || ![string is double -strict $ideal] || $ideal <= 0} {
        error "charge sharing compares '$measured' V with '$ideal' V"
    }
    set ratio [expr {$measured / $ideal}]
    if {$ratio < 1 - $below || $ratio > 1 + $above} {
        error [format "gate curve at %.4f V against %.4f V by charge sharing (ratio %.4f,\
            band %.2f to %.2f)" $measured $ideal $ratio [expr {1 - $below}] [expr {1 + $above}]]
    }
    return $ratio
}
