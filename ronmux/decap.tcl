# ---------------------------------------------------------------------------
# decap.tcl : finger count of the vref decoupling array
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] kit.tcl]
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] sizes.tcl]

namespace eval ::decap {
    # one finger of the drawn array, as an inversion capacitor
    variable model     sky130_fd_pr__nfet_01v8
    variable finger_w  5.0
    variable finger_l  4.3
    variable per_row   6

    # gate bias of the unit value, and the small-signal frequency
    variable bias      1.8
    variable frequency 1e6

    # least gate drive beyond threshold of the specification's moscap_bias
    # row, and the step to which the bottom of vref's range is rounded up
    variable margin    0.5
    variable step      0.01
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# One finger with its gate at the bias and its source, drain and body at 0.
# The operating point gives its threshold, and the capacitance is read from
# the gate current of a 1 V AC source.
proc ::decap::deck {dir corner} {
    variable model
    variable finger_w
    variable finger_l
    variable bias
    variable frequency

    file mkdir $dir
    ::ngspice::init $dir
    set channel [open [file join $dir corner.spice] w]
    puts -nonewline $channel [::kit::header $corner]
    close $channel

    set lines [list \
        "* decoupling finger at [dict get $corner name], written by the ronmux sizing engine" \
        ".include [file join [file normalize $dir] corner.spice]" \
        "" \
        "Vgate gate 0 dc $bias ac 1" \
        [format "Xfinger 0 gate 0 0 %s w=%g l=%g" $model $finger_w $finger_l] \
        "" \
        ".control" \
        "op" \
        [format "let vth = @m.xfinger.m%s\[vth\]" $model] \
        "echo \"decap_threshold \$&vth\"" \
        "ac lin 1 $frequency $frequency" \
        "let c_finger = -imag(i(vgate)) / (2 * pi * $frequency)" \
        "echo \"decap_finger \$&c_finger\"" \
        ".endc" \
        ".end"]
    set channel [open [file join $dir decap.sp] w]
    puts $channel [join $lines \n]
    close $channel
    return [list $dir decap.sp decap.log]
}

# ---------------------------------------------------------------------------
# Reading and count
# ---------------------------------------------------------------------------

# Value of the one line of a run's log that starts with key.
proc ::decap::value {lines key} {
    set found {}
    foreach line $lines {
        set tokens [regexp -all -inline {\S+} $line]
        if {[lindex $tokens 0] ne $key} {
            continue
        }
        if {[llength $tokens] != 2 || ![::sizes::finite [lindex $tokens 1]]} {
            error "unparsed decoupling line: [string trim $line]"
        }
        lappend found [lindex $tokens 1]
    }
    if {[llength $found] != 1} {
        error "the log holds [llength $found] $key lines, not one"
    }
    return [lindex $found 0]
}

# Capacitance of one finger in farads and its threshold in volts, from
# the run's log lines.
proc ::decap::read {lines} {
    set capacitance [value $lines decap_finger]
    set threshold   [value $lines decap_threshold]
    if {$capacitance <= 0} {
        error "the decoupling finger measured $capacitance F, not above zero"
    }
    if {$threshold <= 0} {
        error "the decoupling finger has a threshold of $threshold V, not above zero"
    }
    return [list $capacitance $threshold]
}

# Bottom of vref's range from {corner threshold} pairs: the highest
# threshold plus the margin, rounded up to the step. Returns the value and
# the corner that sets it.
proc ::decap::vref_floor {thresholds} {
    variable margin
    variable step
    if {![llength $thresholds]} {
        error "no threshold to set the bottom of vref's range"
    }
    set worst {}
    foreach pair $thresholds {
        lassign $pair corner threshold
        if {![::sizes::finite $threshold]} {
            error "threshold '$threshold' at $corner is not a number"
        }
        if {$worst eq "" || $threshold > [lindex $worst 1]} {
            set worst $pair
        }
    }
    lassign $worst corner threshold
    set steps [expr {($threshold + $margin) / $step}]
    set floor [expr {ceil($steps - 1e-6) * $step}]
    return [list [format %.2f $floor] $corner $threshold]
}

# Least whole number of fingers that holds the wanted capacitance. A
# quotient within a part in a million of a whole number is taken as it.
proc ::decap::fingers {wanted unit} {
    if {![::sizes::finite $wanted] || $wanted < 0} {
        error "decoupling of '$wanted' F is not a capacitance"
    }
    if {![::sizes::finite $unit] || $unit <= 0} {
        error "a finger of '$unit' F cannot make up the decoupling"
    }
    set quotient [expr {$wanted / $unit}]
    set whole    [expr {round($quotient)}]
    if {abs($quotient - $whole) <= 1e-6 * max(1.0, $quotient)} {
        return $whole
    }
    return [expr {int(ceil($quotient))}]
}

# Sizes pairs of the array from the wanted value, one finger's value and
# the bottom of vref's range.
proc ::decap::pairs {wanted unit floor} {
    variable finger_w
    variable finger_l
    variable per_row
    variable bias
    set count [fingers $wanted $unit]
    return [list \
        decap_fingers        $count \
        decap_rows           [expr {($count + $per_row - 1) / $per_row}] \
        decap_finger_w_um    $finger_w \
        decap_finger_l_um    $finger_l \
        decap_bias_v         $bias \
        decap_finger_ff      [format %.2f [expr {$unit * 1e15}]] \
        decap_array_pf       [format %.4f [expr {$count * $unit * 1e12}]] \
        decap_ff_per_um2     [format %.3f [expr {$unit * 1e15 / ($finger_w * $finger_l)}]] \
        vref_min_v           [lindex $floor 0] \
        vref_min_vth_v       [format %.4f [lindex $floor 2]]]
}
