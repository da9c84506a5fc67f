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

# ---------------------------------------------------------------------------
# Netlist of a block
# ---------------------------------------------------------------------------

proc stress_block_devices {name cell} {
    set circuit [::stress::read_netlist [stress_case $name] $cell]
    set devices {}
    foreach device [dict get $circuit devices] {
        lappend devices [dict values $device]
    }
    return $devices
}

test stress-5.1 {a block's leaves are flattened, inner nets by instance path} -body {
    stress_block_devices stress_block_hier.spice blk
} -result {{xone.XN sky130_fd_pr__nfet_01v8 a sel out vss} {xone.XP sky130_fd_pr__pfet_01v8 a xone.gb out vdd} {xone.XI sky130_fd_pr__nfet_01v8 xone.gb sel vss vss} {xtwo.XN sky130_fd_pr__nfet_01v8 b selb out vss} {xtwo.XP sky130_fd_pr__pfet_01v8 b xtwo.gb out vdd} {xtwo.XI sky130_fd_pr__nfet_01v8 xtwo.gb selb vss vss} {XINV sky130_fd_pr__nfet_01v8 selb sel vss vss}}

test stress-5.2 {an inner net of a leaf is probed through both instances} -body {
    set circuit [::stress::read_netlist [stress_case stress_block_hier.spice] blk]
    set vectors [::stress::pair_vectors blk $circuit]
    list [dict size $vectors] [dict get $vectors xone_xp_vgs] \
        [string map {\" '} [::stress::node [lindex [dict get $vectors xone_xp_vgs] 2] \
            [dict get $circuit ports]]]
} -result {21 {xone.XP vgs xone.gb out} v('xdut.xone.gb')}

test stress-5.3 {a block read through an include gives the same devices} -body {
    expr {[stress_block_devices stress_block_include.spice blk]
        eq [stress_block_devices stress_block_hier.spice blk]}
} -result 1

test stress-5.4 {an instance with a node too few fails} -body {
    stress_block_devices stress_block_ports.spice blk
} -returnCodes error -match glob -result {*line 10: Xone connects 4 nodes to the 5 ports of leaf}

test stress-5.5 {a subcircuit that instantiates itself fails} -body {
    stress_block_devices stress_block_loop.spice blk
} -returnCodes error -match glob -result {*subcircuit blk instantiates itself}

test stress-5.6 {a flat extraction keeps its piece nets, passes over R, C and the MIM} -body {
    stress_block_devices stress_block_flat.spice blk
} -result {{X0 sky130_fd_pr__nfet_01v8 a__1 xone_g out__2 vss__3}}

test stress-5.7 {the project's schematic block reads with its leaves} -setup {
    set dir [stress_scratch]
    set channel [open [file join $dir cells.spice] w]
    foreach cell {ronmux_sw ronmux_dec ronmux_seldrv ronmux_decap ronmux_mim ronmux_cap ronmux8} {
        puts $channel ".include [file join $root cells $cell.spice]"
    }
    close $channel
} -body {
    set circuit [::stress::read_netlist [file join $dir cells.spice] ronmux8]
    set switch {}
    foreach device [dict get $circuit devices] {
        if {[dict get $device name] in {xswitch3.XMN xswitch3.XMP}} {
            lappend switch [lrange [dict values $device] 2 end]
        }
    }
    list [dict get $circuit ports] $switch
} -cleanup {
    file delete -force $dir
} -result {{in0 in1 in2 in3 in4 in5 in6 in7 out top sel0 sel1 sel2 en vref vdd vss} {{in3 xswitch3.gate out vss} {in3 phase1_b_3 out vdd}}}

# ---------------------------------------------------------------------------
# Stimulus of a block
# ---------------------------------------------------------------------------

test stress-6.1 {numbers with the SPICE scale suffixes} -body {
    lmap text {490n 1meg 2.5u 1e-9 10p 3 1.5K} {format %.4g [::stress::number $text here]}
} -result {4.9e-07 1e+06 2.5e-06 1e-09 1e-11 3 1500}

test stress-6.2 {a number with a stray letter fails} -body {
    ::stress::number 4x9n here
} -returnCodes error -result {here: 4x9n is not a number}

test stress-6.3 {the stop time and step limit of a stimulus} -body {
    list [::stress::parameter [stress_case stress_block_stimulus.sp] stress_stop] \
        [::stress::parameter [stress_case stress_block_stimulus.sp] stress_limit]
} -result {2e-8 5e-11}

test stress-6.4 {a stimulus without its stop time fails} -body {
    ::stress::parameter [stress_case stress_block_no_stop.sp] stress_stop
} -returnCodes error -match glob -result {stimulus *stress_block_no_stop.sp sets no .param stress_stop}

test stress-6.5 {a stimulus with a control block of its own fails} -body {
    ::stress::stimulus_nodes [stress_case stress_block_control.sp]
} -returnCodes error -match glob -result {*the stimulus has a control block, which the bench writes}

test stress-6.6 {a port that the stimulus leaves open fails} -setup {
    set dir [stress_scratch]
} -body {
    set circuit [::stress::read_netlist [stress_case stress_block_cell.spice] blk]
    ::stress::write_block_deck $dir [stress_case stress_block_header.spice] \
        [stress_case stress_block_cell.spice] blk $circuit \
        [stress_case stress_block_undriven.sp] 2e-8 5e-11
} -cleanup {
    file delete -force $dir
} -returnCodes error -result {the stimulus stress_block_undriven.sp drives no port c of blk}

# ---------------------------------------------------------------------------
# Reduction of a block
# ---------------------------------------------------------------------------

test stress-7.1 {five samples erode in spans of 1, 2 and 4, then a rest of 1} -body {
    ::stress::erosion {v("a")} 5
} -result {{let stress_low = abs(v("a"))} {let stress_a = stress_low[0,stress_n-2]} {let stress_b = stress_low[1,stress_n-1]} {let stress_low = (stress_a + stress_b - abs(stress_a - stress_b))/2} {let stress_a = stress_low[0,stress_n-4]} {let stress_b = stress_low[2,stress_n-2]} {let stress_low = (stress_a + stress_b - abs(stress_a - stress_b))/2} {let stress_a = stress_low[0,stress_n-5]} {let stress_b = stress_low[1,stress_n-4]} {let stress_low = (stress_a + stress_b - abs(stress_a - stress_b))/2} {let stress_value = vecmax(stress_low)}}

set stress_lines {
    {stress_end 2.00000e-08}
    {stress_peak 0 2.1}
    {stress_held 0 2.1}
    {stress_peak 1 2.4}
    {Warning: a line that is not the reduction's}
    {stress_held 1 1.6}
}

test stress-7.2 {peaks and held values come back in the order of the pairs} -body {
    ::stress::read_reduction $stress_lines 2 2e-8
} -result {{2.1 2.4} {2.1 1.6}}

test stress-7.3 {a pair reported twice fails} -body {
    ::stress::read_reduction [linsert $stress_lines end {stress_held 1 1.7}] 2 2e-8
} -returnCodes error -result {the reduction reports stress_held of pair 1 twice}

test stress-7.4 {a pair not reported fails} -body {
    ::stress::read_reduction $stress_lines 3 2e-8
} -returnCodes error -result {the reduction reports no stress_peak of pair 2 of 3}

test stress-7.5 {a garbled value fails} -body {
    ::stress::read_reduction [lreplace $stress_lines 3 3 {stress_peak 1 2.4.1}] 2 2e-8
} -returnCodes error -result {unparsed line of the reduction: stress_peak 1 2.4.1}

test stress-7.6 {a nan fails} -body {
    ::stress::read_reduction [lreplace $stress_lines 2 2 {stress_held 0 nan}] 2 2e-8
} -returnCodes error -result {unparsed line of the reduction: stress_held 0 nan}

test stress-7.7 {a value left out by a failed let fails} -body {
    ::stress::read_reduction [lreplace $stress_lines 2 2 {stress_held 0 }] 2 2e-8
} -returnCodes error -result {unparsed line of the reduction: stress_held 0}

test stress-7.8 {a pair beyond the deck's fails} -body {
    ::stress::read_reduction [linsert $stress_lines end {stress_peak 2 1.0}] 2 2e-8
} -returnCodes error -result {the reduction reports pair 2, the deck has 2}

test stress-7.9 {a run that ends before the stop time fails} -body {
    ::stress::read_reduction $stress_lines 2 3e-8
} -returnCodes error -match glob -result {the run ends at 2.00000e-08 s, before the stop time 3e-8}

test stress-7.10 {a log without the end time fails} -body {
    ::stress::read_reduction [lrange $stress_lines 1 end] 2 2e-8
} -returnCodes error -result {the reduction reports no end time}

set stress_block_columns {a_vgs {XA vgs} a_vgd {XA vgd} b_vgs {XB vgs} b_vds {XB vds}}
set stress_block_groups  {{n1 n2} {a_vgs} {n2 n3} {a_vgd b_vgs} {n4 n5} {b_vds}}

test stress-7.11 {worst held on one group and worst peak on another, each vector of a group alike} -body {
    ::stress::pick $stress_block_columns $stress_block_groups {} {2.1 1.9 2.3} {2.05 1.95 1.7}
} -result {names {a_vgs a_vgd b_vgs b_vds} peak {b_vds 2.3} held {a_vgs 2.05}}

test stress-7.12 {the same values in the other order of the groups} -body {
    ::stress::pick $stress_block_columns $stress_block_groups {} {2.3 1.9 2.1} {1.7 1.95 2.05}
} -result {names {a_vgs a_vgd b_vgs b_vds} peak {a_vgs 2.3} held {b_vds 2.05}}

test stress-7.13 {equal values go to the first vector, and a trivial one is 0 V} -body {
    ::stress::pick [dict merge $stress_block_columns {a_vds {XA vds}}] $stress_block_groups \
        {a_vds} {1.8 1.8 1.8} {1.8 1.8 1.8}
} -result {names {a_vgs a_vgd b_vgs b_vds a_vds} peak {a_vgs 1.8} held {a_vgs 1.8}}

test stress-7.14 {a vector of the columns with no value fails} -body {
    ::stress::pick [dict merge $stress_block_columns {a_vds {XA vds}}] $stress_block_groups \
        {} {1.8 1.8 1.8} {1.8 1.8 1.8}
} -returnCodes error -result {no value for the vector a_vds}

set stress_below_lines {
    {stress_end 2.00000e-08}
    {stress_peak 0 2.1}
    {stress_held 0 2.05}
    {stress_peak 1 2.0499}
    {stress_below 1}
    {stress_peak 2 2.3}
    {stress_held 2 1.7}
}

test stress-7.15 {a pair below the largest held value comes back without a held value} -body {
    ::stress::read_reduction $stress_below_lines 3 2e-8
} -result {{2.1 2.0499 2.3} {2.05 {} 1.7}}

test stress-7.16 {a pair below whose peak equals the largest held value fails} -body {
    ::stress::read_reduction [lreplace $stress_below_lines 3 3 {stress_peak 1 2.05}] 3 2e-8
} -returnCodes error -result {the reduction passes over a pair of peak 2.05 V, not below the largest held value 2.05 V}

test stress-7.17 {a pair below is held against the largest held value of any pair} -body {
    ::stress::read_reduction [lreplace [lreplace $stress_below_lines 6 6 {stress_held 2 2.2}] \
        2 2 {stress_held 0 1.9}] 3 2e-8
} -result {{2.1 2.0499 2.3} {1.9 {} 2.2}}

test stress-7.18 {a pair reported both held and below fails} -body {
    ::stress::read_reduction [linsert $stress_below_lines end {stress_held 1 1.9}] 3 2e-8
} -returnCodes error -result {the reduction reports pair 1 both held and below}

test stress-7.19 {a below line with a value fails} -body {
    ::stress::read_reduction [lreplace $stress_below_lines 4 4 {stress_below 1 1.9}] 3 2e-8
} -returnCodes error -result {unparsed line of the reduction: stress_below 1 1.9}

test stress-7.20 {a reduction with every pair below fails} -body {
    ::stress::read_reduction {{stress_end 2e-8} {stress_peak 0 1.0} {stress_below 0}} 1 2e-8
} -returnCodes error -result {the reduction passes over a pair of peak 1.0 V, not below the largest held value (none)}

test stress-7.21 {a group below takes no part in the worst held} -body {
    ::stress::pick $stress_block_columns $stress_block_groups {} {2.1 1.9 2.3} {2.05 {} 1.7}
} -result {names {a_vgs a_vgd b_vgs b_vds} peak {b_vds 2.3} held {a_vgs 2.05}}

test stress-7.22 {the same with the groups below and held the other way round} -body {
    ::stress::pick $stress_block_columns $stress_block_groups {} {1.9 2.1 2.3} {{} 2.05 1.7}
} -result {names {a_vgs a_vgd b_vgs b_vds} peak {b_vds 2.3} held {a_vgd 2.05}}

# ---------------------------------------------------------------------------
# Run of a block
# ---------------------------------------------------------------------------

# The same pair voltages written with wrdata and judged by held.tcl, a
# second reckoning of the reduction that ngspice makes.
proc stress_block_reference {dir {stimulus stress_block_stimulus.sp}} {
    set channel [open [file join $dir reference.sp] w]
    puts $channel "* reference of the block reduction"
    puts $channel ".include [stress_case stress_block_header.spice]"
    puts $channel ".include [stress_case stress_block_cell.spice]"
    puts $channel ".include [stress_case $stimulus]"
    puts $channel "xdut a b c vss blk"
    puts $channel ".control"
    puts $channel "set wr_singlescale"
    puts $channel "set wr_vecnames"
    puts $channel "tran 1e-11 2e-08 0 5e-11"
    puts $channel "let x1_vgs = v(b) - v(c)"
    puts $channel "let x1_vgd = v(b) - v(a)"
    puts $channel "let x1_vds = v(a) - v(c)"
    puts $channel "wrdata reference.data x1_vgs x1_vgd x1_vds"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    ::ngspice::run $dir reference.sp reference.log
    set data [::held::read_data [file join $dir reference.data]]
    set values [dict create]
    foreach name [dict get $data names] column [dict get $data columns] {
        dict set values $name [list [::held::peak $column] \
            [::held::sustained [dict get $data times] $column 1e-9]]
    }
    return $values
}

test stress-8.1 {the reduction in ngspice agrees with held.tcl, from above by at most one grid step} -setup {
    set dir [stress_scratch]
} -body {
    set circuit [::stress::read_netlist [stress_case stress_block_cell.spice] blk]
    set deck [::stress::write_block_deck $dir [stress_case stress_block_header.spice] \
        [stress_case stress_block_cell.spice] blk $circuit \
        [stress_case stress_block_stimulus.sp] 2e-8 5e-11]
    set groups [dict get $deck groups]
    lassign [::stress::read_reduction [::ngspice::run $dir stress.sp stress.log] \
        [dict size $groups] 2e-8] peaks helds
    set reference [stress_block_reference $dir]

    # by hand: x1_vgs held 2.1 V, x1_vds held 1.6 V, 1.608 V over 0.99 ns
    set checks {}
    set index 0
    dict for {pair members} $groups {
        lassign [dict get $reference [lindex $members 0]] peak held
        set above [expr {[lindex $helds $index] - $held}]
        lappend checks [lindex $members 0] \
            [expr {abs([lindex $peaks $index] - $peak) < 1e-4}] \
            [expr {$above > -1e-4 && $above < 0.01}]
        incr index
    }
    list $checks [format %.3f [lindex [dict get $reference x1_vgs] 1]] \
        [format %.3f [lindex [dict get $reference x1_vds] 1]]
} -cleanup {
    file delete -force $dir
} -result {{x1_vgs 1 1 x1_vgd 1 1 x1_vds 1 1} 2.100 1.600}

# Exit status and output of the command in its own tclsh
proc stress_command {environment arguments} {
    set status 0
    if {[catch {exec env -u SIGNOFF_DIR -u SIGNOFF_HEADER -u SIGNOFF_NETLIST \
            {*}$environment [info nameofexecutable] [file join $::root benches stress.tcl] \
            {*}$arguments 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : $kind}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# vgd = b - a and vds = a both reach 2.4 V at 6 ns, and the tie goes to vgd,
# the first of the device's pairs
test stress-8.2 {the block command reports its figures and the nets of the worst pairs} -setup {
    set dir [stress_scratch]
} -body {
    stress_command [list SIGNOFF_DIR=$dir \
        SIGNOFF_HEADER=[stress_case stress_block_header.spice] \
        SIGNOFF_NETLIST=[stress_case stress_block_cell.spice]] \
        [list blk [stress_case stress_block_stimulus.sp]]
} -cleanup {
    file delete -force $dir
} -result {0 {vmax = 2.1000
vpeak = 2.4000
worst held: X1 vgs
worst peak: X1 vgd
devices judged: 1
worst held nets: b c
worst peak nets: b a}}

test stress-8.3 {one argument fails with the usage} -body {
    stress_command {} {ronmux8}
} -result {1 {stress: usage: tclsh benches/stress.tcl ?CELL STIMULUS?}}

test stress-8.4 {the block command exits 1 without its environment} -body {
    stress_command {} [list ronmux8 benches/stress_block.sp]
} -result {1 {stress: SIGNOFF_DIR is not set}}

test stress-8.5 {a stimulus without its stop time fails} -setup {
    set dir [stress_scratch]
} -body {
    stress_command [list SIGNOFF_DIR=$dir \
        SIGNOFF_HEADER=[stress_case stress_block_header.spice] \
        SIGNOFF_NETLIST=[stress_case stress_block_cell.spice]] \
        [list blk [stress_case stress_block_no_stop.sp]]
} -cleanup {
    file delete -force $dir
} -match glob -result {1 {stress: stimulus *sets no .param stress_stop}}

test stress-8.6 {a missing stimulus fails} -setup {
    set dir [stress_scratch]
} -body {
    stress_command [list SIGNOFF_DIR=$dir \
        SIGNOFF_HEADER=[stress_case stress_block_header.spice] \
        SIGNOFF_NETLIST=[stress_case stress_block_cell.spice]] \
        [list blk benches/no_such_stimulus.sp]
} -cleanup {
    file delete -force $dir
} -match glob -result {1 {stress: cannot read stimulus *no_such_stimulus.sp}}

test stress-8.7 {pairs whose peak is below a held value found are reported below, not eroded} -setup {
    set dir [stress_scratch]
} -body {
    set circuit [::stress::read_netlist [stress_case stress_block_cell.spice] blk]
    set deck [::stress::write_block_deck $dir [stress_case stress_block_header.spice] \
        [stress_case stress_block_cell.spice] blk $circuit \
        [stress_case stress_block_below.sp] 2e-8 5e-11]
    set groups [dict get $deck groups]
    lassign [::stress::read_reduction [::ngspice::run $dir stress.sp stress.log] \
        [dict size $groups] 2e-8] peaks helds
    set reference [stress_block_reference $dir stress_block_below.sp]

    # by hand: x1_vgs held 2.1 V, x1_vgd peak 1.6 V, x1_vds peak 0.5 V
    set checks {}
    set index 0
    dict for {pair members} $groups {
        lassign [dict get $reference [lindex $members 0]] peak held
        set value [lindex $helds $index]
        if {$value ne ""} {
            set value [format %.3f $value]
        }
        lappend checks [lindex $members 0] \
            [expr {abs([lindex $peaks $index] - $peak) < 1e-4}] $value
        incr index
    }
    set checks
} -cleanup {
    file delete -force $dir
} -result {x1_vgs 1 2.100 x1_vgd 1 {} x1_vds 1 {}}

# With a step limit of an even number of picoseconds, ngspice 45 ran onto
# the corners of 50 and 70 ps edges a few 1e-21 s short and stopped there.
test stress-9.1 {the leaf's step limit is an odd number of picoseconds} -body {
    set picoseconds [expr {$::stress::limit * 1e12}]
    expr {abs($picoseconds - round($picoseconds)) < 1e-6 && round($picoseconds) % 2 == 1}
} -result 1

cleanupTests
