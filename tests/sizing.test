# ---------------------------------------------------------------------------
# sizing.test : prediction, worst point and finger counts
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ::sizing_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

source [file join $::sizing_test::root ronmux sizing.tcl]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# Worst point with the on-resistance rounded
proc ::sizing_test::worst_of {tables count_n count_p} {
    lassign [::sizing::worst $tables $count_n $count_p] ron corner input
    return [list [format %.3f $ron] $corner $input]
}

# Chosen counts, widths, area and worst point, at the leaf's finger widths
proc ::sizing_test::chosen {tables target} {
    set chosen [::sizing::choose $tables $target 2.0 6.0]
    return [list [dict get $chosen n_fingers]/[dict get $chosen p_fingers] \
        [format %.1f [dict get $chosen wn]] [format %.1f [dict get $chosen wp]] \
        [format %.4f [dict get $chosen area]] [format %.3f [dict get $chosen ron]] \
        [dict get $chosen corner] [dict get $chosen input]]
}

# One corner, NMOS strong: an NMOS finger gives twice the conductance of a
# PMOS finger at a third of its area, so the PMOS stays at 2 fingers.
proc ::sizing_test::nmos_heavy {} {
    return {{tt_1v80_27 {{0.9 2.5 1e-3 5e-4}}}}
}

# Two corners, the PMOS carrying the top of the range at ff
proc ::sizing_test::pmos_heavy {} {
    return {
        {ss_1v62_m40 {{0.1 2.4 1e-3 1e-5}}}
        {ff_1v98_125 {{1.7 1.9 1e-5 8e-4}}}
    }
}

# ---------------------------------------------------------------------------
# Prediction
# ---------------------------------------------------------------------------

# 1 / (2 * 1e-3 + 4 * 5e-4) = 1 / 4e-3
test sizing-1.1 {prediction of a hand row at 2/4 fingers} -body {
    format %.6f [::sizing::predict {0.9 2.5 1e-3 5e-4} 2 4]
} -result 250.000000

test sizing-1.2 {the PMOS count weighs the PMOS conductance alone} -body {
    list [format %.3f [::sizing::predict {0.9 2.5 1e-3 5e-4} 4 2]] \
        [format %.3f [::sizing::predict {0.9 2.5 1e-3 5e-4} 2 8]]
} -result {200.000 166.667}

test sizing-1.3 {a row without conductance fails} -body {
    ::sizing::predict {1.7 1.9 0 0} 2 2
} -returnCodes error -result {no conductance at 1.7 V for 2/2 fingers}

test sizing-1.4 {a garbled conductance fails} -body {
    ::sizing::predict {0.9 2.5 1e-3 five} 2 2
} -returnCodes error -match glob -result {*non-numeric*}

# ---------------------------------------------------------------------------
# Worst point
# ---------------------------------------------------------------------------

test sizing-2.1 {the weaker corner is the worst, corners in either order} -body {
    set tables {
        {tt_1v80_27  {{0.9 2.5 1e-3 5e-4}}}
        {ss_1v62_m40 {{0.9 2.2 5e-4 5e-4}}}
    }
    list [::sizing_test::worst_of $tables 2 2] [::sizing_test::worst_of [lreverse $tables] 2 2]
} -result {{500.000 ss_1v62_m40 0.9} {500.000 ss_1v62_m40 0.9}}

test sizing-2.2 {the weaker input is the worst, rows in either order} -body {
    set rows {{0.1 2.5 1e-3 5e-4} {1.7 1.9 5e-4 5e-4}}
    list [::sizing_test::worst_of [list [list tt_1v80_27 $rows]] 2 2] \
        [::sizing_test::worst_of [list [list tt_1v80_27 [lreverse $rows]]] 2 2]
} -result {{500.000 tt_1v80_27 1.7} {500.000 tt_1v80_27 1.7}}

test sizing-2.3 {of equal corners the first is kept} -body {
    set tables {
        {tt_1v80_27  {{0.9 2.5 1e-3 5e-4}}}
        {ss_1v62_m40 {{0.9 2.5 1e-3 5e-4}}}
    }
    list [::sizing_test::worst_of $tables 2 2] [::sizing_test::worst_of [lreverse $tables] 2 2]
} -result {{333.333 tt_1v80_27 0.9} {333.333 ss_1v62_m40 0.9}}

test sizing-2.4 {of equal inputs the first is kept} -body {
    set rows {{0.1 2.5 1e-3 5e-4} {1.7 1.9 1e-3 5e-4}}
    list [::sizing_test::worst_of [list [list tt_1v80_27 $rows]] 2 2] \
        [::sizing_test::worst_of [list [list tt_1v80_27 [lreverse $rows]]] 2 2]
} -result {{333.333 tt_1v80_27 0.1} {333.333 tt_1v80_27 1.7}}

# At 2/2 ff gives 1 / (2e-5 + 1.6e-3) and ss 1 / (2e-3 + 2e-5); at 4/6
# ff gives 1 / (4e-5 + 4.8e-3) and ss 1 / (4e-3 + 6e-5).
test sizing-2.5 {the worst corner moves with the counts} -body {
    list [::sizing_test::worst_of [::sizing_test::pmos_heavy] 2 2] \
        [::sizing_test::worst_of [::sizing_test::pmos_heavy] 4 6]
} -result {{617.284 ff_1v98_125 1.7} {246.305 ss_1v62_m40 0.1}}

test sizing-2.6 {no tables fail} -body {
    ::sizing::worst {} 2 2
} -returnCodes error -result {no tables to size from}

test sizing-2.7 {an empty table fails} -body {
    ::sizing::worst {{tt_1v80_27 {{0.9 2.5 1e-3 5e-4}}} {ss_1v62_m40 {}}} 2 2
} -returnCodes error -result {the table of ss_1v62_m40 is empty}

# ---------------------------------------------------------------------------
# Finger counts
# ---------------------------------------------------------------------------

# The answers below were worked out by hand and checked by enumerating every
# even count pair from 2 to 40 in a separate python3 script. Area is
# 0.15 * (2.0 n + 6.0 p) um2.

# Below 180 ohm needs more than 5.56e-3 S: 4/2 gives 200 ohm, 6/2 gives
# 142.857 ohm at 3.6 um2, and the cheapest pair with 4 PMOS fingers, 4/4,
# costs 4.8 um2.
test sizing-3.1 {least area below the target, NMOS-heavy table} -body {
    ::sizing_test::chosen [::sizing_test::nmos_heavy] 180
} -result {6/2 12.0 12.0 3.6000 142.857 tt_1v80_27 0.9}

test sizing-3.2 {the best worst just below the target is chosen} -body {
    ::sizing_test::chosen [::sizing_test::nmos_heavy] 142.86
} -result {6/2 12.0 12.0 3.6000 142.857 tt_1v80_27 0.9}

# 6/2 misses by 0.007 ohm; 8/2 and 2/4 both cost 4.2 um2 and only 8/2,
# at 111.111 ohm, meets the target.
test sizing-3.3 {the best worst just above the target moves to more fingers} -body {
    ::sizing_test::chosen [::sizing_test::nmos_heavy] 142.85
} -result {8/2 16.0 12.0 4.2000 111.111 tt_1v80_27 0.9}

# ff needs 8e-4 p + 1e-5 n above 3.33e-3 S, so 4 PMOS fingers would need
# 14 NMOS fingers (7.8 um2); 6 PMOS fingers need only 4 NMOS fingers for
# ss (6.6 um2).
test sizing-3.4 {the PMOS count grows for a PMOS-heavy table, corners in either order} -body {
    list [::sizing_test::chosen [::sizing_test::pmos_heavy] 300] \
        [::sizing_test::chosen [lreverse [::sizing_test::pmos_heavy]] 300]
} -result {{4/6 8.0 36.0 6.6000 246.305 ss_1v62_m40 0.1} {4/6 8.0 36.0 6.6000 246.305 ss_1v62_m40 0.1}}

# At 40/40 the table gives 1 / (4e-2 + 2e-2) = 16.7 ohm, the lowest of all.
test sizing-3.5 {a target that no count up to 40 meets fails with the lowest figure} -body {
    ::sizing::choose [::sizing_test::nmos_heavy] 10 2.0 6.0
} -returnCodes error -match glob \
  -result {no even finger counts from 2 to 40 keep the predicted on-resistance below 10 ohm;*the lowest, 40/40, predicts 16.7 ohm at tt_1v80_27, 0.9 V}

test sizing-3.6 {no tables fail} -body {
    ::sizing::choose {} 700 2.0 6.0
} -returnCodes error -result {no tables to size from}

test sizing-3.7 {an empty table fails} -body {
    ::sizing::choose {{tt_1v80_27 {}}} 700 2.0 6.0
} -returnCodes error -result {the table of tt_1v80_27 is empty}

test sizing-3.8 {a zero target fails} -body {
    ::sizing::choose [::sizing_test::nmos_heavy] 0 2.0 6.0
} -returnCodes error -result {target on-resistance must be a positive number, not '0'}

test sizing-3.9 {a negative target fails} -body {
    ::sizing::choose [::sizing_test::nmos_heavy] -700 2.0 6.0
} -returnCodes error -result {target on-resistance must be a positive number, not '-700'}

test sizing-3.10 {a target that is text fails} -body {
    ::sizing::choose [::sizing_test::nmos_heavy] 700ohm 2.0 6.0
} -returnCodes error -result {target on-resistance must be a positive number, not '700ohm'}

# string is double accepts NaN and Inf, and NaN compares false both ways
test sizing-3.11 {a NaN target fails} -body {
    ::sizing::choose [::sizing_test::nmos_heavy] nan 2.0 6.0
} -returnCodes error -result {target on-resistance must be a positive number, not 'nan'}

test sizing-3.12 {an infinite target fails} -body {
    ::sizing::choose [::sizing_test::nmos_heavy] inf 2.0 6.0
} -returnCodes error -result {target on-resistance must be a positive number, not 'inf'}

cleanupTests
