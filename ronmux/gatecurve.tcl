# ---------------------------------------------------------------------------
# gatecurve.tcl : boosted gate voltage against input, by transient
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] kit.tcl]
source [file join [file dirname [file normalize [info script]]] netlist.tcl]
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] sizes.tcl]

namespace eval ::gatecurve {
    variable cell  ronmux_sw
    variable ports {in out phase1 phase1_b phase2 phase2_b vdd vss}

    # timing of one input point, as in the ron bench of the leaf
    variable period  60e-9
    variable off     20e-9
    variable boost   2e-9
    variable read    59e-9
    variable window  2.5e-9
    variable edge    100e-12
    variable grid    100e-12

    # largest distance of a read input from its point, in volts
    variable slack   1e-3
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# Ports of the switch subcircuit, which must be those that the deck drives.
proc ::gatecurve::ports_of {netlist} {
    variable cell
    variable ports
    foreach card [::netlist::cards $netlist] {
        set tokens [regexp -all -inline {\S+} [lindex $card 1]]
        if {[string equal -nocase [lindex $tokens 0] .subckt]
                && [string equal -nocase [lindex $tokens 1] $cell]} {
            set found [string tolower [lrange $tokens 2 end]]
            if {$found ne $ports} {
                error "$netlist: $cell has ports {$found}, the engine drives {$ports}"
            }
            return $found
        }
    }
    error "$netlist has no subcircuit $cell"
}

# Input staircase: each point holds for one period and moves 1 ns into
# its off phase, so that C_B recharges at the new input.
proc ::gatecurve::staircase {inputs} {
    variable period
    variable edge
    set lines [list "Vinput source 0 pwl("]
    lappend lines [format "+ %-12s %s" 0 [lindex $inputs 0]]
    for {set k 1} {$k < [llength $inputs]} {incr k} {
        set start [expr {$k * $period + 1e-9}]
        lappend lines [format "+ %-12.6g %-6s %-12.6g %s" $start [lindex $inputs [expr {$k - 1}]] \
            [expr {$start + $edge}] [lindex $inputs $k]]
    }
    lappend lines "+ )"
    return [join $lines \n]
}

proc ::gatecurve::deck {dir corner inputs netlist} {
    variable cell
    variable period
    variable off
    variable boost
    variable read
    variable window
    variable edge
    variable grid

    ports_of $netlist
    file mkdir $dir
    ::ngspice::init $dir

    set channel [open [file join $dir corner.spice] w]
    puts -nonewline $channel [::kit::header $corner]
    close $channel

    set points [llength $inputs]
    set high   [expr {$period - $off - $edge}]
    set lines  [list \
        "* gate drive curve of $cell at [dict get $corner name], written by the ronmux sizing engine" \
        ".include [file join [file normalize $dir] corner.spice]" \
        ".include [file normalize $netlist]" \
        "" \
        "Vdd vdd 0 {vdd}" \
        "Vss vss 0 0" \
        [staircase $inputs] \
        "" \
        "* in and out on one source, so that the switch carries no current" \
        "Xdut source source phase1 phase1_b phase2 phase2_b vdd vss $cell" \
        "" \
        [format "Vphase1   phase1   0 pulse(0     {vdd} %g %g %g %g %g)" $off $edge $edge $high $period] \
        [format "Vphase1_b phase1_b 0 pulse({vdd} 0     %g %g %g %g %g)" $off $edge $edge $high $period] \
        [format "Vphase2   phase2   0 pulse(0     {vdd} %g %g %g %g %g)" \
            [expr {$off + $boost}] $edge $edge [expr {$high - $boost}] $period] \
        [format "Vphase2_b phase2_b 0 pulse({vdd} 0     %g %g %g %g %g)" \
            [expr {$off + $boost}] $edge $edge [expr {$high - $boost}] $period] \
        "" \
        ".options reltol=1e-4" \
        "" \
        ".control" \
        [format "tran %g %g" $grid [expr {$points * $period}]] \
        "linearize v(source) v(xdut.gate)" \
        "let k = 0" \
        "while k < $points" \
        [format "  let last  = (k*%g + %g)/%g" $period $read $grid] \
        [format "  let first = last - %g" [expr {$window / $grid}]] \
        "  let level = mean(v(source)\[first,last\])" \
        "  let drive = mean(v(xdut.gate)\[first,last\])" \
        {  echo "gate_point $&level $&drive"} \
        "  let k = k + 1" \
        "end" \
        ".endc" \
        ".end"]

    set channel [open [file join $dir gate.sp] w]
    puts $channel [join $lines \n]
    close $channel
    return [list $dir gate.sp gate.log]
}

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

# Curve as a list of {input gate} pairs in the order of inputs. Each input
# must be read once, near its point, and the gate must stand above it.
proc ::gatecurve::read {lines inputs} {
    variable slack
    set curve {}
    foreach line $lines {
        set tokens [regexp -all -inline {\S+} $line]
        if {[lindex $tokens 0] ne "gate_point"} {
            continue
        }
        if {[llength $tokens] != 3 || ![::sizes::finite [lindex $tokens 1]] || ![::sizes::finite [lindex $tokens 2]]} {
            error "unparsed gate point line: [string trim $line]"
        }
        lappend curve [lrange $tokens 1 2]
    }
    if {[llength $curve] != [llength $inputs]} {
        error "the log holds [llength $curve] gate points, the engine steps [llength $inputs] inputs"
    }
    set result {}
    foreach point $curve expected $inputs {
        lassign $point input gate
        if {abs($input - $expected) > $slack} {
            error "gate point at $input V where $expected V was expected"
        }
        if {$gate <= $expected} {
            error "gate at $gate V does not stand above the input of $expected V"
        }
        lappend result [list $expected $gate]
    }
    return $result
}
