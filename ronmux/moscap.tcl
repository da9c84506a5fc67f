# ---------------------------------------------------------------------------
# moscap.tcl : bias margin of the MOS capacitors of a cell
# ---------------------------------------------------------------------------

namespace eval ::moscap {
    variable root     [file dirname [file dirname [file normalize [info script]]]]

    # moscap_bias row of the specification, V beyond threshold
    variable limit    0.5

    # gates of tied-off dummies
    variable supplies {vdd vss 0}

    # mid-range input, 0.1 to 1.7 V
    variable rest     0.9

    # port levels at rest, first match taken
    variable levels {
        vdd   supply
        vss   0
        en    0
        sel*  0
        in*   rest
        out   rest
        top   rest
    }
}

source [file join $::moscap::root ronmux netlist.tcl]
source [file join $::moscap::root ronmux ngspice.tcl]
source [file join $::moscap::root ronmux kit.tcl]

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

proc ::moscap::tokens {line} {
    return [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
}

# Nodes before the first parameter
proc ::moscap::node_tokens {tokens} {
    set nodes {}
    foreach token [lrange $tokens 1 end] {
        if {[string first = $token] >= 0 || [string equal -nocase $token params:]} {
            break
        }
        lappend nodes $token
    }
    return $nodes
}

# Subcircuits by lower-case name. Includes and .global are not followed,
# so outside a subcircuit anything but .param, .option and .end is an error.
proc ::moscap::subcircuits {path} {
    set found  [dict create]
    set bodies [dict create]
    set inside ""
    foreach card [::netlist::cards $path] {
        lassign $card number line
        set tokens  [tokens $line]
        set keyword [string tolower [lindex $tokens 0]]

        if {$inside eq ""} {
            switch -- $keyword {
                .subckt {
                    if {[llength $tokens] < 2} {
                        error "$path line $number: unparsed line: $line"
                    }
                    set key [string tolower [lindex $tokens 1]]
                    if {[dict exists $found $key]} {
                        error "$path line $number: subcircuit [lindex $tokens 1] is defined twice"
                    }
                    dict set found $key [dict create name [lindex $tokens 1] \
                        ports [string tolower [node_tokens [lrange $tokens 1 end]]]]
                    dict set bodies $key {}
                    set inside $key
                }
                .param - .option - .options - .end {
                }
                default {
                    error "$path line $number: unparsed line: $line"
                }
            }
            continue
        }

        switch -- $keyword {
            .subckt {
                error "$path line $number: subcircuit [lindex $tokens 1] inside\
                    [dict get $found $inside name]"
            }
            .ends {
                set inside ""
            }
            default {
                dict lappend bodies $inside $card
            }
        }
    }
    if {$inside ne ""} {
        error "$path: subcircuit [dict get $found $inside name] has no .ends"
    }
    dict for {key body} $bodies {
        dict set found $key body $body
    }
    return $found
}

# Net of a node, as ngspice names it
proc ::moscap::net {node nets prefix} {
    if {$node eq "0"} {
        return 0
    }
    if {[dict exists $nets $node]} {
        return [dict get $nets $node]
    }
    return $prefix$node
}

# MOS devices below one subcircuit, by instance path
proc ::moscap::expand {path subcircuits key prefix nets parents} {
    set cell    [dict get $subcircuits $key name]
    set devices {}
    foreach card [dict get $subcircuits $key body] {
        lassign $card number line
        set tokens [tokens $line]
        set name   [lindex $tokens 0]
        set where  "$path line $number"

        switch -- [string tolower [string index $name 0]] {
            c - r {
                if {[llength $tokens] < 4} {
                    error "$where: unparsed line in $cell: $line"
                }
                continue
            }
            x {
            }
            . {
                if {[string equal -nocase $name .param]} {
                    continue
                }
                error "$where: unparsed line in $cell: $line"
            }
            default {
                error "$where: unparsed line in $cell: $line"
            }
        }

        set nodes [node_tokens $tokens]
        if {[llength $nodes] < 2} {
            error "$where: unparsed line in $cell: $line"
        }
        set model  [string tolower [lindex $nodes end]]
        set nodes  [string tolower [lrange $nodes 0 end-1]]
        set mapped {}
        foreach node $nodes {
            lappend mapped [net $node $nets $prefix]
        }
        set instance $prefix[string tolower $name]

        if {[regexp {^sky130_fd_pr__(?:special_)?([np])fet_} $model -> polarity]} {
            if {[llength $nodes] != 4} {
                error "$where: MOS device $name has [llength $nodes] terminals, not 4"
            }
            lassign $mapped drain gate source body
            lappend devices [dict create name $instance model $model polarity $polarity \
                drain $drain gate $gate source $source body $body]
        } elseif {[string match sky130_fd_pr__* $model]} {
            continue
        } elseif {[dict exists $subcircuits $model]} {
            if {$model in $parents || $model eq $key} {
                error "$where: subcircuit $model instantiates itself"
            }
            set ports [dict get $subcircuits $model ports]
            if {[llength $ports] != [llength $nodes]} {
                error "$where: $name connects [llength $nodes] nodes\
                    to the [llength $ports] ports of $model"
            }
            set below [dict create]
            foreach port $ports node $mapped {
                dict set below $port $node
            }
            lappend devices {*}[expand $path $subcircuits $model $instance. $below \
                [list {*}$parents $key]]
        } else {
            error "$where: $name instantiates $model, neither a kit device\
                nor a subcircuit of [file tail $path]"
        }
    }
    return $devices
}

# Ports and flattened devices of one cell
proc ::moscap::read_cell {path cell} {
    set subcircuits [subcircuits $path]
    set key [string tolower $cell]
    if {![dict exists $subcircuits $key]} {
        error "$path has no subcircuit $cell"
    }
    set ports [dict get $subcircuits $key ports]
    set nets  [dict create]
    foreach port $ports {
        dict set nets $port $port
    }
    return [dict create ports $ports devices [expand $path $subcircuits $key "" $nets {}]]
}

# Net of an extracted piece. "rc" extraction names the other pieces of a
# net NET__*, so in__label0xt4 is in.
proc ::moscap::base {net} {
    set cut  [string last . $net]
    set head [string range $net 0 $cut]
    set tail [string range $net [expr {$cut + 1}] end]
    set mark [string first __ $tail]
    if {$mark > 0} {
        set tail [string range $tail 0 [expr {$mark - 1}]]
    }
    return $head$tail
}

# ---------------------------------------------------------------------------
# Classes
# ---------------------------------------------------------------------------

# Capacitors and dummies among devices with drain equal to source
proc ::moscap::classify {devices capacitor_nets cancel_nets} {
    variable supplies

    # declared nets
    set capacitor_nets [lsort -unique [string tolower $capacitor_nets]]
    set cancel_nets    [lsort -unique [string tolower $cancel_nets]]
    foreach net $capacitor_nets {
        if {$net in $supplies} {
            error "the supply $net cannot be a capacitor net"
        }
        if {$net in $cancel_nets} {
            error "$net is declared both a capacitor net and a cancelling signal"
        }
    }
    foreach net $cancel_nets {
        if {$net in $supplies} {
            error "the supply $net cannot be a cancelling signal"
        }
    }

    # classes by gate net
    set capacitors {}
    set dummies    {}
    set unknown    {}
    foreach device $devices {
        set channel [base [dict get $device drain]]
        if {[base [dict get $device source]] ne $channel} {
            continue
        }
        set gate [base [dict get $device gate]]
        set body [base [dict get $device body]]
        dict set device gate_net    $gate
        dict set device channel_net $channel
        dict set device body_net    $body

        if {$gate in $capacitor_nets} {
            lappend capacitors $device
        } elseif {$gate in $supplies} {
            lappend dummies [dict replace $device reason "tied off, gate on $gate"]
        } elseif {$gate in $cancel_nets} {
            lappend dummies [dict replace $device reason "cancelling, gate on $gate"]
        } elseif {$gate eq $body} {
            lappend dummies [dict replace $device reason "gate on its own body $body"]
        } else {
            lappend unknown "[dict get $device name] (drain and source on $channel, gate on $gate)"
        }
    }

    if {[llength $unknown]} {
        error "devices with drain equal to source and their gate on no declared\
            capacitor net, supply, cancelling signal or own body: [join $unknown {, }]"
    }
    if {[llength $capacitor_nets] && ![llength $capacitors]} {
        error "no device with drain equal to source has its gate on the declared\
            capacitor nets [join $capacitor_nets {, }]"
    }
    return [dict create capacitors $capacitors dummies $dummies]
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# A finite number, since Tcl takes nan and inf for doubles
proc ::moscap::finite {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    if {[catch {expr {abs($text) < 1e300}} finite]} {
        return 0
    }
    return $finite
}

# Source value of each port
proc ::moscap::port_levels {cell ports capacitor_nets bias} {
    variable levels
    variable rest

    set capacitor_nets [string tolower $capacitor_nets]
    # capacitor nets
    set values [dict create]
    dict for {net volts} $bias {
        set net [string tolower $net]
        if {$net ni $ports} {
            error "$net has a bias but is no port of $cell"
        }
        if {![finite $volts]} {
            error "the bias of $net is $volts, not a number"
        }
        dict set values $net $volts
    }

    # rest levels
    set result [dict create]
    foreach port $ports {
        if {[dict exists $values $port]} {
            dict set result $port [dict get $values $port]
            continue
        }
        if {$port in $capacitor_nets} {
            error "the capacitor net $port is a port of $cell and has no bias"
        }
        set chosen ""
        foreach {pattern level} $levels {
            if {[string match $pattern $port]} {
                set chosen $level
                break
            }
        }
        switch -- $chosen {
            "" {
                error "port $port of $cell has no level at rest"
            }
            supply {
                dict set result $port "{vdd}"
            }
            rest {
                dict set result $port $rest
            }
            default {
                dict set result $port $chosen
            }
        }
    }
    return $result
}

# Kit model instance inside a device
proc ::moscap::probe {device} {
    return "@m.xdut.[dict get $device name].m[dict get $device model]"
}

# Init file and operating-point deck
proc ::moscap::write_deck {dir header netlist cell ports levels capacitors} {
    foreach {path what} [list $header header $netlist netlist] {
        if {![file isfile $path] || ![file readable $path]} {
            error "cannot read $what $path"
        }
    }

    ::ngspice::init $dir
    set channel [open [file join $dir moscap.sp] w]
    puts $channel "* moscap bias of $cell, written by ronmux/moscap.tcl"
    puts $channel ".include [file normalize $header]"
    puts $channel ".include [file normalize $netlist]"
    puts $channel ""
    puts $channel "* ports at rest, en low"
    foreach port $ports {
        puts $channel [format "%-16s %-10s 0 %s" Vport_$port $port [dict get $levels $port]]
    }
    puts $channel "xdut [join $ports] $cell"
    puts $channel ""
    puts $channel ".control"
    puts $channel "op"
    set index 0
    foreach device $capacitors {
        set probe [probe $device]
        puts $channel "let moscap_vgs = $probe\[vgs\]"
        puts $channel "let moscap_vth = $probe\[vth\]"
        puts $channel "echo \"moscap_device $index \$&moscap_vgs \$&moscap_vth\""
        incr index
    }
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    return [file join $dir moscap.sp]
}

# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------

# {vgs vth} of each capacitor, in deck order
proc ::moscap::read_results {lines count} {
    foreach line $lines {
        set tokens [regexp -all -inline {\S+} $line]
        if {![string match moscap_* [lindex $tokens 0]]} {
            continue
        }
        lassign $tokens kind index vgs vth
        if {$kind ne "moscap_device" || [llength $tokens] != 4
                || ![string is digit -strict $index]
                || ![finite $vgs] || ![finite $vth]} {
            error "unparsed line of the log: [string trim $line]"
        }
        scan $index %d index
        if {$index >= $count} {
            error "the log reports capacitor $index, the deck has $count"
        }
        if {[info exists found($index)]} {
            error "the log reports capacitor $index twice"
        }
        set found($index) [list $vgs $vth]
    }

    set results {}
    for {set index 0} {$index < $count} {incr index} {
        if {![info exists found($index)]} {
            error "the log reports no capacitor $index of $count"
        }
        lappend results $found($index)
    }
    return $results
}

# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

# Margin is vgs less vth for both polarities: ngspice gives a pfet's vgs as
# source-gate and its vth as positive. The first of equal margins is kept.
proc ::moscap::judge {capacitors limit} {
    if {![llength $capacitors]} {
        error "no capacitor to judge"
    }
    set judged   {}
    set smallest ""
    set worst    ""
    foreach device $capacitors {
        set name [dict get $device name]
        foreach key {vgs vth} {
            if {![finite [dict get $device $key]]} {
                error "$key of $name is [dict get $device $key], not a number"
            }
        }
        set margin [expr {double([dict get $device vgs]) - [dict get $device vth]}]
        dict set device margin  $margin
        dict set device verdict [expr {$margin >= $limit ? "pass" : "rejected"}]
        lappend judged $device
        if {$smallest eq "" || $margin < $smallest} {
            set smallest $margin
            set worst    $name
        }
    }
    return [dict create devices $judged margin $smallest worst $worst]
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

# Lines for signoff
proc ::moscap::figures {judgement dummies} {
    set worst [dict get $judgement worst]
    foreach device [dict get $judgement devices] {
        if {[dict get $device name] eq $worst} {
            set nets "gate [dict get $device gate_net], channel [dict get $device channel_net]"
        }
    }
    return [list \
        [format "margin_v = %.4f" [dict get $judgement margin]] \
        "capacitors = [llength [dict get $judgement devices]]" \
        "dummies = [llength $dummies]" \
        "smallest margin: $worst ($nets)"]
}

# Markdown report
proc ::moscap::report_text {cell context judgement dummies limit} {
    set lines [list "# MOS capacitors of $cell" ""]
    foreach entry $context {
        lassign $entry label value
        lappend lines "- $label: $value"
    }
    lappend lines "- limit: [format %.3f $limit] V beyond threshold (moscap_bias)" ""

    lappend lines "## Capacitors" ""
    lappend lines "| device | model | gate | drain and source | body | vgs, V | vth, V | margin, V | verdict |"
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    foreach device [dict get $judgement devices] {
        lappend lines [format "| %s | %s | %s | %s | %s | %.4f | %.4f | %.4f | %s |" \
            [dict get $device name] [dict get $device model] [dict get $device gate_net] \
            [dict get $device channel_net] [dict get $device body_net] \
            [dict get $device vgs] [dict get $device vth] [dict get $device margin] \
            [dict get $device verdict]]
    }
    lappend lines "" "vgs is source-gate for a pfet, as ngspice gives it." ""
    lappend lines [format "margin_v = %.4f, at %s" [dict get $judgement margin] \
        [dict get $judgement worst]] ""

    lappend lines "## Dummies, not judged" ""
    if {![llength $dummies]} {
        lappend lines "none"
    } else {
        lappend lines "| device | model | channel | reason |" "|---|---|---|---|"
        foreach device $dummies {
            lappend lines [format "| %s | %s | %s | %s |" [dict get $device name] \
                [dict get $device model] [dict get $device channel_net] [dict get $device reason]]
        }
    }
    return "[join $lines \n]\n"
}

# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------

# Corner header outside signoff
proc ::moscap::write_header {dir corner} {
    set text [::kit::header $corner]
    set path [file join $dir header.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# An operating point, not a transient: with en low and every port on a DC
# source the bias of a capacitor does not move.
proc ::moscap::check {dir header netlist cell capacitor_nets cancel_nets bias {context {}}} {
    variable limit

    if {![llength $capacitor_nets]} {
        error "no capacitor net is declared"
    }

    # classes and port levels
    set circuit [read_cell $netlist $cell]
    set classes [classify [dict get $circuit devices] $capacitor_nets $cancel_nets]
    set ports   [dict get $circuit ports]
    set levels  [port_levels $cell $ports $capacitor_nets $bias]
    set capacitors [dict get $classes capacitors]

    # operating point
    write_deck $dir $header $netlist $cell $ports $levels $capacitors
    set results [read_results [::ngspice::run $dir moscap.sp moscap.log] [llength $capacitors]]

    # judgement and report
    set measured {}
    foreach device $capacitors result $results {
        lassign $result vgs vth
        lappend measured [dict replace $device vgs $vgs vth $vth]
    }
    set judgement [judge $measured $limit]
    set dummies   [dict get $classes dummies]

    lappend context [list netlist [file normalize $netlist]]
    dict for {net volts} $bias {
        lappend context [list $net "$volts V"]
    }
    lappend context [list "capacitor nets" [join $capacitor_nets {, }]]
    if {[llength $cancel_nets]} {
        lappend context [list "cancelling signals" [join $cancel_nets {, }]]
    }
    set channel [open [file join $dir moscap.md] w]
    puts -nonewline $channel [report_text $cell $context $judgement $dummies $limit]
    close $channel

    return [figures $judgement $dummies]
}
