# ---------------------------------------------------------------------------
# engine.tcl : sizing flow from spec file to sizes
# ---------------------------------------------------------------------------

foreach step {spec kit netlist ngspice pool gatecurve tables chargeshare sizing
              agreement capacitor decap sizes match report} {
    source [file join [file dirname [file normalize [info script]]] $step.tcl]
}
unset step

namespace eval ::engine {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Corner of the hand point, the typical one, and its mid-range input.
proc ::engine::hand_point {corners inputs} {
    set corner [lindex $corners 0]
    set middle [expr {([lindex $inputs 0] + [lindex $inputs end]) / 2.0}]
    set best   0
    for {set index 1} {$index < [llength $inputs]} {incr index} {
        if {abs([lindex $inputs $index] - $middle) < abs([lindex $inputs $best] - $middle)} {
            set best $index
        }
    }
    return [list $corner $best]
}

# ---------------------------------------------------------------------------
# Size
# ---------------------------------------------------------------------------

proc ::engine::size {spec_path args} {
    variable root
    set options [dict merge [dict create \
        -switch    [file join $root build extracted ronmux_sw.discounted.spice] \
        -schematic [file join $root cells ronmux_sw.spice] \
        -build     [file join $root build]] $args]
    set build [dict get $options -build]

    # inputs
    set spec    [::spec::read $spec_path]
    set name    [file rootname [file tail $spec_path]]
    set corners [::spec::corners $spec]
    set inputs  [::spec::inputs $spec]
    set tech    [::kit::techfile]
    ::kit::models
    foreach {key what} {-switch "switch netlist" -schematic schematic} {
        if {![file isfile [dict get $options $key]]} {
            error "no $what [dict get $options $key]"
        }
    }
    set schematic [::match::read_devices [dict get $options -schematic]]
    foreach device {XMN XCB} {
        if {![dict exists $schematic $device]} {
            error "[dict get $options -schematic] has no device $device"
        }
    }

    # gate curves
    set runs [file join $build runs sizing]
    set jobs {}
    foreach corner $corners {
        lappend jobs [::gatecurve::deck [file join $runs [dict get $corner name] gate] \
            $corner $inputs [dict get $options -switch]]
    }
    set curves {}
    foreach corner $corners lines [::pool::run $jobs] {
        lappend curves [::gatecurve::read $lines $inputs]
    }

    # hand point
    lassign [hand_point $corners $inputs] typical index
    set input   [lindex $inputs $index]
    set drive   [lindex $curves 0 $index 1]
    set mim     [dict get $schematic XCB]
    set nmos    [dict get $schematic XMN]
    set boost   [::capacitor::model [dict get $mim w] [dict get $mim l]]
    set ideal   [::chargeshare::ideal [dict get $typical vdd] $input $boost \
        [dict get $nmos w] [dict get $nmos l]]
    set ratio   [::chargeshare::hold $drive $ideal]
    set hand    [dict create corner [dict get $typical name] input $input \
        transient $drive ideal $ideal ratio $ratio boost $boost]

    # conductance tables
    set jobs {}
    foreach corner $corners curve $curves {
        lappend jobs [::tables::deck [file join $runs [dict get $corner name] table] $corner $curve]
    }
    set tables {}
    foreach corner $corners curve $curves lines [::pool::run $jobs] {
        set table [::tables::read $lines $curve]
        ::tables::write [file join $build tables [dict get $corner name].ron] $corner $table
        lappend tables [list [dict get $corner name] $table]
    }

    # finger counts
    set target [expr {[dict get $spec ron_max] * (1 - [dict get $spec ron_margin])}]
    set chosen [::sizing::choose $tables $target $::tables::finger_n $::tables::finger_p]
    set counts [list [dict get $chosen n_fingers] [dict get $chosen p_fingers]]

    # direct sweep of the sized gate
    set jobs {}
    foreach corner $corners curve $curves {
        lappend jobs [::tables::deck [file join $runs [dict get $corner name] direct] \
            $corner $curve $counts direct]
    }
    set predicted {}
    set direct    {}
    foreach corner $corners curve $curves entry $tables lines [::pool::run $jobs] {
        set ours {}
        foreach row [lindex $entry 1] {
            lappend ours [::sizing::predict $row {*}$counts]
        }
        set theirs {}
        foreach row [::tables::read $lines $curve] {
            lassign $row - - gn gp
            lappend theirs [expr {1.0 / ($gn + $gp)}]
        }
        lappend predicted [list [dict get $corner name] $ours]
        lappend direct    [list [dict get $corner name] $theirs]
    }
    set agreement [::agreement::compare $predicted $direct $inputs]

    # capacitors
    set unit     [::capacitor::mim_side [expr {[dict get $spec c_sample] / [dict get $spec mim_units]}]]
    set capacity [dict create unit $unit units [dict get $spec mim_units] \
        array_model [expr {[dict get $spec mim_units] * [dict get $unit c_model]}]]

    # decoupling: one finger at every corner, its value at the typical one
    set jobs {}
    foreach corner $corners {
        lappend jobs [::decap::deck [file join $runs [dict get $corner name] decap] $corner]
    }
    set thresholds {}
    foreach corner $corners lines [::pool::run $jobs] {
        lassign [::decap::read $lines] value threshold
        if {$corner eq $typical} {
            set unit_value $value
        }
        lappend thresholds [list [dict get $corner name] $threshold]
    }
    set floor [::decap::vref_floor $thresholds]
    set decap [::decap::pairs [dict get $spec decap] $unit_value $floor]

    # results
    set result [dict create name $name spec $spec target $target chosen $chosen hand $hand \
        tables $tables predicted $predicted agreement $agreement capacitors $capacity decap $decap floor $floor \
        inputs $inputs corners $corners]
    set pairs [::report::pairs $result]
    ::sizes::write [file join $build sizing $name.sizes] "sizes of $name" $pairs
    ::report::write_agreement [file join $build sizing $name.agreement] $agreement
    ::report::write [file join $build sizing $name.md] $result

    set outside [::agreement::outside $agreement]
    if {[llength $outside]} {
        lassign [::agreement::worst $outside] corner point ours theirs error
        error [format "prediction and direct sweep differ by %.1f %% at %s, %s V (%d points past\
            %g %%); see %s" $error $corner $point [llength $outside] $::agreement::limit \
            [file join $build sizing $name.agreement]]
    }
    return $pairs
}
