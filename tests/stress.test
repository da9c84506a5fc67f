# ---------------------------------------------------------------------------
# stress.test : netlist reader, deck, report and run of the stress bench
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches stress.tcl]

proc stress_case {name} {
    return [file join $::cases $name]
}

proc stress_devices {name} {
    set circuit [::stress::read_netlist [stress_case $name] ronmux_sw]
    set devices {}
    foreach device [dict get $circuit devices] {
        lappend devices [dict values $device]
    }
    return $devices
}

# A run folder of its own under the system's temporary folder, so that the
# tests leave nothing in the project.
proc stress_scratch {} {
    close [file tempfile path stress]
    file delete $path
    file mkdir $path
    return $path
}

proc stress_run {deck} {
    set dir [stress_scratch]
    file copy [stress_case $deck] [file join $dir stress.sp]
    set code [catch {::stress::simulate $dir} message]
    file delete -force $dir
    return -code $code $message
}

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

test stress-1.1 {the MOS devices of a small netlist, one card split over lines} -body {
    stress_devices stress_netlist.spice
} -result {{XMN sky130_fd_pr__nfet_01v8 in gate out vss} {XMP sky130_fd_pr__pfet_01v8 in phase1_b out vdd} {XBOTTOM sky130_fd_pr__nfet_01v8_lvt in_1 phase2 cb_bottom vss}}

test stress-1.2 {the ports of the subcircuit} -body {
    dict get [::stress::read_netlist [stress_case stress_netlist.spice] ronmux_sw] ports
} -result {in out phase1 phase1_b phase2 phase2_b vdd vss}

test stress-1.3 {the project's schematic of the switch reads, transmission gate first} -body {
    set circuit [::stress::read_netlist [file join $root cells ronmux_sw.spice] ronmux_sw]
    set devices {}
    foreach device [lrange [dict get $circuit devices] 0 1] {
        lappend devices [dict values $device]
    }
    set devices
} -result {{XMN sky130_fd_pr__nfet_01v8 in gate out vss} {XMP sky130_fd_pr__pfet_01v8_hvt in phase1_b out vdd}}

test stress-1.4 {an unknown subcircuit fails} -body {
    stress_devices stress_unknown.spice
} -returnCodes error -match glob -result {*line 4: unknown subcircuit inner_switch in XHIDE}

test stress-1.5 {a missing .ends fails} -body {
    stress_devices stress_no_ends.spice
} -returnCodes error -match glob -result {*subcircuit ronmux_sw has no .ends}

test stress-1.6 {a MOS device with three terminals fails} -body {
    stress_devices stress_three_terminal.spice
} -returnCodes error -match glob -result {*MOS device XMN has 3 terminals, not 4}

test stress-1.7 {a source inside the subcircuit fails} -body {
    stress_devices stress_element.spice
} -returnCodes error -match glob -result {*line 4: unparsed line in ronmux_sw: Vboost gate in 1.8}

test stress-1.8 {a continuation with nothing above it fails} -body {
    stress_devices stress_leading_plus.spice
} -returnCodes error -match glob -result {*line 1 continues no line}

test stress-1.9 {a subcircuit without a MOS device fails} -body {
    stress_devices stress_no_mos.spice
} -returnCodes error -match glob -result {*subcircuit ronmux_sw has no MOS device}

test stress-1.10 {a netlist without the cell fails} -body {
    ::stress::read_netlist [stress_case stress_netlist.spice] ronmux_dec
} -returnCodes error -match glob -result {*has no subcircuit ronmux_dec}

test stress-1.11 {a missing netlist fails} -body {
    stress_devices no_such_netlist.spice
} -returnCodes error -match glob -result {cannot read netlist *no_such_netlist.spice}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

test stress-2.1 {three pairs of each device, ports at the top, inner nets in xdut} -setup {
    set dir [stress_scratch]
} -body {
    set circuit [::stress::read_netlist [stress_case stress_netlist.spice] ronmux_sw]
    set columns [::stress::write_deck $dir [stress_case stress_netlist.spice] \
        [stress_case stress_netlist.spice] ronmux_sw $circuit]
    set channel [open [file join $dir stress.sp] r]
    set deck [read $channel]
    close $channel
    list [dict size $columns] [dict get $columns xbottom_vds] \
        [regexp -line -all {^let xmn_vgs = v\("xdut.gate"\) - v\("out"\)$} $deck] \
        [regexp -line -all {^let xbottom_vds = v\("xdut.in_1"\) - v\("xdut.cb_bottom"\)$} $deck] \
        [regexp -line -all {^xdut in out phase1 phase1_b phase2 phase2_b vdd vss ronmux_sw$} $deck] \
        [file exists [file join $dir .spiceinit]]
} -cleanup {
    file delete -force $dir
} -result {9 {XBOTTOM vds} 1 1 1 1}

test stress-2.2 {a port the stimulus does not drive fails} -setup {
    set dir [stress_scratch]
} -body {
    set circuit [::stress::read_netlist [stress_case stress_ports.spice] ronmux_sw]
    ::stress::write_deck $dir [stress_case stress_ports.spice] \
        [stress_case stress_ports.spice] ronmux_sw $circuit
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result {*the stimulus drives*}

test stress-2.3 {ground stays ground} -body {
    join [list [::stress::node 0 {in out}] [::stress::node out {in out}] \
        [::stress::node gate {in out}]] " , "
} -result {0 , v("out") , v("xdut.gate")}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

set stress_columns {xmn_vgs {XMN vgs} xmn_vgd {XMN vgd} xpre_vds {XPRE vds}}

test stress-3.1 {held just above 2.0 V and peak just above 2.2 V} -body {
    ::stress::report {names {xmn_vgs xmn_vgd xpre_vds}
        held {xmn_vgs 2.001} peak {xmn_vgd 2.201}} $stress_columns 2
} -result {{vmax = 2.0010} {vpeak = 2.2010} {worst held: XMN vgs} {worst peak: XMN vgd} {devices judged: 2}}

test stress-3.2 {held just below 2.0 V and peak just below 2.2 V, on other devices} -body {
    ::stress::report {names {xpre_vds xmn_vgd xmn_vgs}
        held {xpre_vds 1.999} peak {xmn_vgs 2.199}} $stress_columns 2
} -result {{vmax = 1.9990} {vpeak = 2.1990} {worst held: XPRE vds} {worst peak: XMN vgs} {devices judged: 2}}

test stress-3.3 {a vector of the deck missing from the data fails} -body {
    ::stress::report {names {xmn_vgs xmn_vgd}
        held {xmn_vgs 1.8} peak {xmn_vgd 1.9}} $stress_columns 2
} -returnCodes error -match glob -result {the data holds the vectors*}

test stress-3.4 {a vector the deck did not write fails} -body {
    ::stress::report {names {xmn_vgs xmn_vgd xpre_vds xcas_vgs}
        held {xcas_vgs 1.8} peak {xmn_vgd 1.9}} $stress_columns 2
} -returnCodes error -match glob -result {the data holds the vectors*}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

test stress-4.1 {a run to the stop time reads back, held 2.1 V for 1.01 ns} -setup {
    set dir [stress_scratch]
    file copy [stress_case stress_run_full.sp] [file join $dir stress.sp]
} -body {
    set result [::held::worst [::stress::simulate $dir] 1e-9]
    lassign [dict get $result held] held_name held_value
    lassign [dict get $result peak] peak_name peak_value
    list $held_name [format %.4f $held_value] $peak_name [format %.4f $peak_value]
} -cleanup {
    file delete -force $dir
} -result {pulse_vgs 2.1000 pulse_vgs 2.1000}

test stress-4.2 {a run that stops early fails} -body {
    stress_run stress_run_short.sp
} -returnCodes error -match glob -result {*ends at 1.00000000e-08 s, before the stop time*}

test stress-4.3 {a deck ngspice cannot read fails} -body {
    stress_run stress_run_broken.sp
} -returnCodes error -match glob -result {ngspice*}

test stress-4.4 {a run that writes no data fails} -body {
    stress_run stress_run_no_data.sp
} -returnCodes error -match glob -result {ngspice wrote no *stress.data}

test stress-4.5 {a vector of a missing node fails} -body {
    stress_run stress_run_missing_vector.sp
} -returnCodes error -match glob -result {ngspice reported a failure*}

cleanupTests
