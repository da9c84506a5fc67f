# ---------------------------------------------------------------------------
# powerup.test : measurement of the power-up deck on stand-in blocks
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ::powerup_test {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable cases   [file join $root tests cases]
    variable scratch [file join $root build tests powerup.[pid]]
    variable runs    [dict create]
}

# ---------------------------------------------------------------------------
# Runner
# ---------------------------------------------------------------------------

proc ::powerup_test::read_text {path what} {
    if {[catch {open $path r} channel]} {
        error "cannot read $what $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc ::powerup_test::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The stand-in and the supply parameter go after the title line. Overrides
# go last, before .end, where a later .param takes the place of the deck's
# own, as signoff places a row's conditions.
proc ::powerup_test::run_deck {standin vdd overrides} {
    variable root
    variable cases
    variable scratch

    set text  [read_text [file join $root benches powerup.sp] deck]
    set lines [split [string trimright $text \n] \n]
    if {[string tolower [string trim [lindex $lines end]]] ne ".end"} {
        error "the power-up deck does not end with .end"
    }
    set subcircuit [read_text [file join $cases powerup_$standin.spice] stand-in]

    set run [list [lindex $lines 0] [string trimright $subcircuit \n]]
    if {$vdd ne ""} {
        lappend run ".param vdd=$vdd"
    }
    lappend run {*}[lrange $lines 1 end-1]
    foreach {name value} $overrides {
        lappend run ".param $name=$value"
    }
    lappend run .end

    set folder [file join $scratch [join [list $standin $vdd {*}$overrides] _]]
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
proc ::powerup_test::run {standin {overrides {}} {vdd 1.8}} {
    variable runs
    set key [list $standin $overrides $vdd]
    if {![dict exists $runs $key]} {
        set code [catch {run_deck $standin $vdd $overrides} result]
        dict set runs $key [list $code $result]
    }
    lassign [dict get $runs $key] code result
    return -code $code $result
}

# Figures are the lines 'name = number'. An error line anywhere fails the
# run, since the control section goes on after one and still prints.
proc ::powerup_test::read_figures {output} {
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
proc ::powerup_test::local {script} {
    apply [list {} $script ::powerup_test]
}

proc ::powerup_test::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "figure $name missing"
    }
    return [dict get $figures $name]
}

# Figures off their expected values by more than the relative tolerance,
# as text
proc ::powerup_test::compare {figures expected tolerance} {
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

# The deck's own timing, written here. The supply rises in 10 ns, power-up
# point j starts at 10 ns + j*20 ns and after-reset point j at 105 ns +
# j*20 ns. Each is read over the 2 ns that end 0.5 ns before the next
# step, so a resistance that moves with time is read 18.5 ns into its point.
namespace eval ::powerup_test {
    variable labels  {0p1 0.1 0p9 0.9 1p7 1.7}
    variable t_first 10e-9
    variable t_after 105e-9
    variable t_point 20e-9
    variable t_read  18.5e-9
}

# Each label with its input and the instants of its two points, walked up
# when rising is 1 and down when it is 0
proc ::powerup_test::points {rising} {
    variable labels
    variable t_first
    variable t_after
    variable t_point
    variable t_read
    set points {}
    set level 0
    foreach {label vin} $labels {
        set j [expr {$rising ? $level : 2 - $level}]
        lappend points [list $label $vin \
            [expr {$t_first + $j*$t_point + $t_read}] \
            [expr {$t_after + $j*$t_point + $t_read}]]
        incr level
    }
    return $points
}

# out has 1 Gohm to vss in every stand-in, in parallel with the channel
proc ::powerup_test::with_off {ohm} {
    expr {1.0/(1.0/$ohm + 1e-9)}
}

# Expected figures of every label, from resistance scripts of vin and t
# before and after the off phase
proc ::powerup_test::expected {rising before after} {
    set expected [dict create]
    foreach point [points $rising] {
        lassign $point label vin t_powerup t_reset
        dict set expected ron_powerup_$label \
            [with_off [apply [list {vin t} [list expr $before]] $vin $t_powerup]]
        dict set expected ron_after_reset_$label \
            [with_off [apply [list {vin t} [list expr $after]] $vin $t_reset]]
    }
    return $expected
}

proc ::powerup_test::drives {before after} {
    set expected [dict create]
    foreach label {0p1 0p9 1p7} {
        dict set expected drive_powerup_$label $before
        dict set expected drive_after_reset_$label $after
    }
    return $expected
}

# ---------------------------------------------------------------------------
# Stand-in blocks
# ---------------------------------------------------------------------------

test powerup-1.1 {a bootstrap recharged within the 20 ns low phase reads 300 ohm after it} -body {
    ::powerup_test::local {
        set figures [run within]
        list [compare $figures [expected 1 {1e6} {300.0}] 1e-3] \
            [compare $figures [drives 0.5 2.3] 1e-3] \
            [compare $figures [list ron_powerup [with_off 1e6] ron_after_reset 300.0] 1e-3]
    }
} -result {{} {} {}}

test powerup-1.2 {a bootstrap recharged just past the 20 ns low phase stays at 1 Mohm} -body {
    ::powerup_test::local {
        set figures [run past]
        # C_B reaches 20/20.5 of vdd, so the gate sits at 0.5 + 1.8*20/20.5 V
        list [compare $figures [expected 1 {1e6} {1e6}] 1e-3] \
            [compare $figures [drives 0.5 [expr {0.5 + 1.8*20/20.5}]] 1e-3] \
            [compare $figures [list ron_after_reset [with_off 1e6]] 1e-3]
    }
} -result {{} {} {}}

test powerup-1.3 {ron rising with the input, walked up, peaks at 1.7 V} -body {
    ::powerup_test::local {
        set figures [run rising {rising 1}]
        list [compare $figures [expected 1 {1e5*(1 + $vin)} {200 + 100*$vin}] 1e-3] \
            [compare $figures [list ron_powerup [with_off 2.7e5] ron_powerup_vin 1.7 \
                ron_after_reset 370.0 ron_after_reset_vin 1.7] 1e-3]
    }
} -result {{} {}}

test powerup-1.4 {ron rising with the input, walked down, peaks at 1.7 V} -body {
    ::powerup_test::local {
        set figures [run rising {rising 0}]
        list [compare $figures [expected 0 {1e5*(1 + $vin)} {200 + 100*$vin}] 1e-3] \
            [compare $figures [list ron_powerup [with_off 2.7e5] ron_powerup_vin 1.7 \
                ron_after_reset 370.0 ron_after_reset_vin 1.7] 1e-3]
    }
} -result {{} {}}

test powerup-1.5 {ron falling with the input, walked up, peaks at 0.1 V} -body {
    ::powerup_test::local {
        set figures [run falling {rising 1}]
        list [compare $figures [expected 1 {1e5*(2 - $vin)} {400 - 100*$vin}] 1e-3] \
            [compare $figures [list ron_powerup [with_off 1.9e5] ron_powerup_vin 0.1 \
                ron_after_reset 390.0 ron_after_reset_vin 0.1] 1e-3]
    }
} -result {{} {}}

test powerup-1.6 {ron falling with the input, walked down, peaks at 0.1 V} -body {
    ::powerup_test::local {
        set figures [run falling {rising 0}]
        list [compare $figures [expected 0 {1e5*(2 - $vin)} {400 - 100*$vin}] 1e-3] \
            [compare $figures [list ron_powerup [with_off 1.9e5] ron_powerup_vin 0.1 \
                ron_after_reset 390.0 ron_after_reset_vin 0.1] 1e-3]
    }
} -result {{} {}}

test powerup-1.7 {a resistance growing with time is read 18.5 ns into each point} -body {
    ::powerup_test::local {
        set figures [run ageing]
        # 1.7 V after the reset: 300 * (1 + 1e6 * 163.5 ns) = 349.05 ohm
        list [compare $figures [expected 1 {1e5*(1 + 1e6*$t)} {300*(1 + 1e6*$t)}] 1e-3] \
            [compare $figures {ron_after_reset 349.05 ron_after_reset_vin 1.7} 1e-3]
    }
} -result {{} {}}

test powerup-1.8 {a channel that never conducts reads the 1 Gohm of out to vss} -body {
    ::powerup_test::local {
        set figures [run dead]
        compare $figures {ron_powerup 1e9 ron_after_reset 1e9} 1e-3
    }
} -result {}

# ---------------------------------------------------------------------------
# Broken inputs
# ---------------------------------------------------------------------------

test powerup-2.1 {a block whose out conducts nowhere fails} -body {
    ::powerup_test::run open
} -returnCodes error -match glob -result {ngspice: *}

test powerup-2.2 {a channel that conducts backwards fails} -body {
    ::powerup_test::run negative
} -returnCodes error -match glob -result {ngspice: *conducts backwards*}

test powerup-2.3 {a channel without a gate node fails} -body {
    ::powerup_test::run no_gate
} -returnCodes error -match glob -result {ngspice: *xswitch3.gate*}

test powerup-2.4 {a netlist without the block fails} -body {
    ::powerup_test::run missing
} -returnCodes error -match glob -result {ngspice: *unknown subckt*}

test powerup-2.5 {a garbled block fails} -body {
    ::powerup_test::run garbled
} -returnCodes error -match glob -result {ngspice: *}

test powerup-2.6 {a run without the supply parameter fails} -body {
    ::powerup_test::run within {} ""
} -returnCodes error -match glob -result {ngspice: *}

test powerup-2.7 {a stand-in file that does not exist fails} -body {
    ::powerup_test::run nofile
} -returnCodes error -match glob -result {cannot read stand-in *powerup_nofile.spice}

file delete -force $::powerup_test::scratch

cleanupTests
