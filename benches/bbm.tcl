# ---------------------------------------------------------------------------
# bbm.tcl : break-before-make gap at every select change
# ---------------------------------------------------------------------------

namespace eval ::bbm {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable cell     ronmux8
    variable channels 8
    variable stimulus benches/bbm_block.sp

    # Select walk after en rises, with 3 to 4, 7 to 0, 1 to 6 and 6 to 1. On
    # the extracted block the run is back at its largest step 8.5 ns after a
    # change at tt, and at ss_1v62_m40 runs at reltol 1e-5 with a change
    # every 10 and every 20 ns read the same gaps within 2 ps.
    variable sequence {0 1 6 1 2 3 4 5 6 7 0}
    variable period   10e-9
    variable edge     1e-10

    # a channel is on while its NMOS or PMOS drive exceeds v_on
    variable v_on     0.3

    # grid of the run and its largest step
    variable step     1e-11
    variable limit    1e-9
}

source [file join $::bbm::root benches stress.tcl]

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

# Every net of a subcircuit and of the subcircuits that it instantiates, named
# as seen from the cell, parasitic pieces included
proc ::bbm::nets {subcircuits key prefix nets parents} {
    set subcircuit [dict get $subcircuits $key]
    if {![dict get $subcircuit closed]} {
        error "[dict get $subcircuit path]: subcircuit [dict get $subcircuit name] has no .ends"
    }
    set found {}
    foreach card [dict get $subcircuit body] {
        lassign $card path number line
        set tokens [::stress::tokens $line]
        set name   [lindex $tokens 0]
        switch -- [string tolower [string index $name 0]] {
            c - r - d - v - i - b - l {
                set nodes [lrange $tokens 1 2]
            }
            m {
                set nodes [lrange $tokens 1 4]
            }
            x {
                set nodes [::stress::node_tokens $tokens]
                set model [string tolower [lindex $nodes end]]
                set nodes [lrange $nodes 0 end-1]
                if {[dict exists $subcircuits $model]} {
                    if {$model in $parents || $model eq $key} {
                        error "$path line $number: subcircuit $model instantiates itself"
                    }
                    set ports [dict get $subcircuits $model ports]
                    if {[llength $ports] != [llength $nodes]} {
                        error "$path line $number: $name connects [llength $nodes] nodes\
                            to the [llength $ports] ports of $model"
                    }
                    set below [dict create]
                    foreach port $ports node [string tolower $nodes] {
                        dict set below $port [::stress::net $node $nets $prefix]
                    }
                    lappend found {*}[nets $subcircuits $model \
                        $prefix[string tolower $name]. $below [list {*}$parents $key]]
                    continue
                }
            }
            . {
                continue
            }
            default {
                error "$path line $number: unparsed line in [dict get $subcircuit name]: $line"
            }
        }
        foreach node [string tolower $nodes] {
            lappend found [::stress::net $node $nets $prefix]
        }
    }
    return [lsort -unique $found]
}

# The ports of the cell and the probe nets of each channel: the NMOS gate of
# its switch and its phase1_b line. A schematic names the gate xswitch3.gate,
# an extraction xswitch3_gate.
proc ::bbm::probes {path cell channels} {
    set subcircuits [::stress::subcircuits $path]
    set key [string tolower $cell]
    if {![dict exists $subcircuits $key]} {
        error "$path has no subcircuit $cell"
    }
    set ports [dict get $subcircuits $key ports]
    set top   [dict create]
    foreach port $ports {
        dict set top $port $port
    }
    set nets [nets $subcircuits $key "" $top {}]

    set probes [dict create]
    for {set k 0} {$k < $channels} {incr k} {
        foreach {role candidates} [list \
                gate     [list xswitch$k.gate xswitch${k}_gate] \
                phase1_b [list phase1_b_$k]] {
            set chosen ""
            foreach candidate $candidates {
                if {$candidate in $nets} {
                    set chosen $candidate
                    break
                }
            }
            if {$chosen eq ""} {
                error "$cell in [file tail $path] has no net [join $candidates { or }],\
                    the $role net of channel $k"
            }
            dict set probes $k $role $chosen
        }
        foreach port [list in$k out] {
            if {$port ni $ports} {
                error "$cell in [file tail $path] has no port $port"
            }
        }
    }
    return [dict create ports $ports probes $probes]
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# Edge times of the walk: en rises at enable, and change i at
# enable + (i + 1)*period. The run ends one period after the last change.
proc ::bbm::events {sequence enable period} {
    if {[llength $sequence] < 2} {
        error "a select walk needs two codes at least, not {$sequence}"
    }
    set changes {}
    set seen    {}
    for {set i 1} {$i < [llength $sequence]} {incr i} {
        set old [lindex $sequence [expr {$i - 1}]]
        set new [lindex $sequence $i]
        if {$old == $new} {
            error "the select walk stays at $old"
        }
        if {"$old $new" in $seen} {
            error "the select walk changes from $old to $new twice"
        }
        lappend seen "$old $new"
        lappend changes [list $old $new [expr {$enable + $i * $period}]]
    }
    set stop [expr {$enable + [llength $sequence] * $period}]
    return [list $changes $stop]
}

# Piecewise-linear address lines of the walk, one source per bit
proc ::bbm::select_sources {sequence changes bits edge} {
    set lines {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set level  [expr {([lindex $sequence 0] >> $bit) & 1}]
        set points [list 0 [expr {$level ? "{vdd}" : 0}]]
        foreach change $changes {
            lassign $change old new time
            set next [expr {($new >> $bit) & 1}]
            if {$next != $level} {
                lappend points [format %.6g $time] [expr {$level ? "{vdd}" : 0}] \
                    [format %.6g [expr {$time + $edge}]] [expr {$next ? "{vdd}" : 0}]
                set level $next
            }
        }
        lappend lines "Vsel$bit sel$bit 0 pwl([join $points])"
    }
    return $lines
}

# Address bits of a block of the given channels
proc ::bbm::address_bits {channels} {
    set bits 0
    while {(1 << $bits) < $channels} {
        incr bits
    }
    return $bits
}

# Fail unless the stimulus file and the bench's own sources, named in
# others, drive every port of the cell
proc ::bbm::check_driven {cell ports stimulus others} {
    set driven [concat [::stress::stimulus_nodes $stimulus] $others]
    foreach port $ports {
        if {$port ni $driven} {
            error "the stimulus [file tail $stimulus] drives no port $port of $cell"
        }
    }
}

# Open a deck and write its title, includes and the block instance
proc ::bbm::open_deck {path title header netlist stimulus ports cell} {
    set channel [open $path w]
    puts $channel "* $title"
    puts $channel ".include [file normalize $header]"
    puts $channel ".include [file normalize $netlist]"
    puts $channel ".include [file normalize $stimulus]"
    puts $channel "xdut $ports $cell"
    return $channel
}

# Write the init file and the deck into dir. The run writes the on drive of
# every channel, the larger of its NMOS gate-source and PMOS source-gate
# voltages, at the simulated instants.
proc ::bbm::write_deck {dir header netlist stimulus circuit sequence changes stop} {
    variable cell
    variable channels
    variable edge
    variable step
    variable limit

    set ports  [dict get $circuit ports]
    set probes [dict get $circuit probes]
    set bits   [address_bits $channels]
    foreach code $sequence {
        if {![string is digit -strict $code] || $code >= $channels} {
            error "code $code of the select walk is not a channel of $cell"
        }
    }

    # ports
    set selects {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend selects sel$bit
    }
    check_driven $cell $ports $stimulus $selects

    set saved [list out]
    set lets  {}
    set names {}
    for {set k 0} {$k < $channels} {incr k} {
        set gate     xdut.[dict get $probes $k gate]
        set phase1_b xdut.[dict get $probes $k phase1_b]
        lappend saved in$k $gate $phase1_b
        lappend lets \
            "let bbm_low = (v(in$k) + v(out) - abs(v(in$k) - v(out)))/2" \
            "let bbm_high = (v(in$k) + v(out) + abs(v(in$k) - v(out)))/2" \
            "let bbm_nmos = v(\"$gate\") - bbm_low" \
            "let bbm_pmos = bbm_high - v(\"$phase1_b\")" \
            "let on$k = (bbm_nmos + bbm_pmos + abs(bbm_nmos - bbm_pmos))/2"
        lappend names on$k
    }

    ::ngspice::init $dir
    set channel [open_deck [file join $dir bbm.sp] \
        "break-before-make of $cell, written by benches/bbm.tcl" \
        $header $netlist $stimulus $ports $cell]
    puts $channel ""
    puts $channel "* select walk [join $sequence]"
    puts $channel [join [select_sources $sequence $changes $bits $edge] \n]
    puts $channel ""
    puts $channel ".control"
    puts $channel "save $saved"
    puts $channel "tran $step [format %.6g $stop] 0 $limit"
    puts $channel [join $lets \n]
    puts $channel "set wr_singlescale"
    puts $channel "set wr_vecnames"
    puts $channel "wrdata bbm.data $names"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    return $names
}

# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

# Value at time t, linear between samples
proc ::bbm::value_at {times values t} {
    set low  0
    set high [expr {[llength $times] - 1}]
    if {$t <= [lindex $times 0]} {
        return [lindex $values 0]
    }
    if {$t >= [lindex $times $high]} {
        return [lindex $values $high]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Crossings of level as {time rise|fall}, linear between samples
proc ::bbm::crossings {times values level} {
    set found {}
    set previous_time  ""
    set previous_value ""
    foreach time $times value $values {
        if {$previous_time ne ""} {
            set was [expr {$previous_value > $level}]
            set is  [expr {$value > $level}]
            if {$was != $is} {
                set at [expr {$previous_time + ($time - $previous_time) \
                    * ($level - $previous_value) / ($value - $previous_value)}]
                lappend found [list $at [expr {$is ? "rise" : "fall"}]]
            }
        }
        set previous_time  $time
        set previous_value $value
    }
    return $found
}

# First and last instants at which a channel is on in [start, stop], empty
# where it is never on
proc ::bbm::on_span {times values crossings level start stop} {
    set first ""
    set last  ""
    if {[value_at $times $values $start] > $level} {
        set first $start
    }
    foreach crossing $crossings {
        lassign $crossing at kind
        if {$at <= $start || $at > $stop} {
            continue
        }
        if {$kind eq "rise" && $first eq ""} {
            set first $at
        }
        if {$kind eq "fall"} {
            set last $at
        }
    }
    if {[value_at $times $values $stop] > $level} {
        set last $stop
    }
    if {$first ne "" && $last eq ""} {
        set last $stop
    }
    return [list $first $last]
}

# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

# The data of a run, its columns named on0, on1 and so on
proc ::bbm::read_channels {path channels} {
    set data  [::held::read_data $path]
    set names [dict get $data names]
    set columns {}
    for {set k 0} {$k < $channels} {incr k} {
        set index [lsearch -exact $names on$k]
        if {$index < 0} {
            error "[file tail $path] holds no column on$k"
        }
        lappend columns [lindex [dict get $data columns] $index]
    }
    if {[llength $names] != $channels} {
        error "[file tail $path] holds the columns {$names}, not on0 to on[expr {$channels - 1}]"
    }
    return [list [dict get $data times] $columns]
}

# Each change as a dict of old, new, edge, gap and t_on, in seconds, from the
# run's columns. The gap is the first instant at which a channel other than
# the old one is on, less the last instant at which a channel other than the
# new one is on, both in the change's window, so a third channel that turns
# on makes it negative. The window runs from the sel edge to the next one,
# and the old channel must be on at its start and the new one at its end.
proc ::bbm::judge {times columns sequence changes enable stop edge level} {
    set channels [llength $columns]
    set spans    {}
    foreach values $columns {
        lappend spans [crossings $times $values $level]
    }
    if {[lindex $times end] < $stop * (1 - 1e-6)} {
        error "the run ends at [lindex $times end] s, before the stop time $stop"
    }

    # turn-on from en
    set first [lindex $sequence 0]
    set until [expr {[llength $changes] ? [lindex $changes 0 2] : $stop}]
    for {set k 0} {$k < $channels} {incr k} {
        if {[value_at $times [lindex $columns $k] $enable] > $level} {
            error "channel $k is on while en is low"
        }
        lassign [on_span $times [lindex $columns $k] [lindex $spans $k] $level $enable $until] \
            on off
        if {$k == $first} {
            if {[value_at $times [lindex $columns $k] $until] <= $level} {
                error "channel $k is not on [format %.3f [expr {($until - $enable)*1e9}]] ns\
                    after en rises"
            }
            set t_en_on [expr {$on - $enable - $edge / 2}]
        } elseif {$on ne ""} {
            error "channel $k turns on after en rises, where channel $first is addressed"
        }
    }

    set results {}
    foreach change $changes next [lrange $changes 1 end] {
        lassign $change old new start
        set end [expr {$next eq "" ? $stop : [lindex $next 2]}]
        set make  ""
        set break ""
        for {set k 0} {$k < $channels} {incr k} {
            set values [lindex $columns $k]
            lassign [on_span $times $values [lindex $spans $k] $level $start $end] on off
            if {$k == $old && [value_at $times $values $start] <= $level} {
                error "channel $old is not on at the sel edge of the change $old to $new"
            }
            if {$k == $new} {
                if {[value_at $times $values $end] <= $level} {
                    error "channel $new is not on at the end of the change $old to $new"
                }
                set t_on [expr {$on - $start - $edge / 2}]
            }
            if {$k != $old && $on ne "" && ($make eq "" || $on < $make)} {
                set make $on
            }
            if {$k != $new && $off ne "" && ($break eq "" || $off > $break)} {
                set break $off
            }
        }
        lappend results [dict create old $old new $new edge $start \
            gap [expr {$make - $break}] t_on $t_on]
    }
    return [dict create t_en_on $t_en_on changes $results]
}

# Lines for signoff. The smallest gap and the largest turn-on time are kept
# with their changes, the first of equal ones.
proc ::bbm::report {judgement} {
    set lines {}
    set worst_gap ""
    set worst_on  ""
    foreach change [dict get $judgement changes] {
        dict with change {
            lappend lines [format "gap_ns_%d_%d = %.4f" $old $new [expr {$gap * 1e9}]]
            lappend lines [format "t_on_ns_%d_%d = %.4f" $old $new [expr {$t_on * 1e9}]]
            if {$worst_gap eq "" || $gap < [dict get $worst_gap gap]} {
                set worst_gap $change
            }
            if {$worst_on eq "" || $t_on > [dict get $worst_on t_on]} {
                set worst_on $change
            }
        }
    }
    if {$worst_gap eq ""} {
        error "the walk has no select change"
    }
    lappend lines [format "t_en_on_ns = %.4f" [expr {[dict get $judgement t_en_on] * 1e9}]]
    lappend lines [format "t_on_ns = %.4f" [expr {[dict get $worst_on t_on] * 1e9}]]
    lappend lines "t_on_from = [dict get $worst_on old]"
    lappend lines "t_on_to = [dict get $worst_on new]"
    lappend lines [format "gap_ns = %.4f" [expr {[dict get $worst_gap gap] * 1e9}]]
    lappend lines "gap_from = [dict get $worst_gap old]"
    lappend lines "gap_to = [dict get $worst_gap new]"
    return $lines
}

# ---------------------------------------------------------------------------
# Sign-off command
# ---------------------------------------------------------------------------

proc ::bbm::run {dir header netlist} {
    variable root
    variable cell
    variable channels
    variable stimulus
    variable sequence
    variable period
    variable edge
    variable v_on

    set path [file join $root $stimulus]
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read stimulus $path"
    }
    set enable  [::stress::parameter $path bbm_enable]
    set circuit [probes $netlist $cell $channels]
    lassign [events $sequence $enable $period] changes stop
    write_deck $dir $header $netlist $path $circuit $sequence $changes $stop

    set data [file join $dir bbm.data]
    file delete -force $data
    ::ngspice::run $dir bbm.sp bbm.log
    lassign [read_channels $data $channels] times columns
    return [report [judge $times $columns $sequence $changes $enable $stop $edge $v_on]]
}

proc ::bbm::main {} {
    ::stress::environment
    puts [join [run $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)] \n]
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::bbm::main} message]} {
        puts stderr "bbm: $message"
        exit 1
    }
}
