# ---------------------------------------------------------------------------
# settle.test : events, waveforms, judgement and runs of the settle bench
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ::settle_test {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}

source [file join $::settle_test::root benches settle.tcl]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc ::settle_test::case {name} {
    variable cases
    return [file join $cases $name]
}

# A run folder of its own under the system's temporary folder, so that the
# tests leave nothing in the project.
proc ::settle_test::scratch {} {
    close [file tempfile path settle]
    file delete $path
    file mkdir $path
    return $path
}

# The data cases share one part: en turns channel 0 on at 20 ns with out at
# 1.7 V and its source at 0.1 V, and sel moves to channel 1, at 1.7 V, at
# 50 ns. The windows close at 47 and 77 ns. Each phase line crosses 0.9 V
# half-way along a 100 ps ramp. out reaches 10 times the band 5 ns after
# the edge, 3.2 mV, twice the band, 1 ns before its entry into the band and
# the source 1 ns after it, all linear between.
proc ::settle_test::events {} {
    ::settle::schedule 1.7 {{en 0 0.1} {sel 1 1.7}}
}

proc ::settle_test::judge {name} {
    ::settle::judge [::settle::read_waves [case settle_$name.data]] [events] 0.9
}

# Figures of a report as a dict, rounded to 0.1 ps
proc ::settle_test::figures {lines} {
    set figures [dict create]
    foreach line $lines {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name [format %.4f $value]
        }
    }
    return $figures
}

proc ::settle_test::pick {figures names} {
    set values {}
    foreach name $names {
        lappend values [dict get $figures $name]
    }
    return $values
}

proc ::settle_test::report {name} {
    figures [::settle::report [judge $name] 1.0]
}

# Names of the figures off their value by more than the tolerance, with
# what they read
proc ::settle_test::misses {figures pattern value tolerance} {
    set misses {}
    dict for {name reading} $figures {
        if {[string match $pattern $name] && abs($reading - $value) > $tolerance} {
            lappend misses "$name = $reading"
        }
    }
    return $misses
}

# Exit status and output of the command in its own tclsh
proc ::settle_test::command {environment} {
    variable root
    set status 0
    if {[catch {exec env -u SIGNOFF_DIR -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_VDD \
            -u SIGNOFF_PART {*}$environment [info nameofexecutable] \
            [file join $root benches settle.tcl] 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : $kind}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# ---------------------------------------------------------------------------
# Events
# ---------------------------------------------------------------------------

test settle-1.1 {the parts hold every change between adjacent codes both ways, 3 to 4 and 7 to 0, all full scale} -body {
    set changes {}
    dict for {part definition} $::settle::parts {
        foreach event [::settle::schedule [lindex $definition 0] [lrange $definition 1 end]] {
            dict with event {
                if {$kind eq "sel" && abs($target - $start) > 1.5} {
                    lappend changes $from>$to
                }
            }
        }
    }
    set missing {}
    for {set k 0} {$k < 7} {incr k} {
        foreach change [list $k>[expr {$k + 1}] [expr {$k + 1}]>$k] {
            if {$change ni $changes} {
                lappend missing $change
            }
        }
    }
    list $missing [expr {"7>0" in $changes}]
} -result {{} 1}

test settle-1.2 {each mid-range input is reached from both extremes by a change of channel} -body {
    set steps {}
    dict for {part definition} $::settle::parts {
        foreach event [::settle::schedule [lindex $definition 0] [lrange $definition 1 end]] {
            dict with event {
                if {$kind eq "sel" && $start in {0.1 1.7} && $target ni {0.1 1.7}} {
                    lappend steps "$start>$target"
                }
            }
        }
    }
    lsort $steps
} -result {0.1>0.7 0.1>0.8 0.1>0.9 0.1>1.0 0.1>1.4 1.7>0.7 1.7>0.8 1.7>0.9 1.7>1.0 1.7>1.4}

test settle-1.3 {turn-ons from en with sel changed while en was low, in both directions} -body {
    set turns {}
    dict for {part definition} $::settle::parts {
        foreach event [::settle::schedule [lindex $definition 0] [lrange $definition 1 end]] {
            dict with event {
                if {$kind eq "en" && $from != $to} {
                    lappend turns "$from>$to $start>$target"
                }
            }
        }
    }
    set turns
} -result {{0>7 0.1>1.7} {4>1 1.7>0.1}}

test settle-1.4 {the five parts take 8 events each and end by 274 ns} -body {
    set counts {}
    dict for {part definition} $::settle::parts {
        set events [::settle::schedule [lindex $definition 0] [lrange $definition 1 end]]
        lappend counts [llength $events] [format %.0f [expr {[::settle::stop $events] * 1e9}]]
    }
    set counts
} -result {8 257 8 274 8 257 8 274 8 257}

test settle-1.5 {unused inputs sit at the extreme the step comes from, the old one where out starts} -body {
    set events [::settle::schedule 1.7 {{en 0 0.1} {sel 1 1.7} {sel 2 0.9} {sel 3 0.1}}]
    set levels {}
    foreach event $events {
        lappend levels [dict get $event levels]
    }
    set levels
} -result {{0.1 1.7 1.7 1.7 1.7 1.7 1.7 1.7} {0.1 1.7 0.1 0.1 0.1 0.1 0.1 0.1} {1.7 1.7 0.9 1.7 1.7 1.7 1.7 1.7} {1.7 1.7 0.9 0.1 1.7 1.7 1.7 1.7}}

test settle-1.6 {edges 30 ns apart, an en event after 27 ns of window and 20 ns off, inputs moving 3 ns ahead} -body {
    set times {}
    foreach event [::settle::schedule 1.7 {{en 0 0.1} {sel 1 1.7} {en 5 0.1}}] {
        dict with event {
            lappend times [format %.4g $time] [format %.4g $move]
            if {$fall eq ""} {
                lappend times -
            } else {
                lappend times [format %.4g $fall]
            }
        }
    }
    set times
} -result {2e-08 0 - 5e-08 4.7e-08 - 9.7e-08 9.4e-08 7.7e-08}

test settle-1.7 {the address moves at a sel edge, and 2 ns after en falls at an en event} -body {
    set events [::settle::schedule 1.7 {{en 0 0.1} {sel 1 1.7} {en 4 0.1}}]
    list [::settle::enable_source $events] [::settle::select_sources $events 3]
} -result {{Ven en 0 pwl(0 0 2e-08 0 2.01e-08 {vdd} 7.7e-08 {vdd} 7.71e-08 0 9.7e-08 0 9.71e-08 {vdd})} {{Vsel0 sel0 0 pwl(0 0 5e-08 0 5.01e-08 {vdd} 7.9e-08 {vdd} 7.91e-08 0)} {Vsel1 sel1 0 pwl(0 0)} {Vsel2 sel2 0 pwl(0 0 7.9e-08 0 7.91e-08 {vdd})}}}

test settle-1.8 {a part that starts with a sel event fails} -body {
    ::settle::schedule 1.7 {{sel 1 0.1}}
} -returnCodes error -result {a part starts with an en event, not {sel 1 0.1}}

test settle-1.9 {an event that leaves out where it is fails} -body {
    ::settle::schedule 1.7 {{en 0 0.1} {sel 1 0.1}}
} -returnCodes error -result {event {sel 1 0.1} leaves out where it is}

test settle-1.10 {a sel event to the channel that is on fails} -body {
    ::settle::schedule 1.7 {{en 0 0.1} {sel 0 1.7}}
} -returnCodes error -result {event {sel 0 1.7} selects the channel that is on}

test settle-1.11 {an event outside the channels or the input range fails} -body {
    list [catch {::settle::schedule 1.7 {{en 8 0.1}}} message] $message \
        [catch {::settle::schedule 1.7 {{en 0 1.8}}} message] $message \
        [catch {::settle::schedule 1.7 {{en 0 0.1} {on 1 1.7}}} message] $message
} -result {1 {event {en 8 0.1} names no channel of 8} 1 {event {en 0 1.8} sets an input outside 0.1 to 1.7 V} 1 {event {on 1 1.7} is neither en nor sel}}

test settle-1.12 {a part that holds one event twice fails} -body {
    ::settle::schedule 1.7 {{en 0 0.1} {sel 1 1.7} {sel 0 0.1} {sel 1 1.7}}
} -returnCodes error -result {the part holds the event sel_0_1_0p1_1p7 twice}

# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

test settle-2.1 {first change slower in settling and phase 1, second in phase 2} -body {
    # entries at 36.05 and 64.05 ns; phase 1 at 21.10 and 50.90 ns, phase 2
    # at 22.60 and 53.10 ns. The tail enters 16 mV at 25.05 + 10 * 16/28.8
    # = 30.6056 ns, so tau = 5.4444 ns / ln(10) = 2.3645 ns.
    ::settle_test::pick [::settle_test::report order_forward] {
        t_settle_ns_en_0_0_1p7_0p1 t_settle_ns_sel_0_1_0p1_1p7
        t_phase2_ns_en_0_0_1p7_0p1 t_phase2_ns_sel_0_1_0p1_1p7
        t_settle t_settle_from t_settle_to t_settle_en t_settle_start_v t_settle_target_v
        t_settle_phase1_ns t_settle_phase2_ns t_settle_tau_ns
        t_phase1_ns t_phase2_ns t_phase2_from t_phase2_to}
} -result {16.0000 14.0000 2.5500 3.0500 16.0000 0.0000 0.0000 1.0000 1.7000 0.1000 1.0500 2.5500 2.3645 1.0500 3.0500 0.0000 1.0000}

test settle-2.2 {the same with the second change slower in settling and phase 1, the first in phase 2} -body {
    # entries at 34.05 and 66.05 ns; phase 1 at 20.90 and 51.10 ns, phase 2
    # at 23.10 and 52.60 ns
    ::settle_test::pick [::settle_test::report order_reverse] {
        t_settle t_settle_from t_settle_to t_settle_en t_settle_start_v t_settle_target_v
        t_settle_phase1_ns t_settle_phase2_ns t_settle_tau_ns
        t_phase1_ns t_phase2_ns t_phase2_from t_phase2_to}
} -result {16.0000 0.0000 1.0000 0.0000 0.1000 1.7000 1.0500 2.5500 2.3645 1.0500 3.0500 0.0000 0.0000}

test settle-2.3 {an entry 25.01 ns after the edge reads just past the 25 ns limit} -body {
    set figures [::settle_test::report just_past]
    list [dict get $figures t_settle] [expr {[dict get $figures t_settle] > 25}]
} -result {25.0100 1}

test settle-2.4 {an entry 24.99 ns after the edge reads just within it} -body {
    set figures [::settle_test::report just_inside]
    list [dict get $figures t_settle] [expr {[dict get $figures t_settle] > 25}]
} -result {24.9900 0}

test settle-2.5 {out that enters the band, leaves it and comes back is read at its last entry} -body {
    # in at 58.97 ns, out again after 60.05 ns up to 5 mV, back in at 68.05 ns
    dict get [::settle_test::report reentry] t_settle_ns_sel_0_1_0p1_1p7
} -result {18.0000}

test settle-2.6 {out still outside the band at the end of a window fails} -body {
    ::settle_test::judge unsettled
} -returnCodes error -result {change 0 to 1, 0.1 to 1.7 V: out is -2.068 mV from the source at the end of the window, 26.95 ns after the edge, against a band of 1.600 mV}

test settle-2.7 {out already at the new source before the edge fails} -body {
    ::settle_test::judge flat
} -returnCodes error -result {change 0 to 1, 0.1 to 1.7 V: out never leaves the band of 1.600 mV about the source}

test settle-2.8 {a phase 2 line that never rises fails} -body {
    ::settle_test::judge no_rise
} -returnCodes error -result {change 0 to 1, 0.1 to 1.7 V: phase2 of channel 1 does not rise within 26.95 ns of the edge}

test settle-2.9 {a source away from its level at the edge fails} -body {
    ::settle_test::judge wrong_source
} -returnCodes error -result {change 0 to 1, 0.1 to 1.7 V: the source of channel 1 is at 1.6 V at the edge, not 1.7 V}

test settle-2.10 {a run that ends before the last window closes fails} -body {
    ::settle_test::judge short
} -returnCodes error -result {the run ends at 70.00 ns, before the stop time 77.00 ns}

test settle-2.11 {a garbled number fails} -body {
    ::settle_test::judge garbled
} -returnCodes error -match glob -result {held: *has a field that is not a number: *e-O1}

test settle-2.12 {a waveform without the phase2 line of a new channel fails} -body {
    ::settle_test::judge no_column
} -returnCodes error -result {the run's data holds no column phase2_1}

test settle-2.13 {a missing waveform fails} -body {
    ::settle_test::judge no_such
} -returnCodes error -match glob -result {held: cannot read *settle_no_such.data}

test settle-2.14 {a part without events has nothing to report} -body {
    ::settle::report {} 1.0
} -returnCodes error -result {the part has no event}

test settle-2.15 {a log without the capacitance line, or with two, fails} -body {
    list [catch {::settle::read_capacitance {{Doing analysis at TEMP = 27}}} message] $message \
        [catch {::settle::read_capacitance {{c_out_pf = 1.1} {c_out_pf = 1.2}}} message] $message \
        [catch {::settle::read_capacitance {{c_out_pf = nan}}} message] $message
} -result {1 {the run's log holds 0 lines c_out_pf, not one} 1 {the run's log holds 2 lines c_out_pf, not one} 1 {the run's log gives c_out_pf = nan}}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# Hand values of the stand-in: phase 1 at 1.0 ns, phase 2 at 2.0 ns, a
# time constant of 1.5 ns and every event settled 12.36 ns after its edge.
# The phase lines are read within 0.1 ns, since ngspice spaces its time
# points along them up to 0.25 ns apart.
test settle-3.1 {the stand-in block reads its hand values at every event of part 1} -setup {
    set dir [::settle_test::scratch]
} -body {
    set figures [::settle_test::figures [::settle::run $dir \
        [::settle_test::case settle_header.spice] [::settle_test::case settle_standin.spice] 1 1.8]]
    list [llength [lsearch -all [dict keys $figures] t_settle_ns_*]] \
        [::settle_test::misses $figures t_settle_ns_* 12.362 0.05] \
        [::settle_test::misses $figures t_phase2_ns_* 2.0 0.1] \
        [::settle_test::misses $figures t_phase1_ns 1.0 0.1] \
        [::settle_test::misses $figures t_settle_tau_ns 1.5 0.02] \
        [dict get $figures c_out_pf] [dict get $figures part]
} -cleanup {
    file delete -force $dir
} -result {8 {} {} {} {} 1.0000 1.0000}

test settle-3.2 {a channel just past the limit is the worst of the part and reads past 25 ns} -setup {
    set dir [::settle_test::scratch]
} -body {
    set figures [::settle_test::figures [::settle::run $dir \
        [::settle_test::case settle_header.spice] [::settle_test::case settle_slow.spice] 1 1.8]]
    list [::settle_test::misses $figures t_settle 25.20 0.1] \
        [expr {[dict get $figures t_settle] > 25}] \
        [::settle_test::pick $figures {t_settle_from t_settle_to t_settle_en}] \
        [::settle_test::misses $figures t_settle_ns_sel_4_5_0p1_1p7 12.362 0.05]
} -cleanup {
    file delete -force $dir
} -result {{} 1 {3.0000 4.0000 0.0000} {}}

test settle-3.3 {a stand-in whose channel 5 never conducts fails} -setup {
    set dir [::settle_test::scratch]
} -body {
    ::settle::run $dir [::settle_test::case settle_header.spice] \
        [::settle_test::case settle_dead.spice] 1 1.8
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result {change 4 to 5, 0.1 to 1.7 V: out is -1599.* mV from the source at the end of the window*}

test settle-3.4 {a block without its phase2 lines fails in ngspice} -setup {
    set dir [::settle_test::scratch]
} -body {
    ::settle::run $dir [::settle_test::case settle_header.spice] \
        [::settle_test::case settle_no_phase.spice] 1 1.8
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result {ngspice*}

test settle-3.5 {a netlist without the block fails} -setup {
    set dir [::settle_test::scratch]
} -body {
    ::settle::run $dir [::settle_test::case settle_header.spice] \
        [::settle_test::case settle_missing.spice] 1 1.8
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result {ngspice*}

test settle-3.6 {a garbled block fails} -setup {
    set dir [::settle_test::scratch]
} -body {
    ::settle::run $dir [::settle_test::case settle_header.spice] \
        [::settle_test::case settle_garbled.spice] 1 1.8
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result {ngspice*}

test settle-3.7 {a part that does not exist fails before any run} -setup {
    set dir [::settle_test::scratch]
} -body {
    ::settle::run $dir [::settle_test::case settle_header.spice] \
        [::settle_test::case settle_standin.spice] 6 1.8
} -cleanup {
    file delete -force $dir
} -returnCodes error -result {there is no part 6; the parts are 1, 2, 3, 4, 5}

test settle-3.8 {the command exits 1 without its environment} -body {
    ::settle_test::command {}
} -result {1 {settle: SIGNOFF_DIR is not set}}

test settle-3.9 {the command exits 1 without the supply} -setup {
    set dir [::settle_test::scratch]
} -body {
    ::settle_test::command [list SIGNOFF_DIR=$dir \
        SIGNOFF_HEADER=[::settle_test::case settle_header.spice] \
        SIGNOFF_NETLIST=[::settle_test::case settle_standin.spice]]
} -cleanup {
    file delete -force $dir
} -result {1 {settle: SIGNOFF_VDD is not set}}

test settle-3.10 {the command exits 1 on a block that never settles} -setup {
    set dir [::settle_test::scratch]
} -body {
    ::settle_test::command [list SIGNOFF_DIR=$dir SIGNOFF_VDD=1.8 SIGNOFF_PART=1 \
        SIGNOFF_HEADER=[::settle_test::case settle_header.spice] \
        SIGNOFF_NETLIST=[::settle_test::case settle_dead.spice]]
} -cleanup {
    file delete -force $dir
} -match glob -result {1 {settle: change 4 to 5, 0.1 to 1.7 V: out is *}}

cleanupTests
