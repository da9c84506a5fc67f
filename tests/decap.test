# ---------------------------------------------------------------------------
# decap.test : decoupling finger count and its schematic
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ::decap_test {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable sizes {decap_fingers 24 decap_finger_w_um 5.0 decap_finger_l_um 4.3}
    variable unit  170.3e-15
}

source [file join $::decap_test::root ronmux decap.tcl]
source [file join $::decap_test::root ronmux match.tcl]

proc ::decap_test::case {name} {
    variable cases
    return [file join $cases $name]
}

# ---------------------------------------------------------------------------
# Count
# ---------------------------------------------------------------------------

test decap-1.1 {4 pF of 170.3 fF fingers takes 24, the drawn array} -body {
    ::decap::fingers 4e-12 $::decap_test::unit
} -result 24

test decap-1.2 {exactly 23 fingers' worth takes 23} -body {
    ::decap::fingers [expr {23 * $::decap_test::unit}] $::decap_test::unit
} -result 23

test decap-1.3 {just past 23 fingers' worth takes 24} -body {
    ::decap::fingers [expr {23 * $::decap_test::unit * 1.0001}] $::decap_test::unit
} -result 24

test decap-1.4 {a larger finger takes fewer} -body {
    list [::decap::fingers 4e-12 100e-15] [::decap::fingers 4e-12 200e-15]
} -result {40 20}

test decap-1.5 {no decoupling takes no finger} -body {
    ::decap::fingers 0 $::decap_test::unit
} -result 0

test decap-1.6 {a negative capacitance is refused} -body {
    ::decap::fingers -1e-12 $::decap_test::unit
} -returnCodes error -match glob -result {*not a capacitance}

test decap-1.7 {a finger of no capacitance is refused} -body {
    ::decap::fingers 4e-12 0
} -returnCodes error -match glob -result {*cannot make up*}

test decap-1.8 {rows of six, the last one part full} -body {
    set pairs [::decap::pairs [expr {25 * $::decap_test::unit}] $::decap_test::unit {1.32 ss_1v62_m40 0.8123}]
    list [dict get $pairs decap_fingers] [dict get $pairs decap_rows] [dict get $pairs decap_ff_per_um2] \
        [dict get $pairs vref_min_v]
} -result {25 5 7.921 1.32}

# ---------------------------------------------------------------------------
# Bottom of vref's range
# ---------------------------------------------------------------------------

test decap-1.9 {the highest threshold sets the floor, in either order} -body {
    list [::decap::vref_floor {{tt 0.70} {ss 0.80}}] [::decap::vref_floor {{ss 0.80} {tt 0.70}}]
} -result {{1.30 ss 0.80} {1.30 ss 0.80}}

test decap-1.10 {a threshold just past a step rounds up to the next} -body {
    lindex [::decap::vref_floor {{ss 0.8001}}] 0
} -result 1.31

test decap-1.11 {a threshold on a step stays on it} -body {
    lindex [::decap::vref_floor {{ss 0.81}}] 0
} -result 1.31

test decap-1.12 {no threshold fails} -body {
    ::decap::vref_floor {}
} -returnCodes error -match glob -result {no threshold*}

test decap-1.13 {a garbled threshold fails} -body {
    ::decap::vref_floor {{tt 0.7} {ss abc}}
} -returnCodes error -match glob -result {threshold 'abc' at ss*}

# ---------------------------------------------------------------------------
# Log
# ---------------------------------------------------------------------------

test decap-2.1 {the finger's capacitance and threshold are read} -body {
    ::decap::read {{Circuit: finger} {decap_threshold 0.7012} {decap_finger 1.703009e-13} {}}
} -result {1.703009e-13 0.7012}

test decap-2.2 {a log without the capacitance fails} -body {
    ::decap::read {{Circuit: finger} {decap_threshold 0.7012} {}}
} -returnCodes error -match glob -result {*0 decap_finger lines*}

test decap-2.3 {a garbled value fails} -body {
    ::decap::read {{decap_threshold 0.7} {decap_finger nan}}
} -returnCodes error -match glob -result {unparsed decoupling line*}

test decap-2.4 {two lines fail} -body {
    ::decap::read {{decap_threshold 0.7} {decap_finger 1e-13} {decap_finger 2e-13}}
} -returnCodes error -match glob -result {*2 decap_finger lines*}

test decap-2.5 {a negative capacitance fails} -body {
    ::decap::read {{decap_threshold 0.7} {decap_finger -1e-13}}
} -returnCodes error -match glob -result {*not above zero}

test decap-2.6 {a log without the threshold fails} -body {
    ::decap::read {{decap_finger 1e-13}}
} -returnCodes error -match glob -result {*0 decap_threshold lines*}

# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

test decap-3.1 {the drawn array's schematic agrees with 24 fingers} -body {
    ::match::decap_differences [file join $::decap_test::root cells ronmux_decap.spice] $::decap_test::sizes
} -result {}

test decap-3.2 {rows of unequal counts that add up agree} -body {
    ::match::decap_differences [::decap_test::case decap_rows.spice] $::decap_test::sizes
} -result {}

test decap-3.3 {one finger short differs} -body {
    ::match::decap_differences [::decap_test::case decap_short.spice] $::decap_test::sizes
} -result [list "[::decap_test::case decap_short.spice] holds 23 fingers in ronmux_decap, the sizes give 24"]

test decap-3.4 {a wrong model, finger, length, multiplier and nf each differ} -body {
    set path [::decap_test::case decap_faults.spice]
    lmap line [::match::decap_differences $path $::decap_test::sizes] {
        string range $line [string length $path] end
    }
} -result [list \
    {:6: XA is sky130_fd_pr__pfet_01v8, the array is of sky130_fd_pr__nfet_01v8} \
    {:7: XB has fingers of 6.0 um, the sizes give 5.0} \
    {:8: XC has l=4, the sizes give 4.3} \
    {:9: XD has m=2, where each row is its own device} \
    {:10: XE has nf=2.5} \
    { holds 18 fingers in ronmux_decap, the sizes give 24}]

test decap-3.5 {a netlist without the cell differs} -body {
    ::match::decap_differences [::decap_test::case decap_other_cell.spice] $::decap_test::sizes
} -result [list "[::decap_test::case decap_other_cell.spice] has no device in ronmux_decap"]

test decap-3.6 {a missing netlist fails} -body {
    ::match::decap_differences [::decap_test::case no_such_decap.spice] $::decap_test::sizes
} -returnCodes error -result "cannot read netlist [::decap_test::case no_such_decap.spice]"

test decap-3.7 {sizes without the count fail} -body {
    ::match::decap_differences [::decap_test::case decap_rows.spice] {decap_finger_w_um 5.0 decap_finger_l_um 4.3}
} -returnCodes error -result {the sizes hold no decap_fingers}

# ---------------------------------------------------------------------------
# Sampling capacitor schematics
# ---------------------------------------------------------------------------

proc ::decap_test::mim {unit array sizes} {
    variable root
    foreach name {unit array} {
        if {[set $name] eq ""} {
            set $name [file join $root cells ronmux_[dict get {unit mim array cap} $name].spice]
        } else {
            set $name [case [set $name]]
        }
    }
    return [::match::mim_differences $unit $array $sizes]
}

test decap-5.1 {the drawn unit and array agree with four units of 11.02 um} -body {
    ::decap_test::mim "" "" {mim_side_um 11.02 mim_units 4}
} -result {}

test decap-5.2 {a unit grown to 12.75 um differs} -body {
    lindex [::decap_test::mim mim_unit_wide.spice "" {mim_side_um 11.02 mim_units 4}] 0
} -match glob -result {*XC has w=12.75, the sizes give 11.02}

test decap-5.3 {an array of three units differs from four} -body {
    lindex [::decap_test::mim "" mim_array_three.spice {mim_side_um 11.02 mim_units 4}] 0
} -match glob -result {*holds 3 units ronmux_mim, the sizes give 4}

test decap-5.4 {sizes without the unit count fail} -body {
    ::decap_test::mim "" "" {mim_side_um 11.02}
} -returnCodes error -result {the sizes hold no mim_units}

# ---------------------------------------------------------------------------
# Sizing run
# ---------------------------------------------------------------------------

# The engine's finger value against the architecture's 7.9 fF/um2 at 1.8 V,
# close enough to catch a factor of 2 or a gate at 0 V (2.2 fF/um2).
test decap-4.1 {the sizing run's finger lies within 5 % of 7.9 fF/um2} -body {
    set sizes [::sizes::read [file join $::decap_test::root build sizing ronmux8.sizes]]
    set value [dict get $sizes decap_ff_per_um2]
    expr {abs($value - 7.9) / 7.9 < 0.05 ? "ok" : "$value fF/um2"}
} -result ok

test decap-4.2 {the moscap bench runs at the sizing run's bottom of vref's range} -body {
    set sizes [::sizes::read [file join $::decap_test::root build sizing ronmux8.sizes]]
    set channel [open [file join $::decap_test::root signoff ronmux8.toml] r]
    set text [read $channel]
    close $channel
    if {![regexp {moscap\.tcl[^"\n]*--vref ([0-9.]+)} $text -> vref]} {
        error "the moscap bench gives no --vref"
    }
    expr {abs($vref - [dict get $sizes vref_min_v]) < 1e-9 ? "ok" : "$vref V against [dict get $sizes vref_min_v] V"}
} -result ok

cleanupTests
