# ---------------------------------------------------------------------------
# held.test : held and peak pair voltages from wrdata files
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root ronmux held.tcl]

# column helpers
proc held_column {name column} {
    set data  [::held::read_data [file join $::cases $name]]
    set index [lsearch -exact [dict get $data names] $column]
    return [list [dict get $data times] [lindex [dict get $data columns] $index]]
}

proc held_of {name column {window 1e-9}} {
    lassign [held_column $name $column] times values
    return [::held::sustained $times $values $window]
}

proc held_peak_of {name column} {
    lassign [held_column $name $column] times values
    return [::held::peak $values]
}

proc held_rounded {value} {
    return [format %.6f $value]
}

# Second reckoning of the held value, by bisection on the level L: the held
# value is the largest L for which |v| >= L over one interval of the window.
proc held_by_level {times values window} {
    set low  0.0
    set high [::held::peak $values]
    for {set step 0} {$step < 60} {incr step} {
        set level [expr {0.5 * ($low + $high)}]
        if {[held_longest_above $times $values $level] >= $window} {
            set low $level
        } else {
            set high $level
        }
    }
    return $low
}

proc held_longest_above {times values level} {
    set longest 0.0
    set start   ""
    for {set k 0} {$k < [llength $times] - 1} {incr k} {
        set t0 [lindex $times $k]
        set t1 [lindex $times [expr {$k + 1}]]
        set v0 [lindex $values $k]
        set v1 [lindex $values [expr {$k + 1}]]

        # parts of the segment at or above the level, in time order
        set parts {}
        foreach sign {1 -1} {
            set a [expr {$sign * $v0 - $level}]
            set b [expr {$sign * $v1 - $level}]
            if {$a < 0 && $b < 0} {
                continue
            }
            set from [expr {$a >= 0 ? $t0 : $t0 + ($t1 - $t0) * $a / ($a - $b)}]
            set to   [expr {$b >= 0 ? $t1 : $t0 + ($t1 - $t0) * $a / ($a - $b)}]
            lappend parts [list $from $to $sign]
        }

        foreach part [lsort -real -index 0 $parts] {
            lassign $part from to sign
            if {$start eq "" || $from > $end || $sign != $run_sign} {
                set start    $from
                set run_sign $sign
            }
            set end $to
            set longest [expr {max($longest, $end - $start)}]
        }
    }
    return $longest
}

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

test held-1.1 {a wrdata file reads into names, times and columns} -body {
    set data [::held::read_data [file join $cases held_order_forward.data]]
    list [dict get $data names] [llength [dict get $data times]] \
        [lindex [dict get $data columns] 1 2]
} -result {{gate_a gate_b gate_c} 5 2.15}

test held-1.2 {a missing file fails} -body {
    ::held::read_data [file join $cases no_such_file.data]
} -returnCodes error -match glob -result {held: cannot read *no_such_file.data}

test held-1.3 {a file without a header line fails} -body {
    ::held::read_data [file join $cases held_no_header.data]
} -returnCodes error -match glob -result {*has no header line*}

test held-1.4 {a garbled number fails with its line} -body {
    ::held::read_data [file join $cases held_bad_number.data]
} -returnCodes error -match glob -result {*line 3 has a field that is not a number: 1.0000.0000e+00}

test held-1.5 {a nan fails} -body {
    ::held::read_data [file join $cases held_nan.data]
} -returnCodes error -match glob -result {*line 3 has a field that is not a number: nan}

test held-1.6 {a row with a missing field fails} -body {
    ::held::read_data [file join $cases held_width.data]
} -returnCodes error -match glob -result {*line 3 has 2 fields, the header names 3}

test held-1.7 {a file with one row fails} -body {
    ::held::read_data [file join $cases held_one_row.data]
} -returnCodes error -match glob -result {*fewer than two rows*}

test held-1.8 {a time that goes back fails} -body {
    ::held::read_data [file join $cases held_backwards.data]
} -returnCodes error -match glob -result {*line 4 goes back in time}

test held-1.9 {a vector named twice fails} -body {
    ::held::read_data [file join $cases held_twice.data]
} -returnCodes error -match glob -result {*names a vector twice}

test held-1.10 {a run shorter than the window fails} -body {
    ::held::worst [file join $cases held_brief.data] 1e-9
} -returnCodes error -match glob -result {*shorter than the window*}

test held-1.11 {a missing file fails in worst too} -body {
    ::held::worst [file join $cases no_such_file.data] 1e-9
} -returnCodes error -match glob -result {held: cannot read *}

# ---------------------------------------------------------------------------
# Held value
# ---------------------------------------------------------------------------

test held-2.1 {2.1 V kept for 1.01 ns is held} -body {
    expr {[held_of held_pulse_long.data pulse] >= 2.1}
} -result 1

test held-2.2 {2.1 V kept for 0.99 ns is not, and 1.995 V is, by hand} -body {
    set held [held_of held_pulse_short.data pulse]
    list [expr {$held < 2.1}] [held_rounded $held]
} -result {1 1.995000}

test held-2.3 {held values just above and below 2.0 V} -body {
    list [held_rounded [held_of held_limits.data held_above]] \
         [held_rounded [held_of held_limits.data held_below]]
} -result {2.001000 1.999000}

test held-2.4 {a spike past 2.2 V raises the peak, not the held value} -body {
    list [held_rounded [held_of held_limits.data peak_above]] \
         [held_rounded [held_of held_limits.data peak_below]]
} -result {1.800000 1.800000}

test held-2.5 {uneven triangle, by hand 2.25 V between its edges} -body {
    list [held_rounded [held_of held_triangle.data rising]] \
         [held_rounded [held_of held_triangle.data falling]]
} -result {2.250000 2.250000}

test held-2.6 {a swing through zero, by hand 1.0 V on the negative side} -body {
    held_rounded [held_of held_cross.data swing]
} -result 1.000000

test held-2.7 {a window as long as the run gives the least magnitude} -body {
    held_rounded [held_of held_triangle.data rising 5e-9]
} -result 0.000000

test held-2.8 {a window that is not positive fails} -body {
    held_of held_triangle.data rising 0
} -returnCodes error -match glob -result {*window 0 is not positive}

test held-2.9 {times and values of unequal length fail} -body {
    ::held::sustained {0 1e-9 2e-9} {1 1} 1e-9
} -returnCodes error -match glob -result {*3 times for 2 values}

# Random waveforms with a fixed seed, against the bisection on the level.
test held-2.10 {agrees with a second reckoning on 40 random waveforms} -body {
    expr {srand(20240601)}
    set misses {}
    for {set wave 0} {$wave < 40} {incr wave} {
        set times  {}
        set values {}
        set time   0.0
        for {set k 0} {$k < 30} {incr k} {
            lappend times  $time
            lappend values [expr {round(6.0 * rand() - 3.0) + 0.4 * rand()}]
            set time [expr {$time + 2e-11 + 4e-10 * rand()}]
        }
        set fast   [::held::sustained $times $values 1e-9]
        set second [held_by_level $times $values 1e-9]
        if {abs($fast - $second) > 1e-9} {
            lappend misses [list $wave $fast $second]
        }
    }
    set misses
} -result {}

# ---------------------------------------------------------------------------
# Peak and worst column
# ---------------------------------------------------------------------------

test held-3.1 {peaks just above and below 2.2 V} -body {
    list [held_rounded [held_peak_of held_limits.data peak_above]] \
         [held_rounded [held_peak_of held_limits.data peak_below]]
} -result {2.201000 2.199000}

test held-3.2 {peak of a negative column is its magnitude} -body {
    held_peak_of held_triangle.data falling
} -result 3.0

test held-3.3 {worst of the limit columns} -body {
    set result [::held::worst [file join $cases held_limits.data] 1e-9]
    list [dict get $result held] [dict get $result peak]
} -result {{held_above 2.001} {peak_above 2.201}}

test held-3.4 {worst held and worst peak on different columns} -body {
    set result [::held::worst [file join $cases held_order_forward.data] 1e-9]
    list [dict get $result held] [dict get $result peak]
} -result {{gate_c 1.95} {gate_b 2.15}}

test held-3.5 {the same columns in reverse order} -body {
    set result [::held::worst [file join $cases held_order_reverse.data] 1e-9]
    list [dict get $result held] [dict get $result peak]
} -result {{gate_c 1.95} {gate_b 2.15}}

test held-3.6 {equal columns go to the first, 1.5667 V held by hand} -body {
    set result [::held::worst [file join $cases held_tie.data] 1e-9]
    lassign [dict get $result held] held_name held_value
    lassign [dict get $result peak] peak_name peak_value
    list $held_name [held_rounded $held_value] $peak_name [held_rounded $peak_value]
} -result {left 1.566667 left 1.600000}

test held-3.7 {worst hands back the names read} -body {
    dict get [::held::worst [file join $cases held_order_reverse.data] 1e-9] names
} -result {gate_c gate_b gate_a}

cleanupTests
