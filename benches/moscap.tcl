# ---------------------------------------------------------------------------
# moscap.tcl : MOS capacitor bias check at the signoff corner
# ---------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] ronmux moscap.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] ronmux sizes.tcl]

namespace eval ::moscap {
    variable cell  ronmux8
    variable usage "tclsh benches/moscap.tcl --capacitor NET ?--capacitor NET ...?\
        ?--cancel NET ...? ?--vref VOLTS | --sizes SIZES? ?--bias NET=VOLTS ...? ?--cell NAME?"
}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

proc ::moscap::options {arguments} {
    variable cell
    variable usage

    set options [dict create cell $cell capacitors {} cancels {} bias {}]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {$option ni {--capacitor --cancel --vref --sizes --bias --cell}} {
            error "unexpected '$option'; usage: $usage"
        }
        if {![llength $arguments]} {
            error "$option needs a value; usage: $usage"
        }
        set arguments [lassign $arguments value]
        switch -- $option {
            --capacitor {
                dict lappend options capacitors [string tolower $value]
            }
            --cancel {
                dict lappend options cancels [string tolower $value]
            }
            --vref {
                if {[dict exists $options bias vref]} {
                    error "vref is given twice; usage: $usage"
                }
                if {![finite $value]} {
                    error "--vref takes volts, not '$value'"
                }
                dict set options bias vref $value
            }
            --sizes {
                if {[dict exists $options bias vref]} {
                    error "vref is given twice; usage: $usage"
                }
                set sizes [::sizes::read $value]
                if {![dict exists $sizes vref_min_v]} {
                    error "$value holds no vref_min_v, the bottom of vref's range"
                }
                dict set options bias vref [dict get $sizes vref_min_v]
            }
            --bias {
                if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $value -> net volts]} {
                    error "--bias takes NET=VOLTS, not '$value'"
                }
                set net [string tolower $net]
                if {[dict exists $options bias $net]} {
                    error "$net is given twice; usage: $usage"
                }
                if {![finite $volts]} {
                    error "--bias takes volts for $net, not '$volts'"
                }
                dict set options bias $net $volts
            }
            --cell {
                dict set options cell $value
            }
        }
    }
    if {![llength [dict get $options capacitors]]} {
        error "no --capacitor given; usage: $usage"
    }
    return $options
}

proc ::moscap::main {arguments} {
    set options [options $arguments]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }

    # corner for the report's head
    set context {}
    foreach {label name} {corner SIGNOFF_CORNER process SIGNOFF_PROCESS \
            vdd SIGNOFF_VDD temperature SIGNOFF_TEMP} {
        if {[info exists ::env($name)] && $::env($name) ne ""} {
            lappend context [list $label $::env($name)]
        }
    }

    set lines [check $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) \
        [dict get $options cell] [dict get $options capacitors] [dict get $options cancels] \
        [dict get $options bias] $context]
    puts [join $lines \n]
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::moscap::main $::argv} message]} {
        puts stderr "moscap: $message"
        exit 1
    }
}
