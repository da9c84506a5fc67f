# ---------------------------------------------------------------------------
# tables.tcl : NMOS and PMOS finger conductances by operating point
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] kit.tcl]
source [file join [file dirname [file normalize [info script]]] netlist.tcl]
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] sizes.tcl]

namespace eval ::tables {
    # reference fingers, the finger widths of the drawn switch
    variable nmos     sky130_fd_pr__nfet_01v8
    variable pmos     sky130_fd_pr__pfet_01v8_hvt
    variable finger_n 2.0
    variable finger_p 6.0
    variable length   0.15

    # drain-source voltage of every point, split evenly about the input
    variable drop     1e-3
    variable slack    1e-6
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# Point lines of the control script: both fingers at the input, the NMOS
# gate on the curve and the PMOS gate at 0. The channel current is the
# half-difference of the two source currents, which drops the junction
# leakage to the body; at 125 C it outweighs an off PMOS finger.
proc ::tables::points {curve} {
    variable drop
    set lines {}
    foreach point $curve {
        lassign $point input gate
        set high [expr {$input + $drop / 2}]
        set low  [expr {$input - $drop / 2}]
        lappend lines \
            [format "alter vn_in dc = %.6f"   $high] \
            [format "alter vn_out dc = %.6f"  $low] \
            [format "alter vn_gate dc = %.6f" $gate] \
            [format "alter vp_in dc = %.6f"   $high] \
            [format "alter vp_out dc = %.6f"  $low] \
            "op" \
            "let gn = (i(vn_out) - i(vn_in))/[expr {2 * $drop}]" \
            "let gp = (i(vp_out) - i(vp_in))/[expr {2 * $drop}]" \
            "echo \"ron_point $input $gate \$&gn \$&gp\""
    }
    return [join $lines \n]
}

# Deck of a transmission gate: the reference fingers when fingers is
# {1 1}; the direct sweep gives the counts, each device as the schematic
# writes it, with the summed width and nf. Without nf the models bin the
# summed width, which at ff_1v62_m40 conducts 13 to 21 % more than the
# drawn fingers.
proc ::tables::deck {dir corner curve {fingers {1 1}} {name table}} {
    variable nmos
    variable pmos
    variable finger_n
    variable finger_p
    variable length

    lassign $fingers count_n count_p
    file mkdir $dir
    ::ngspice::init $dir
    set channel [open [file join $dir corner.spice] w]
    puts -nonewline $channel [::kit::header $corner]
    close $channel

    set width_n [expr {$count_n * $finger_n}]
    set width_p [expr {$count_p * $finger_p}]
    set lines [list \
        "* finger conductances at [dict get $corner name], written by the ronmux sizing engine" \
        ".include [file join [file normalize $dir] corner.spice]" \
        "" \
        "Vdd     vdd    0 {vdd}" \
        "Vn_in   n_in   0 dc 0" \
        "Vn_out  n_out  0 dc 0" \
        "Vn_gate n_gate 0 dc 0" \
        "Vp_in   p_in   0 dc 0" \
        "Vp_out  p_out  0 dc 0" \
        [format "Xnmos n_in n_gate n_out 0   %s w=%g l=%g nf=%d" $nmos $width_n $length $count_n] \
        [format "Xpmos p_in 0      p_out vdd %s w=%g l=%g nf=%d" $pmos $width_p $length $count_p] \
        "" \
        ".control" \
        [points $curve] \
        ".endc" \
        ".end"]
    set channel [open [file join $dir $name.sp] w]
    puts $channel [join $lines \n]
    close $channel
    return [list $dir $name.sp $name.log]
}

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

# Table rows {input gate gn gp} in the order of the curve. Each point must
# appear once, at its input and gate, with both conductances above zero.
proc ::tables::read {lines curve} {
    variable slack
    set rows {}
    foreach line $lines {
        set tokens [regexp -all -inline {\S+} $line]
        if {[lindex $tokens 0] ne "ron_point"} {
            continue
        }
        if {[llength $tokens] != 5} {
            error "unparsed conductance line: [string trim $line]"
        }
        foreach token [lrange $tokens 1 end] {
            if {![::sizes::finite $token]} {
                error "unparsed conductance line: [string trim $line]"
            }
        }
        lappend rows [lrange $tokens 1 end]
    }
    if {[llength $rows] != [llength $curve]} {
        error "the log holds [llength $rows] conductance points, the curve has [llength $curve]"
    }
    set table {}
    foreach row $rows point $curve {
        lassign $row input gate gn gp
        lassign $point expected drive
        if {abs($input - $expected) > $slack || abs($gate - $drive) > $slack} {
            error "conductance point at $input V, gate $gate V, where $expected V, gate $drive V was expected"
        }
        if {$gn <= 0 || $gp <= 0} {
            error "conductance at $expected V is not positive: gn $gn S, gp $gp S"
        }
        lappend table [list $expected $drive $gn $gp]
    }
    return $table
}

# ---------------------------------------------------------------------------
# Table file
# ---------------------------------------------------------------------------

proc ::tables::write {path corner table} {
    variable nmos
    variable pmos
    variable finger_n
    variable finger_p
    variable length
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# on-resistance table of ronmux_sw at [dict get $corner name], written by the ronmux sizing engine"
    puts $channel "# one finger each: $nmos w=$finger_n l=$length, $pmos w=$finger_p l=$length"
    puts $channel [format "# %-8s %-10s %-14s %s" vin_V gate_V gn_S gp_S]
    foreach row $table {
        lassign $row input gate gn gp
        puts $channel [format "  %-8s %-10.5f %-14.6e %.6e" $input $gate $gn $gp]
    }
    close $channel
}
