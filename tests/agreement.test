# ---------------------------------------------------------------------------
# agreement.test : prediction against the direct sweep
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ::agreement_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

source [file join $::agreement_test::root ronmux agreement.tcl]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# Rows with the error rounded
proc ::agreement_test::rounded {rows} {
    return [lmap row $rows {
        lassign $row corner input ours theirs error
        list $corner $input $ours $theirs [format %.3f $error]
    }]
}

# Rows of one corner at 0.9 V from a list of errors in percent
proc ::agreement_test::rows {errors} {
    set rows {}
    foreach error $errors {
        lappend rows [list tt_1v80_27 0.9 [expr {100.0 + $error}] 100.0 $error]
    }
    return $rows
}

# Errors of the rows outside the limit, from predictions against 100 ohm
proc ::agreement_test::outside_of {predictions} {
    set inputs [lrange {0.1 0.3 0.5 0.7 0.9 1.1 1.3 1.5 1.7} 0 [llength $predictions]-1]
    set direct [lrepeat [llength $predictions] 100.0]
    set rows [::agreement::compare [list [list tt_1v80_27 $predictions]] \
        [list [list tt_1v80_27 $direct]] $inputs]
    return [lmap row [::agreement::outside $rows] {format %.3f [lindex $row 4]}]
}

# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

test agreement-1.1 {a prediction above the sweep is positive, below negative} -body {
    ::agreement_test::rounded [::agreement::compare {{tt_1v80_27 {230.0 190.0}}} \
        {{tt_1v80_27 {200.0 200.0}}} {0.1 1.7}]
} -result {{tt_1v80_27 0.1 230.0 200.0 15.000} {tt_1v80_27 1.7 190.0 200.0 -5.000}}

test agreement-1.2 {rows of every corner in order} -body {
    ::agreement_test::rounded [::agreement::compare \
        {{tt_1v80_27 {210.0 220.0}} {ss_1v62_m40 {600.0 550.0}}} \
        {{tt_1v80_27 {200.0 200.0}} {ss_1v62_m40 {500.0 500.0}}} {0.1 1.7}]
} -result {{tt_1v80_27 0.1 210.0 200.0 5.000} {tt_1v80_27 1.7 220.0 200.0 10.000} {ss_1v62_m40 0.1 600.0 500.0 20.000} {ss_1v62_m40 1.7 550.0 500.0 10.000}}

test agreement-1.3 {a corner count that differs fails} -body {
    ::agreement::compare {{tt_1v80_27 {210.0}} {ss_1v62_m40 {600.0}}} \
        {{tt_1v80_27 {200.0}}} {0.9}
} -returnCodes error -result {2 predicted corners against 1 swept}

test agreement-1.4 {corners in different orders fail} -body {
    ::agreement::compare {{tt_1v80_27 {210.0}} {ss_1v62_m40 {600.0}}} \
        {{ss_1v62_m40 {500.0}} {tt_1v80_27 {200.0}}} {0.9}
} -returnCodes error -result {predicted corner tt_1v80_27 stands against swept corner ss_1v62_m40}

test agreement-1.5 {a swept point short fails} -body {
    ::agreement::compare {{tt_1v80_27 {210.0 220.0}}} {{tt_1v80_27 {200.0}}} {0.1 1.7}
} -returnCodes error -match glob -result {tt_1v80_27 has 2 predicted and 1 swept points*for 2 inputs}

test agreement-1.6 {a predicted point short fails} -body {
    ::agreement::compare {{tt_1v80_27 {210.0}}} {{tt_1v80_27 {200.0 200.0}}} {0.1 1.7}
} -returnCodes error -match glob -result {tt_1v80_27 has 1 predicted and 2 swept points*for 2 inputs}

test agreement-1.7 {a zero swept value fails} -body {
    ::agreement::compare {{tt_1v80_27 {210.0 220.0}}} {{tt_1v80_27 {200.0 0}}} {0.1 1.7}
} -returnCodes error -result {swept on-resistance at tt_1v80_27, 1.7 V is '0'}

test agreement-1.8 {a negative swept value fails} -body {
    ::agreement::compare {{tt_1v80_27 {210.0 220.0}}} {{tt_1v80_27 {-200.0 200.0}}} {0.1 1.7}
} -returnCodes error -result {swept on-resistance at tt_1v80_27, 0.1 V is '-200.0'}

test agreement-1.9 {a garbled swept value fails} -body {
    ::agreement::compare {{tt_1v80_27 {210.0 220.0}}} {{tt_1v80_27 {200.0 2e2ohm}}} {0.1 1.7}
} -returnCodes error -result {swept on-resistance at tt_1v80_27, 1.7 V is '2e2ohm'}

test agreement-1.10 {a NaN swept value fails} -body {
    ::agreement::compare {{tt_1v80_27 {210.0}}} {{tt_1v80_27 {nan}}} {0.9}
} -returnCodes error -match glob -result {*}

# ---------------------------------------------------------------------------
# Worst row
# ---------------------------------------------------------------------------

test agreement-2.1 {the larger error is the worst, in either order} -body {
    list [lindex [::agreement::worst [::agreement_test::rows {5.0 12.0}]] 4] \
        [lindex [::agreement::worst [::agreement_test::rows {12.0 5.0}]] 4]
} -result {12.0 12.0}

test agreement-2.2 {a larger negative error beats a positive one, in either order} -body {
    list [lindex [::agreement::worst [::agreement_test::rows {10.0 -20.0}]] 4] \
        [lindex [::agreement::worst [::agreement_test::rows {-20.0 10.0}]] 4]
} -result {-20.0 -20.0}

test agreement-2.3 {a larger positive error beats a negative one, in either order} -body {
    list [lindex [::agreement::worst [::agreement_test::rows {-10.0 20.0}]] 4] \
        [lindex [::agreement::worst [::agreement_test::rows {20.0 -10.0}]] 4]
} -result {20.0 20.0}

test agreement-2.4 {of equal magnitudes the first is kept} -body {
    list [lindex [::agreement::worst [::agreement_test::rows {10.0 -10.0}]] 4] \
        [lindex [::agreement::worst [::agreement_test::rows {-10.0 10.0}]] 4]
} -result {10.0 -10.0}

test agreement-2.5 {the worst row keeps its corner and input} -body {
    ::agreement_test::rounded [list [::agreement::worst [::agreement::compare \
        {{tt_1v80_27 {210.0 220.0}} {ss_1v62_m40 {440.0 520.0}}} \
        {{tt_1v80_27 {200.0 200.0}} {ss_1v62_m40 {500.0 500.0}}} {0.1 1.7}]]]
} -result {{ss_1v62_m40 0.1 440.0 500.0 -12.000}}

test agreement-2.6 {no rows fail} -body {
    ::agreement::worst {}
} -returnCodes error -result {no points to compare}

# ---------------------------------------------------------------------------
# Limit
# ---------------------------------------------------------------------------

test agreement-3.1 {15 % exactly is inside, either sign} -body {
    ::agreement_test::outside_of {115.0 85.0}
} -result {}

test agreement-3.2 {just inside 15 % is inside, either sign} -body {
    ::agreement_test::outside_of {114.99 85.01}
} -result {}

test agreement-3.3 {just past 15 % is outside, either sign} -body {
    ::agreement_test::outside_of {115.01 84.99}
} -result {15.010 -15.010}

test agreement-3.4 {only the points past the limit are kept, in order} -body {
    ::agreement_test::outside_of {100.0 115.01 114.99 70.0 115.0}
} -result {15.010 -30.000}

test agreement-1.11 {no corners to compare fails} -body {
    ::agreement::compare {} {} {0.10}
} -returnCodes error -result {no points to compare}

cleanupTests
