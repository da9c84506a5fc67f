# ---------------------------------------------------------------------------
# chargeshare.test : hand charge-sharing point and its band
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ::chargeshare_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # drawn leaf at the typical corner
    variable vdd    1.8
    variable input  0.9
    variable boost  165.5e-15
    variable width  4
    variable length 0.15
}

source [file join $::chargeshare_test::root ronmux chargeshare.tcl]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# Ideal gate voltage of the drawn leaf with one argument replaced
proc ::chargeshare_test::ideal {args} {
    variable vdd
    variable input
    variable boost
    variable width
    variable length
    set values [dict merge [dict create vdd $vdd input $input boost $boost \
        width $width length $length] $args]
    return [::chargeshare::ideal {*}[dict values $values]]
}

# Exit code of hold, and its ratio or message
proc ::chargeshare_test::hold {measured ideal} {
    set code [catch {::chargeshare::hold $measured $ideal} result]
    if {!$code} {
        set result [format %.4f $result]
    }
    return [list $code $result]
}

# ---------------------------------------------------------------------------
# Ideal gate voltage
# ---------------------------------------------------------------------------

# By hand, worked out with python3 from the model card values:
#   channel  = 3.9 * 8.854e-12 / 4.148e-9 F/m2 * 4 * 0.15e-12 m2 = 4.9948 fF
#   overlaps = 2 * 2.449068e-10 F/m * 4e-6 m                      = 1.9593 fF
#   V = 0.9 + (165.5 * 1.8 - 1.9593 * 0.9) / (165.5 + 1.9593 + 4.9948)
#     = 0.9 + 296.1367 / 172.4541 = 2.6172 V
test chargeshare-1.1 {ideal gate voltage of the drawn leaf against the hand value} -body {
    format %.4f [::chargeshare_test::ideal]
} -result 2.6172

# Half the capacitor gives 2.5408 V and twice the capacitor 2.6577 V.
test chargeshare-1.2 {a capacitor off by a factor of 2 moves the answer visibly} -body {
    set hand 2.6172
    list [expr {abs([::chargeshare_test::ideal boost 82.75e-15] - $hand) > 0.05}] \
        [expr {abs([::chargeshare_test::ideal boost 331.0e-15] - $hand) > 0.03}]
} -result {1 1}

test chargeshare-1.3 {a transient at the drawn capacitor fails against half of it} -body {
    ::chargeshare_test::hold [::chargeshare_test::ideal] [::chargeshare_test::ideal boost 82.75e-15]
} -result {1 {gate curve at 2.6172 V against 2.5408 V by charge sharing (ratio 1.0301, band 0.90 to 1.01)}}

test chargeshare-1.4 {a wider device shares more of the charge} -body {
    expr {[::chargeshare_test::ideal width 8] < [::chargeshare_test::ideal]}
} -result 1

test chargeshare-1.5 {a zero or negative input fails} -body {
    set result {}
    foreach name {vdd input boost width length} {
        foreach value {0 -1} {
            lappend result [catch {::chargeshare_test::ideal $name $value} message]
        }
    }
    list $result $message
} -result {{1 1 1 1 1 1 1 1 1 1} {charge sharing needs a positive length, not '-1'}}

test chargeshare-1.6 {an input that is not a number fails} -body {
    set result {}
    foreach name {vdd input boost width length} {
        foreach value {{} 4um 1.8.0} {
            lappend result [catch {::chargeshare_test::ideal $name $value} message]
        }
    }
    list $result $message
} -result {{1 1 1 1 1 1 1 1 1 1 1 1 1 1 1} {charge sharing needs a positive length, not '1.8.0'}}

test chargeshare-1.7 {a NaN input fails} -body {
    set result {}
    foreach name {vdd input boost width length} {
        lappend result [catch {::chargeshare_test::ideal $name nan}]
    }
    set result
} -result {1 1 1 1 1}

# string is double accepts Inf; an infinite length returns the input itself
test chargeshare-1.8 {an infinite input fails} -body {
    set result {}
    foreach name {vdd input boost width length} {
        lappend result [catch {::chargeshare_test::ideal $name inf}]
    }
    set result
} -result {1 1 1 1 1}

# ---------------------------------------------------------------------------
# Band
# ---------------------------------------------------------------------------

test chargeshare-2.1 {a ratio of one holds} -body {
    ::chargeshare_test::hold 2.0 2.0
} -result {0 1.0000}

test chargeshare-2.2 {just inside the low end holds} -body {
    ::chargeshare_test::hold 1.8002 2.0
} -result {0 0.9001}

test chargeshare-2.3 {just past the low end fails} -body {
    ::chargeshare_test::hold 1.7998 2.0
} -result {1 {gate curve at 1.7998 V against 2.0000 V by charge sharing (ratio 0.8999, band 0.90 to 1.01)}}

test chargeshare-2.4 {just inside the high end holds} -body {
    ::chargeshare_test::hold 2.0198 2.0
} -result {0 1.0099}

test chargeshare-2.5 {just past the high end fails} -body {
    ::chargeshare_test::hold 2.0202 2.0
} -result {1 {gate curve at 2.0202 V against 2.0000 V by charge sharing (ratio 1.0101, band 0.90 to 1.01)}}

test chargeshare-2.6 {a garbled measured value fails} -body {
    ::chargeshare::hold 2.4V 2.6172
} -returnCodes error -result {charge sharing compares '2.4V' V with '2.6172' V}

test chargeshare-2.7 {a missing measured value fails} -body {
    ::chargeshare::hold {} 2.6172
} -returnCodes error -result {charge sharing compares '' V with '2.6172' V}

test chargeshare-2.8 {a garbled ideal value fails} -body {
    ::chargeshare::hold 2.4693 two
} -returnCodes error -result {charge sharing compares '2.4693' V with 'two' V}

test chargeshare-2.9 {a zero or negative ideal value fails} -body {
    list [catch {::chargeshare::hold 2.4693 0}] [catch {::chargeshare::hold 2.4693 -2.6172} message] \
        $message
} -result {1 1 {charge sharing compares '2.4693' V with '-2.6172' V}}

test chargeshare-2.10 {a negative measured value fails} -body {
    lindex [::chargeshare_test::hold -2.4693 2.6172] 0
} -result 1

test chargeshare-2.11 {a NaN value fails, measured or ideal} -body {
    list [catch {::chargeshare::hold nan 2.6172}] [catch {::chargeshare::hold 2.4693 nan}]
} -result {1 1}

cleanupTests
