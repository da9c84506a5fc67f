# ---------------------------------------------------------------------------
# pedestal.test : timing, copies, judgement and runs of the pedestal bench
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ::pedestal_test {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}

source [file join $::pedestal_test::root benches pedestal.tcl]
source [file join $::pedestal_test::root benches mc500.tcl]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc ::pedestal_test::case {name} {
    variable cases
    return [file join $cases $name]
}

# A run folder of its own under the system's temporary folder, so that the
# tests leave nothing in the project.
proc ::pedestal_test::scratch {} {
    close [file tempfile path pedestal]
    file delete $path
    file mkdir $path
    return $path
}

# The data cases hold two channels in the bench's timing: en rises at 20
# and 46 ns and falls at 40 and 66 ns, and the run stops at 72 ns. out
# steps 0.3 to 0.6 ns after each fall, the NMOS copy by -5 mV and the PMOS
# copy by +2 mV, and each gate swings between 0 and 2.45 V.
proc ::pedestal_test::judge {name} {
    lassign [::pedestal::schedule {0 1} 2 $::pedestal::timing] events stop
    lassign [::pedestal::read_columns [case pedestal_$name.data] 2] times columns
    return [::pedestal::judge $times $columns $events $stop $::pedestal::timing 0.9 0.3 \
        $::pedestal::tracking $::pedestal::drift]
}

# Pedestals of the results in mV, by channel, and the worst with its channel
proc ::pedestal_test::pedestals {results} {
    set values {}
    foreach result [lsort -command ::pedestal::by_channel $results] {
        lappend values [format %.4f [expr {[dict get $result pedestal] * 1e3}]]
    }
    set worst [::pedestal::worst $results]
    return [list $values [dict get $worst channel] \
        [format %.4f [expr {[dict get $worst pedestal] * 1e3}]]]
}

proc ::pedestal_test::figures {lines} {
    set figures [dict create]
    foreach line $lines {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc ::pedestal_test::pick {figures names} {
    set values {}
    foreach name $names {
        lappend values [dict get $figures $name]
    }
    return $values
}

proc ::pedestal_test::result {channel pedestal} {
    return [dict create channel $channel pedestal $pedestal]
}

# Exit status and output of the command in its own tclsh
proc ::pedestal_test::command {environment} {
    variable root
    set status 0
    if {[catch {exec env -u SIGNOFF_DIR -u SIGNOFF_HEADER -u SIGNOFF_NETLIST \
            {*}$environment [info nameofexecutable] [file join $root benches pedestal.tcl] \
            2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : $kind}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------

test pedestal-1.1 {eight channels in Gray-code order, one track and one off phase each} -body {
    lassign [::pedestal::schedule $::pedestal::order 8 $::pedestal::timing] events stop
    set channels {}
    foreach event $events {
        lappend channels [dict get $event channel]
    }
    list $channels [format %.4g [dict get [lindex $events 0] rise]] \
        [format %.4g [dict get [lindex $events 0] fall]] \
        [format %.4g [dict get [lindex $events end] fall]] [format %.4g $stop]
} -result {{0 1 3 2 6 7 5 4} 2e-08 4e-08 2.22e-07 2.28e-07}

# Each address line starts at its level and adds four numbers per move:
# the time and level before the edge and after it.
test pedestal-1.2 {one address line moves at each of the seven changes, 4 ns after en falls} -body {
    lassign [::pedestal::schedule $::pedestal::order 8 $::pedestal::timing] events stop
    set moves {}
    foreach line [lrange [::pedestal::control_sources $events 3 $::pedestal::timing] 1 end] {
        regexp {pwl\((.*)\)} $line -> points
        foreach {time before after next} [lrange $points 2 end] {
            lappend moves [format %.4g $time]
        }
    }
    lsort -real $moves
} -result {4.4e-08 7e-08 9.6e-08 1.22e-07 1.48e-07 1.74e-07 2e-07}

test pedestal-1.3 {an order without a channel fails} -body {
    ::pedestal::schedule {0 1 3} 4 $::pedestal::timing
} -returnCodes error -result {the order {0 1 3} does not hold each of channels 0 to 3 once}

test pedestal-1.4 {a channel twice in the order fails} -body {
    ::pedestal::schedule {0 1 1 2} 4 $::pedestal::timing
} -returnCodes error -result {the order {0 1 1 2} does not hold each of channels 0 to 3 once}

test pedestal-1.5 {a held window that ends after en rises again fails} -body {
    ::pedestal::schedule {0 1} 2 [dict replace $::pedestal::timing settle 6e-9]
} -returnCodes error -match glob -result {the held window ends 6e-09 s after en falls, not within the off phase*}

test pedestal-1.6 {en and the address lines of two channels, 1 then 0} -body {
    lassign [::pedestal::schedule {1 0} 2 $::pedestal::timing] events stop
    ::pedestal::control_sources $events 1 $::pedestal::timing
} -result {{Ven en 0 pwl(0 0 2e-08 0 2.01e-08 {vdd} 4e-08 {vdd} 4.01e-08 0 4.6e-08 0 4.61e-08 {vdd} 6.6e-08 {vdd} 6.61e-08 0)} {Vsel0 sel0 0 pwl(0 {vdd} 4.4e-08 {vdd} 4.41e-08 0)}}

# ---------------------------------------------------------------------------
# Device copies
# ---------------------------------------------------------------------------

test pedestal-2.1 {the copies take the leaf's transmission gate devices} -body {
    set devices [::pedestal::switch_devices [file join $::pedestal_test::root cells ronmux_sw.spice]]
    list [dict get $devices nmos model] [::pedestal::card_parameters [dict get $devices nmos]] \
        [dict get $devices pmos model] [::pedestal::card_parameters [dict get $devices pmos]]
} -result {sky130_fd_pr__nfet_01v8 {nf=2 w=4 l=0.15} sky130_fd_pr__pfet_01v8_hvt {nf=2 w=12 l=0.15}}

test pedestal-2.2 {a leaf without XMP fails} -body {
    ::pedestal::switch_devices [::pedestal_test::case pedestal_no_pmos.spice]
} -returnCodes error -match glob -result {*has no transmission gate device XMP}

test pedestal-2.3 {a device card without a width fails} -body {
    ::pedestal::switch_devices [::pedestal_test::case pedestal_no_width.spice]
} -returnCodes error -match glob -result {*line 6: XMN has no w}

test pedestal-2.4 {the copies follow the sums of the drawn gates and phase1_b lines} -body {
    set devices [::pedestal::switch_devices [file join $::pedestal_test::root cells ronmux_sw.spice]]
    set probes  [dict create 0 {gate xswitch0_gate phase1_b phase1_b_0} \
        1 {gate xswitch1_gate phase1_b phase1_b_1}]
    lrange [::pedestal::copy_cards 2 $probes $devices] 1 2
} -result {{Bnmos_gate nmos_gate 0 v = v(xdut.xswitch0_gate) + v(xdut.xswitch1_gate)} {Bpmos_gate pmos_gate 0 v = v(xdut.phase1_b_0) + v(xdut.phase1_b_1) - 1*v(vdd)}}

test pedestal-2.5 {oxide, overlap and threshold of each copy from the log} -body {
    set lines {
        {pedestal model xnmos}
        { BSIM4v5 models (Berkeley Short Channel IGFET Model-4)}
        {       toxe             4.148e-09}
        {       cgdo           2.44907e-10}
        {@m.xnmos.msky130_fd_pr__nfet_01v8[vth] = 8.659291e-01}
        {pedestal model xpmos}
        {       toxe              4.23e-09}
        {       cgdo           5.93202e-11}
        {@m.xpmos.msky130_fd_pr__pfet_01v8_hvt[vth] = 1.051497e+00}
    }
    ::pedestal::read_models $lines {xnmos xpmos}
} -result {xnmos {toxe 4.148e-9 cgdo 2.44907e-10 vth 0.8659291} xpmos {toxe 4.23e-9 cgdo 5.93202e-11 vth 1.051497}}

test pedestal-2.6 {a log without the overlap of a copy fails} -body {
    ::pedestal::read_models {{pedestal model xnmos} {  toxe 4.148e-09} {@m.x[vth] = 0.8}} {xnmos}
} -returnCodes error -result {the log gives no cgdo for the copy xnmos}

test pedestal-2.7 {a garbled oxide thickness fails} -body {
    ::pedestal::read_models {{pedestal model xnmos} {  toxe 4.1A8e-09}} {xnmos}
} -returnCodes error -result {the model of xnmos gives toxe = 4.1A8e-09}

# ---------------------------------------------------------------------------
# Hand values
# ---------------------------------------------------------------------------

# NMOS at tt: Cox = 3.9 * 8.854e-12 / 4.148 nm = 8.3248 mF/m2, channel
# 4 um * 0.15 um * Cox * (2.45 - 0.9 - 0.866) V = 3.4165 fC, overlap
# 0.2449 fF/um * 4 um * 2.45 V = 2.4000 fC: -(1.7083 + 2.4000) fC
test pedestal-3.1 {the NMOS gives half its channel charge and its overlap charge, negative} -body {
    format %.4f [expr {[::pedestal::hand nmos 4 0.15 4.148e-9 2.449e-10 0.866 0.9 2.45 0] * 1e15}]
} -result {-4.1083}

# PMOS at tt: 0.9 V below its threshold of 1.0515 V, so only its overlap,
# 0.05932 fF/um * 12 um * 1.8 V = 1.2813 fC
test pedestal-3.2 {a PMOS below threshold gives its overlap charge alone, positive} -body {
    format %.4f [expr {[::pedestal::hand pmos 12 0.15 4.23e-9 5.932e-11 1.0515 0.9 0 1.8] * 1e15}]
} -result {1.2813}

# With a threshold of 0.6 V: 12 um * 0.15 um * 8.1634 mF/m2 * 0.3 V / 2
# = 2.2041 fC, plus 1.2813 fC
test pedestal-3.3 {a PMOS above threshold adds half its channel charge} -body {
    format %.4f [expr {[::pedestal::hand pmos 12 0.15 4.23e-9 5.932e-11 0.6 0.9 0 1.8] * 1e15}]
} -result {3.4854}

test pedestal-3.4 {a device of no known kind fails} -body {
    ::pedestal::hand jfet 1 1 4e-9 1e-10 0.5 0.9 0 1.8
} -returnCodes error -result {no device kind jfet}

# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

test pedestal-4.1 {the larger magnitude at the second channel} -body {
    ::pedestal_test::pedestals [::pedestal_test::judge pair]
} -result {{-2.0000 -3.0000} 1 -3.0000}

test pedestal-4.2 {the larger magnitude at the first channel} -body {
    ::pedestal_test::pedestals [::pedestal_test::judge pair_reverse]
} -result {{-3.0000 -2.0000} 0 -3.0000}

test pedestal-4.3 {magnitude, not sign, picks the worst} -body {
    ::pedestal_test::pedestals [::pedestal_test::judge signs]
} -result {{2.5000 -2.6000} 1 -2.6000}

test pedestal-4.4 {of equal magnitudes the first is kept, with its sign} -body {
    ::pedestal_test::pedestals [::pedestal_test::judge tie]
} -result {{2.0000 -2.0000} 0 2.0000}

test pedestal-4.5 {a pedestal 10 uV past 5 mV reads past the limit} -body {
    ::pedestal_test::pedestals [::pedestal_test::judge just_past]
} -result {{5.0100 -1.0000} 0 5.0100}

test pedestal-4.6 {a pedestal 10 uV past -5 mV reads past the limit} -body {
    ::pedestal_test::pedestals [::pedestal_test::judge just_past_negative]
} -result {{-1.0000 -5.0100} 1 -5.0100}

test pedestal-4.7 {a pedestal 10 uV inside 5 mV reads inside} -body {
    ::pedestal_test::pedestals [::pedestal_test::judge just_inside]
} -result {{4.9900 -1.0000} 0 4.9900}

test pedestal-4.8 {the copies step by their own charge, and the gates give their swings} -body {
    set result [lindex [::pedestal_test::judge pair] 0]
    lmap name {nmos pmos gate_on gate_off phase_on phase_off} {
        format %.4f [dict get $result $name]
    }
} -result {-0.0050 0.0020 2.4500 0.0000 0.0000 1.8000}

test pedestal-4.9 {the worst of three unequal pedestals in both orders} -body {
    set results [list [::pedestal_test::result 0 1e-3] [::pedestal_test::result 1 -4e-3] \
        [::pedestal_test::result 2 3e-3]]
    list [dict get [::pedestal::worst $results] channel] \
        [dict get [::pedestal::worst [lreverse $results]] channel]
} -result {1 1}

test pedestal-4.10 {a run without channels has no worst} -body {
    ::pedestal::worst {}
} -returnCodes error -result {the run has no channel to judge}

test pedestal-4.11 {a garbled number fails} -body {
    ::pedestal_test::judge garbled
} -returnCodes error -match glob -result {held: *has a field that is not a number: 8.98000000e-O1}

test pedestal-4.12 {a missing waveform fails} -body {
    ::pedestal_test::judge no_such_run
} -returnCodes error -match glob -result {held: cannot read *pedestal_no_such_run.data}

test pedestal-4.13 {a run without the phase1_b line of a channel fails} -body {
    ::pedestal_test::judge column
} -returnCodes error -match glob -result {*holds no column phase1}

test pedestal-4.14 {a run that ends before the stop time fails} -body {
    ::pedestal_test::judge short
} -returnCodes error -match glob -result {the run ends at 6e-8 s, before the stop time*}

test pedestal-4.15 {an addressed channel that never turns on fails} -body {
    ::pedestal_test::judge dark
} -returnCodes error -result {channel 1 is not on at the end of its track}

# Channel 1's NMOS drive is 0.31 V while channel 0 tracks, 10 mV past the
# 0.3 V at which a channel counts as on, and 0.29 V in the second case.
test pedestal-4.16 {a second channel just on during a track fails} -body {
    ::pedestal_test::judge both
} -returnCodes error -result {channel 1 is on at the end of the track of channel 0}

test pedestal-4.17 {a second channel just below the on level passes} -body {
    ::pedestal_test::pedestals [::pedestal_test::judge both_inside]
} -result {{-2.0000 -3.0000} 1 -3.0000}

test pedestal-4.18 {a channel still on after en falls fails} -body {
    ::pedestal_test::judge stuck
} -returnCodes error -result {channel 0 is on 4.000 ns after en falls on channel 0}

test pedestal-4.19 {out 1.01 mV from the input at the end of a track fails} -body {
    ::pedestal_test::judge untracked
} -returnCodes error -result {channel 0 ends its track with out at 0.901010 V, not within 1.000 mV of 0.900000 V}

test pedestal-4.20 {out 0.99 mV from the input at the end of a track passes} -body {
    ::pedestal_test::pedestals [::pedestal_test::judge tracked]
} -result {{-2.0000 -3.0000} 1 -3.0000}

test pedestal-4.21 {out moving 51 uV across the held window fails} -body {
    ::pedestal_test::judge moving
} -returnCodes error -result {out moves by -0.0510 mV across the held window of channel 0}

test pedestal-4.22 {out moving 49 uV across the held window passes} -body {
    lindex [::pedestal_test::pedestals [::pedestal_test::judge settled]] 0
} -result {-2.0735 -3.0000}

test pedestal-4.23 {a window outside the run fails} -body {
    ::pedestal::mean {0 1 2} {0 1 2} 1.5 2.5
} -returnCodes error -result {the window from 1.5 to 2.5 s is not inside the run}

test pedestal-4.24 {the mean of a ramp is its middle value, between samples too} -body {
    list [::pedestal::mean {0 1 2} {0 1 2} 0.5 1.5] [::pedestal::mean {0 2} {0 2} 0.25 0.75]
} -result {1.0 0.5}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# The stand-in's kicks give -1.00, 2.00, -3.00, 0.50, -4.00, 5.01, -0.25
# and 1.25 mV. Its NMOS copy has toxe 4 nm and cgdo 0.25 fF/um and sees
# 2.5 V of gate.
test pedestal-5.1 {the stand-in block reads its eight pedestals, the worst just past 5 mV} -setup {
    set dir [::pedestal_test::scratch]
} -body {
    set figures [::pedestal_test::figures [::pedestal::run $dir \
        [::pedestal_test::case pedestal_header.spice] [::pedestal_test::case pedestal_standin.spice]]]
    set vth   [dict get $figures vth_nmos]
    set cox   [expr {3.9 * 8.854187817e-12 / 4e-9}]
    set hand  [expr {-(4e-6 * 0.15e-6 * $cox * (2.5 - 0.9 - $vth) / 2 + 2.5e-10 * 4e-6 * 2.5) * 1e15}]
    list [::pedestal_test::pick $figures {pedestal_0 pedestal_1 pedestal_2 pedestal_3 \
            pedestal_4 pedestal_5 pedestal_6 pedestal_7 pedestal pedestal_channel swing_nmos}] \
        [expr {abs([dict get $figures q_nmos_hand_fc] - $hand) < 1e-3}] \
        [expr {[dict get $figures q_nmos_fc] < 0 && [dict get $figures q_pmos_fc] > 0}]
} -cleanup {
    file delete -force $dir
} -result {{-1.0000 2.0000 -3.0000 0.5000 -4.0000 5.0100 -0.2500 1.2500 5.0100 5 2.5000} 1 1}

# Channel 6 of the stand-in has its first address input on vss.
test pedestal-5.2 {a stand-in whose channel 6 never turns on fails} -setup {
    set dir [::pedestal_test::scratch]
    set channel [open [::pedestal_test::case pedestal_standin.spice] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $dir dead.spice] w]
    puts -nonewline $channel [string map {"Xswitch6 s0_b" "Xswitch6 vss"} $text]
    close $channel
} -body {
    ::pedestal::run $dir [::pedestal_test::case pedestal_header.spice] [file join $dir dead.spice]
} -cleanup {
    file delete -force $dir
} -returnCodes error -result {channel 6 is not on at the end of its track}

test pedestal-5.3 {the command exits 1 without its environment} -body {
    ::pedestal_test::command {}
} -result {1 {pedestal: SIGNOFF_DIR is not set}}

test pedestal-5.4 {the command exits 1 on a block without a gate net} -setup {
    set dir [::pedestal_test::scratch]
} -body {
    ::pedestal_test::command [list SIGNOFF_DIR=$dir \
        SIGNOFF_HEADER=[::pedestal_test::case pedestal_header.spice] \
        SIGNOFF_NETLIST=[::pedestal_test::case bbm_no_gate.spice]]
} -cleanup {
    file delete -force $dir
} -match glob -result {1 {pedestal: *has no net xswitch6.gate or xswitch6_gate*}}

# ---------------------------------------------------------------------------
# Report of make mc500
# ---------------------------------------------------------------------------

# A run folder as signoff leaves it, with its header's first line and the
# command's output
proc ::pedestal_test::run_folder {folder bench name first output} {
    set dir [file join $folder $bench $name]
    file mkdir $dir
    foreach {file text} [list header.spice $first command.log $output] {
        set channel [open [file join $dir $file] w]
        puts $channel $text
        close $channel
    }
}

proc ::pedestal_test::samples {values} {
    set samples [dict create]
    set seed 0
    foreach value $values {
        dict set samples [incr seed] $value
    }
    return $samples
}

test pedestal-6.1 {the largest magnitude is the worst pedestal, in both orders} -body {
    list [dict get [::mc500::statistics [::pedestal_test::samples {-1.0 -3.0 2.0}] magnitude] worst_seed] \
        [dict get [::mc500::statistics [::pedestal_test::samples {2.0 -3.0 -1.0}] magnitude] worst_seed]
} -result {2 2}

test pedestal-6.2 {the least value is the worst gap, in both orders} -body {
    list [dict get [::mc500::statistics [::pedestal_test::samples {0.8 0.5 0.9}] least] worst_seed] \
        [dict get [::mc500::statistics [::pedestal_test::samples {0.9 0.5 0.8}] least] worst_seed]
} -result {2 2}

test pedestal-6.3 {of equal worst samples the lowest seed is kept} -body {
    dict get [::mc500::statistics [::pedestal_test::samples {2.0 -2.0 1.0}] magnitude] worst_seed
} -result {1}

# mean 2, deviations -1, 0 and 1, sample sigma sqrt(2 / 2) = 1
test pedestal-6.4 {mean and sample sigma of three samples} -body {
    set statistics [::mc500::statistics [::pedestal_test::samples {1.0 2.0 3.0}] least]
    list [dict get $statistics count] [dict get $statistics mean] [dict get $statistics sigma]
} -result {3 2.0 1.0}

test pedestal-6.5 {one sample has no sigma} -body {
    ::mc500::statistics [::pedestal_test::samples {1.0}] least
} -returnCodes error -result {a statistic needs two samples at least, not 1}

test pedestal-6.6 {corner and seed from the header of a sample and of a nominal run} -setup {
    set folder [::pedestal_test::scratch]
    ::pedestal_test::run_folder $folder pedestal ss_1v62_m40_sample_12 "* ss_1v62_m40 sample 12" ""
    ::pedestal_test::run_folder $folder pedestal tt "* tt" ""
} -body {
    list [::mc500::point [file join $folder pedestal ss_1v62_m40_sample_12]] \
        [::mc500::point [file join $folder pedestal tt]]
} -cleanup {
    file delete -force $folder
} -result {{ss_1v62_m40 12} {tt {}}}

test pedestal-6.7 {a figure printed twice fails} -setup {
    set folder [::pedestal_test::scratch]
    ::pedestal_test::run_folder $folder pedestal tt "* tt" "pedestal = -1.2\npedestal = -1.3"
} -body {
    ::mc500::value [file join $folder pedestal tt command.log] pedestal
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*gives pedestal 2 times, not once}

test pedestal-6.8 {a garbled figure fails} -setup {
    set folder [::pedestal_test::scratch]
    ::pedestal_test::run_folder $folder pedestal tt "* tt" "pedestal = -1.2O"
} -body {
    ::mc500::value [file join $folder pedestal tt command.log] pedestal
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*gives pedestal = -1.2O}

# A corner folder as make mc500 leaves it: the stamp, and the runs of
# signoff's call under spec
proc ::pedestal_test::stamp {folder corner {status 0} {seconds 35}} {
    file mkdir $folder
    set channel [open [file join $folder stamp] w]
    puts $channel "corner $corner\ncommit 1234567\nchanged 0\nseconds $seconds\nstatus $status"
    puts $channel "command signoff sim signoff/ronmux8.toml pedestal bbm --corner $corner"
    close $channel
}

# Seeds 1 to 3 of both benches at tt, with seed 2 of bbm missing in the
# second case
proc ::pedestal_test::mc500_folder {gaps {status 0}} {
    set folder [file join [scratch] tt]
    stamp $folder tt $status
    set runs [file join $folder spec]
    set seed 0
    foreach pedestal {-1.0 -3.0 2.0} {
        incr seed
        run_folder $runs pedestal tt_sample_$seed "* tt sample $seed" "pedestal = $pedestal"
    }
    run_folder $runs pedestal tt "* tt" "pedestal = -1.5"
    foreach {seed gap} $gaps {
        run_folder $runs bbm tt_sample_$seed "* tt sample $seed" "gap_ns = $gap"
    }
    return $folder
}

# Pedestals of -1, -3 and 2 mV: mean -0.6667 mV, sigma 2.5166 mV, worst
# -3 mV at seed 2. Gaps of 0.8, 0.5 and 0.9 ns: mean 0.7333 ns, sigma
# 0.2082 ns, worst 0.5 ns at seed 2.
test pedestal-6.9 {the report gives mean, sigma, worst and seed for each figure} -setup {
    set folder [::pedestal_test::mc500_folder {1 0.8 2 0.5 3 0.9}]
} -body {
    lrange [::mc500::report 3 [list $folder]] end-1 end
} -cleanup {
    file delete -force [file dirname $folder]
} -result {{| pedestal.pedestal (mV) | tt | -1.5000 | 3 | -0.6667 | 2.5166 | -8.2165 | 6.8832 | -3.0000 | 2 | -0.6667 | 2.5166 | -8.2165 | 6.8832 |} {| bbm.gap_ns (ns) | tt | not run | 3 | 0.7333 | 0.2082 | 0.1088 | 1.3578 | 0.5000 | 2 | 0.7333 | 0.2082 | 0.1088 | 1.3578 |}}

# 4 pedestal runs and 3 bbm runs in 35 s, 5.0 s a run
test pedestal-6.10 {the report gives each corner's commit, runs and time} -setup {
    set folder [::pedestal_test::mc500_folder {1 0.8 2 0.5 3 0.9}]
} -body {
    lindex [::mc500::report 3 [list $folder]] 6
} -cleanup {
    file delete -force [file dirname $folder]
} -result {| tt | 1234567 | `signoff sim signoff/ronmux8.toml pedestal bbm --corner tt` | 7 | 35 | 5.0 | 0 |}

test pedestal-6.11 {a missing sample fails the report} -setup {
    set folder [::pedestal_test::mc500_folder {1 0.8 3 0.9}]
} -body {
    ::mc500::report 3 [list $folder]
} -cleanup {
    file delete -force [file dirname $folder]
} -returnCodes error -result {1 samples gave no value, the first being bbm at tt, seed 2}

test pedestal-6.12 {a stamped corner without runs fails the report} -setup {
    set folder [::pedestal_test::mc500_folder {1 0.8 2 0.5 3 0.9}]
    set other [file join [file dirname $folder] ff_1v98_m40]
    ::pedestal_test::stamp $other ff_1v98_m40
    file mkdir [file join $other spec pedestal] [file join $other spec bbm]
} -body {
    ::mc500::report 3 [list $folder $other]
} -cleanup {
    file delete -force [file dirname $folder]
} -returnCodes error -result {no run of bench pedestal at ff_1v98_m40}

test pedestal-6.13 {a folder without its stamp fails the report} -setup {
    set folder [::pedestal_test::mc500_folder {1 0.8 2 0.5 3 0.9}]
    file delete [file join $folder stamp]
} -body {
    ::mc500::report 3 [list $folder]
} -cleanup {
    file delete -force [file dirname $folder]
} -returnCodes error -match glob -result {*tt has no stamp, so its call of signoff did not finish}

test pedestal-6.14 {a garbled stamp fails} -setup {
    set folder [::pedestal_test::mc500_folder {1 0.8 2 0.5 3 0.9}]
    ::pedestal_test::stamp $folder tt x
} -body {
    ::mc500::stamp $folder
} -cleanup {
    file delete -force [file dirname $folder]
} -returnCodes error -match glob -result {*stamp gives status x, not a whole number}

test pedestal-6.15 {runs of a corner that no stamp names fail the report} -setup {
    set folder [::pedestal_test::mc500_folder {1 0.8 2 0.5 3 0.9}]
    ::pedestal_test::run_folder [file join $folder spec] pedestal ss_1v62_m40 "* ss_1v62_m40" "pedestal = -1.0"
} -body {
    ::mc500::report 3 [list $folder]
} -cleanup {
    file delete -force [file dirname $folder]
} -returnCodes error -result {runs of bench pedestal at ss_1v62_m40, which no stamp names}

test pedestal-6.16 {two folders of one corner fail the report} -setup {
    set folder [::pedestal_test::mc500_folder {1 0.8 2 0.5 3 0.9}]
    set other [file join [file dirname $folder] again]
    ::pedestal_test::stamp $other tt
} -body {
    ::mc500::report 3 [list $folder $other]
} -cleanup {
    file delete -force [file dirname $folder]
} -returnCodes error -result {two folders hold corner tt}

test pedestal-6.17 {a corner whose signoff call failed prints the report and exits 1} -setup {
    set folder [::pedestal_test::mc500_folder {1 0.8 2 0.5 3 0.9} 1]
} -body {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::pedestal_test::root benches mc500.tcl] \
            report 3 $folder 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [string match {# Mismatch samples of ronmux8*} $output] \
        [string match {*mc500: signoff failed at tt (status 1); see the log beside each folder*} $output]
} -cleanup {
    file delete -force [file dirname $folder]
} -result {1 1 1}

test pedestal-6.18 {a corner whose signoff call passed is no failure} -setup {
    set folder [::pedestal_test::mc500_folder {1 0.8 2 0.5 3 0.9}]
} -body {
    ::mc500::failures [list $folder]
} -cleanup {
    file delete -force [file dirname $folder]
} -result {}

# A stand-in signoff on PATH that exits 3 shows that the status is kept in
# the stamp, with the call that gave it.
test pedestal-6.19 {a corner's run writes its stamp with signoff's status} -setup {
    set bin [::pedestal_test::scratch]
    set channel [open [file join $bin signoff] w]
    puts $channel "#!/bin/sh\necho \"stand-in \$*\"\nexit 3"
    close $channel
    file attributes [file join $bin signoff] -permissions 0755
    set path $::env(PATH)
    set ::env(PATH) "$bin:$path"
    set folder [file join $bin tt]
    file mkdir $folder
} -body {
    set status [::mc500::run tt 3 1 $folder]
    set stamp [::mc500::stamp $folder]
    list $status [dict get $stamp corner] [dict get $stamp status] \
        [string equal [dict get $stamp command] \
            "signoff sim signoff/ronmux8.toml pedestal bbm --corner tt --samples 3 -j 1 --out $folder"]
} -cleanup {
    set ::env(PATH) $path
    file delete -force $bin
} -result {3 tt 3 1}

test pedestal-6.20 {the command exits 1 without its arguments} -body {
    set status 0
    if {[catch {exec [info nameofexecutable] \
            [file join $::pedestal_test::root benches mc500.tcl] report 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
} -result {1 {mc500: usage: tclsh benches/mc500.tcl run CORNER SAMPLES JOBS FOLDER | report SAMPLES FOLDER...}}

cleanupTests
