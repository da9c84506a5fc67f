# ---------------------------------------------------------------------------
# benches.test : measurements of the ron, track, off and refresh decks
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ::benches_test {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable cases   [file join $root tests cases]
    variable scratch [file join $root build tests benches.[pid]]
    variable runs    [dict create]
}

# ---------------------------------------------------------------------------
# Runner
# ---------------------------------------------------------------------------

proc ::benches_test::read_text {path what} {
    if {[catch {open $path r} channel]} {
        error "cannot read $what $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc ::benches_test::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The stand-in and the supply parameter go after the title line. Overrides
# go last, before .end, where a later .param takes the place of the deck's
# own.
proc ::benches_test::run_deck {deck standin vdd overrides} {
    variable root
    variable cases
    variable scratch

    set text  [read_text [file join $root benches $deck.sp] deck]
    set lines [split [string trimright $text \n] \n]
    if {[string tolower [string trim [lindex $lines end]]] ne ".end"} {
        error "deck $deck does not end with .end"
    }
    set subcircuit [read_text [file join $cases standin_$standin.spice] stand-in]

    set run [list [lindex $lines 0] [string trimright $subcircuit \n]]
    if {$vdd ne ""} {
        lappend run ".param vdd=$vdd"
    }
    lappend run {*}[lrange $lines 1 end-1]
    foreach {name value} $overrides {
        lappend run ".param $name=$value"
    }
    lappend run .end

    set folder [file join $scratch [join [list $deck $standin {*}$overrides] _]]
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
        if {[catch {read_figures $output} message]} {
            error $message
        }
        error "ngspice failed: [lindex [dict get $options -errorcode] end]"
    }
    return [read_figures $output]
}

# Each run is made once and kept, with its error, for every test that reads it.
proc ::benches_test::run {deck standin {vdd 1.8} {overrides {}}} {
    variable runs
    set key [list $deck $standin $vdd $overrides]
    if {![dict exists $runs $key]} {
        set code [catch {run_deck $deck $standin $vdd $overrides} result]
        dict set runs $key [list $code $result]
    }
    lassign [dict get $runs $key] code result
    return -code $code $result
}

# Figures are the lines 'name = number'. An error line anywhere fails the
# run, since the control section goes on after one and still prints.
proc ::benches_test::read_figures {output} {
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
proc ::benches_test::local {script} {
    apply [list {} $script ::benches_test]
}

proc ::benches_test::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "figure $name missing"
    }
    return [dict get $figures $name]
}

# Figures off their expected values by more than the tolerance, as text.
proc ::benches_test::compare {figures expected tolerance} {
    set misses {}
    dict for {name value} $expected {
        set got [figure $figures $name]
        if {abs($got - $value) > $tolerance} {
            lappend misses "$name = $got, not [format %.6g $value]"
        }
    }
    return $misses
}

# ---------------------------------------------------------------------------
# Stand-ins and timing
# ---------------------------------------------------------------------------

# Channel resistance in ohm of each stand-in in tests/cases, at input vin
# and time t, while phase 1 is high
proc ::benches_test::resistance {standin vin t} {
    switch -- $standin {
        resistor   {expr {500.0}}
        rising     {expr {400 + 200*$vin + 5e6*$vin*$t}}
        falling    {expr {800 - 200*$vin + 5e6*(1.8 - $vin)*$t}}
        ageing     {expr {500 + 1e7*$t}}
        recovering {expr {1000 - 1e7*$t}}
    }
}

# Fall of the top plate of C_B in V/s. The gate follows the plate at
# vdd + vin - fall*t while phase 1 is high, and C_B holds vdd - fall*t.
proc ::benches_test::fall {standin vin} {
    switch -- $standin {
        rising     {expr {20000*$vin}}
        falling    {expr {20000*(1.8 - $vin)}}
        ageing     {expr {20000.0}}
        recovering {expr {-20000.0}}
    }
}

proc ::benches_test::gate {standin vin t} {
    expr {1.8 + $vin - [fall $standin $vin]*$t}
}

proc ::benches_test::charge {standin vin t} {
    expr {1.8 - [fall $standin $vin]*$t}
}

# The inputs follow the first foreach list of the deck, which moves with the
# design. A label such as 0p8 stands for 0.8 V.
proc ::benches_test::inputs {deck} {
    variable root
    set text [read_text [file join $root benches $deck.sp] deck]
    if {![regexp -line {^\s*foreach\s+\w+\s+(.*)$} $text -> labels]} {
        error "deck $deck has no foreach list of inputs"
    }
    set inputs {}
    foreach label $labels {
        lappend inputs $label [string map {p .} $label]
    }
    return $inputs
}

# The timing is the decks' own, written here. A current step is read over
# the 2.5 ns window that ends t_read = 14 ns after it, so at its centre,
# step + 12.75 ns. sw_ron reads the gate in the same window, while sw_track
# and sw_refresh read it in the window that ends 0.5 ns before the step, so
# at step - 1.75 ns. Times count from the start of a period in sw_ron and
# sw_track, and from the rise of phase 1 in sw_refresh.
namespace eval ::benches_test {
    variable ron_period      60e-9
    variable ron_read        57.75e-9
    variable refresh_power   20e-9
    variable refresh_track   5e-6
    variable refresh_cycles  10
    variable refresh_start   37.75e-9
    variable refresh_end     4997.75e-9
    variable refresh_gate    {23.25e-9 4983.25e-9}
}

# Expected per-cycle figures of sw_refresh for one stand-in, and the five
# summary figures, with the period given by t_low
proc ::benches_test::refresh_expected {standin {t_low 20e-9}} {
    variable refresh_power
    variable refresh_track
    variable refresh_cycles
    variable refresh_start
    variable refresh_end
    variable refresh_gate
    set period [expr {$refresh_track + $t_low}]
    lassign $refresh_gate gate_start gate_end

    set expected [dict create]
    set summary  [dict create]
    foreach {label vin} [inputs sw_refresh] {
        set worst {}
        for {set k 0} {$k < $refresh_cycles} {incr k} {
            set origin [expr {$refresh_power + $k*$period}]
            set cycle  c[expr {$k + 1}]
            set start  [resistance $standin $vin [expr {$origin + $refresh_start}]]
            set end    [resistance $standin $vin [expr {$origin + $refresh_end}]]
            dict set expected ron_start_${label}_$cycle $start
            dict set expected ron_end_${label}_$cycle $end
            dict set expected gate_start_${label}_$cycle \
                [gate $standin $vin [expr {$origin + $gate_start}]]
            dict set expected gate_end_${label}_$cycle \
                [gate $standin $vin [expr {$origin + $gate_end}]]
            dict set expected cb_charge_${label}_$cycle [charge $standin $vin $origin]
            lappend worst [expr {max($start, $end)}]
        }
        dict lappend summary ron_first  [lindex $worst 0]
        dict lappend summary ron_last   [lindex $worst end]
        dict lappend summary ron_max    [tcl::mathfunc::max {*}$worst]
        dict lappend summary ron_change [expr {[lindex $worst end] - [lindex $worst 0]}]
        dict lappend summary ron_step   [expr {abs([lindex $worst end] - [lindex $worst end-1])}]
    }
    dict for {name values} $summary {
        dict set summary $name [tcl::mathfunc::max {*}$values]
    }
    return [list $expected $summary]
}

# ---------------------------------------------------------------------------
# sw_ron
# ---------------------------------------------------------------------------

test benches-1.1 {sw_ron reads a 500 ohm channel as 500 ohm at every input} -body {
    ::benches_test::local {
        set figures [run sw_ron resistor]
        set expected [dict create ron_max 500.0]
        foreach {label vin} [inputs sw_ron] {
            # ron = 500 ohm; gate = phase 1 = vdd = 1.8 V through the tie resistor
            dict set expected ron_$label 500.0
            dict set expected gate_$label 1.8
        }
        compare $figures $expected 0.05
    }
} -result {}

test benches-1.2 {ron rising with the input peaks at 1.7 V, and is labelled so} -body {
    ::benches_test::local {
        set figures [run sw_ron rising]
        # ron_max = 400 + 200*1.7 + 5e6*1.7*(16*60n + 57.75n) = 748.6509 ohm
        # ron_0p1 = 400 + 200*0.1 + 5e6*0.1*57.75n = 420.0289 ohm
        compare $figures {
            ron_max      748.6509
            ron_max_vin  1.7
            ron_0p1      420.0289
        } 0.05
    }
} -result {}

test benches-1.3 {ron falling with the input peaks at 0.1 V, and is labelled so} -body {
    ::benches_test::local {
        set figures [run sw_ron falling]
        # ron_max = 800 - 200*0.1 + 5e6*1.7*57.75n = 780.4909 ohm
        # ron_1p7 = 800 - 200*1.7 + 5e6*0.1*(16*60n + 57.75n) = 460.5089 ohm
        compare $figures {
            ron_max      780.4909
            ron_max_vin  0.1
            ron_1p7      460.5089
        } 0.05
    }
} -result {}

test benches-1.4 {each labelled point of sw_ron reads its own input and period} -body {
    ::benches_test::local {
        set figures [run sw_ron rising]
        set k 0
        set ron  {}
        set gate {}
        foreach {label vin} [inputs sw_ron] {
            set t [expr {$k*$::benches_test::ron_period + $::benches_test::ron_read}]
            dict set ron  ron_$label  [resistance rising $vin $t]
            dict set gate gate_$label [gate rising $vin $t]
            incr k
        }
        # gate_1p7 = 1.8 + 1.7 - 20000*1.7*(16*60n + 57.75n) = 3.46540 V
        list [compare $figures $ron 0.05] \
            [compare $figures $gate 1e-4] \
            [compare $figures {gate_1p7 3.46540} 1e-4]
    }
} -result {{} {} {}}

test benches-1.5 {a channel just past the 1000 ohm ron limit reads past it} -body {
    ::benches_test::local {
        set figures [run sw_ron past_limit]
        # ron = 1005 ohm
        list [compare $figures {ron_max 1005.0} 0.05] \
            [expr {[figure $figures ron_max] > 1000}]
    }
} -result {{} 1}

test benches-1.6 {sw_ron with a stand-in that has no gate node fails} -body {
    ::benches_test::run sw_ron no_gate
} -returnCodes error -match glob -result {ngspice: *no such vector v(xdut.gate)*}

test benches-1.7 {sw_ron with a file that lacks the subcircuit fails} -body {
    ::benches_test::run sw_ron missing
} -returnCodes error -match glob -result {ngspice: *unknown subckt*}

test benches-1.8 {sw_ron with a garbled stand-in fails} -body {
    ::benches_test::run sw_ron garbled
} -returnCodes error -match glob -result {ngspice: *syntax error*}

test benches-1.9 {sw_ron without the supply parameter fails} -body {
    ::benches_test::run sw_ron resistor ""
} -returnCodes error -match glob -result {ngspice: *fatal error*}

# ---------------------------------------------------------------------------
# sw_track
# ---------------------------------------------------------------------------

test benches-2.1 {sw_track reads a 500 ohm channel with no droop} -body {
    ::benches_test::local {
        set figures [run sw_track resistor]
        # ron = 500 ohm; gate = phase 1 = 1.8 V at both reads, droop 0 mV
        list [compare $figures {
            ron_track_start 500.0  ron_track_end 500.0
            ron_start_0p9   500.0  ron_end_1p7   500.0
        } 0.05] [compare $figures {
            gate_droop_mv 0.0
        } 0.01] [compare $figures {
            gate_start_0p9 1.8  gate_end_1p7 1.8
        } 1e-4]
    }
} -result {{} {} {}}

test benches-2.2 {a channel ageing over the track reads higher at the end} -body {
    ::benches_test::local {
        set figures [run sw_track ageing]
        # ron_start_0p9 = 500 + 1e7*57.75n = 500.5775 ohm
        # ron_end_0p9   = 500 + 1e7*5017.75n = 550.1775 ohm
        # ron_start_1p7 = 500 + 1e7*(5020n + 57.75n) = 550.7775 ohm
        # ron_end_1p7   = 500 + 1e7*(5020n + 5017.75n) = 600.3775 ohm
        # gate_start_0p9 = 1.8 + 0.9 - 20000*43.25n = 2.699135 V
        # gate_end_0p9   = 1.8 + 0.9 - 20000*5003.25n = 2.599935 V
        # droop = 1000*20000*(5003.25n - 43.25n) = 99.2 mV
        list [compare $figures {
            ron_start_0p9   500.5775  ron_end_0p9   550.1775
            ron_start_1p7   550.7775  ron_end_1p7   600.3775
            ron_track_start 550.7775  ron_track_end 600.3775
        } 0.05] [compare $figures {
            gate_start_0p9 2.699135  gate_end_0p9 2.599935
        } 1e-4] [compare $figures {
            gate_droop_mv_0p9 99.2  gate_droop_mv_1p7 99.2  gate_droop_mv 99.2
        } 0.01]
    }
} -result {{} {} {}}

test benches-2.3 {a channel recovering over the track peaks at the first start} -body {
    ::benches_test::local {
        set figures [run sw_track recovering]
        # ron_track_start = 1000 - 1e7*57.75n = 999.4225 ohm, at 0.9 V
        # ron_track_end   = 1000 - 1e7*5017.75n = 949.8225 ohm, at 0.9 V
        # droop = -1000*20000*(5003.25n - 43.25n) = -99.2 mV, a rising gate
        list [compare $figures {
            ron_track_start 999.4225  ron_track_end 949.8225
        } 0.05] [compare $figures {
            gate_droop_mv -99.2
        } 0.01]
    }
} -result {{} {}}

test benches-2.4 {ron and droop rising with the input peak at 1.7 V} -body {
    ::benches_test::local {
        set figures [run sw_track rising]
        # ron_track_start = 400 + 200*1.7 + 5e6*1.7*(5020n + 57.75n) = 783.1609 ohm
        # ron_track_end   = 400 + 200*1.7 + 5e6*1.7*(5020n + 5017.75n) = 825.3209 ohm
        # droop_1p7 = 1000*20000*1.7*4960n = 168.64 mV; droop_0p9 = 89.28 mV
        list [compare $figures {
            ron_track_start 783.1609  ron_track_end 825.3209
        } 0.05] [compare $figures {
            gate_droop_mv 168.64  gate_droop_mv_0p9 89.28
        } 0.01]
    }
} -result {{} {}}

test benches-2.5 {ron and droop falling with the input peak at 0.9 V} -body {
    ::benches_test::local {
        set figures [run sw_track falling]
        # ron_track_start = 800 - 200*0.9 + 5e6*0.9*57.75n = 620.2599 ohm
        # ron_track_end   = 800 - 200*0.9 + 5e6*0.9*5017.75n = 642.5799 ohm
        # droop_0p9 = 1000*20000*0.9*4960n = 89.28 mV; droop_1p7 = 9.92 mV
        list [compare $figures {
            ron_track_start 620.2599  ron_track_end 642.5799
        } 0.05] [compare $figures {
            gate_droop_mv 89.28  gate_droop_mv_1p7 9.92
        } 0.01]
    }
} -result {{} {}}

test benches-2.6 {sw_track with a stand-in that has no gate node fails} -body {
    ::benches_test::run sw_track no_gate
} -returnCodes error -match glob -result {ngspice: *no such vector v(xdut.gate)*}

test benches-2.7 {sw_track with a file that lacks the subcircuit fails} -body {
    ::benches_test::run sw_track missing
} -returnCodes error -match glob -result {ngspice: *unknown subckt*}

# ---------------------------------------------------------------------------
# sw_off
# ---------------------------------------------------------------------------

test benches-3.1 {sw_off reads 10 fF and 1 uS in parallel at every bias} -body {
    ::benches_test::local {
        set figures [run sw_off coupling]
        set conductance [dict create g_off_us 1.0]
        set coupling    [dict create c_couple_ff 10.0]
        foreach {label vin} [inputs sw_off] {
            # g_off = 1 uS from 1 Mohm at 1 Hz
            dict set conductance g_off_us_$label 1.0
            # c_couple = 10 fF from the imaginary part at 10 MHz. The magnitude
            # of the whole current would read 18.80 fF.
            dict set coupling c_couple_ff_$label 10.0
        }
        # i_off = 1.6 V / 1 Mohm = 1600 nA each way
        list [compare $figures $conductance 1e-4] \
            [compare $figures $coupling 1e-3] \
            [compare $figures {
                i_off_in_high_na 1600.0  i_off_in_low_na 1600.0  i_off_na 1600.0
            } 0.01]
    }
} -result {{} {} {}}

test benches-3.2 {a conductance alone is not read as coupling capacitance} -body {
    ::benches_test::local {
        set figures [run sw_off resistor]
        set coupling [dict create c_couple_ff 0.0]
        foreach {label vin} [inputs sw_off] {
            dict set coupling c_couple_ff_$label 0.0
        }
        # g_off = 1/500 ohm = 2000 uS; c_couple = 0 fF; i_off = 1.6 V/500 ohm = 3.2e6 nA
        list [compare $figures $coupling 1e-3] \
            [compare $figures {g_off_us 2000.0} 0.01] \
            [compare $figures {i_off_na 3.2e6} 1.0]
    }
} -result {{} {} {}}

test benches-3.3 {leakage and coupling rising with the input peak at 1.7 V in} -body {
    ::benches_test::local {
        set figures [run sw_off off_rising]
        # g = 1 uS*(1 + vin); c = 10 fF*(1 + vin); i_off = 1.6 V*g(vin of the
        # driven side): 1.6*2.7 = 4320 nA with 1.7 V in, 1.6*1.1 = 1760 nA with 0.1 V in
        list [compare $figures {
            g_off_us_0p1 1.1  g_off_us_0p9 1.9  g_off_us_1p7 2.7  g_off_us 2.7
        } 1e-4] [compare $figures {
            c_couple_ff_0p1 11.0  c_couple_ff_0p9 19.0  c_couple_ff_1p7 27.0  c_couple_ff 27.0
        } 1e-3] [compare $figures {
            i_off_in_high_na 4320.0  i_off_in_low_na 1760.0  i_off_na 4320.0
        } 0.01]
    }
} -result {{} {} {}}

test benches-3.4 {leakage and coupling falling with the input peak at 0.1 V in} -body {
    ::benches_test::local {
        set figures [run sw_off off_falling]
        # g = 1 uS*(2.8 - vin); c = 10 fF*(2.8 - vin); i_off: 1.6*1.1 = 1760 nA
        # with 1.7 V in, 1.6*2.7 = 4320 nA with 0.1 V in
        list [compare $figures {
            g_off_us_0p1 2.7  g_off_us_0p9 1.9  g_off_us_1p7 1.1  g_off_us 2.7
        } 1e-4] [compare $figures {
            c_couple_ff_0p1 27.0  c_couple_ff_0p9 19.0  c_couple_ff_1p7 11.0  c_couple_ff 27.0
        } 1e-3] [compare $figures {
            i_off_in_high_na 1760.0  i_off_in_low_na 4320.0  i_off_na 4320.0
        } 0.01]
    }
} -result {{} {} {}}

test benches-3.5 {sw_off with a file that lacks the subcircuit fails} -body {
    ::benches_test::run sw_off missing
} -returnCodes error -match glob -result {ngspice: *unknown subckt*}

test benches-3.6 {sw_off with a garbled stand-in fails} -body {
    ::benches_test::run sw_off garbled
} -returnCodes error -match glob -result {ngspice: *syntax error*}

test benches-3.7 {sw_off without the supply parameter fails} -body {
    ::benches_test::run sw_off coupling ""
} -returnCodes error -match glob -result {ngspice: *fatal error*}

# ---------------------------------------------------------------------------
# sw_refresh
# ---------------------------------------------------------------------------

test benches-4.1 {sw_refresh reads a 500 ohm channel with C_B at vdd} -body {
    ::benches_test::local {
        set figures  [run sw_refresh resistor]
        set expected [dict create]
        set charge   [dict create]
        foreach {label vin} [inputs sw_refresh] {
            for {set cycle 1} {$cycle <= $::benches_test::refresh_cycles} {incr cycle} {
                # ron = 500 ohm; C_B = vdd - vss = 1.8 V; gate = phase 1 = 1.8 V
                dict set expected ron_start_${label}_c$cycle 500.0
                dict set expected ron_end_${label}_c$cycle 500.0
                dict set charge cb_charge_${label}_c$cycle 1.8
                dict set charge gate_start_${label}_c$cycle 1.8
            }
        }
        list [compare $figures $expected 0.05] \
            [compare $figures $charge 1e-4] \
            [compare $figures {
                ron_first 500.0  ron_last 500.0  ron_max 500.0  ron_change 0.0  ron_step 0.0
            } 0.05]
    }
} -result {{} {} {}}

test benches-4.2 {a channel ageing over the cycles peaks at the last end read} -body {
    ::benches_test::local {
        set figures [run sw_refresh ageing]
        # ron_first  = 500 + 1e7*(20n + 4997.75n) = 550.1775 ohm, end read of cycle 1
        # ron_last   = 500 + 1e7*(20n + 9*5020n + 4997.75n) = 1001.9775 ohm
        # ron_change = 1e7*9*5020n = 451.8 ohm; ron_step = 1e7*5020n = 50.2 ohm
        # cb_charge c1 = 1.8 - 20000*20n = 1.7996 V; c10 = 1.8 - 20000*(20n + 9*5020n) = 0.896 V
        lassign [inputs sw_refresh] first - second
        list [compare $figures {
            ron_first 550.1775  ron_last 1001.9775  ron_max 1001.9775
            ron_change 451.8  ron_step 50.2
        } 0.05] [compare $figures [dict create \
            cb_charge_${first}_c1   1.7996 \
            cb_charge_${second}_c10 0.896] 1e-4]
    }
} -result {{} {}}

test benches-4.3 {every cycle of sw_refresh reads its own instants} -body {
    ::benches_test::local {
        set figures [run sw_refresh ageing]
        lassign [refresh_expected ageing] expected
        set ron {}
        set volts {}
        dict for {name value} $expected {
            if {[string match ron_* $name]} {
                dict set ron $name $value
            } else {
                dict set volts $name $value
            }
        }
        list [compare $figures $ron 0.05] \
            [compare $figures $volts 1e-4]
    }
} -result {{} {}}

test benches-4.4 {a channel recovering over the cycles peaks at the first start read} -body {
    ::benches_test::local {
        set figures [run sw_refresh recovering]
        # ron_first = 1000 - 1e7*(20n + 37.75n) = 999.4225 ohm, start read of cycle 1
        # ron_last  = 1000 - 1e7*(20n + 9*5020n + 37.75n) = 547.6225 ohm
        # ron_change = -451.8 ohm; ron_step = 50.2 ohm
        compare $figures {
            ron_first 999.4225  ron_last 547.6225  ron_max 999.4225
            ron_change -451.8  ron_step 50.2
        } 0.05
    }
} -result {}

test benches-4.5 {ron rising with the input: every summary at the higher input} -body {
    ::benches_test::local {
        set figures [run sw_refresh rising]
        # ron = 400 + 200*vin + 5e6*vin*t at the end reads; each summary is that of
        # the higher input
        lassign [refresh_expected rising] expected summary
        lassign [lsort -real -stride 2 -index 1 [inputs sw_refresh]] \
            low vlow high vhigh
        list [expr {$vhigh > $vlow}] \
            [compare $figures [dict create \
                ron_first  [dict get $expected ron_end_${high}_c1] \
                ron_last   [dict get $expected ron_end_${high}_c10] \
                ron_change [expr {[dict get $expected ron_end_${high}_c10] \
                    - [dict get $expected ron_end_${high}_c1]}]] 0.05] \
            [compare $figures $summary 0.05]
    }
} -result {1 {} {}}

test benches-4.6 {ron falling with the input: every summary at the lower input} -body {
    ::benches_test::local {
        set figures [run sw_refresh falling]
        # ron = 800 - 200*vin + 5e6*(1.8 - vin)*t at the end reads; each summary is
        # that of the lower input
        lassign [refresh_expected falling] expected summary
        lassign [lsort -real -stride 2 -index 1 [inputs sw_refresh]] \
            low vlow high vhigh
        list [expr {$vhigh > $vlow}] \
            [compare $figures [dict create \
                ron_first  [dict get $expected ron_end_${low}_c1] \
                ron_last   [dict get $expected ron_end_${low}_c10] \
                ron_change [expr {[dict get $expected ron_end_${low}_c10] \
                    - [dict get $expected ron_end_${low}_c1]}]] 0.05] \
            [compare $figures $summary 0.05]
    }
} -result {1 {} {}}

test benches-4.7 {a 1 ns t_low override shortens every period} -body {
    ::benches_test::local {
        set figures [run sw_refresh ageing 1.8 {t_low 1n}]
        # ron_last = 500 + 1e7*(20n + 9*5001n + 4997.75n) = 1000.2675 ohm
        # cb_charge c10 = 1.8 - 20000*(20n + 9*5001n) = 0.89942 V
        lassign [inputs sw_refresh] label
        lassign [refresh_expected ageing 1e-9] expected summary
        list [compare $figures {ron_last 1000.2675} 0.05] \
            [compare $figures [dict create cb_charge_${label}_c10 0.89942] 1e-4] \
            [compare $figures $summary 0.05]
    }
} -result {{} {} {}}

test benches-4.8 {sw_refresh with a stand-in that has no gate node fails} -body {
    ::benches_test::run sw_refresh no_gate
} -returnCodes error -match glob -result {ngspice: *no such vector*}

test benches-4.9 {sw_refresh with a file that lacks the subcircuit fails} -body {
    ::benches_test::run sw_refresh missing
} -returnCodes error -match glob -result {ngspice: *unknown subckt*}

test benches-4.10 {sw_refresh with a garbled stand-in fails} -body {
    ::benches_test::run sw_refresh garbled
} -returnCodes error -match glob -result {ngspice: *syntax error*}

# ---------------------------------------------------------------------------
# Runner
# ---------------------------------------------------------------------------

test benches-5.1 {figures are read from their lines, other lines are passed} -body {
    ::benches_test::read_figures "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nron_max = 748.651\nron_max_vin = 1.7\ncb_charge_0p8_c1 = -4E-05\n"
} -result {ron_max 748.651 ron_max_vin 1.7 cb_charge_0p8_c1 -4E-05}

test benches-5.2 {an error line fails the run, though figures follow} -body {
    ::benches_test::read_figures "Error: no such vector v(xdut.gate)\ngate_1p7 = 16\nron_max = 500\n"
} -returnCodes error -result {ngspice: Error: no such vector v(xdut.gate)}

test benches-5.3 {a figure that is not a number fails} -body {
    ::benches_test::read_figures "ron_max = nan\n"
} -returnCodes error -result {unparsed figure: ron_max = nan}

test benches-5.4 {a figure printed twice fails} -body {
    ::benches_test::read_figures "ron_max = 500\nron_max = 510\n"
} -returnCodes error -result {figure ron_max printed twice}

test benches-5.5 {a figure the run did not print fails} -body {
    ::benches_test::figure {ron_max 500} ron_track_end
} -returnCodes error -result {figure ron_track_end missing}

test benches-5.6 {a deck that does not exist fails} -body {
    ::benches_test::run sw_nodeck resistor
} -returnCodes error -match glob -result {cannot read deck *sw_nodeck.sp}

test benches-5.7 {a stand-in file that does not exist fails} -body {
    ::benches_test::run sw_ron nofile
} -returnCodes error -match glob -result {cannot read stand-in *standin_nofile.spice}

file delete -force $::benches_test::scratch
