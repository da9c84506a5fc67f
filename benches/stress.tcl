# ---------------------------------------------------------------------------
# stress.tcl : pair voltages of every switch device
# ---------------------------------------------------------------------------

namespace eval ::stress {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable cell     ronmux_sw
    variable ports    {in out phase1 phase1_b phase2 phase2_b vdd vss}
    variable window   1e-9
    variable step     1e-11
    variable stop     9e-08
    variable limit    2e-11
    variable stimulus benches/stress_sw.sp
}

source [file join $::stress::root ronmux held.tcl]
source [file join $::stress::root ronmux netlist.tcl]
source [file join $::stress::root ronmux ngspice.tcl]

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

# Read the MOS devices of one subcircuit, schematic or extracted. C and R
# elements are parasitics and other sky130_fd_pr__ devices are not MOS, so
# both are passed over. Any other element could hide a MOS and is an error.
proc ::stress::read_netlist {path cell} {
    set cards [::netlist::cards $path]

    # subcircuit
    set ports   {}
    set devices {}
    set inside  0
    set closed  0
    foreach card $cards {
        lassign $card number line
        regsub -all {\s*=\s*} $line = line
        set tokens [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $tokens 0]]

        if {!$inside} {
            if {$keyword eq ".subckt" && [string equal -nocase [lindex $tokens 1] $cell]} {
                set inside 1
                foreach token [lrange $tokens 2 end] {
                    if {[string first = $token] >= 0} {
                        break
                    }
                    lappend ports [string tolower $token]
                }
            }
            continue
        }

        if {$keyword eq ".ends"} {
            set closed 1
            break
        }
        switch -- [string index $keyword 0] {
            c - r {
                continue
            }
            x {
                set nodes {}
                set model ""
                foreach token [lrange $tokens 1 end] {
                    if {[string first = $token] >= 0} {
                        break
                    }
                    lappend nodes $token
                }
                set model [lindex $nodes end]
                set nodes [lrange $nodes 0 end-1]
                if {[regexp -nocase {^sky130_fd_pr__(special_)?[np]fet_} $model]} {
                    if {[llength $nodes] != 4} {
                        error "$path line $number: MOS device [lindex $tokens 0] has\
                            [llength $nodes] terminals, not 4"
                    }
                    lassign [string tolower $nodes] drain gate source body
                    lappend devices [dict create name [lindex $tokens 0] model $model \
                        drain $drain gate $gate source $source body $body]
                } elseif {![regexp -nocase {^sky130_fd_pr__} $model]} {
                    error "$path line $number: unknown subcircuit $model in [lindex $tokens 0]"
                }
            }
            default {
                error "$path line $number: unparsed line in $cell: $line"
            }
        }
    }

    if {!$inside} {
        error "$path has no subcircuit $cell"
    }
    if {!$closed} {
        error "$path: subcircuit $cell has no .ends"
    }
    if {[llength $devices] == 0} {
        error "$path: subcircuit $cell has no MOS device"
    }
    return [dict create ports $ports devices $devices]
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# Node voltage as seen from the bench, where the cell is the instance xdut.
proc ::stress::node {net ports} {
    if {$net eq "0"} {
        return 0
    }
    if {$net in $ports} {
        return "v(\"$net\")"
    }
    return "v(\"xdut.$net\")"
}

# Write the deck and its ngspice init into dir. The result maps each saved
# vector to its device and pair.
proc ::stress::write_deck {dir header netlist cell circuit} {
    variable root
    variable ports
    variable stimulus
    variable step
    variable stop
    variable limit

    set cell_ports [dict get $circuit ports]
    if {[lsort $cell_ports] ne [lsort $ports]} {
        error "subcircuit $cell has ports {$cell_ports}, the stimulus drives {$ports}"
    }

    set columns [dict create]
    set lets    {}
    foreach device [dict get $circuit devices] {
        set name [dict get $device name]
        set base [string tolower [regsub -all {[^A-Za-z0-9_]} $name _]]
        set d    [node [dict get $device drain]  $cell_ports]
        set g    [node [dict get $device gate]   $cell_ports]
        set s    [node [dict get $device source] $cell_ports]
        foreach {pair plus minus} [list vgs $g $s vgd $g $d vds $d $s] {
            set vector ${base}_$pair
            if {[dict exists $columns $vector]} {
                error "devices of $cell give the vector name $vector twice"
            }
            dict set columns $vector [list $name $pair]
            lappend lets "let $vector = $plus - $minus"
        }
    }

    ::ngspice::init $dir

    set channel [open [file join $dir stress.sp] w]
    puts $channel "* stress of $cell, written by benches/stress.tcl"
    puts $channel ".include [file normalize $header]"
    puts $channel ".include [file normalize $netlist]"
    puts $channel ".include [file join $root $stimulus]"
    puts $channel "xdut $cell_ports $cell"
    puts $channel ".control"
    puts $channel "set wr_singlescale"
    puts $channel "set wr_vecnames"
    puts $channel "tran $step $stop 0 $limit"
    foreach line $lets {
        puts $channel $line
    }
    puts $channel "wrdata stress.data [dict keys $columns]"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    return $columns
}

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

proc ::stress::simulate {dir} {
    variable stop

    set data [file join $dir stress.data]
    file delete -force $data
    ::ngspice::run $dir stress.sp stress.log
    if {![file isfile $data]} {
        error "ngspice wrote no $data"
    }

    set channel [open $data r]
    set last ""
    while {[gets $channel line] >= 0} {
        if {[string trim $line] ne ""} {
            set last $line
        }
    }
    close $channel
    set end [lindex [regexp -all -inline {\S+} $last] 0]
    if {![string is double -strict $end] || $end < $stop * (1 - 1e-6)} {
        error "$data ends at $end s, before the stop time $stop"
    }
    return $data
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

# Lines for signoff from the result of held::worst. Every vector of the deck
# must be in the data, or a device would go unjudged.
proc ::stress::report {result columns devices} {
    set read    [lsort [dict get $result names]]
    set written [lsort [dict keys $columns]]
    if {$read ne $written} {
        error "the data holds the vectors {$read}, the deck wrote {$written}"
    }

    foreach figure {held peak} {
        lassign [dict get $result $figure] vector volts
        set worst($figure) [dict get $columns $vector]
        set value($figure) $volts
    }
    return [list \
        [format "vmax = %.4f" $value(held)] \
        [format "vpeak = %.4f" $value(peak)] \
        "worst held: [join $worst(held)]" \
        "worst peak: [join $worst(peak)]" \
        "devices judged: $devices"]
}

# ---------------------------------------------------------------------------
# Sign-off command
# ---------------------------------------------------------------------------

proc ::stress::main {} {
    variable cell
    variable window

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set dir $::env(SIGNOFF_DIR)

    set circuit [read_netlist $::env(SIGNOFF_NETLIST) $cell]
    set columns [write_deck $dir $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $cell $circuit]
    set data    [simulate $dir]
    set result  [held::worst $data $window]
    set devices [llength [dict get $circuit devices]]

    puts [join [report $result $columns $devices] \n]
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::stress::main} message]} {
        puts stderr "stress: $message"
        exit 1
    }
}
