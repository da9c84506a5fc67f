# ---------------------------------------------------------------------------
# moscap.test : classes, judgement and runs of the MOS capacitor check
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ::moscap_test {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable cases    [file join $root tests cases]
    variable fixtures [file join $root tests fixtures]
    variable tt       {name tt process tt vdd 1.8 temp 27}
    variable runs     [dict create]
}

source [file join $::moscap_test::root ronmux moscap.tcl]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc ::moscap_test::case {name} {
    variable cases
    return [file join $cases $name]
}

proc ::moscap_test::leaf {} {
    variable fixtures
    return [file join $fixtures ronmux_sw_extracted.spice]
}

proc ::moscap_test::devices {path cell} {
    return [dict get [::moscap::read_cell $path $cell] devices]
}

proc ::moscap_test::names {entries} {
    set names {}
    foreach entry $entries {
        lappend names [dict get $entry name]
    }
    return $names
}

proc ::moscap_test::classes {path cell capacitors cancels} {
    return [::moscap::classify [devices $path $cell] $capacitors $cancels]
}

# A capacitor as the judge takes it
proc ::moscap_test::capacitor {name vgs vth} {
    return [dict create name $name model sky130_fd_pr__nfet_01v8 polarity n \
        gate_net vref channel_net vss body_net vss vgs $vgs vth $vth]
}

proc ::moscap_test::picked {judgement} {
    return [list [format %.3f [dict get $judgement margin]] [dict get $judgement worst]]
}

# A run folder of its own under the system's temporary folder, so that the
# tests leave nothing in the project.
proc ::moscap_test::scratch {} {
    close [file tempfile path moscap]
    file delete $path
    file mkdir $path
    return $path
}

proc ::moscap_test::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::moscap_test::with_env {pairs script} {
    set saved {}
    foreach {name value} $pairs {
        lappend saved $name [expr {[info exists ::env($name)] ? [list 1 $::env($name)] : {0 {}}}]
        set ::env($name) $value
    }
    set failed [catch {uplevel 1 $script} result options]
    foreach {name entry} $saved {
        lassign $entry present value
        if {$present} {
            set ::env($name) $value
        } else {
            unset -nocomplain ::env($name)
        }
    }
    return -options $options $result
}

# Exit status and output of the command in its own tclsh.
proc ::moscap_test::command {environment arguments} {
    variable root
    set script [file join $root benches moscap.tcl]
    set status 0
    if {[catch {exec env -u SIGNOFF_DIR -u SIGNOFF_HEADER -u SIGNOFF_NETLIST \
            {*}$environment [info nameofexecutable] $script {*}$arguments 2>@1} \
            output options]} {
        lassign [dict get $options -errorcode] kind process code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : $kind}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# Figures of the command's output as a dict
proc ::moscap_test::figures {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# The command on the single capacitor at tt with vref at volts, run once
# for each value: status, output and report.
proc ::moscap_test::single {volts} {
    variable runs
    variable tt
    if {![dict exists $runs single$volts]} {
        set dir [scratch]
        set header [::moscap::write_header $dir $tt]
        lassign [command [list SIGNOFF_DIR=$dir SIGNOFF_HEADER=$header \
            SIGNOFF_NETLIST=[case moscap_single.spice] SIGNOFF_CORNER=tt] \
            [list --capacitor vref --vref $volts --cell moscap_single]] status output
        set report ""
        if {[file exists [file join $dir moscap.md]]} {
            set report [read_text [file join $dir moscap.md]]
        }
        file delete -force $dir
        dict set runs single$volts [dict create status $status output $output report $report]
    }
    return [dict get $runs single$volts]
}

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

test moscap-1.1 {pieces of an extracted net are the net} -body {
    lmap net {in__label0xt4 in__label0xt3 cb_top__w_1934_1214t19 cb_top vss
            xswitch0.cb_top__w_1t3 xdecap.vss} {::moscap::base $net}
} -result {in in cb_top cb_top vss xswitch0.cb_top xdecap.vss}

test moscap-1.2 {the extracted leaf has 30 MOS devices, its MIM capacitor passed over} -body {
    set devices [::moscap_test::devices [::moscap_test::leaf] ronmux_sw]
    list [llength $devices] [lsearch -exact [::moscap_test::names $devices] x13]
} -result {30 -1}

test moscap-1.3 {a schematic is flattened to instance paths and the nets of the cell} -body {
    set devices [::moscap_test::devices [::moscap_test::case moscap_hier.spice] moscap_block]
    lmap device $devices {
        list [dict get $device name] [dict get $device gate] [dict get $device drain] \
            [::moscap::probe $device]
    }
} -result {{xdecap.x1 vref vss @m.xdut.xdecap.x1.msky130_fd_pr__nfet_01v8} {xdecap.x2 vref vss @m.xdut.xdecap.x2.msky130_fd_pr__nfet_01v8} {xend vss in0 @m.xdut.xend.msky130_fd_pr__nfet_01v8}}

test moscap-1.4 {a missing netlist fails} -body {
    ::moscap::read_cell [::moscap_test::case no_such_netlist.spice] moscap_single
} -returnCodes error -match glob -result {cannot read netlist *no_such_netlist.spice}

test moscap-1.5 {a garbled netlist fails} -body {
    ::moscap::read_cell [::moscap_test::case moscap_garbled.spice] moscap_garbled
} -returnCodes error -match glob -result {*line 7: unparsed line in moscap_garbled: C0 vref}

test moscap-1.6 {a netlist cut off inside its cell fails} -body {
    ::moscap::read_cell [::moscap_test::case moscap_no_ends.spice] moscap_single
} -returnCodes error -match glob -result {*subcircuit moscap_single has no .ends}

test moscap-1.7 {a netlist without the cell fails} -body {
    ::moscap::read_cell [::moscap_test::case moscap_single.spice] ronmux8
} -returnCodes error -match glob -result {*has no subcircuit ronmux8}

test moscap-1.8 {an instance of a subcircuit that is not there fails} -body {
    ::moscap::read_cell [::moscap_test::case moscap_unknown.spice] moscap_unknown
} -returnCodes error -match glob -result {*line 6: Xdecap instantiates ronmux_decap, neither*}

test moscap-1.9 {a line outside any subcircuit that is not read fails} -body {
    ::moscap::read_cell [::moscap_test::case moscap_plain.sp] moscap_single
} -returnCodes error -match glob -result {*line 4: unparsed line: .include header.spice}

# ---------------------------------------------------------------------------
# Classes
# ---------------------------------------------------------------------------

test moscap-2.1 {the extracted leaf: fifteen dummies, no capacitor, no error} -body {
    set classes [::moscap_test::classes [::moscap_test::leaf] ronmux_sw {} {}]
    list [llength [dict get $classes capacitors]] \
        [::moscap_test::names [dict get $classes dummies]]
} -result {0 {x1 x8 x9 x10 x12 x14 x15 x16 x18 x21 x22 x23 x26 x28 x30}}

test moscap-2.2 {the boosted-row dummies are gated to their own well, cb_top} -body {
    set classes [::moscap_test::classes [::moscap_test::leaf] ronmux_sw {} {}]
    set reasons {}
    foreach dummy [dict get $classes dummies] {
        if {[dict get $dummy name] in {x1 x14 x21 x28}} {
            lappend reasons [dict get $dummy reason]
        }
    }
    lsort -unique $reasons
} -result {{gate on its own body cb_top}}

test moscap-2.3 {a dummy whose drain and source are two pieces of in is listed as on in} -body {
    set classes [::moscap_test::classes [::moscap_test::leaf] ronmux_sw {} {}]
    set dummy [lindex [dict get $classes dummies] [lsearch -exact \
        [::moscap_test::names [dict get $classes dummies]] x8]]
    list [dict get $dummy drain] [dict get $dummy source] [dict get $dummy channel_net] \
        [dict get $dummy reason]
} -result {in__label0xt2 in__label0xt1 in {tied off, gate on vss}}

test moscap-2.4 {a capacitor on two pieces of vss, gated on a piece of vref} -body {
    set classes [::moscap_test::classes [::moscap_test::case moscap_pieces.spice] \
        moscap_pieces vref {}]
    set capacitor [lindex [dict get $classes capacitors] 0]
    list [::moscap_test::names [dict get $classes capacitors]] \
        [dict get $capacitor drain] [dict get $capacitor source] \
        [dict get $capacitor channel_net] [dict get $capacitor gate_net]
} -result {{x0 x1} vss__label2xt1 vss__label2xt2 vss vref}

test moscap-2.5 {tied-off, cancelling and own-body dummies are listed, the capacitor judged} -body {
    set classes [::moscap_test::classes [::moscap_test::case moscap_classes.spice] \
        moscap_classes vref phase1_b]
    list [::moscap_test::names [dict get $classes capacitors]] \
        [lmap dummy [dict get $classes dummies] {list [dict get $dummy name] [dict get $dummy reason]}]
} -result {x0 {{x1 {tied off, gate on vss}} {x2 {tied off, gate on vdd}} {x3 {cancelling, gate on phase1_b}} {x4 {gate on its own body well}}}}

test moscap-2.6 {an undeclared device with drain equal to source fails} -body {
    ::moscap_test::classes [::moscap_test::case moscap_classes.spice] moscap_classes vref {}
} -returnCodes error -match glob -result {devices with drain equal to source and their gate on no declared*: x3 (drain and source on out, gate on phase1_b)}

test moscap-2.7 {a declared capacitor net that gates no device fails} -body {
    ::moscap_test::classes [::moscap_test::leaf] ronmux_sw vref {}
} -returnCodes error -result {no device with drain equal to source has its gate on the declared capacitor nets vref}

test moscap-2.8 {a supply declared as a capacitor net fails} -body {
    ::moscap_test::classes [::moscap_test::case moscap_single.spice] moscap_single {vref vss} {}
} -returnCodes error -result {the supply vss cannot be a capacitor net}

test moscap-2.9 {declared nets in upper case; the switch x5 is in neither class} -body {
    set classes [::moscap_test::classes [::moscap_test::case moscap_classes.spice] \
        moscap_classes VREF PHASE1_B]
    list [::moscap_test::names [dict get $classes capacitors]] \
        [expr {"x5" in [::moscap_test::names [dict get $classes dummies]]}]
} -result {x0 0}

# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

test moscap-3.1 {a margin just past 0.5 V passes} -body {
    set judged [::moscap::judge [list [::moscap_test::capacitor x0 1.40 0.899]] 0.5]
    list [::moscap_test::picked $judged] [dict get [lindex [dict get $judged devices] 0] verdict]
} -result {{0.501 x0} pass}

test moscap-3.2 {a margin just short of 0.5 V is rejected} -body {
    set judged [::moscap::judge [list [::moscap_test::capacitor x0 1.40 0.901]] 0.5]
    list [::moscap_test::picked $judged] [dict get [lindex [dict get $judged devices] 0] verdict]
} -result {{0.499 x0} rejected}

test moscap-3.3 {the smaller margin second is picked} -body {
    ::moscap_test::picked [::moscap::judge [list [::moscap_test::capacitor x0 1.40 0.60] \
        [::moscap_test::capacitor x1 1.40 0.75]] 0.5]
} -result {0.650 x1}

test moscap-3.4 {the same capacitors in the other order} -body {
    ::moscap_test::picked [::moscap::judge [list [::moscap_test::capacitor x1 1.40 0.75] \
        [::moscap_test::capacitor x0 1.40 0.60]] 0.5]
} -result {0.650 x1}

test moscap-3.5 {the smaller margin first is picked} -body {
    ::moscap_test::picked [::moscap::judge [list [::moscap_test::capacitor x0 1.40 0.95] \
        [::moscap_test::capacitor x1 1.40 0.55]] 0.5]
} -result {0.450 x0}

test moscap-3.6 {the same capacitors in the other order} -body {
    ::moscap_test::picked [::moscap::judge [list [::moscap_test::capacitor x1 1.40 0.55] \
        [::moscap_test::capacitor x0 1.40 0.95]] 0.5]
} -result {0.450 x0}

test moscap-3.7 {a pfet's source-gate drive less its threshold} -body {
    set pfet [dict replace [::moscap_test::capacitor x1 1.6 1.036] polarity p \
        model sky130_fd_pr__pfet_01v8]
    ::moscap_test::picked [::moscap::judge [list $pfet] 0.5]
} -result {0.564 x1}

test moscap-3.8 {no capacitor fails} -body {
    ::moscap::judge {} 0.5
} -returnCodes error -result {no capacitor to judge}

test moscap-3.9 {a nan threshold fails} -body {
    ::moscap::judge [list [::moscap_test::capacitor x0 1.40 nan]] 0.5
} -returnCodes error -result {vth of x0 is nan, not a number}

test moscap-3.10 {the report lists capacitors with nets and margins, dummies by name only} -body {
    set judged  [::moscap::judge [list [::moscap_test::capacitor xdecap.x1 1.40 0.62]] 0.5]
    set dummies [list [dict create name xend model sky130_fd_pr__nfet_01v8 channel_net in0 \
        reason "tied off, gate on vss"]]
    set text [::moscap::report_text moscap_block {{corner tt}} $judged $dummies 0.5]
    list [regexp -line {^\| xdecap\.x1 \| sky130_fd_pr__nfet_01v8 \| vref \| vss \| vss \| 1\.4000 \| 0\.6200 \| 0\.7800 \| pass \|$} $text] \
        [regexp -line {^\| xend \| sky130_fd_pr__nfet_01v8 \| in0 \| tied off, gate on vss \|$} $text] \
        [regexp -line {^margin_v = 0\.7800, at xdecap\.x1$} $text]
} -result {1 1 1}

test moscap-3.11 {the figures name the smallest margin and count both classes} -body {
    set judged [::moscap::judge [list [::moscap_test::capacitor x0 1.40 0.62] \
        [::moscap_test::capacitor x1 1.40 0.71]] 0.5]
    ::moscap::figures $judged {a b c}
} -result {{margin_v = 0.6900} {capacitors = 2} {dummies = 3} {smallest margin: x1 (gate vref, channel vss)}}

# ---------------------------------------------------------------------------
# Deck and log
# ---------------------------------------------------------------------------

test moscap-4.1 {vref at its bias, vdd from the header, en and select low, inputs at rest} -body {
    ::moscap::port_levels moscap_block {in0 out vref en sel0 vdd vss} vref {vref 1.40}
} -result {in0 0.9 out 0.9 vref 1.40 en 0 sel0 0 vdd {{vdd}} vss 0}

test moscap-4.2 {a capacitor port without a bias fails} -body {
    ::moscap::port_levels moscap_single {vref vss} vref {}
} -returnCodes error -result {the capacitor net vref is a port of moscap_single and has no bias}

test moscap-4.3 {a port with no level at rest fails} -body {
    ::moscap::port_levels moscap_classes {in0 out vref phase1 vdd vss} vref {vref 1.40}
} -returnCodes error -result {port phase1 of moscap_classes has no level at rest}

test moscap-4.4 {a bias on no port fails} -body {
    ::moscap::port_levels moscap_single {vref vss} vref {vref 1.40 vcm 0.9}
} -returnCodes error -result {vcm has a bias but is no port of moscap_single}

test moscap-4.5 {the deck probes each capacitor by its instance path} -setup {
    set dir [::moscap_test::scratch]
} -body {
    set circuit [::moscap::read_cell [::moscap_test::case moscap_hier.spice] moscap_block]
    set classes [::moscap::classify [dict get $circuit devices] vref {}]
    set ports   [dict get $circuit ports]
    set deck [::moscap::write_deck $dir [::moscap_test::case moscap_single.spice] \
        [::moscap_test::case moscap_hier.spice] moscap_block $ports \
        [::moscap::port_levels moscap_block $ports vref {vref 1.40}] \
        [dict get $classes capacitors]]
    set text [::moscap_test::read_text $deck]
    list [regexp -line -all {^let moscap_vth = @m\.xdut\.xdecap\.x[12]\.msky130_fd_pr__nfet_01v8\[vth\]$} $text] \
        [regexp -line {^Vport_vref +vref +0 1\.40$} $text] \
        [regexp -line {^xdut in0 out vref en sel0 vdd vss moscap_block$} $text] \
        [file exists [file join $dir .spiceinit]]
} -cleanup {
    file delete -force $dir
} -result {2 1 1 1}

test moscap-4.6 {values read back in the order of the deck} -body {
    ::moscap::read_results {{No. of Data Rows : 1} {moscap_device 1 1.4 0.62} {moscap_device 0 1.4 5.5E-01}} 2
} -result {{1.4 5.5E-01} {1.4 0.62}}

test moscap-4.7 {a capacitor missing from the log fails} -body {
    ::moscap::read_results {{moscap_device 0 1.4 0.55}} 2
} -returnCodes error -result {the log reports no capacitor 1 of 2}

test moscap-4.8 {a value that is no number fails} -body {
    ::moscap::read_results {{moscap_device 0 1.4 }} 1
} -returnCodes error -result {unparsed line of the log: moscap_device 0 1.4}

test moscap-4.9 {a capacitor reported twice fails} -body {
    ::moscap::read_results {{moscap_device 0 1.4 0.55} {moscap_device 0 1.4 0.56}} 1
} -returnCodes error -result {the log reports capacitor 0 twice}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# Architecture, section 6.4: an nfet_01v8 at 0.9 V sits 0.23 to 0.49 V
# beyond threshold, so the check rejects it.
test moscap-5.1 {a capacitor at 0.9 V is rejected, with a margin of 0.23 to 0.49 V} -body {
    set run [::moscap_test::single 0.9]
    set margin [dict get [::moscap_test::figures [dict get $run output]] margin_v]
    list [dict get $run status] [expr {$margin >= 0.23 && $margin <= 0.49}] \
        [regexp -line {^\| x0 \| .* \| rejected \|$} [dict get $run report]]
} -result {0 1 1}

test moscap-5.2 {the margin agrees within 1 mV with an operating point of the plain device} -setup {
    set dir [::moscap_test::scratch]
} -body {
    set margin [dict get [::moscap_test::figures [dict get [::moscap_test::single 0.9] output]] margin_v]
    ::moscap::write_header $dir $::moscap_test::tt
    file copy [::moscap_test::case moscap_plain.sp] $dir
    ::ngspice::init $dir
    set plain ""
    foreach line [::ngspice::run $dir moscap_plain.sp moscap_plain.log] {
        if {[regexp {^plain_device (\S+) (\S+)$} $line -> vgs vth]} {
            set plain [expr {$vgs - $vth}]
        }
    }
    expr {abs($margin - $plain) < 1e-3}
} -cleanup {
    file delete -force $dir
} -result 1

test moscap-5.3 {both capacitors on pieces judged, the pfet by its source-gate drive} -setup {
    set dir [::moscap_test::scratch]
} -body {
    set header [::moscap::write_header $dir $::moscap_test::tt]
    set lines [::moscap::check $dir $header [::moscap_test::case moscap_pieces.spice] \
        moscap_pieces vref {} {vref 1.40}]
    set text [::moscap_test::read_text [file join $dir moscap.md]]
    list [lindex $lines 1] \
        [regexp -line {^\| x0 \| sky130_fd_pr__nfet_01v8 \| vref \| vss \| vss \| 1\.4000 \|} $text] \
        [regexp -line {^\| x1 \| sky130_fd_pr__pfet_01v8 \| vref \| vdd \| vdd \| 0\.4000 \|} $text] \
        [string match {smallest margin: x1 *} [lindex $lines 3]]
} -cleanup {
    file delete -force $dir
} -result {{capacitors = 2} 1 1 1}

test moscap-5.4 {the kit nokit gives no header} -setup {
    set dir [::moscap_test::scratch]
} -body {
    ::moscap_test::with_env {PDK nokit} {
        ::moscap::write_header $dir $::moscap_test::tt
    }
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result {kit nokit is not installed*}

test moscap-5.5 {the command exits 1 when ngspice finds no kit nokit} -setup {
    set dir [::moscap_test::scratch]
} -body {
    set header [file join $dir header.spice]
    set channel [open $header w]
    puts $channel ".lib [file join [::kit::root] nokit libs.tech combined sky130.lib.spice] tt"
    puts $channel ".temp 27"
    puts $channel ".param vdd=1.8"
    close $channel
    ::moscap_test::command [list SIGNOFF_DIR=$dir SIGNOFF_HEADER=$header \
        SIGNOFF_NETLIST=[::moscap_test::case moscap_single.spice]] \
        {--capacitor vref --vref 0.9 --cell moscap_single}
} -cleanup {
    file delete -force $dir
} -match glob -result {1 {moscap: ngspice failed in *}}

test moscap-5.6 {the command exits 1 without its environment} -body {
    ::moscap_test::command {} {--capacitor vref --vref 1.40}
} -result {1 {moscap: SIGNOFF_DIR is not set}}

test moscap-5.7 {the command exits 1 on a missing netlist} -setup {
    set dir [::moscap_test::scratch]
} -body {
    ::moscap_test::command [list SIGNOFF_DIR=$dir SIGNOFF_HEADER=[::moscap_test::case moscap_single.spice] \
        SIGNOFF_NETLIST=[::moscap_test::case no_such_netlist.spice]] {--capacitor vref --vref 1.40}
} -cleanup {
    file delete -force $dir
} -match glob -result {1 {moscap: cannot read netlist *no_such_netlist.spice}}

test moscap-5.8 {the command exits 1 without a capacitor net} -body {
    ::moscap_test::command {} {--vref 1.40}
} -match glob -result {1 {moscap: no --capacitor given*}}

test moscap-5.9 {a garbled vref fails} -body {
    ::moscap_test::command {} {--capacitor vref --vref 1.4V}
} -result {1 {moscap: --vref takes volts, not '1.4V'}}

# ---------------------------------------------------------------------------
# vref from the sizing run
# ---------------------------------------------------------------------------

source [file join $::moscap_test::root benches moscap.tcl]

test moscap-6.1 {--sizes takes the bottom of vref's range} -body {
    dict get [::moscap::options [list --capacitor vref --sizes [::moscap_test::case moscap_floor.sizes]]] bias
} -result {vref 1.32}

test moscap-6.2 {sizes without the bottom of the range fail} -body {
    ::moscap::options [list --capacitor vref --sizes [::moscap_test::case sizes_engine.sizes]]
} -returnCodes error -match glob -result {*holds no vref_min_v*}

test moscap-6.3 {a missing sizes file fails} -body {
    ::moscap::options [list --capacitor vref --sizes [::moscap_test::case no_such.sizes]]
} -returnCodes error -match glob -result {cannot read sizes file*}

test moscap-6.4 {vref given twice fails, in either order} -body {
    set floor [::moscap_test::case moscap_floor.sizes]
    list [catch {::moscap::options [list --capacitor vref --vref 1.4 --sizes $floor]}] \
        [catch {::moscap::options [list --capacitor vref --sizes $floor --vref 1.4]}]
} -result {1 1}

test moscap-6.5 {--bias gives a declared net its level} -body {
    dict get [::moscap::options {--capacitor vref --capacitor top --vref 1.14 --bias top=0.9}] bias
} -result {vref 1.14 top 0.9}

test moscap-6.6 {a garbled --bias fails} -body {
    list [catch {::moscap::options {--capacitor top --bias top}} one] $one \
        [catch {::moscap::options {--capacitor top --bias top=0.9V}} two] $two
} -result {1 {--bias takes NET=VOLTS, not 'top'} 1 {--bias takes volts for top, not '0.9V'}}

test moscap-6.7 {a net biased twice fails} -body {
    ::moscap::options {--capacitor vref --vref 1.2 --bias vref=1.3}
} -returnCodes error -match glob -result {vref is given twice*}

cleanupTests
