# ---------------------------------------------------------------------------
# spec.tcl : spec file reader and corner list
# ---------------------------------------------------------------------------

namespace eval ::spec {

    # A pair is {low high}, low below high and both within the limits; holds
    # is a value it must contain and grid the step both ends sit on. A high
    # limit that is a key's name stands for that key's high end, and open
    # leaves the high limit itself out of the range.
    variable keys {
        channels    choice  -      -      {4 8 16}
        vdd         pair    1.2    2.0    {holds 1.8}
        temp        pair    -55    150    {holds 27}
        process     names   -      -      {tt ss ff sf fs}
        vin         pair    0      vdd    {grid 0.05}
        ron_max     number  10     1e5    -
        ron_margin  number  0      0.9    open
        c_sample    number  1e-13  1e-10  -
        mim_units   choice  -      -      {1 4 9 16}
        decap       number  0      1e-10  -
    }

    # typical corner: process, vdd, temp
    variable typical {tt 1.8 27}

    # slack allowed on a grid, V
    variable slack 1e-9

    variable decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------

# Kind, low, high and rule of a key, empty for an unknown key.
proc ::spec::row {key} {
    variable keys
    foreach {name kind low high rule} $keys {
        if {$name eq $key} {
            return [list $kind $low $high $rule]
        }
    }
    return {}
}

# Tcl takes nan, inf and hexadecimal as doubles, so a number must be written
# in decimal and stay finite once read.
proc ::spec::number {what text} {
    variable decimal
    if {![regexp $decimal $text]} {
        if {[regexp -nocase {^[-+]?(nan|inf)} $text]} {
            error "$what is not a finite number: $text"
        }
        if {[string is double -strict $text]} {
            error "$what is not a decimal number: $text"
        }
        error "$what is not a number: $text"
    }
    set value [scan $text %g]
    if {abs($value) > 1.7976931348623157e308} {
        error "$what is not a finite number: $text"
    }
    return $value
}

# The number as written, unless Tcl would read it otherwise (08 as octal).
proc ::spec::kept {text value} {
    if {[string is double -strict $text]} {
        return $text
    }
    return $value
}

proc ::spec::check_choice {key text low high choices} {
    if {![regexp {^[-+]?[0-9]+$} $text]} {
        error "$key is not an integer: $text"
    }
    if {$text ni $choices} {
        error "$key $text is not one of $choices"
    }
    return $text
}

proc ::spec::check_names {key text low high names} {
    if {![string is list $text]} {
        error "$key is not a list of names: $text"
    }
    if {[llength $text] == 0} {
        error "$key names no corner"
    }
    set seen {}
    foreach name $text {
        if {$name ni $names} {
            error "$key name $name is not one of $names"
        }
        if {$name in $seen} {
            error "$key names $name twice"
        }
        lappend seen $name
    }
    return $seen
}

proc ::spec::check_number {key text low high rule} {
    set value [number $key $text]
    if {$value < $low} {
        error "$key $text is below $low"
    }
    if {$rule eq "open" && $value >= $high} {
        error "$key $text is not below $high"
    }
    if {$value > $high} {
        error "$key $text is above $high"
    }
    return [kept $text $value]
}

# A high limit that names another key is left to check_cross.
proc ::spec::check_pair {key text low high rule} {
    variable slack

    if {![string is list $text] || [llength $text] != 2} {
        error "$key needs two numbers {low high}: $text"
    }
    lassign $text first second
    set bottom [number "$key low end" $first]
    set top    [number "$key high end" $second]
    if {$bottom < $low} {
        error "$key low end $first is below $low"
    }
    if {[string is double -strict $high] && $top > $high} {
        error "$key high end $second is above $high"
    }
    if {$bottom >= $top} {
        error "$key low end $first is not below its high end $second"
    }
    if {[dict exists $rule holds]} {
        set held [dict get $rule holds]
        if {$held < $bottom || $held > $top} {
            error "$key range $first to $second does not hold $held"
        }
    }
    if {[dict exists $rule grid]} {
        set grid [dict get $rule grid]
        foreach end {low high} written [list $first $second] value [list $bottom $top] {
            if {abs($value - round($value / $grid) * $grid) > $slack} {
                error "$key $end end $written is off the [format %g [expr {$grid * 1e3}]] mV grid"
            }
        }
    }
    return [list [kept $first $bottom] [kept $second $top]]
}

# A pair whose high limit names another key, once every key is read.
proc ::spec::check_cross {key values limit} {
    set end [lindex [dict get $values $key] 1]
    set top [lindex [dict get $values $limit] 1]
    if {$end > $top} {
        error "$key high end $end is above the high end of $limit, $top"
    }
}

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

proc ::spec::read {path} {
    variable keys

    if {![file isfile $path] || ![file readable $path]
            || [catch {open $path r} channel]} {
        error "cannot read spec file $path"
    }
    fconfigure $channel -encoding utf-8
    set text [::read $channel]
    close $channel
    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }
    set lines [split $text \n]

    # lines
    set values [dict create]
    set where  [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![info complete $line]} {
            error "$path:$number: unbalanced braces or quotes: $line"
        }
        if {![string is list $line]} {
            error "$path:$number: not a Tcl list: $line"
        }
        if {[llength $line] != 2} {
            set count [llength $line]
            error "$path:$number: expected a key and a value, got $count\
                element[expr {$count == 1 ? "" : "s"}]: $line"
        }
        lassign $line key value
        set row [row $key]
        if {$row eq ""} {
            error "$path:$number: unknown key $key"
        }
        if {[dict exists $where $key]} {
            error "$path:$number: key $key is given twice, first on line [dict get $where $key]"
        }
        dict set where $key $number

        lassign $row kind low high rule
        if {[catch {check_$kind $key $value $low $high $rule} checked]} {
            error "$path:$number: $checked"
        }
        dict set values $key $checked
    }

    # missing keys, on the last line
    set missing {}
    foreach {key kind low high rule} $keys {
        if {![dict exists $values $key]} {
            lappend missing $key
        }
    }
    set last [expr {max(1, [llength $lines])}]
    if {[llength $missing] == 1} {
        error "$path:$last: key [lindex $missing 0] is missing"
    } elseif {[llength $missing] > 1} {
        error "$path:$last: keys [join $missing {, }] are missing"
    }

    # checks across keys
    foreach {key kind low high rule} $keys {
        if {$kind eq "pair" && ![string is double -strict $high]
                && [catch {check_cross $key $values $high} message]} {
            error "$path:[dict get $where $key]: $message"
        }
    }

    set spec [dict create]
    foreach {key kind low high rule} $keys {
        dict set spec $key [dict get $values $key]
    }
    return $spec
}

# ---------------------------------------------------------------------------
# Corners and inputs
# ---------------------------------------------------------------------------

proc ::spec::corner_name {process vdd temp} {
    set supply [string map {. v} [format %.2f $vdd]]
    set degrees [string map {- m . p} [format %g $temp]]
    return ${process}_${supply}_$degrees
}

# The typical corner comes first and is kept once if the ranges repeat it.
# Two corners of different values that round to one name stop the list,
# since each corner's tables are filed under its name.
proc ::spec::corners {spec} {
    variable typical

    lassign $typical process vdd temp
    set corners [list [dict create name [corner_name $process $vdd $temp] \
        process $process vdd $vdd temp $temp]]
    foreach process [dict get $spec process] {
        foreach vdd [dict get $spec vdd] {
            foreach temp [dict get $spec temp] {
                lappend corners [dict create name [corner_name $process $vdd $temp] \
                    process $process vdd $vdd temp $temp]
            }
        }
    }

    set kept  {}
    set names [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        if {[dict exists $names $name]} {
            set other [dict get $names $name]
            if {[dict get $other vdd] != [dict get $corner vdd]
                    || [dict get $other temp] != [dict get $corner temp]} {
                error "spec: corners at [dict get $other vdd] V [dict get $other temp] C and\
                    [dict get $corner vdd] V [dict get $corner temp] C share the name $name"
            }
            continue
        }
        dict set names $name $corner
        lappend kept $corner
    }
    return $kept
}

# The sweep steps on the grid of vin's row.
proc ::spec::inputs {spec} {
    set step [dict get [lindex [row vin] 3] grid]
    lassign [dict get $spec vin] low high
    set first [expr {round($low / $step)}]
    set last  [expr {round($high / $step)}]
    set inputs {}
    for {set index $first} {$index <= $last} {incr index} {
        lappend inputs [format %.2f [expr {$index * $step}]]
    }
    return $inputs
}
