# ---------------------------------------------------------------------------
# pairs.test : sampling, peaks, report and runs of the pairs table
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ::pairs_test {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}

source [file join $::pairs_test::root benches pairs.tcl]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc ::pairs_test::case {name} {
    variable cases
    return [file join $cases $name]
}

proc ::pairs_test::column {name} {
    set data  [::held::read_data [case pairs_samples.data]]
    set index [lsearch -exact [dict get $data names] $name]
    return [list [dict get $data times] [lindex [dict get $data columns] $index]]
}

proc ::pairs_test::sample_of {name t} {
    lassign [column $name] times values
    return [format %.4f [::pairs::sample $times $values $t]]
}

# Value and time in ns of the peak, rounded.
proc ::pairs_test::peak_of {name windows} {
    lassign [column $name] times values
    lassign [::pairs::peak $times $values $windows] value time
    return [list [format %.4f $value] [format %.3f [expr {$time * 1e9}]]]
}

# A run folder of its own under the system's temporary folder, so that the
# tests leave nothing in the project.
proc ::pairs_test::scratch {} {
    close [file tempfile path pairs]
    file delete $path
    file mkdir $path
    return $path
}

# Exit status and last line of the pairs command in its own tclsh.
proc ::pairs_test::command {args} {
    variable root
    set script [file join $root benches pairs.tcl]
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : $kind}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status [lindex [split [string trimright $output \n] \n] end]]
}

proc ::pairs_test::rows {} {
    return {
        {XA m 1.98 0.1 off       1.0 -1.5  0.2}
        {XB m 1.98 1.7 off       1.4  0.0  0.0}
        {XA m 1.98 0.1 {phase 1} 1.2  0.0  0.0}
        {XB m 1.98 1.7 {phase 1} 1.3  0.0  0.0}
        {XA m 1.98 0.1 {phase 2} 0.9  0.0  0.0}
        {XB m 1.98 1.7 {phase 2} 0.8  0.0  0.0}
        {XA m 1.98 0.1 turn-on   0.0  0.0  2.1}
        {XB m 1.98 1.7 turn-on   0.0 -2.15 0.0}
    }
}

# ---------------------------------------------------------------------------
# Instants and sampling
# ---------------------------------------------------------------------------

test pairs-1.1 {off as phase 1 rises, phase 1 as phase 2 rises, 3 ns after each} -body {
    set instants [::pairs::instants]
    set result {}
    foreach state {off {phase 1} {phase 2}} {
        lappend result [format %.1f [expr {[dict get $instants $state] * 1e9}]]
    }
    foreach window [dict get $instants windows] {
        lappend result [format "%.1f-%.1f" {*}[lmap t $window {expr {$t * 1e9}}]]
    }
    set result
} -result {20.0 22.0 40.0 20.0-23.0 22.0-25.0}

test pairs-1.2 {a sample on a point and between points} -body {
    list [::pairs_test::sample_of first_vgs 1e-9] [::pairs_test::sample_of first_vgs 0.5e-9] \
        [::pairs_test::sample_of first_vgs 2.25e-9]
} -result {0.4000 0.2000 1.5000}

test pairs-1.3 {a sample after the run fails} -body {
    ::pairs_test::sample_of first_vgs 7e-9
} -returnCodes error -match glob -result {pairs: time 7e-9 s is outside the run*}

test pairs-1.4 {peak with the larger value first} -body {
    ::pairs_test::peak_of first_vgs {{2e-9 3e-9}}
} -result {1.8000 2.000}

test pairs-1.5 {peak with the larger value second} -body {
    ::pairs_test::peak_of second_vgs {{2e-9 3e-9}}
} -result {1.8000 2.500}

test pairs-1.6 {a negative peak larger than the positive one keeps its sign} -body {
    ::pairs_test::peak_of negative_vgd {{2e-9 3e-9}}
} -result {-1.9000 2.500}

test pairs-1.7 {the peak in the later window, windows in either order} -body {
    list [::pairs_test::peak_of late_vds {{2e-9 3e-9} {4e-9 5e-9}}] \
        [::pairs_test::peak_of late_vds {{4e-9 5e-9} {2e-9 3e-9}}]
} -result {{-1.3000 4.500} {-1.3000 4.500}}

test pairs-1.8 {a larger value between the windows is left out} -body {
    ::pairs_test::peak_of outside_vds {{2e-9 3e-9} {4e-9 5e-9}}
} -result {0.4000 4.000}

test pairs-1.9 {a window end between points is interpolated} -body {
    ::pairs_test::peak_of first_vgs {{2.25e-9 2.75e-9}}
} -result {1.5000 2.250}

test pairs-1.10 {equal magnitudes go to the earlier time} -body {
    ::pairs::peak {0 1 2 3} {0.5 -1.0 1.0 0.2} {{0 3}}
} -result {-1.0 1}

test pairs-1.11 {an empty window fails} -body {
    ::pairs_test::peak_of first_vgs {{3e-9 2e-9}}
} -returnCodes error -match glob -result {pairs: window * is empty}

test pairs-1.12 {a window past the run fails} -body {
    ::pairs_test::peak_of first_vgs {{5e-9 8e-9}}
} -returnCodes error -match glob -result {pairs: time * is outside the run*}

# ---------------------------------------------------------------------------
# States of a data file
# ---------------------------------------------------------------------------

namespace eval ::pairs_test {
    variable instants [dict create off 1e-9 {phase 1} 2.25e-9 {phase 2} 6e-9 \
        windows {{2e-9 3e-9} {4e-9 5e-9}}]
    variable columns  [dict create first_vgs {XA vgs} second_vgs {XA vgd} \
        negative_vgd {XB vgd} late_vds {XB vds} outside_vds {XC vds}]
}

test pairs-2.1 {every state of two columns} -body {
    set figures [::pairs::read_states [::pairs_test::case pairs_samples.data] \
        $::pairs_test::columns $::pairs_test::instants]
    set result {}
    foreach name {first_vgs negative_vgd} {
        foreach state {off {phase 1} {phase 2} turn-on} {
            lappend result [format %.2f [dict get $figures $name $state]]
        }
    }
    set result
} -result {0.40 1.50 0.00 1.80 0.00 -0.70 0.00 -1.90}

test pairs-2.2 {a missing data file fails} -body {
    ::pairs::read_states [::pairs_test::case pairs_no_such.data] \
        $::pairs_test::columns $::pairs_test::instants
} -returnCodes error -match glob -result {held: cannot read *pairs_no_such.data}

test pairs-2.3 {a garbled data file fails} -body {
    ::pairs::read_states [::pairs_test::case pairs_garbled.data] \
        {first_vgs {XA vgs} second_vgs {XA vgd}} $::pairs_test::instants
} -returnCodes error -match glob -result {held: *line 3 has a field that is not a number: 2.0000000O-01}

test pairs-2.4 {a vector the deck wrote and the data lacks fails} -body {
    ::pairs::read_states [::pairs_test::case pairs_samples.data] \
        [dict merge $::pairs_test::columns {xmn_vgs {XMN vgs}}] $::pairs_test::instants
} -returnCodes error -match glob -result {pairs: * holds the vectors*the deck wrote*}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

test pairs-3.1 {largest of each state, larger first, larger second and negative} -body {
    ::pairs::largest [::pairs_test::rows]
} -result {off {-1.5 XA vgd 1.98 0.1} {phase 1} {1.3 XB vgs 1.98 1.7} {phase 2} {0.9 XA vgs 1.98 0.1} turn-on {-2.15 XB vgd 1.98 1.7}}

test pairs-3.2 {the same rows in reverse order} -body {
    ::pairs::largest [lreverse [::pairs_test::rows]]
} -result {off {-1.5 XA vgd 1.98 0.1} {phase 1} {1.3 XB vgs 1.98 1.7} {phase 2} {0.9 XA vgs 1.98 0.1} turn-on {-2.15 XB vgd 1.98 1.7}}

test pairs-3.3 {a state without rows fails} -body {
    ::pairs::largest [lrange [::pairs_test::rows] 0 5]
} -returnCodes error -result {pairs: no row in state turn-on}

test pairs-3.4 {summary line} -body {
    ::pairs::summary [::pairs_test::rows]
} -result {Largest magnitude per state: off 1.50 V (XA vgd, 1.98 V supply, 0.10 V in); phase 1 1.30 V (XB vgs, 1.98 V supply, 1.70 V in); phase 2 0.90 V (XA vgs, 1.98 V supply, 0.10 V in); turn-on 2.15 V (XB vgd, 1.98 V supply, 1.70 V in).}

test pairs-3.5 {table rows in netlist order, kit prefix dropped} -body {
    lrange [::pairs::table {
        {XB sky130_fd_pr__nfet_01v8 1.62 0.1 off 1.2345 -0.004 1.6}
        {XA sky130_fd_pr__pfet_01v8 1.62 0.1 off 0 0 0}
        {XB sky130_fd_pr__nfet_01v8 1.98 0.1 off 0 0 0}}] 2 3
} -result {{| XB | nfet_01v8 | 1.62 | 0.10 | off | 1.23 | -0.00 | 1.60 |} {| XB | nfet_01v8 | 1.98 | 0.10 | off | 0.00 | 0.00 | 0.00 |}}

test pairs-3.6 {out at the other end of the range at the end of the off phase} -body {
    ::pairs::check_start {devices {{name XMN drain in source out} {name XMP drain out source in}}} \
        {xmn_vds {off -1.595} xmp_vds {off 1.595}} 0.1
} -result {}

test pairs-3.7 {out that has not held its start fails} -body {
    ::pairs::check_start {devices {{name XMN drain in source out}}} {xmn_vds {off -0.8}} 0.1
} -returnCodes error -result {pairs: out is -0.800 V from in at the end of the off phase, not -1.600 V}

test pairs-3.8 {no device between in and out fails} -body {
    ::pairs::check_start {devices {{name XRESET drain cb_bottom source vss}}} {} 0.1
} -returnCodes error -result {pairs: no device between in and out to check the start of out}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

test pairs-4.1 {a netlist that cannot be read stops the command} -body {
    ::pairs_test::command [::pairs_test::case pairs_no_such.spice]
} -match glob -result {1 {pairs: cannot read netlist *pairs_no_such.spice}}

test pairs-4.2 {PDK_ROOT unset stops the command} -setup {
    set ::pairs_test::saved [array get ::env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
} -body {
    ::pairs_test::command
} -cleanup {
    array set ::env $::pairs_test::saved
} -result {1 {pairs: PDK_ROOT is not set, so the sky130 models cannot be found}}

test pairs-4.3 {a model that ngspice cannot find fails the run} -setup {
    set ::pairs_test::dir [::pairs_test::scratch]
} -body {
    set path [::pairs_test::case pairs_nokit.spice]
    ::pairs::run $::pairs_test::dir $path [::stress::read_netlist $path ronmux_sw] 1.62 0.1
} -cleanup {
    file delete -force $::pairs_test::dir
} -returnCodes error -match glob -result {ngspice*}

# The table's vgs of XMN in phase 2 at 0.1 V in against the boosted gate less
# the input, measured by a deck of its own.
test pairs-4.4 {XMN vgs in phase 2 at 0.1 V in is the boosted gate less 0.1 V, within 1 %} -setup {
    set ::pairs_test::dir   [::pairs_test::scratch]
    set ::pairs_test::check [::pairs_test::scratch]
} -body {
    set netlist [file join $::pairs_test::root cells ronmux_sw.spice]
    set rows [::pairs::run $::pairs_test::dir $netlist \
        [::stress::read_netlist $netlist ronmux_sw] 1.62 0.1]
    set row [lsearch -inline -exact -index 4 [lsearch -all -inline -exact -index 0 $rows XMN] {phase 2}]
    set table [lindex $row 5]

    set check $::pairs_test::check
    file copy [::pairs_test::case pairs_gate.sp] $check
    set channel [open [file join $check models.sp] w]
    puts $channel ".lib [::pairs::library] tt"
    puts $channel ".include $netlist"
    close $channel
    set channel [open [file join $check .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
    set here [pwd]
    cd $check
    set failed [catch {exec env OMP_NUM_THREADS=1 ngspice -b pairs_gate.sp 2>@1} log]
    cd $here
    if {$failed || ![regexp -line {^boost = (\S+)$} $log -> boost]
            || ![string is double -strict $boost]} {
        error "hand deck failed: $log"
    }
    set error [expr {abs($table - $boost) / $boost}]
    list [expr {$boost > 1.0}] [expr {$error < 0.01}] [format "table %.4f, meas %.4f" $table $boost]
} -cleanup {
    file delete -force $::pairs_test::dir $::pairs_test::check
} -match glob -result {1 1 *}

cleanupTests
