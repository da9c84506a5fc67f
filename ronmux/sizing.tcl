# ---------------------------------------------------------------------------
# sizing.tcl : finger counts of the transmission gate
# ---------------------------------------------------------------------------

namespace eval ::sizing {
    # Counts run in even steps, so that both ends of each device row are
    # in diffusions next to the end dummies, as the leaf is drawn.
    variable smallest 2
    variable largest  40
    variable step     2
    variable length   0.15
}

# Predicted on-resistance of one table row for the finger counts.
proc ::sizing::predict {row count_n count_p} {
    lassign $row input gate gn gp
    set conductance [expr {$count_n * $gn + $count_p * $gp}]
    if {$conductance <= 0} {
        error "no conductance at $input V for $count_n/$count_p fingers"
    }
    return [expr {1.0 / $conductance}]
}

# Greatest predicted on-resistance over tables, a list of {corner rows}
# pairs, as {ron corner input}. Of equal values the first is kept.
proc ::sizing::worst {tables count_n count_p} {
    if {[llength $tables] == 0} {
        error "no tables to size from"
    }
    set largest -1
    set where   {}
    foreach entry $tables {
        lassign $entry corner rows
        if {[llength $rows] == 0} {
            error "the table of $corner is empty"
        }
        foreach row $rows {
            set ron [predict $row $count_n $count_p]
            if {$ron > $largest} {
                set largest $ron
                set where   [list $corner [lindex $row 0]]
            }
        }
    }
    return [list $largest {*}$where]
}

# Gate area of the counts, in um2.
proc ::sizing::area {count_n count_p finger_n finger_p} {
    variable length
    return [expr {$length * ($count_n * $finger_n + $count_p * $finger_p)}]
}

# Counts of least gate area whose worst prediction stays below target.
# Of equal areas the lower worst on-resistance wins, then fewer NMOS
# fingers. The result is a dict of the counts, widths, area and worst.
proc ::sizing::choose {tables target finger_n finger_p} {
    variable smallest
    variable largest
    variable step
    if {![string is double -strict $target] || !($target > 0 && $target < 1e300)} {
        error "target on-resistance must be a positive number, not '$target'"
    }

    set best     {}
    set fallback {}
    for {set count_n $smallest} {$count_n <= $largest} {incr count_n $step} {
        for {set count_p $smallest} {$count_p <= $largest} {incr count_p $step} {
            lassign [worst $tables $count_n $count_p] ron corner input
            set candidate [dict create n_fingers $count_n p_fingers $count_p \
                wn [expr {$count_n * $finger_n}] wp [expr {$count_p * $finger_p}] \
                area [area $count_n $count_p $finger_n $finger_p] \
                ron $ron corner $corner input $input]
            if {$fallback eq "" || $ron < [dict get $fallback ron]} {
                set fallback $candidate
            }
            if {$ron >= $target} {
                continue
            }
            if {$best eq "" || [better $candidate $best]} {
                set best $candidate
            }
        }
    }

    if {$best eq ""} {
        error [format "no even finger counts from %d to %d keep the predicted on-resistance below %g ohm;\
            the lowest, %d/%d, predicts %.1f ohm at %s, %s V" $smallest $largest $target \
            [dict get $fallback n_fingers] [dict get $fallback p_fingers] [dict get $fallback ron] \
            [dict get $fallback corner] [dict get $fallback input]]
    }
    return $best
}

proc ::sizing::better {candidate best} {
    set area      [dict get $candidate area]
    set best_area [dict get $best area]
    if {abs($area - $best_area) > 1e-9} {
        return [expr {$area < $best_area}]
    }
    if {[dict get $candidate ron] != [dict get $best ron]} {
        return [expr {[dict get $candidate ron] < [dict get $best ron]}]
    }
    return [expr {[dict get $candidate n_fingers] < [dict get $best n_fingers]}]
}
