# ---------------------------------------------------------------------------
# agreement.tcl : prediction against a direct sweep of the sized gate
# ---------------------------------------------------------------------------

namespace eval ::agreement {
    variable limit 15.0
}

# Rows {corner input predicted direct error_pct} for every input of every
# corner. predicted and direct are lists of {corner ohms} pairs, the ohms
# in input order, with inputs the list of input voltages.
proc ::agreement::compare {predicted direct inputs} {
    if {[llength $predicted] == 0 || [llength $inputs] == 0} {
        error "no points to compare"
    }
    if {[llength $predicted] != [llength $direct]} {
        error "[llength $predicted] predicted corners against [llength $direct] swept"
    }
    set rows {}
    foreach left $predicted right $direct {
        lassign $left corner ours
        lassign $right swept theirs
        if {$corner ne $swept} {
            error "predicted corner $corner stands against swept corner $swept"
        }
        if {[llength $ours] != [llength $inputs] || [llength $theirs] != [llength $inputs]} {
            error "$corner has [llength $ours] predicted and [llength $theirs] swept points\
                for [llength $inputs] inputs"
        }
        foreach input $inputs prediction $ours sweep $theirs {
            if {![string is double -strict $sweep] || $sweep <= 0} {
                error "swept on-resistance at $corner, $input V is '$sweep'"
            }
            set error [expr {100.0 * ($prediction - $sweep) / $sweep}]
            lappend rows [list $corner $input $prediction $sweep $error]
        }
    }
    return $rows
}

# Row of largest |error|; of equal magnitudes the first is kept.
proc ::agreement::worst {rows} {
    if {[llength $rows] == 0} {
        error "no points to compare"
    }
    set worst [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {abs([lindex $row 4]) > abs([lindex $worst 4])} {
            set worst $row
        }
    }
    return $worst
}

# Rows past the limit, which the engine reports and then stops on.
proc ::agreement::outside {rows} {
    variable limit
    set outside {}
    foreach row $rows {
        if {abs([lindex $row 4]) > $limit} {
            lappend outside $row
        }
    }
    return $outside
}
