# ---------------------------------------------------------------------------
# held.tcl : largest pair voltage held for a given time
# ---------------------------------------------------------------------------

namespace eval ::held {}

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

# Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.
# The result is a dict of names (the vectors after time), times and columns.
proc ::held::read_data {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "held: cannot read $path" {} {HELD MISSING}
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] ne ""} {
            lappend lines [list $number $line]
        }
    }
    if {[llength $lines] < 3} {
        error "held: $path has fewer than two rows of data" {} {HELD SHORT}
    }

    # header
    set header [regexp -all -inline {\S+} [lindex $lines 0 1]]
    set width  [llength $header]
    if {$width < 2} {
        error "held: $path header names no vector after the scale" {} {HELD HEADER}
    }
    foreach name $header {
        if {[string is double -strict $name]} {
            error "held: $path has no header line of vector names" {} {HELD HEADER}
        }
    }
    if {[llength [lsort -unique $header]] != $width} {
        error "held: $path names a vector twice" {} {HELD HEADER}
    }

    # rows
    set pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set times {}
    for {set column 1} {$column < $width} {incr column} {
        set columns($column) {}
    }
    set previous ""
    foreach entry [lrange $lines 1 end] {
        lassign $entry number line
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "held: $path line $number has [llength $fields] fields, the header names $width" \
                {} {HELD WIDTH}
        }
        foreach field $fields {
            if {![regexp $pattern $field]} {
                error "held: $path line $number has a field that is not a number: $field" \
                    {} {HELD NUMBER}
            }
        }
        set time [expr {double([lindex $fields 0])}]
        if {$previous ne "" && $time < $previous} {
            error "held: $path line $number goes back in time" {} {HELD ORDER}
        }
        set previous $time
        lappend times $time
        for {set column 1} {$column < $width} {incr column} {
            lappend columns($column) [expr {double([lindex $fields $column])}]
        }
    }

    set values {}
    for {set column 1} {$column < $width} {incr column} {
        lappend values $columns($column)
    }
    return [dict create names [lrange $header 1 end] times $times columns $values]
}

# ---------------------------------------------------------------------------
# Figures of one column
# ---------------------------------------------------------------------------

proc ::held::peak {values} {
    set largest 0.0
    foreach value $values {
        set magnitude [expr {abs($value)}]
        if {$magnitude > $largest} {
            set largest $magnitude
        }
    }
    return $largest
}

# Largest value that |v| keeps for at least window seconds, with v taken as
# linear between samples. The window start sweeps between breakpoints, where
# either end meets a sample, and the best start inside each span is one of its
# ends or the point where the two interpolated ends are equal.
proc ::held::sustained {times values window} {
    if {!($window > 0)} {
        error "held: window $window is not positive" {} {HELD WINDOW}
    }
    if {[llength $times] != [llength $values]} {
        error "held: [llength $times] times for [llength $values] values" {} {HELD WIDTH}
    }
    if {[llength $times] < 2} {
        error "held: fewer than two samples" {} {HELD SHORT}
    }

    # magnitude, with a zero at every sign change
    set t {}
    set a {}
    set previous_time  ""
    set previous_value ""
    foreach time $times value $values {
        if {$previous_time ne "" && $previous_value * $value < 0} {
            set crossing [expr {$previous_time + ($time - $previous_time) \
                * $previous_value / ($previous_value - $value)}]
            set crossing [expr {min(max($crossing, $previous_time), $time)}]
            lappend t $crossing
            lappend a 0.0
        }
        lappend t $time
        lappend a [expr {abs($value)}]
        set previous_time  $time
        set previous_value $value
    }
    set first [lindex $t 0]
    set last  [lindex $t end]
    set stop  [expr {$last - $window}]
    if {$stop < $first} {
        error "held: run of [expr {$last - $first}] s is shorter than the window $window s" \
            {} {HELD SHORT}
    }

    # breakpoints of the window start
    set starts {}
    foreach time $t {
        if {$time <= $stop} {
            lappend starts $time
        }
        set shifted [expr {$time - $window}]
        if {$shifted >= $first} {
            lappend starts $shifted
        }
    }
    set starts [lsort -real -unique $starts]
    if {[llength $starts] < 2} {
        return [tcl::mathfunc::min {*}$a]
    }

    # sweep, with a rising queue of interior samples
    set best  -1.0
    set i     0
    set j     0
    set queue {}
    set head  0
    set tail  0
    set count [llength $t]
    set huge  [expr {1e300}]
    for {set k 0} {$k < [llength $starts] - 1} {incr k} {
        set s0  [lindex $starts $k]
        set s1  [lindex $starts [expr {$k + 1}]]
        set mid [expr {0.5 * ($s0 + $s1)}]

        while {$i + 2 < $count && [lindex $t [expr {$i + 1}]] <= $mid} {
            incr i
        }
        while {$j + 2 < $count && [lindex $t [expr {$j + 1}]] <= $mid + $window} {
            incr j
            set value [lindex $a $j]
            while {$tail > $head && [lindex $a [lindex $queue [expr {$tail - 1}]]] >= $value} {
                incr tail -1
            }
            if {$tail < [llength $queue]} {
                lset queue $tail $j
            } else {
                lappend queue $j
            }
            incr tail
        }
        while {$tail > $head && [lindex $queue $head] <= $i} {
            incr head
        }
        set interior [expr {$tail > $head ? [lindex $a [lindex $queue $head]] : $huge}]

        set ti  [lindex $t $i]
        set ai  [lindex $a $i]
        set ka  [expr {([lindex $a [expr {$i + 1}]] - $ai) / ([lindex $t [expr {$i + 1}]] - $ti)}]
        set tj  [lindex $t $j]
        set aj  [lindex $a $j]
        set ke  [expr {([lindex $a [expr {$j + 1}]] - $aj) / ([lindex $t [expr {$j + 1}]] - $tj)}]

        set candidates [list $s0 $s1]
        if {$ka != $ke} {
            set crossing [expr {$ti + ($aj - $ai + $ke * ($ti + $window - $tj)) / ($ka - $ke)}]
            if {$crossing > $s0 && $crossing < $s1} {
                lappend candidates $crossing
            }
        }
        foreach s $candidates {
            set start [expr {$ai + $ka * ($s - $ti)}]
            set end   [expr {$aj + $ke * ($s + $window - $tj)}]
            set low   [expr {min($interior, $start, $end)}]
            if {$low > $best} {
                set best $low
            }
        }
    }
    return [expr {max($best, 0.0)}]
}

# ---------------------------------------------------------------------------
# Worst column of a file
# ---------------------------------------------------------------------------

# The result holds the names read and the name and value of the worst peak
# and of the worst held column. Columns are taken in falling order of peak,
# and a column whose peak is below the best held value so far is skipped,
# since its held value cannot be larger. Ties go to the first column.
proc ::held::worst {path window} {
    set data    [read_data $path]
    set names   [dict get $data names]
    set times   [dict get $data times]
    set columns [dict get $data columns]

    set peaks {}
    set index 0
    foreach values $columns {
        lappend peaks [list $index [peak $values]]
        incr index
    }

    set peak_index  -1
    set peak_value  -1.0
    foreach entry $peaks {
        lassign $entry index value
        if {$value > $peak_value} {
            set peak_index $index
            set peak_value $value
        }
    }

    set held_index -1
    set held_value -1.0
    foreach entry [lsort -real -decreasing -index 1 $peaks] {
        lassign $entry index value
        if {$value < $held_value} {
            break
        }
        set value [sustained $times [lindex $columns $index] $window]
        if {$value > $held_value || ($value == $held_value && $index < $held_index)} {
            set held_index $index
            set held_value $value
        }
    }

    return [dict create \
        names $names \
        peak  [list [lindex $names $peak_index] $peak_value] \
        held  [list [lindex $names $held_index] $held_value]]
}
