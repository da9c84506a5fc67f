# ---------------------------------------------------------------------------
# sw_op.tcl : operating-point cross-check of the ron bench
# ---------------------------------------------------------------------------

namespace eval ::sw_op {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable cell     ronmux_sw
    variable gated    ronmux_sw_gated
    variable node     gate
    variable ports    {in out phase1 phase1_b phase2 phase2_b vdd vss}
    variable stimulus benches/sw_ron.sp
    variable inputs   {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7}

    # largest distance of a measured input from its point, in volts
    variable slack    1e-3
}

source [file join $::sw_op::root ronmux netlist.tcl]
source [file join $::sw_op::root ronmux ngspice.tcl]

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

# Nodes of one element card. Only the element kinds of a schematic or a
# Magic extraction are known, and any other card is an error.
proc ::sw_op::card_nodes {path number line} {
    regsub -all {\s*=\s*} $line = line
    set tokens [regexp -all -inline {\S+} $line]
    set name   [lindex $tokens 0]
    switch -- [string tolower [string index $name 0]] {
        c - r - d {
            set nodes [lrange $tokens 1 2]
        }
        m {
            set nodes [lrange $tokens 1 4]
        }
        x {
            set nodes {}
            foreach token [lrange $tokens 1 end] {
                if {[string first = $token] >= 0} {
                    break
                }
                lappend nodes $token
            }
            set nodes [lrange $nodes 0 end-1]
        }
        default {
            error "$path line $number: unparsed line: $line"
        }
    }
    if {[llength $nodes] < 2} {
        error "$path line $number: element $name has fewer than 2 nodes"
    }
    return $nodes
}

# The subcircuit cell of the netlist with the net node added as its last
# port, under the name gated. Pieces of an extracted net, node__*, stay
# inside, since the named node is the one that the rest hangs from.
proc ::sw_op::gate_subcircuit {path cell node gated} {
    set cards [::netlist::cards $path]

    set ports  {}
    set extras {}
    set body   {}
    set found  0
    set inside 0
    set closed 0
    foreach card $cards {
        lassign $card number line
        set tokens  [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
        set keyword [string tolower [lindex $tokens 0]]

        if {!$inside} {
            if {$keyword eq ".subckt" && [string equal -nocase [lindex $tokens 1] $cell]} {
                if {$closed} {
                    error "$path line $number: subcircuit $cell is defined twice"
                }
                set inside 1
                set ports  {}
                set extras {}
                foreach token [lrange $tokens 2 end] {
                    if {[llength $extras] || [string first = $token] >= 0
                            || [string equal -nocase $token params:]} {
                        lappend extras $token
                    } else {
                        lappend ports [string tolower $token]
                    }
                }
                if {[lsearch -exact $ports [string tolower $node]] >= 0} {
                    error "$path line $number: $node is already a port of $cell"
                }
            }
            continue
        }

        if {$keyword eq ".ends"} {
            set inside 0
            set closed 1
            continue
        }
        if {[string index $keyword 0] eq "."} {
            error "$path line $number: unparsed line in $cell: $line"
        }
        if {[lsearch -exact -nocase [card_nodes $path $number $line] $node] >= 0} {
            set found 1
        }
        lappend body $line
    }

    if {$inside} {
        error "$path: subcircuit $cell has no .ends"
    }
    if {!$closed} {
        error "$path has no subcircuit $cell"
    }
    if {!$found} {
        error "$path: subcircuit $cell has no node named $node"
    }

    set text [list \
        "* $gated, written by benches/sw_op.tcl from $cell of [file tail $path]" \
        [join [list .subckt $gated {*}$ports $node {*}$extras]]]
    lappend text {*}$body ".ends $gated"
    return [dict create ports $ports text "[join $text \n]\n"]
}

# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------

# The circuit cards of the ron bench, without its title, control block and
# .end, so that both benches step the switch alike.
proc ::sw_op::read_stimulus {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read stimulus $path"
    }
    set channel [open $path r]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel

    set kept    {}
    set control 0
    set inside  0
    foreach line $lines {
        set keyword [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        switch -- $keyword {
            .control {
                if {$control} {
                    error "$path: a second .control"
                }
                set control 1
                set inside  1
                continue
            }
            .endc {
                set inside 0
                continue
            }
            .end {
                break
            }
        }
        if {$control && $inside} {
            continue
        }
        lappend kept $line
    }
    if {!$control} {
        error "$path has no .control block"
    }
    if {$inside} {
        error "$path: .control has no .endc"
    }
    return "[join $kept \n]\n"
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# Write the init file, the gated subcircuit and the deck into dir.
proc ::sw_op::write_deck {dir header netlist subcircuit stimulus} {
    variable cell
    variable gated
    variable ports

    set cell_ports [dict get $subcircuit ports]
    if {[lsort $cell_ports] ne [lsort $ports]} {
        error "subcircuit $cell has ports {$cell_ports}, the bench drives {$ports}"
    }

    # Static on state, both phases high
    set nodes [dict create in in_op out out_op phase1 vdd_op phase1_b 0 \
        phase2 vdd_op phase2_b 0 vdd vdd_op vss 0]
    set connections {}
    foreach port $cell_ports {
        lappend connections [dict get $nodes $port]
    }

    ::ngspice::init $dir

    set channel [open [file join $dir $gated.spice] w]
    puts -nonewline $channel [dict get $subcircuit text]
    close $channel

    set channel [open [file join $dir stimulus.sp] w]
    puts $channel "* ron bench circuit, copied by benches/sw_op.tcl"
    puts -nonewline $channel $stimulus
    close $channel

    set channel [open [file join $dir sw_op.sp] w]
    puts $channel "* operating-point cross-check of $cell, written by benches/sw_op.tcl"
    puts $channel ".include [file normalize $header]"
    puts $channel ".include [file normalize $netlist]"
    puts $channel ".include [file join [file normalize $dir] $gated.spice]"
    puts $channel ".include [file join [file normalize $dir] stimulus.sp]"
    puts $channel ""
    puts $channel "* switch held on, with an ideal gate source"
    puts $channel "Vsupply_op  vdd_op  0       {vdd}"
    puts $channel "Vinput_op   in_op   0       dc 0.1"
    puts $channel "Vgate_op    gate_op 0       dc 0"
    puts $channel "Iprobe_op   0       out_op  dc 0"
    puts $channel "Xop [join $connections] gate_op $gated"
    puts $channel ""
    puts $channel [control]
    puts $channel ".end"
    close $channel
    return [file join $dir sw_op.sp]
}

# The transient and its reading repeat the ron bench.
proc ::sw_op::control {} {
    return {.control
setplot const
let input    = vector(points)
let drive    = vector(points)
let ron_tran = vector(points)
let ron_op   = vector(points)

* Scalars are made here too, since a let that names no vector of the
* current plot makes a new one there, which the next analysis hides
let k           = 0
let before      = 0
let after       = 0
let level       = 0
let level_gate  = 0
let point_input = 0
let point_drive = 0
let point_tran  = 0
let point_op    = 0

* transient, as in the ron bench
let t_stop = points*period
tran $&t_grid $&t_stop
linearize v(source) v(in) v(out) v(xdut.gate)
let difference = v(out) - v(in)
let k = 0
while k < points
  let before_end   = (k*period + t_step - 0.5n)/t_grid
  let before_start = before_end - t_window/t_grid
  let after_end    = (k*period + t_step + t_read)/t_grid
  let after_start  = after_end - t_window/t_grid
  let before       = mean(difference[before_start,before_end])
  let after        = mean(difference[after_start,after_end])
  let ron_tran[k]  = (after - before)/i_step
  let input[k]     = mean(v(source)[after_start,after_end])
  let drive[k]     = mean(v(xdut.gate)[after_start,after_end])
  let k = k + 1
end

* two operating points per input, without and with the probe current
let k = 0
while k < points
  let level = input[k]
  let level_gate = drive[k]
  alter vinput_op dc = $&level
  alter vgate_op dc = $&level_gate
  alter iprobe_op dc = 0
  op
  let before = v(out_op) - v(in_op)
  alter iprobe_op dc = $&i_step
  op
  let after = v(out_op) - v(in_op)
  let ron_op[k] = (after - before)/i_step
  let k = k + 1
end

* one line per input
let k = 0
while k < points
  let point_input = input[k]
  let point_drive = drive[k]
  let point_tran  = ron_tran[k]
  let point_op    = ron_op[k]
  echo "sw_op_point $&point_input $&point_drive $&point_tran $&point_op"
  let k = k + 1
end
.endc}
}

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

# Run the deck in its folder and return the lines of its log.
proc ::sw_op::simulate {dir} {
    return [::ngspice::run $dir sw_op.sp sw_op.log]
}

# A finite number, since Tcl takes nan and inf for doubles.
proc ::sw_op::number {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    if {[catch {expr {abs($text) < 1e300}} finite]} {
        return 0
    }
    return $finite
}

# The points of the log as dicts of input, gate, ron_tran and ron_op, in
# the order of the inputs. Each input must appear once, near its point.
proc ::sw_op::read_points {lines} {
    variable inputs
    variable slack

    set points {}
    foreach line $lines {
        set tokens [regexp -all -inline {\S+} $line]
        if {[lindex $tokens 0] ne "sw_op_point"} {
            continue
        }
        if {[llength $tokens] != 5} {
            error "unparsed point line: [string trim $line]"
        }
        foreach token [lrange $tokens 1 end] {
            if {![number $token]} {
                error "unparsed point line: [string trim $line]"
            }
        }
        lassign [lrange $tokens 1 end] input gate tran op
        if {$tran <= 0} {
            error "ron_tran of $input V is $tran ohm"
        }
        lappend points [dict create input $input gate $gate ron_tran $tran ron_op $op]
    }

    if {[llength $points] != [llength $inputs]} {
        error "the log holds [llength $points] points, the bench steps [llength $inputs] inputs"
    }
    foreach point $points expected $inputs {
        set input [dict get $point input]
        if {abs($input - $expected) > $slack} {
            error "point at $input V where $expected V was expected"
        }
    }
    return $points
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

# Largest |ron_op - ron_tran| / ron_tran in percent, and the input where it
# stands. The first of equal points is kept.
proc ::sw_op::worst {points} {
    if {[llength $points] == 0} {
        error "no points to compare"
    }
    set largest -1
    set where   ""
    foreach point $points {
        set tran [dict get $point ron_tran]
        if {$tran <= 0} {
            error "ron_tran of [dict get $point input] V is $tran ohm"
        }
        set difference [expr {100.0 * abs([dict get $point ron_op] - $tran) / $tran}]
        if {$difference > $largest} {
            set largest $difference
            set where   [dict get $point input]
        }
    }
    return [list $largest $where]
}

# Point name as in the ron bench, 0p1 for 0.1 V.
proc ::sw_op::point_name {input} {
    return [string map {. p} [format %.1f $input]]
}

proc ::sw_op::report {points} {
    set lines {}
    foreach point $points {
        set name [point_name [dict get $point input]]
        lappend lines [format "ron_op_%s = %.3f"   $name [dict get $point ron_op]]
        lappend lines [format "ron_tran_%s = %.3f" $name [dict get $point ron_tran]]
        lappend lines [format "gate_%s = %.4f"     $name [dict get $point gate]]
    }
    lassign [worst $points] largest where
    lappend lines [format "ron_error_pct = %.3f" $largest]
    lappend lines [format "ron_error_vin = %.1f" $where]
    return $lines
}

# ---------------------------------------------------------------------------
# Sign-off command
# ---------------------------------------------------------------------------

proc ::sw_op::run {dir header netlist} {
    variable root
    variable cell
    variable node
    variable gated
    variable stimulus

    set subcircuit [gate_subcircuit $netlist $cell $node $gated]
    set circuit    [read_stimulus [file join $root $stimulus]]
    write_deck $dir $header $netlist $subcircuit $circuit
    return [report [read_points [simulate $dir]]]
}

proc ::sw_op::main {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    puts [join [run $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)] \n]
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::sw_op::main} message]} {
        puts stderr "sw_op: $message"
        exit 1
    }
}
