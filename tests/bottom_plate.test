# ---------------------------------------------------------------------------
# bottom_plate.test : bottom-plate parasitic and its prediction
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ::bottom_plate_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

source [file join $::bottom_plate_test::root benches bottom_plate.tcl]

proc ::bottom_plate_test::path {folder name} {
    variable root
    return [file join $root tests $folder $name]
}

proc ::bottom_plate_test::femto {farads} {
    return [format %.3f [expr {$farads * 1e15}]]
}

# ---------------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------------

# Hand sum of the discounted extraction of ronmux_cap: Cw2 to vss and Cw1 to
# the substrate, 49.7748 + 3.69347 fF; Cw0 to top belongs to the capacitor.
test bottom_plate-1.1 {the array's extraction against its hand sum} -body {
    ::bottom_plate_test::femto [::bottom_plate::extracted \
        [::bottom_plate_test::path fixtures ronmux_cap_extracted.spice] bottom top]
} -result 53.468

test bottom_plate-1.2 {pieces of the plate count once, the term to top and between pieces not} -body {
    ::bottom_plate_test::femto [::bottom_plate::extracted \
        [::bottom_plate_test::path cases bottom_plate_pieces.spice] bottom top]
} -result 30.000

test bottom_plate-1.3 {a plate without a parasitic fails} -body {
    ::bottom_plate::extracted [::bottom_plate_test::path cases bottom_plate_pieces.spice] shield top
} -returnCodes error -match glob -result {*no parasitic capacitor on the plate net shield}

test bottom_plate-1.4 {a garbled value fails with its line} -body {
    ::bottom_plate::extracted [::bottom_plate_test::path cases bottom_plate_garbled.spice] bottom top
} -returnCodes error -match glob -result {*line 6*}

test bottom_plate-1.5 {a missing netlist fails} -body {
    ::bottom_plate::extracted [::bottom_plate_test::path cases no_such_array.spice] bottom top
} -returnCodes error -match glob -result {*no_such_array.spice*}

# ---------------------------------------------------------------------------
# Error
# ---------------------------------------------------------------------------

test bottom_plate-2.1 {a prediction above the extraction reads positive} -body {
    format %.2f [::bottom_plate::error_pct 110.01e-15 100e-15]
} -result 10.01

test bottom_plate-2.2 {a prediction below the extraction reads negative} -body {
    format %.2f [::bottom_plate::error_pct 89.99e-15 100e-15]
} -result -10.01

test bottom_plate-2.3 {an extraction of nothing cannot be compared} -body {
    ::bottom_plate::error_pct 50e-15 0
} -returnCodes error -match glob -result {*cannot be compared}

# ---------------------------------------------------------------------------
# Prediction
# ---------------------------------------------------------------------------

# One unit's plate, 11.30 um square over the shield: 86.19 aF/um2 times
# 127.69 um2 and 69.85 aF/um times 45.2 um, 11.006 + 3.157 fF by hand.
test bottom_plate-3.1 {one unit over the shield against its hand value} -body {
    set coefficients [::capacitor::coefficients [::kit::techfile] met2]
    set value [::bottom_plate_test::femto [::capacitor::bottom 11.30 11.30 $coefficients]]
    expr {abs($value - 14.163) < 0.01 ? "ok" : $value}
} -result ok

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

test bottom_plate-4.1 {every option is needed} -body {
    ::bottom_plate::options {--plate bottom --other top --w 23.4}
} -returnCodes error -match glob -result {no --l given*}

test bottom_plate-4.2 {an unknown option fails} -body {
    ::bottom_plate::options {--plate bottom --area 5}
} -returnCodes error -match glob -result {unexpected '--area'*}

cleanupTests
