# ---------------------------------------------------------------------------
# bbm.test : probes, walk, crossings, judgement and runs of the bbm bench
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ::bbm_test {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}

source [file join $::bbm_test::root benches bbm.tcl]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc ::bbm_test::case {name} {
    variable cases
    return [file join $cases $name]
}

# A run folder of its own under the system's temporary folder, so that the
# tests leave nothing in the project.
proc ::bbm_test::scratch {} {
    close [file tempfile path bbm]
    file delete $path
    file mkdir $path
    return $path
}

# The data cases share one timing: en rises at 10 ns, sel changes from 0 to 1
# at 20 ns and back at 30 ns, and the run stops at 40 ns. On drives ramp
# between 0 and 1.5 V in 0.1 ns, so they cross 0.3 V 0.02 ns into a rise and
# 0.08 ns into a fall.
namespace eval ::bbm_test {
    variable sequence {0 1 0}
    variable enable   10e-9
    variable period   10e-9
}

proc ::bbm_test::judge {name} {
    variable sequence
    variable enable
    variable period
    lassign [::bbm::events $sequence $enable $period] changes stop
    lassign [::bbm::read_channels [case bbm_$name.data] 8] times columns
    return [::bbm::judge $times $columns $sequence $changes $enable $stop 1e-10 0.3]
}

# Figures of a report as a dict, in ns rounded to 10 fs
proc ::bbm_test::figures {lines} {
    set figures [dict create]
    foreach line $lines {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name [format %.5f $value]
        }
    }
    return $figures
}

proc ::bbm_test::pick {figures names} {
    set values {}
    foreach name $names {
        lappend values [dict get $figures $name]
    }
    return $values
}

# Exit status and output of the command in its own tclsh
proc ::bbm_test::command {environment} {
    variable root
    set status 0
    if {[catch {exec env -u SIGNOFF_DIR -u SIGNOFF_HEADER -u SIGNOFF_NETLIST \
            {*}$environment [info nameofexecutable] [file join $root benches bbm.tcl] \
            2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : $kind}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# ---------------------------------------------------------------------------
# Probe nets
# ---------------------------------------------------------------------------

test bbm-1.1 {the block's file without its leaves has no gate net} -body {
    ::bbm::probes [file join $::bbm_test::root cells ronmux8.spice] ronmux8 8
} -returnCodes error -match glob -result {*has no net xswitch0.gate or xswitch0_gate, the gate net of channel 0}

test bbm-1.2 {the schematic of the block with its leaves names xswitch3.gate and phase1_b_3} -setup {
    set dir [::bbm_test::scratch]
    set channel [open [file join $dir cells.spice] w]
    foreach cell {ronmux_sw ronmux_dec ronmux_seldrv ronmux_decap ronmux_mim ronmux_cap ronmux8} {
        puts $channel ".include [file join $::bbm_test::root cells $cell.spice]"
    }
    close $channel
} -body {
    set circuit [::bbm::probes [file join $dir cells.spice] ronmux8 8]
    list [dict get $circuit probes 3] [dict get $circuit probes 7 gate]
} -cleanup {
    file delete -force $dir
} -result {{gate xswitch3.gate phase1_b phase1_b_3} xswitch7.gate}

test bbm-1.3 {an extraction names the gate xswitch3_gate, found behind its pieces} -body {
    set circuit [::bbm::probes [::bbm_test::case bbm_flat.spice] ronmux8 8]
    list [dict get $circuit probes 3] [dict get $circuit probes 0 gate]
} -result {{gate xswitch3_gate phase1_b phase1_b_3} xswitch0_gate}

test bbm-1.4 {a block without the gate net of a channel fails with both names} -body {
    ::bbm::probes [::bbm_test::case bbm_no_gate.spice] ronmux8 8
} -returnCodes error -match glob -result {*has no net xswitch6.gate or xswitch6_gate, the gate net of channel 6}

test bbm-1.5 {a block without the phase1_b line of a channel fails} -body {
    ::bbm::probes [::bbm_test::case bbm_no_phase.spice] ronmux8 8
} -returnCodes error -match glob -result {*has no net phase1_b_2, the phase1_b net of channel 2}

test bbm-1.6 {a netlist without the block fails} -body {
    ::bbm::probes [::bbm_test::case bbm_flat.spice] ronmux4 4
} -returnCodes error -match glob -result {*has no subcircuit ronmux4}

test bbm-1.7 {a missing netlist fails} -body {
    ::bbm::probes [::bbm_test::case no_such_block.spice] ronmux8 8
} -returnCodes error -match glob -result {cannot read netlist *no_such_block.spice}

# ---------------------------------------------------------------------------
# Walk
# ---------------------------------------------------------------------------

test bbm-2.1 {the walk of the bench has ten changes, 3 to 4, 7 to 0, 1 to 6 and 6 to 1 among them} -body {
    lassign [::bbm::events $::bbm::sequence 20e-9 $::bbm::period] changes stop
    set pairs {}
    foreach change $changes {
        lappend pairs [join [lrange $change 0 1] >]
    }
    list [llength $changes] [expr {"3>4" in $pairs && "7>0" in $pairs && "1>6" in $pairs \
        && "6>1" in $pairs}] [format %.4g [lindex $changes 0 2]] [format %.4g $stop]
} -result {10 1 3e-08 1.3e-07}

test bbm-2.2 {a change made twice fails} -body {
    ::bbm::events {0 1 0 1} 20e-9 20e-9
} -returnCodes error -result {the select walk changes from 0 to 1 twice}

test bbm-2.3 {a walk that stays at one code fails} -body {
    ::bbm::events {0 1 1} 20e-9 20e-9
} -returnCodes error -result {the select walk stays at 1}

test bbm-2.4 {a walk of one code fails} -body {
    ::bbm::events {3} 20e-9 20e-9
} -returnCodes error -match glob -result {a select walk needs two codes*}

test bbm-2.5 {the address lines step only the bits that change, over 100 ps} -body {
    lassign [::bbm::events {1 6} 20e-9 20e-9] changes stop
    ::bbm::select_sources {1 6} $changes 3 1e-10
} -result {{Vsel0 sel0 0 pwl(0 {vdd} 4e-08 {vdd} 4.01e-08 0)} {Vsel1 sel1 0 pwl(0 0 4e-08 0 4.01e-08 {vdd})} {Vsel2 sel2 0 pwl(0 0 4e-08 0 4.01e-08 {vdd})}}

# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

test bbm-3.1 {crossings of a pulse, linear between samples} -body {
    ::bbm::crossings {0 1 2 3 4} {0 1 1 0.5 0} 0.3
} -result {{0.3 rise} {3.4 fall}}

test bbm-3.2 {values between and beyond the samples} -body {
    list [::bbm::value_at {0 1 2} {0 1 3} 1.5] [::bbm::value_at {0 1 2} {0 1 3} -1] \
        [::bbm::value_at {0 1 2} {0 1 3} 5]
} -result {2.0 0 3}

test bbm-3.3 {a channel on at the start of a window is on from its start} -body {
    set times {0 1 2 3}
    set values {1 1 0 0}
    ::bbm::on_span $times $values [::bbm::crossings $times $values 0.3] 0.3 0.5 3
} -result {0.5 1.7}

# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

test bbm-4.1 {gaps and turn-on times of both changes, the smaller gap first} -body {
    # 0 to 1: 21.02 - 20.28 = 0.74 ns, on 21.02 - 20.05 = 0.97 ns
    # 1 to 0: 31.52 - 30.18 = 1.34 ns, on 31.52 - 30.05 = 1.47 ns
    ::bbm_test::pick [::bbm_test::figures [::bbm::report [::bbm_test::judge gaps]]] \
        {gap_ns_0_1 t_on_ns_0_1 gap_ns_1_0 t_on_ns_1_0 gap_ns gap_from gap_to t_on_ns t_on_from t_on_to t_en_on_ns}
} -result {0.74000 0.97000 1.34000 1.47000 0.74000 0.00000 1.00000 1.47000 1.00000 0.00000 0.97000}

test bbm-4.2 {the same with the smaller gap at the second change, the longer turn-on at the first} -body {
    # 0 to 1: 21.52 - 20.18 = 1.34 ns, on 1.47 ns; 1 to 0: 30.62 - 30.28 = 0.34 ns, on 0.57 ns
    ::bbm_test::pick [::bbm_test::figures [::bbm::report [::bbm_test::judge gaps_reverse]]] \
        {gap_ns gap_from gap_to t_on_ns t_on_from t_on_to}
} -result {0.34000 1.00000 0.00000 1.47000 0.00000 1.00000}

test bbm-4.3 {an overlap reads as a negative gap} -body {
    # 20.12 - 20.58 = -0.46 ns
    dict get [::bbm_test::figures [::bbm::report [::bbm_test::judge overlap]]] gap_ns
} -result {-0.46000}

test bbm-4.4 {two channels on together for 10 ps read just below zero} -body {
    dict get [::bbm_test::figures [::bbm::report [::bbm_test::judge just_past]]] gap_ns
} -result {-0.01000}

test bbm-4.5 {a gap of 10 ps reads just above zero} -body {
    dict get [::bbm_test::figures [::bbm::report [::bbm_test::judge just_inside]]] gap_ns
} -result {0.01000}

test bbm-4.6 {a third channel on for a while during a change reads as a negative gap} -body {
    # channel 2 on from 20.42 to 20.68 ns: 20.42 - 20.68 = -0.26 ns
    ::bbm_test::pick [::bbm_test::figures [::bbm::report [::bbm_test::judge third]]] \
        {gap_ns_0_1 gap_ns gap_from gap_to}
} -result {-0.26000 -0.26000 0.00000 1.00000}

test bbm-4.7 {a new channel that never turns on fails} -body {
    ::bbm_test::judge never
} -returnCodes error -result {channel 1 is not on at the end of the change 0 to 1}

test bbm-4.8 {a channel that does not turn on after en fails} -body {
    ::bbm_test::judge dark
} -returnCodes error -result {channel 0 is not on 10.000 ns after en rises}

test bbm-4.9 {a channel other than the addressed one turning on after en fails} -body {
    ::bbm_test::judge enable
} -returnCodes error -result {channel 3 turns on after en rises, where channel 0 is addressed}

test bbm-4.10 {a run that ends before the stop time fails} -body {
    ::bbm_test::judge short
} -returnCodes error -match glob -result {the run ends at 3.5e-8 s, before the stop time*}

test bbm-4.11 {a garbled number fails} -body {
    ::bbm_test::judge garbled
} -returnCodes error -match glob -result {held: *has a field that is not a number: 1.5e+O0}

test bbm-4.12 {a run without the column of a channel fails} -body {
    ::bbm_test::judge column
} -returnCodes error -match glob -result {*holds no column on7}

test bbm-4.13 {a log with an ngspice error fails} -setup {
    set dir [::bbm_test::scratch]
    set channel [open [file join $dir bbm.log] w]
    puts $channel "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
    puts $channel "Error: no such vector xdut.xswitch3.gate"
    close $channel
} -body {
    ::ngspice::read_log [file join $dir bbm.log]
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result {ngspice reported a failure*no such vector*}

test bbm-4.14 {a walk without changes has nothing to report} -body {
    ::bbm::report {t_en_on 1e-9 changes {}}
} -returnCodes error -result {the walk has no select change}

test bbm-4.15 {a channel on before en rises fails} -body {
    ::bbm_test::judge early
} -returnCodes error -result {channel 0 is on while en is low}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# Hand values of the stand-in: every gap 22.2 ps and every turn-on 11.1 ps
test bbm-5.1 {the stand-in block reads 22 ps gaps and 11 ps turn-on at every change} -setup {
    set dir [::bbm_test::scratch]
} -body {
    set figures [::bbm_test::figures [::bbm::run $dir [::bbm_test::case bbm_header.spice] \
        [::bbm_test::case bbm_standin.spice]]]
    set misses {}
    dict for {name value} $figures {
        if {[string match gap_ns* $name] && abs($value - 0.0222) > 0.001} {
            lappend misses "$name = $value"
        }
        if {[string match t_on_ns* $name] && abs($value - 0.0111) > 0.001} {
            lappend misses "$name = $value"
        }
    }
    list [llength [lsearch -all [dict keys $figures] gap_ns_*]] $misses \
        [expr {abs([dict get $figures t_en_on_ns] - 0.0111) < 0.001}]
} -cleanup {
    file delete -force $dir
} -result {10 {} 1}

test bbm-5.2 {a stand-in whose channel 5 never turns on fails} -setup {
    set dir [::bbm_test::scratch]
} -body {
    ::bbm::run $dir [::bbm_test::case bbm_header.spice] [::bbm_test::case bbm_dead.spice]
} -cleanup {
    file delete -force $dir
} -returnCodes error -result {channel 5 is not on at the end of the change 4 to 5}

test bbm-5.3 {the command exits 1 without its environment} -body {
    ::bbm_test::command {}
} -result {1 {bbm: SIGNOFF_DIR is not set}}

test bbm-5.4 {the command exits 1 on a block without a gate net} -setup {
    set dir [::bbm_test::scratch]
} -body {
    ::bbm_test::command [list SIGNOFF_DIR=$dir \
        SIGNOFF_HEADER=[::bbm_test::case bbm_header.spice] \
        SIGNOFF_NETLIST=[::bbm_test::case bbm_no_gate.spice]]
} -cleanup {
    file delete -force $dir
} -match glob -result {1 {bbm: *has no net xswitch6.gate or xswitch6_gate*}}

cleanupTests
