# ---------------------------------------------------------------------------
# bottom_plate.tcl : bottom-plate parasitic against its prediction
# ---------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] ronmux discount.tcl]

namespace eval ::bottom_plate {
    variable usage "tclsh benches/bottom_plate.tcl --plate NET --other NET --w UM --l UM"
}

# ---------------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------------

# Capacitance in farads from every piece of the plate net to any net but
# itself and the other plate, which the capacitor's own value covers.
proc ::bottom_plate::extracted {path plate other} {
    set netlist [::discount::parse $path]
    set total   0.0
    set count   0
    foreach capacitor [dict get $netlist capacitors] {
        set a [::discount::base [dict get $capacitor a]]
        set b [::discount::base [dict get $capacitor b]]
        if {$a ne $plate && $b ne $plate} {
            continue
        }
        set far [expr {$a eq $plate ? $b : $a}]
        if {$far eq $plate || $far eq $other} {
            continue
        }
        set total [expr {$total + [dict get $capacitor value]}]
        incr count
    }
    if {!$count} {
        error "$path has no parasitic capacitor on the plate net $plate"
    }
    return $total
}

# Signed error of the prediction, in percent of the extraction
proc ::bottom_plate::error_pct {predicted extracted} {
    if {$extracted <= 0} {
        error "the extracted bottom plate of $extracted F cannot be compared"
    }
    return [expr {100.0 * ($predicted - $extracted) / $extracted}]
}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

proc ::bottom_plate::options {arguments} {
    variable usage
    set options [dict create]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {$option ni {--plate --other --w --l} || ![llength $arguments]} {
            error "unexpected '$option'; usage: $usage"
        }
        set arguments [lassign $arguments value]
        dict set options $option $value
    }
    foreach option {--plate --other --w --l} {
        if {![dict exists $options $option]} {
            error "no $option given; usage: $usage"
        }
    }
    return $options
}

proc ::bottom_plate::main {arguments} {
    set options [options $arguments]
    if {![info exists ::env(SIGNOFF_NETLIST)] || $::env(SIGNOFF_NETLIST) eq ""} {
        error "SIGNOFF_NETLIST is not set"
    }
    set coefficients [::capacitor::coefficients [::kit::techfile] met2]
    set predicted [::capacitor::bottom [dict get $options --w] [dict get $options --l] $coefficients]
    set extracted [extracted $::env(SIGNOFF_NETLIST) [dict get $options --plate] [dict get $options --other]]
    puts [format "c_predicted_ff = %.3f" [expr {$predicted * 1e15}]]
    puts [format "c_extracted_ff = %.3f" [expr {$extracted * 1e15}]]
    puts [format "error_pct = %.2f" [error_pct $predicted $extracted]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::bottom_plate::main $::argv} message]} {
        puts stderr "bottom_plate: $message"
        exit 1
    }
}
