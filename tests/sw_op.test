# ---------------------------------------------------------------------------
# sw_op.test : gated leaf, stimulus, points and runs of the op bench
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ::sw_op_test {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}

source [file join $::sw_op_test::root benches sw_op.tcl]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc ::sw_op_test::case {name} {
    variable cases
    return [file join $cases $name]
}

proc ::sw_op_test::gated {name} {
    return [::sw_op::gate_subcircuit [case $name] ronmux_sw gate ronmux_sw_gated]
}

# A run folder of its own under the system's temporary folder, so that the
# tests leave nothing in the project.
proc ::sw_op_test::scratch {} {
    close [file tempfile path sw_op]
    file delete $path
    file mkdir $path
    return $path
}

# Point lines as ngspice prints them, ron_op 1 % above ron_tran
proc ::sw_op_test::lines {{inputs {}}} {
    if {$inputs eq ""} {
        set inputs $::sw_op::inputs
    }
    set lines {}
    foreach input $inputs {
        set tran [expr {300.0 + 100.0 * $input}]
        lappend lines [format "sw_op_point %g %g %g %g" $input [expr {1.6 + $input}] \
            $tran [expr {1.01 * $tran}]]
    }
    return $lines
}

proc ::sw_op_test::point {input tran op} {
    return [dict create input $input gate 2.5 ron_tran $tran ron_op $op]
}

# Figures of a report as a dict
proc ::sw_op_test::figures {lines} {
    set figures [dict create]
    foreach line $lines {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Exit status and output of the command in its own tclsh.
proc ::sw_op_test::command {environment} {
    variable root
    set script [file join $root benches sw_op.tcl]
    set status 0
    if {[catch {exec env -u SIGNOFF_DIR -u SIGNOFF_HEADER -u SIGNOFF_NETLIST \
            {*}$environment [info nameofexecutable] $script 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : $kind}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# ---------------------------------------------------------------------------
# Gated leaf
# ---------------------------------------------------------------------------

test sw_op-1.1 {gate becomes the last port, split cards are joined} -body {
    dict get [::sw_op_test::gated sw_op_netlist.spice] text
} -result {* ronmux_sw_gated, written by benches/sw_op.tcl from ronmux_sw of sw_op_netlist.spice
.subckt ronmux_sw_gated in out phase1 phase1_b phase2 phase2_b vdd vss gate
XMN in gate__a_1 out vss sky130_fd_pr__nfet_01v8 w = 4 l = 0.15
XMP in phase1_b out vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15
Rgate gate gate__a_1 256.5
Cgate gate__a_1 vss 1.2e-15
.ends ronmux_sw_gated
}

test sw_op-1.2 {the ports of the leaf come back without gate} -body {
    dict get [::sw_op_test::gated sw_op_netlist.spice] ports
} -result {in out phase1 phase1_b phase2 phase2_b vdd vss}

test sw_op-1.3 {the project's schematic has a gate node} -body {
    set text [dict get [::sw_op::gate_subcircuit \
        [file join $::sw_op_test::root cells ronmux_sw.spice] ronmux_sw gate ronmux_sw_gated] text]
    list [regexp -line -all {^\.subckt ronmux_sw_gated in out phase1 phase1_b phase2 phase2_b vdd vss gate$} $text] \
        [regexp -line -all {^XMN +in +gate +out +vss} $text]
} -result {1 1}

test sw_op-1.4 {pieces of the gate net without the node gate fail} -body {
    ::sw_op_test::gated sw_op_no_gate.spice
} -returnCodes error -match glob -result {*subcircuit ronmux_sw has no node named gate}

test sw_op-1.5 {gate already a port fails} -body {
    ::sw_op_test::gated sw_op_gate_port.spice
} -returnCodes error -match glob -result {*line 2: gate is already a port of ronmux_sw}

test sw_op-1.6 {a netlist cut off inside the leaf fails} -body {
    ::sw_op_test::gated sw_op_no_ends.spice
} -returnCodes error -match glob -result {*subcircuit ronmux_sw has no .ends}

test sw_op-1.7 {a source inside the leaf fails} -body {
    ::sw_op_test::gated sw_op_element.spice
} -returnCodes error -match glob -result {*line 4: unparsed line: Vboost gate in 1.8}

test sw_op-1.8 {a garbled netlist fails} -body {
    ::sw_op_test::gated sw_op_garbled.spice
} -returnCodes error -match glob -result {*unparsed line*}

test sw_op-1.9 {a missing netlist fails} -body {
    ::sw_op_test::gated no_such_netlist.spice
} -returnCodes error -match glob -result {cannot read netlist *no_such_netlist.spice}

test sw_op-1.10 {a netlist without the leaf fails} -body {
    ::sw_op::gate_subcircuit [::sw_op_test::case sw_op_netlist.spice] ronmux_dec gate ronmux_dec_gated
} -returnCodes error -match glob -result {*has no subcircuit ronmux_dec}

test sw_op-1.11 {a continuation with nothing above it fails} -body {
    ::sw_op_test::gated sw_op_leading_plus.spice
} -returnCodes error -match glob -result {*line 1 continues no line}

test sw_op-1.12 {a leaf defined twice fails} -body {
    ::sw_op_test::gated sw_op_twice.spice
} -returnCodes error -match glob -result {*line 5: subcircuit ronmux_sw is defined twice}

# ---------------------------------------------------------------------------
# Stimulus and deck
# ---------------------------------------------------------------------------

test sw_op-2.1 {the ron bench gives its circuit without title, control and end} -body {
    set text [::sw_op::read_stimulus [file join $::sw_op_test::root benches sw_ron.sp]]
    list [regexp -line -all {^Xdut in out phase1 phase1_b phase2 phase2_b vdd vss ronmux_sw$} $text] \
        [regexp -line -all -nocase {^\.(control|endc|end)\M} $text] \
        [regexp -line -all {^\.csparam +i_step} $text] \
        [regexp -line -all {^ronmux_sw on-resistance} $text]
} -result {1 0 1 0}

test sw_op-2.2 {a bench without a control block fails} -body {
    ::sw_op::read_stimulus [::sw_op_test::case sw_op_stimulus_no_control.sp]
} -returnCodes error -match glob -result {*has no .control block}

test sw_op-2.3 {a control block without .endc fails} -body {
    ::sw_op::read_stimulus [::sw_op_test::case sw_op_stimulus_no_endc.sp]
} -returnCodes error -match glob -result {*.control has no .endc}

test sw_op-2.4 {a missing bench fails} -body {
    ::sw_op::read_stimulus [::sw_op_test::case no_such_bench.sp]
} -returnCodes error -match glob -result {cannot read stimulus *no_such_bench.sp}

test sw_op-2.5 {the held-on instance, phases high, gate on its own source} -setup {
    set dir [::sw_op_test::scratch]
} -body {
    set deck [::sw_op::write_deck $dir [::sw_op_test::case sw_op_header.spice] \
        [::sw_op_test::case sw_op_netlist.spice] [::sw_op_test::gated sw_op_netlist.spice] "* none\n"]
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    list [regexp -line -all {^Xop in_op out_op vdd_op 0 vdd_op 0 vdd_op 0 gate_op ronmux_sw_gated$} $text] \
        [regexp -line -all {^alter vgate_op dc = \$&level_gate$} [string map {"  " ""} $text]] \
        [file exists [file join $dir .spiceinit]] [file exists [file join $dir ronmux_sw_gated.spice]]
} -cleanup {
    file delete -force $dir
} -result {1 1 1 1}

test sw_op-2.6 {a leaf whose ports the bench does not drive fails} -setup {
    set dir [::sw_op_test::scratch]
} -body {
    ::sw_op::write_deck $dir [::sw_op_test::case sw_op_header.spice] \
        [::sw_op_test::case sw_op_ports.spice] [::sw_op_test::gated sw_op_ports.spice] "* none\n"
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result {*the bench drives*}

# ---------------------------------------------------------------------------
# Points
# ---------------------------------------------------------------------------

test sw_op-3.1 {seventeen points read back, 0.1 V first} -body {
    set points [::sw_op::read_points [list "No. of Data Rows : 1" {*}[::sw_op_test::lines]]]
    list [llength $points] [dict get [lindex $points 0] ron_tran] [dict get [lindex $points end] input]
} -result {17 310 1.7}

test sw_op-3.2 {a point line with a missing value fails} -body {
    ::sw_op::read_points [lreplace [::sw_op_test::lines] 3 3 "sw_op_point 0.4 2.0 340"]
} -returnCodes error -match glob -result {unparsed point line: sw_op_point 0.4 2.0 340}

test sw_op-3.3 {a nan fails} -body {
    ::sw_op::read_points [lreplace [::sw_op_test::lines] 3 3 "sw_op_point 0.4 2.0 340 nan"]
} -returnCodes error -match glob -result {unparsed point line*}

test sw_op-3.4 {a missing point fails} -body {
    ::sw_op::read_points [lrange [::sw_op_test::lines] 0 end-1]
} -returnCodes error -match glob -result {the log holds 16 points, the bench steps 17 inputs}

test sw_op-3.5 {an input away from its point fails} -body {
    ::sw_op::read_points [::sw_op_test::lines [lreplace $::sw_op::inputs 4 4 0.52]]
} -returnCodes error -match glob -result {point at 0.52 V where 0.5 V was expected}

test sw_op-3.6 {a log without points fails} -body {
    ::sw_op::read_points {{Note: Simulation executed from .control section}}
} -returnCodes error -match glob -result {the log holds 0 points*}

test sw_op-3.7 {a ron_tran of zero fails} -body {
    ::sw_op::read_points [lreplace [::sw_op_test::lines] 0 0 "sw_op_point 0.1 1.7 0 310"]
} -returnCodes error -match glob -result {ron_tran of 0.1 V is 0 ohm}

# ---------------------------------------------------------------------------
# Largest error
# ---------------------------------------------------------------------------

test sw_op-4.1 {op above at the second input is the largest} -body {
    ::sw_op::worst [list [::sw_op_test::point 0.1 100 97] [::sw_op_test::point 0.2 100 104]]
} -result {4.0 0.2}

test sw_op-4.2 {the same points in the other order} -body {
    ::sw_op::worst [list [::sw_op_test::point 0.2 100 104] [::sw_op_test::point 0.1 100 97]]
} -result {4.0 0.2}

test sw_op-4.3 {op below at the first input is the largest} -body {
    ::sw_op::worst [list [::sw_op_test::point 0.1 200 190] [::sw_op_test::point 0.2 300 291]]
} -result {5.0 0.1}

test sw_op-4.4 {the same points in the other order} -body {
    ::sw_op::worst [list [::sw_op_test::point 0.2 300 291] [::sw_op_test::point 0.1 200 190]]
} -result {5.0 0.1}

test sw_op-4.5 {the error is taken relative to ron_tran} -body {
    ::sw_op::worst [list [::sw_op_test::point 0.1 100 106] [::sw_op_test::point 0.2 1000 1050]]
} -result {6.0 0.1}

test sw_op-4.6 {no points fail} -body {
    ::sw_op::worst {}
} -returnCodes error -match glob -result {no points to compare}

test sw_op-4.7 {the report names each point and the largest error} -body {
    lrange [::sw_op::report [list [::sw_op_test::point 0.1 100 97] \
        [::sw_op_test::point 1.0 100 104]]] 3 end
} -result {{ron_op_1p0 = 104.000} {ron_tran_1p0 = 100.000} {gate_1p0 = 2.5000} {ron_error_pct = 4.000} {ron_error_vin = 1.0}}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# Hand values of the stand-in: the floating gate leaves 300 + 200 ohm in the
# transient, and the gate source puts 600 ohm across the 300 ohm.
test sw_op-5.1 {the stand-in gives 500 ohm in the transient and 400 ohm at the op, within 0.5 %} -setup {
    set dir [::sw_op_test::scratch]
} -body {
    set figures [::sw_op_test::figures [::sw_op::run $dir \
        [::sw_op_test::case sw_op_header.spice] [::sw_op_test::case sw_op_standin.spice]]]
    set worst 0
    foreach input $::sw_op::inputs {
        set name [::sw_op::point_name $input]
        foreach {figure hand} [list ron_tran_$name 500.0 ron_op_$name 400.0] {
            set error [expr {abs([dict get $figures $figure] / $hand - 1)}]
            set worst [expr {max($worst, $error)}]
        }
    }
    list [expr {$worst < 0.005}] [expr {abs([dict get $figures ron_error_pct] - 20) < 0.5}]
} -cleanup {
    file delete -force $dir
} -result {1 1}

test sw_op-5.2 {a leaf that ngspice cannot expand fails} -setup {
    set dir [::sw_op_test::scratch]
} -body {
    ::sw_op::run $dir [::sw_op_test::case sw_op_header.spice] \
        [::sw_op_test::case sw_op_standin_broken.spice]
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result {ngspice*}

test sw_op-5.3 {the command exits 1 without its environment} -body {
    ::sw_op_test::command {}
} -result {1 {sw_op: SIGNOFF_DIR is not set}}

test sw_op-5.4 {the command exits 1 on a netlist without a gate node} -setup {
    set dir [::sw_op_test::scratch]
} -body {
    ::sw_op_test::command [list SIGNOFF_DIR=$dir \
        SIGNOFF_HEADER=[::sw_op_test::case sw_op_header.spice] \
        SIGNOFF_NETLIST=[::sw_op_test::case sw_op_no_gate.spice]]
} -cleanup {
    file delete -force $dir
} -match glob -result {1 {sw_op: *has no node named gate}}

cleanupTests
