# ---------------------------------------------------------------------------
# ron.test : measurement of the block ron deck on stand-in blocks
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ::ron_test {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable cases   [file join $root tests cases]
    variable scratch [file join $root build tests ron.[pid]]
    variable runs    [dict create]
}

# ---------------------------------------------------------------------------
# Runner
# ---------------------------------------------------------------------------

proc ::ron_test::read_text {path what} {
    if {[catch {open $path r} channel]} {
        error "cannot read $what $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc ::ron_test::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The stand-in, the supply and the temperature go after the title line, where
# signoff puts its header and netlist. An empty vdd or temp leaves it out.
proc ::ron_test::run_deck {standin vdd temp} {
    variable root
    variable cases
    variable scratch

    set lines [split [string trimright [read_text [file join $root benches ron.sp] deck] \n] \n]
    set subcircuit [read_text [file join $cases ron_$standin.spice] stand-in]
    set run [list [lindex $lines 0] [string trimright $subcircuit \n]]
    if {$vdd ne ""} {
        lappend run ".param vdd=$vdd"
    }
    if {$temp ne ""} {
        lappend run ".temp $temp"
    }
    lappend run {*}[lrange $lines 1 end]

    set folder [file join $scratch [join [list $standin $vdd $temp] _]]
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder .spiceinit] "set num_threads=1\n"
    write_text [file join $folder run.sp] "[join $run \n]\n"

    # ngspice reads .spiceinit from the folder it starts in
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp 2>@1} output options]
    cd $here

    if {$status} {
        regsub {\nchild process exited abnormally$} $output {} output
        read_figures $output
        error "ngspice failed: [lindex [dict get $options -errorcode] end]"
    }
    return [read_figures $output]
}

# Each run is made once and kept, with its error, for every test that reads it.
proc ::ron_test::run {standin {vdd 1.8} {temp 27}} {
    variable runs
    set key [list $standin $vdd $temp]
    if {![dict exists $runs $key]} {
        set code [catch {run_deck $standin $vdd $temp} result]
        dict set runs $key [list $code $result]
    }
    lassign [dict get $runs $key] code result
    return -code $code $result
}

# Figures are the lines 'name = number'. An error line anywhere fails the
# run, since the control section goes on after one and still prints.
proc ::ron_test::read_figures {output} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set figures [dict create]
    set errors  {}
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (.*)$} $line -> name value]} {
            if {![regexp $number $value]} {
                error "unparsed figure: $line"
            }
            if {[dict exists $figures $name]} {
                error "figure $name printed twice"
            }
            dict set figures $name $value
        } elseif {[regexp -nocase {error} $line]} {
            lappend errors $line
        }
    }
    if {[llength $errors]} {
        error "ngspice: [lindex $errors 0]"
    }
    return $figures
}

# A test body runs here, so that its variables stay its own and the
# procedures above are reached by their short names.
proc ::ron_test::local {script} {
    apply [list {} $script ::ron_test]
}

proc ::ron_test::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "figure $name missing"
    }
    return [dict get $figures $name]
}

# Figures off their expected values by more than the tolerance, as text.
# The tolerance is relative, since ngspice's own error grows with the
# resistance read.
proc ::ron_test::compare {figures expected tolerance} {
    set misses {}
    dict for {name value} $expected {
        set got [figure $figures $name]
        if {abs($got - $value) > $tolerance * max(abs($value), 1.0)} {
            lappend misses "$name = $got, not [format %.6g $value]"
        }
    }
    return $misses
}

# ---------------------------------------------------------------------------
# Timing of the deck
# ---------------------------------------------------------------------------

# The deck's own timing, written here. Point j of channel k starts at
# k*period + t_start + j*t_point, the end point also after t_hold. The two
# 2 ns windows end 0.5 ns before the swing and before the next point, so a
# resistance that moves with time is read at the start plus 13.5 ns.
namespace eval ::ron_test {
    variable labels   {0p1 0p2 0p3 0p4 0p5 0p6 0p7 0p8 0p9 1p0 1p1 1p2 1p3 1p4 1p5 1p6 1p7 end}
    variable t_start  35e-9
    variable t_point  20e-9
    variable t_read   13.5e-9
    variable t_edge   0.1e-9
    variable t_settle 10e-9
    variable t_track  5e-6
}

proc ::ron_test::hold {hot} {
    variable t_start
    variable t_point
    variable t_settle
    variable t_track
    if {!$hot} {
        return $t_settle
    }
    # the track of the end point ends 0.5 ns after the read of its last window
    expr {$t_track + 0.5e-9 - ($t_start - 20e-9) - 18*$t_point}
}

proc ::ron_test::period {hot} {
    variable t_start
    variable t_point
    variable t_edge
    expr {$t_start + 18*$t_point + [hold $hot] + $t_edge}
}

# Each point as {name vin time}, in the order of the deck
proc ::ron_test::points {hot} {
    variable labels
    variable t_start
    variable t_point
    variable t_read
    set points {}
    for {set k 0} {$k < 8} {incr k} {
        set j 0
        foreach label $labels {
            set time [expr {$k*[period $hot] + $t_start + $j*$t_point + $t_read}]
            if {$label eq "end"} {
                set vin  0.9
                set time [expr {$time + [hold $hot]}]
            } else {
                set vin [string map {p .} $label]
            }
            lappend points [list ron_c${k}_$label $k $vin $time]
            incr j
        }
    }
    return $points
}

# Expected figures of every point, from a resistance script of k, vin and t
proc ::ron_test::expected {hot script} {
    set expected [dict create]
    foreach point [points $hot] {
        lassign $point name k vin t
        dict set expected $name [apply [list {k vin t} [list expr $script]] $k $vin $t]
    }
    return $expected
}

# ---------------------------------------------------------------------------
# Stand-in blocks
# ---------------------------------------------------------------------------

test ron-1.1 {500 ohm channels read 500 ohm at every point, with no tracking error} -body {
    ::ron_test::local {
        set figures [run resistor]
        list [compare $figures [expected 0 {500.0}] 1e-3] \
            [compare $figures {ron_max 500.0 ron_end_max 500.0 t_track_us 0.3845} 1e-3] \
            [expr {[figure $figures track_error_mv] < 0.01}]
    }
} -result {{} {} 1}

test ron-1.2 {ron rising with channel and input peaks at channel 7 and 1.7 V} -body {
    ::ron_test::local {
        set figures [run rising]
        # ron = 400 + 20*k + 200*vin; ron_max = 400 + 140 + 340 = 880 ohm
        list [compare $figures [expected 0 {400 + 20*$k + 200*$vin}] 1e-3] \
            [compare $figures {ron_max 880.0 ron_max_channel 7 ron_max_vin 1.7} 1e-3]
    }
} -result {{} {}}

test ron-1.3 {ron falling with channel and input peaks at channel 0 and 0.1 V} -body {
    ::ron_test::local {
        set figures [run falling]
        # ron = 800 - 20*k - 200*vin; ron_max = 800 - 20 = 780 ohm
        list [compare $figures [expected 0 {800 - 20*$k - 200*$vin}] 1e-3] \
            [compare $figures {ron_max 780.0 ron_max_channel 0 ron_max_vin 0.1} 1e-3]
    }
} -result {{} {}}

test ron-1.4 {a channel just past the 1000 ohm limit reads past it} -body {
    ::ron_test::local {
        set figures [run past_limit]
        list [compare $figures {ron_max 1005.0 ron_max_channel 6} 1e-3] \
            [expr {[figure $figures ron_max] > 1000}]
    }
} -result {{} 1}

test ron-1.5 {a resistance growing with time is read at each point's instant} -body {
    ::ron_test::local {
        set figures [run ageing]
        # ron = 500 + 1e7*t; the last end point, channel 7 at
        # 7*405.1n + 35n + 17*20n + 10n + 13.5n = 3234.2 ns, gives 532.342 ohm
        list [compare $figures [expected 0 {500 + 1e7*$t}] 1e-3] \
            [compare $figures {ron_max 532.342 ron_max_channel 7 ron_max_vin 0.9} 1e-3] \
            [compare $figures {t_track_us 0.3845} 1e-3]
    }
} -result {{} {} {}}

test ron-1.6 {at 125 C the end point of each channel closes a 5 us track} -body {
    ::ron_test::local {
        set figures [run ageing 1.8 125]
        # t_hold = 5u + 0.5n - 15n - 360n = 4625.5 ns, period 5020.6 ns
        # ron_c0_end = 500 + 1e7*(35n + 340n + 4625.5n + 13.5n) = 550.14 ohm
        # ron_c7_end = 500 + 1e7*(7*5020.6n + 5014n) = 901.582 ohm
        list [compare $figures [expected 1 {500 + 1e7*$t}] 1e-3] \
            [compare $figures {ron_c0_end 550.14 ron_c7_end 901.582 ron_end_max 901.582} 1e-3] \
            [compare $figures {ron_max 901.582 ron_max_channel 7 t_track_us 5.0} 1e-3]
    }
} -result {{} {} {}}

test ron-1.7 {a channel that conducts at every address shows as tracking error} -body {
    ::ron_test::local {
        set figures [run stuck]
        # channel 0 at 0.9 V in parallel with channel 3 at 0.1 V: 250 ohm,
        # and out half-way between, 400 mV off the input
        list [compare $figures {ron_c3_0p1 250.0 ron_c0_0p1 500.0} 1e-3] \
            [compare $figures {track_error_mv 400.0} 1e-2]
    }
} -result {{} {}}

test ron-1.8 {a channel that never conducts reads past the limit} -body {
    ::ron_test::local {
        set figures [run dead]
        # out floats and the probe current swings it by 182 mV per half point
        list [expr {[figure $figures ron_max] > 2000}] [figure $figures ron_max_channel] \
            [expr {[figure $figures track_error_mv] > 100}]
    }
} -result {1 5 1}

# ---------------------------------------------------------------------------
# Broken inputs
# ---------------------------------------------------------------------------

test ron-2.1 {a netlist without the block fails} -body {
    ::ron_test::run missing
} -returnCodes error -match glob -result {ngspice: *unknown subckt*}

test ron-2.2 {a garbled block fails} -body {
    ::ron_test::run garbled
} -returnCodes error -match glob -result {ngspice: *}

test ron-2.3 {a run without the supply parameter fails} -body {
    ::ron_test::run resistor ""
} -returnCodes error -match glob -result {ngspice: *}

test ron-2.4 {a run without a temperature fails, since the deck cannot tell the corner} -body {
    ::ron_test::run resistor 1.8 ""
} -returnCodes error -match glob -result {ngspice: *temp*}

test ron-2.5 {a stand-in file that does not exist fails} -body {
    ::ron_test::run nofile
} -returnCodes error -match glob -result {cannot read stand-in *ron_nofile.spice}

file delete -force $::ron_test::scratch

cleanupTests
