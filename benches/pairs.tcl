# ---------------------------------------------------------------------------
# pairs.tcl : pair-voltage table of the channel switch
# ---------------------------------------------------------------------------

namespace eval ::pairs {
    variable root        [file dirname [file dirname [file normalize [info script]]]]
    variable cell        ronmux_sw
    variable netlist     cells/ronmux_sw.spice
    variable stimulus    benches/pairs_sw.sp
    variable output      build/pairs
    variable corner      tt
    variable temperature 27
    variable supplies    {1.62 1.98}
    variable inputs      {0.1 1.7}
    variable states      {off {phase 1} {phase 2} turn-on}

    # timing, in seconds
    variable t_off       20e-9
    variable t_boost     2e-9
    variable t_on        20e-9
    variable t_edge      100e-12
    variable t_window    3e-9
    variable step        1e-11
    variable limit       2e-11

    # out must start within this of the other end of the range
    variable start_error 0.02
}

source [file join $::pairs::root benches stress.tcl]

# ---------------------------------------------------------------------------
# Instants
# ---------------------------------------------------------------------------

# Sample times of the fixed states and the windows of the turn-on state. The
# off and phase 1 states are read where the next edge starts.
proc ::pairs::instants {} {
    variable t_off
    variable t_boost
    variable t_on
    variable t_window

    set phase1 $t_off
    set phase2 [expr {$t_off + $t_boost}]
    return [dict create \
        off       $phase1 \
        {phase 1} $phase2 \
        {phase 2} [expr {$t_off + $t_on}] \
        windows   [list [list $phase1 [expr {$phase1 + $t_window}]] \
                        [list $phase2 [expr {$phase2 + $t_window}]]]]
}

# out starts at the other end of the range
proc ::pairs::start {input} {
    return [expr {$input < 0.9 ? 1.7 : 0.1}]
}

proc ::pairs::stop {} {
    variable t_off
    variable t_on
    return [expr {$t_off + $t_on}]
}

# ---------------------------------------------------------------------------
# Sampling
# ---------------------------------------------------------------------------

# Index of the last time at or before t, by bisection.
proc ::pairs::locate {times t} {
    set low  0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Value at t, linear between samples. A time outside the run is an error.
proc ::pairs::sample {times values t} {
    if {[llength $times] != [llength $values]} {
        error "pairs: [llength $times] times for [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "pairs: fewer than two samples"
    }
    set first [lindex $times 0]
    set last  [lindex $times end]
    if {$t < $first || $t > $last} {
        error "pairs: time $t s is outside the run, $first to $last s"
    }

    set k  [locate $times $t]
    set t0 [lindex $times $k]
    set t1 [lindex $times [expr {$k + 1}]]
    set v0 [lindex $values $k]
    set v1 [lindex $values [expr {$k + 1}]]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Signed value of largest magnitude over the windows, as a list of value and
# time. The ends of each window are sampled too. Ties go to the earlier time.
proc ::pairs::peak {times values windows} {
    if {[llength $windows] == 0} {
        error "pairs: no window to search"
    }
    set best_value ""
    set best_time  ""
    foreach window [lsort -real -index 0 $windows] {
        lassign $window from to
        if {!($to > $from)} {
            error "pairs: window $from to $to s is empty"
        }
        set points [list [list $from [sample $times $values $from]]]
        for {set k [expr {[locate $times $from] + 1}]} {$k < [llength $times]} {incr k} {
            set time [lindex $times $k]
            if {$time >= $to} {
                break
            }
            lappend points [list $time [lindex $values $k]]
        }
        lappend points [list $to [sample $times $values $to]]

        foreach point $points {
            lassign $point time value
            if {$best_value eq "" || abs($value) > abs($best_value)
                    || (abs($value) == abs($best_value) && $time < $best_time)} {
                set best_value $value
                set best_time  $time
            }
        }
    }
    return [list $best_value $best_time]
}

# States of every vector of a wrdata file. The result maps each vector to a
# dict of state and value. Every vector of the deck must be in the data.
proc ::pairs::read_states {path columns instants} {
    set data  [::held::read_data $path]
    set names [dict get $data names]
    set read    [lsort $names]
    set written [lsort [dict keys $columns]]
    if {$read ne $written} {
        error "pairs: $path holds the vectors {$read}, the deck wrote {$written}"
    }

    set times  [dict get $data times]
    set result [dict create]
    foreach name $names values [dict get $data columns] {
        set figures [dict create]
        foreach state {off {phase 1} {phase 2}} {
            dict set figures $state [sample $times $values [dict get $instants $state]]
        }
        dict set figures turn-on [lindex [peak $times $values [dict get $instants windows]] 0]
        dict set result $name $figures
    }
    return $result
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

proc ::pairs::library {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the sky130 models cannot be found"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read the model library $path"
    }
    return $path
}

# Folder name of one run, such as vdd_1v62_in_0v10.
proc ::pairs::folder {supply input} {
    return [string map {. v} [format "vdd_%.2f_in_%.2f" $supply $input]]
}

proc ::pairs::write_header {path supply input} {
    variable corner
    variable temperature
    variable t_off
    variable t_boost
    variable t_edge

    set channel [open $path w]
    puts $channel "* models and parameters of one pairs run, written by benches/pairs.tcl"
    puts $channel ".lib [library] $corner"
    puts $channel ".temp $temperature"
    puts $channel ".param vdd     = $supply"
    puts $channel ".param vin     = $input"
    puts $channel ".param vstart  = [start $input]"
    puts $channel ".param t_off   = $t_off"
    puts $channel ".param t_boost = $t_boost"
    puts $channel ".param t_edge  = $t_edge"
    close $channel
}

# Run the stress deck writer and simulation with this bench's stimulus and
# times, and put the stress settings back afterwards.
proc ::pairs::with_stress {body} {
    variable stimulus
    variable step
    variable limit

    set settings [list stimulus $stimulus step $step stop [stop] limit $limit]
    set saved {}
    foreach {name value} $settings {
        lappend saved $name [set ::stress::$name]
        set ::stress::$name $value
    }
    try {
        uplevel 1 $body
    } finally {
        foreach {name value} $saved {
            set ::stress::$name $value
        }
    }
}

# out must sit at the other end of the range until phase 1, or the turn-on is
# not full-scale. It is read from the drain-source voltage of a device
# between in and out.
proc ::pairs::check_start {circuit figures input} {
    variable start_error

    set expected [expr {$input - [start $input]}]
    set checked 0
    foreach device [dict get $circuit devices] {
        set ends [lsort [list [dict get $device drain] [dict get $device source]]]
        if {$ends ne {in out}} {
            continue
        }
        set vector [string tolower [regsub -all {[^A-Za-z0-9_]} [dict get $device name] _]]_vds
        set vds [dict get $figures $vector off]
        set sign [expr {[dict get $device drain] eq "in" ? 1 : -1}]
        if {abs($sign * $vds - $expected) > $start_error} {
            error [format "pairs: out is %.3f V from in at the end of the off phase, not %.3f V" \
                [expr {$sign * $vds}] $expected]
        }
        incr checked
    }
    if {$checked == 0} {
        error "pairs: no device between in and out to check the start of out"
    }
}

# One transient. The result is a list of table rows.
proc ::pairs::run {dir netlist circuit supply input} {
    variable cell
    variable states

    file mkdir $dir
    set header [file join $dir header.sp]
    write_header $header $supply $input
    with_stress {
        set columns [::stress::write_deck $dir $header $netlist $cell $circuit]
        set data    [::stress::simulate $dir]
    }
    set figures [read_states $data $columns [instants]]
    check_start $circuit $figures $input

    set rows {}
    foreach device [dict get $circuit devices] {
        set name [dict get $device name]
        set base [string tolower [regsub -all {[^A-Za-z0-9_]} $name _]]
        foreach state $states {
            set row [list $name [dict get $device model] $supply $input $state]
            foreach pair {vgs vgd vds} {
                lappend row [dict get $figures ${base}_$pair $state]
            }
            lappend rows $row
        }
    }
    return $rows
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

proc ::pairs::table {rows} {
    set lines [list \
        "| device | model | supply (V) | input (V) | state | vgs (V) | vgd (V) | vds (V) |" \
        "|---|---|---|---|---|---|---|---|"]

    # devices in netlist order, each with all its runs
    set names {}
    foreach row $rows {
        if {[lindex $row 0] ni $names} {
            lappend names [lindex $row 0]
        }
    }
    foreach name $names {
        foreach row [lsearch -all -inline -exact -index 0 $rows $name] {
            lassign $row name model supply input state vgs vgd vds
            lappend lines [format "| %s | %s | %.2f | %.2f | %s | %.2f | %.2f | %.2f |" \
                $name [regsub {^sky130_fd_pr__} $model ""] $supply $input $state $vgs $vgd $vds]
        }
    }
    return $lines
}

# Largest magnitude of each state, with the device, pair, supply and input.
# Ties go to the first row.
proc ::pairs::largest {rows} {
    variable states
    set result [dict create]
    foreach state $states {
        set best ""
        foreach row $rows {
            lassign $row name model supply input row_state
            if {$row_state ne $state} {
                continue
            }
            foreach pair {vgs vgd vds} value [lrange $row 5 7] {
                if {$best eq "" || abs($value) > abs([lindex $best 0])} {
                    set best [list $value $name $pair $supply $input]
                }
            }
        }
        if {$best eq ""} {
            error "pairs: no row in state $state"
        }
        dict set result $state $best
    }
    return $result
}

proc ::pairs::summary {rows} {
    set parts {}
    dict for {state best} [largest $rows] {
        lassign $best value name pair supply input
        lappend parts [format "%s %.2f V (%s %s, %.2f V supply, %.2f V in)" \
            $state [expr {abs($value)}] $name $pair $supply $input]
    }
    return "Largest magnitude per state: [join $parts {; }]."
}

proc ::pairs::document {rows netlist} {
    variable corner
    variable temperature
    variable t_boost
    variable t_window

    set lines [list \
        "# Pair voltages of $::pairs::cell" \
        "" \
        "This file is generated by benches/pairs.tcl (make pairs). It is not edited by hand." \
        "" \
        [format "The following table gives the gate-source, gate-drain and drain-source\
            voltages of every device of %s with sky130 %s models at %s C, stiff\
            input sources and out starting at the other end of the range. off is\
            read as phase 1 rises, phase 1 as phase 2 rises %.0f ns later, phase 2 at\
            the end of the on time, and turn-on is the signed value of largest\
            magnitude within %.0f ns of either rise." \
            $netlist $corner $temperature [expr {$t_boost * 1e9}] [expr {$t_window * 1e9}]] \
        ""]
    lappend lines {*}[table $rows] "" [summary $rows]
    return $lines
}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

proc ::pairs::main {argv} {
    variable root
    variable cell
    variable netlist
    variable output
    variable supplies
    variable inputs

    # netlist
    if {[llength $argv] > 1} {
        error "usage: tclsh benches/pairs.tcl ?netlist?"
    }
    if {[llength $argv]} {
        set shown [lindex $argv 0]
        set path  [file normalize $shown]
    } else {
        set shown $netlist
        set path  [file join $root $netlist]
    }
    set circuit [::stress::read_netlist $path $cell]
    library

    # runs
    set base [file join $root $output]
    file mkdir $base
    file delete -force [file join $base pairs.md]
    set rows {}
    foreach supply $supplies {
        foreach input $inputs {
            set dir [file join $base [folder $supply $input]]
            file delete -force $dir
            lappend rows {*}[run $dir $path $circuit $supply $input]
        }
    }

    # table
    set lines [document $rows $shown]
    set channel [open [file join $base pairs.md] w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::pairs::main $::argv} message]} {
        puts stderr "pairs: $message"
        exit 1
    }
}
