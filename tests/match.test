# ---------------------------------------------------------------------------
# match.test : switch schematic against the engine's sizes
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ::match_test {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]

    # 2/2 fingers of 2.0 and 6.0 um
    variable sizes {wn_um 4 wp_um 12 length_um 0.15 n_fingers 2 p_fingers 2}
}

source [file join $::match_test::root ronmux match.tcl]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc ::match_test::case {name} {
    variable cases
    return [file join $cases $name]
}

proc ::match_test::differences {name} {
    variable sizes
    return [::match::differences [case $name] $sizes]
}

# ---------------------------------------------------------------------------
# Agreement
# ---------------------------------------------------------------------------

test match-1.1 {the drawn switch schematic agrees with 2/2 fingers} -body {
    ::match::differences [file join $::match_test::root cells ronmux_sw.spice] $::match_test::sizes
} -result {}

test match-1.2 {continued cards, a comment between them and upper-case keys agree} -body {
    ::match_test::differences match_continued.spice
} -result {}

test match-1.3 {the schematic agrees with the sizes in the form the engine writes} -body {
    ::match::differences [file join $::match_test::root cells ronmux_sw.spice] \
        [::sizes::read [::match_test::case sizes_engine.sizes]]
} -result {}

test match-1.4 {a width the sizes do not give differs} -body {
    ::match::differences [file join $::match_test::root cells ronmux_sw.spice] \
        [dict replace $::match_test::sizes wp_um 18]
} -result "[list "[file join $::match_test::root cells ronmux_sw.spice]:9: XMP has w=12, the sizes give 18"]"

# ---------------------------------------------------------------------------
# One change each
# ---------------------------------------------------------------------------

test match-2.1 {an NMOS width that differs} -body {
    ::match_test::differences match_xmn_width.spice
} -result "[list "[::match_test::case match_xmn_width.spice]:8: XMN has w=3, the sizes give 4"]"

test match-2.2 {a PMOS model that differs} -body {
    ::match_test::differences match_xmp_model.spice
} -result "[list "[::match_test::case match_xmp_model.spice]:9: XMP is sky130_fd_pr__pfet_01v8,\
    the sizes are for sky130_fd_pr__pfet_01v8_hvt"]"

test match-2.3 {an NMOS without its finger count is one finger} -body {
    ::match_test::differences match_xmn_no_nf.spice
} -result "[list "[::match_test::case match_xmn_no_nf.spice]:8: XMN has nf=1, the sizes give 2"]"

test match-2.4 {a PMOS length that differs} -body {
    ::match_test::differences match_xmp_length.spice
} -result "[list "[::match_test::case match_xmp_length.spice]:9: XMP has l=0.18, the sizes give 0.15"]"

test match-2.5 {a schematic without the PMOS} -body {
    ::match_test::differences match_no_xmp.spice
} -result "[list "[::match_test::case match_no_xmp.spice] has no device XMP"]"

test match-2.6 {a width with a unit is not a number} -body {
    ::match_test::differences match_xmn_units.spice
} -result "[list "[::match_test::case match_xmn_units.spice]:8: XMN has no number for w"]"

# A multiplier of 2 doubles the NMOS as surely as twice its width does.
test match-2.7 {an NMOS multiplier differs} -body {
    set lines [::match_test::differences match_xmn_mult.spice]
    list [llength $lines] [string match "[::match_test::case match_xmn_mult.spice]:8: XMN *m=2*" \
        [lindex $lines 0]]
} -result {1 1}

# ---------------------------------------------------------------------------
# Missing inputs
# ---------------------------------------------------------------------------

test match-3.1 {a missing schematic fails} -body {
    ::match_test::differences match_missing.spice
} -returnCodes error -result "cannot read netlist [::match_test::case match_missing.spice]"

test match-3.2 {sizes without the length fail} -body {
    ::match::differences [file join $::match_test::root cells ronmux_sw.spice] \
        [dict remove $::match_test::sizes length_um]
} -returnCodes error -result {the sizes hold no length_um}

test match-3.3 {sizes without a finger count fail} -body {
    ::match::differences [file join $::match_test::root cells ronmux_sw.spice] \
        [dict remove $::match_test::sizes p_fingers]
} -returnCodes error -result {the sizes hold no p_fingers}

test match-3.4 {empty sizes fail} -body {
    ::match::differences [file join $::match_test::root cells ronmux_sw.spice] {}
} -returnCodes error -result {the sizes hold no wn_um}

cleanupTests
