# ---------------------------------------------------------------------------
# report.tcl : sizes, agreement and report of a sizing run
# ---------------------------------------------------------------------------

namespace eval ::report {
    # inputs of the report's table, a subset of the 50 mV sweep
    variable shown {0.10 0.30 0.50 0.70 0.90 1.10 1.30 1.50 1.70}
}

proc ::report::pairs {result} {
    set chosen [dict get $result chosen]
    set hand   [dict get $result hand]
    set unit   [dict get $result capacitors unit]
    lassign [::agreement::worst [dict get $result agreement]] - vin - - error
    return [list \
        n_fingers            [dict get $chosen n_fingers] \
        p_fingers            [dict get $chosen p_fingers] \
        finger_n_um          $::tables::finger_n \
        finger_p_um          $::tables::finger_p \
        wn_um                [dict get $chosen wn] \
        wp_um                [dict get $chosen wp] \
        length_um            $::sizing::length \
        gate_area_um2        [format %.4f [dict get $chosen area]] \
        ron_target_ohm       [format %.1f [dict get $result target]] \
        ron_predicted_ohm    [format %.1f [dict get $chosen ron]] \
        ron_worst_vin        [dict get $chosen input] \
        hand_vin             [dict get $hand input] \
        hand_gate_v          [format %.4f [dict get $hand transient]] \
        hand_ideal_v         [format %.4f [dict get $hand ideal]] \
        hand_ratio           [format %.4f [dict get $hand ratio]] \
        agreement_worst_pct  [format %.2f $error] \
        agreement_worst_vin  $vin \
        mim_units            [dict get $result capacitors units] \
        mim_side_um          [format %.2f [dict get $unit side]] \
        mim_unit_formula_ff  [format %.2f [expr {[dict get $unit c_formula] * 1e15}]] \
        mim_unit_model_ff    [format %.2f [expr {[dict get $unit c_model] * 1e15}]] \
        mim_array_model_ff   [format %.1f [expr {[dict get $result capacitors array_model] * 1e15}]] \
        {*}[dict get $result decap]]
}

proc ::report::write_agreement {path rows} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# predicted against direct on-resistance, written by the ronmux sizing engine"
    puts $channel [format "# %-14s %-6s %-12s %-12s %s" corner vin_V predicted_ohm direct_ohm error_pct]
    foreach row $rows {
        lassign $row corner input ours theirs error
        puts $channel [format "  %-14s %-6s %-12.2f %-12.2f %.3f" $corner $input $ours $theirs $error]
    }
    close $channel
}

# Markdown table from a header list and row lists.
proc ::report::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat {---|} [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

proc ::report::write {path result} {
    variable shown
    set name    [dict get $result name]
    set chosen  [dict get $result chosen]
    set hand    [dict get $result hand]
    set spec    [dict get $result spec]
    set unit    [dict get $result capacitors unit]
    set inputs  [dict get $result inputs]
    lassign [::agreement::worst [dict get $result agreement]] worst_corner worst_vin - - worst_error

    set devices [list \
        [list XMN $::tables::nmos [dict get $chosen n_fingers] $::tables::finger_n \
            [dict get $chosen wn] $::sizing::length] \
        [list XMP $::tables::pmos [dict get $chosen p_fingers] $::tables::finger_p \
            [dict get $chosen wp] $::sizing::length]]

    set rows {}
    foreach entry [dict get $result predicted] {
        lassign $entry corner ohms
        set row [list $corner]
        foreach input $shown {
            set index [lsearch -exact $inputs $input]
            lappend row [expr {$index < 0 ? "" : [format %.0f [lindex $ohms $index]]}]
        }
        set largest [tcl::mathfunc::max {*}$ohms]
        lappend row [format %.0f $largest] [lindex $inputs [lsearch -exact $ohms $largest]]
        lappend rows $row
    }

    set text [list \
        "# Sizing report of $name" \
        "" \
        "This report was written by the ronmux sizing engine from the spec file of $name. Each figure\
         comes from the ngspice runs of the same engine run, whose decks and logs are in build/runs/sizing." \
        "" \
        "## 1. Chosen sizes" \
        "" \
        [format "The transmission gate was sized for a predicted on-resistance below %.0f ohm, which is\
         ron_max of %g ohm less the margin of %g kept for extraction. The least gate area that meets it,\
         %.2f um2, is given by the devices in the following table." [dict get $result target] \
         [dict get $spec ron_max] [dict get $spec ron_margin] [dict get $chosen area]] \
        "" \
        [table {device model fingers "finger width, um" "width, um" "length, um"} $devices] \
        "" \
        "## 2. Worst corner and input" \
        "" \
        [format "The predicted on-resistance is greatest at %s and %s V input, where it is %.1f ohm." \
         [dict get $chosen corner] [dict get $chosen input] [dict get $chosen ron]] \
        "" \
        "## 3. Gate drive" \
        "" \
        [format "The gate curve of each corner was read from a transient of the extracted switch, 37 ns\
         after phase 2. At %s and %s V it gives %.4f V. Charge sharing of C_B (%.1f fF by the kit's\
         model) with the switch gate alone gives %.4f V, and the ratio of %.4f lies in the band of %.2f\
         to %.2f that the boosted node's other capacitance allows." [dict get $hand corner] \
         [dict get $hand input] [dict get $hand transient] [expr {[dict get $hand boost] * 1e15}] \
         [dict get $hand ideal] [dict get $hand ratio] [expr {1 - $::chargeshare::below}] \
         [expr {1 + $::chargeshare::above}]] \
        "" \
        "## 4. Predicted on-resistance" \
        "" \
        "The predicted on-resistance in ohm at each corner is given in the following table for every\
         0.2 V of input, with the worst of the 50 mV sweep. The full tables are in build/tables." \
        "" \
        [table [list corner {*}$shown worst "at, V"] $rows] \
        "" \
        "## 5. Agreement with a direct sweep" \
        "" \
        [format "An operating-point sweep of the sized gate, each device written as the schematic writes\
         it with its summed width and its finger count as nf, was run at every corner and input. The largest difference from the prediction is %.2f %% at %s\
         and %s V, against the limit of %g %%. Every point is in build/sizing/%s.agreement." \
         $worst_error $worst_corner $worst_vin $::agreement::limit $name] \
        "" \
        "## 6. Sampling capacitor" \
        "" \
        [format "The sampling capacitance of %g pF is split into %d units. Each unit is a square of %.2f um,\
         which gives %.2f fF by the area and perimeter formula and %.2f fF by the kit's model, %.1f fF\
         for the array." [expr {[dict get $spec c_sample] * 1e12}] [dict get $result capacitors units] \
         [dict get $unit side] [expr {[dict get $unit c_formula] * 1e15}] \
         [expr {[dict get $unit c_model] * 1e15}] [expr {[dict get $result capacitors array_model] * 1e15}]] \
        "" \
        "## 7. vref decoupling" \
        "" \
        [format "The vref decoupling of %g pF is made of nfet_01v8 inversion capacitors. One finger of %g by\
         %g um measured %.2f fF at %g V of gate bias in an AC run at %s, %.3f fF/um2, so the array takes\
         %d fingers in %d rows, %.4f pF." [expr {[dict get $spec decap] * 1e12}] \
         [dict get $result decap decap_finger_w_um] [dict get $result decap decap_finger_l_um] \
         [dict get $result decap decap_finger_ff] [dict get $result decap decap_bias_v] [dict get $hand corner] \
         [dict get $result decap decap_ff_per_um2] [dict get $result decap decap_fingers] \
         [dict get $result decap decap_rows] [dict get $result decap decap_array_pf]] \
        "" \
        [format "The finger's threshold was read in an operating point at every corner. The highest,\
         %.4f V at %s, with the %g V margin of the moscap_bias row and rounded up to %g V, sets the bottom\
         of vref's range at %s V." [dict get $result decap vref_min_vth_v] \
         [lindex [dict get $result floor] 1] $::decap::margin $::decap::step \
         [dict get $result decap vref_min_v]]]

    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $text \n]
    close $channel
}
