# ---------------------------------------------------------------------------
# pedestal.tcl : hold pedestal of every channel and its two devices
# ---------------------------------------------------------------------------

namespace eval ::pedestal {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable cell     ronmux8
    variable channels 8

    # Channels in Gray-code order, so that one address line moves at a time
    variable order    {0 1 3 2 6 7 5 4}

    variable stimulus benches/pedestal_block.sp
    variable leaf     cells/ronmux_sw.spice

    # en low first for the 20 ns of the datasheet, then one track and one off
    # phase per channel, en edges of 100 ps
    variable timing [dict create \
        reset  20e-9 \
        track  20e-9 \
        low    6e-9  \
        settle 4e-9  \
        window 1e-9  \
        edge   1e-10 ]

    # A channel tracks if out ends its track within tracking of the input,
    # and has settled if it moves less than drift across the held window.
    variable tracking 1e-3
    variable drift    5e-5

    # a channel is on while its NMOS or PMOS drive exceeds v_on
    variable v_on     0.3

    # grid of the run and its largest step
    variable step     1e-11
    variable limit    1e-9

    # relative permittivity of the gate oxide, the kit's epsrox
    variable epsrox   3.9
    variable eps0     8.854187817e-12
}

source [file join $::pedestal::root benches bbm.tcl]

# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------

# en rises and falls once for each channel in order, and sel moves on
# settle after each fall, at the end of the held window. The run stops one
# off phase after the last fall.
proc ::pedestal::schedule {order channels timing} {
    dict with timing {}
    if {$channels < 1} {
        error "a pedestal run needs one channel at least, not $channels"
    }
    set every {}
    for {set k 0} {$k < $channels} {incr k} {
        lappend every $k
    }
    if {[lsort -integer $order] ne $every} {
        error "the order {$order} does not hold each of channels 0 to [expr {$channels - 1}] once"
    }
    if {$settle >= $low} {
        error "the held window ends [format %.3g $settle] s after en falls,\
            not within the off phase of [format %.3g $low] s"
    }
    if {$window > $settle || $window > $track} {
        error "the window of [format %.3g $window] s does not fit the track or the settling time"
    }
    set events {}
    set rise   $reset
    foreach k $order {
        lappend events [dict create channel $k rise $rise fall [expr {$rise + $track}]]
        set rise [expr {$rise + $track + $low}]
    }
    set stop [expr {[dict get [lindex $events end] fall] + $low}]
    return [list $events $stop]
}

proc ::pedestal::level {bit} {
    return [expr {$bit ? "{vdd}" : 0}]
}

# en and the address lines as piecewise-linear sources
proc ::pedestal::control_sources {events bits timing} {
    set edge   [dict get $timing edge]
    set settle [dict get $timing settle]

    set points [list 0 0]
    foreach event $events {
        foreach {time from to} [list [dict get $event rise] 0 {{vdd}} \
                [dict get $event fall] {{vdd}} 0] {
            lappend points [format %.6g $time] $from \
                [format %.6g [expr {$time + $edge}]] $to
        }
    }
    set lines [list "Ven en 0 pwl([join $points])"]

    for {set bit 0} {$bit < $bits} {incr bit} {
        set old    [expr {[dict get [lindex $events 0] channel] >> $bit & 1}]
        set points [list 0 [level $old]]
        foreach event [lrange $events 0 end-1] next [lrange $events 1 end] {
            set new [expr {[dict get $next channel] >> $bit & 1}]
            if {$new != $old} {
                set time [expr {[dict get $event fall] + $settle}]
                lappend points [format %.6g $time] [level $old] \
                    [format %.6g [expr {$time + $edge}]] [level $new]
                set old $new
            }
        }
        lappend lines "Vsel$bit sel$bit 0 pwl([join $points])"
    }
    return $lines
}

# ---------------------------------------------------------------------------
# Device copies
# ---------------------------------------------------------------------------

# The cards of the NMOS and PMOS of the transmission gate in the leaf's
# schematic, as dicts of model and parameters, w and l in um
proc ::pedestal::switch_devices {path} {
    set found [dict create]
    foreach card [::netlist::cards $path] {
        lassign $card number line
        set tokens [::stress::tokens $line]
        set name   [string toupper [lindex $tokens 0]]
        if {$name ni {XMN XMP}} {
            continue
        }
        set nodes [::stress::node_tokens $tokens]
        if {[llength $nodes] != 5} {
            error "$path line $number: $name has [llength $nodes] nodes and model, not four and a model"
        }
        set parameters [dict create nf 1]
        foreach token [lrange $tokens 6 end] {
            if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $token -> key value]} {
                error "$path line $number: unparsed parameter $token of $name"
            }
            dict set parameters [string tolower $key] $value
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                error "$path line $number: $name has no $key"
            }
            ::stress::number [dict get $parameters $key] "$path line $number"
        }
        set role [expr {$name eq "XMN" ? "nmos" : "pmos"}]
        if {[dict exists $found $role]} {
            error "$path line $number: $name appears twice"
        }
        dict set found $role [dict create model [string tolower [lindex $nodes 4]] \
            parameters $parameters]
    }
    foreach {role name} {nmos XMN pmos XMP} {
        if {![dict exists $found $role]} {
            error "$path has no transmission gate device $name"
        }
    }
    return $found
}

proc ::pedestal::card_parameters {device} {
    set words {}
    dict for {key value} [dict get $device parameters] {
        lappend words $key=$value
    }
    return [join $words]
}

# Inner device of a copy, as ngspice names it for @ vectors and showmod
proc ::pedestal::inner {instance device} {
    return "m.$instance.m[dict get $device model]"
}

# One NMOS and one PMOS copy, each with its own input at 0.9 V through
# 1 kohm and its own load, and the other device of its pair held off. The
# NMOS gate follows the sum of the drawn NMOS gates and the PMOS gate the
# sum of the phase1_b lines less vdd for each channel that is off, so that
# each copy switches with the addressed channel. A pair for each channel,
# tried first, cost more time and gave the same charges on every channel
# within 0.002 fC at tt.
proc ::pedestal::copy_cards {channels probes devices} {
    set nmos  [dict get $devices nmos]
    set pmos  [dict get $devices pmos]
    set gates  {}
    set phases {}
    for {set k 0} {$k < $channels} {incr k} {
        lappend gates  "v(xdut.[dict get $probes $k gate])"
        lappend phases "v(xdut.[dict get $probes $k phase1_b])"
    }
    set lines [list \
        "Vcopy copy_source 0 {pedestal_vin}" \
        "Bnmos_gate nmos_gate 0 v = [join $gates { + }]" \
        "Bpmos_gate pmos_gate 0 v = [join $phases { + }] - [expr {$channels - 1}]*v(vdd)"]
    foreach {role device held body held_gate held_body} [list \
            nmos $nmos $pmos vss vdd vdd \
            pmos $pmos $nmos vdd vss vss] {
        lappend lines \
            "R${role}_in copy_source ${role}_in {pedestal_source}" \
            "X$role ${role}_in ${role}_gate ${role}_out $body\
                [dict get $device model] [card_parameters $device]" \
            "X${role}_held ${role}_in $held_gate ${role}_out $held_body\
                [dict get $held model] [card_parameters $held]" \
            "C${role}_load ${role}_out 0 {pedestal_load}" \
            ".ic v(${role}_out)={pedestal_vin}"
    }
    return $lines
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# Column names of the data, for channels 0 to channels - 1
proc ::pedestal::column_names {channels} {
    set names [list out nmos pmos]
    foreach prefix {gate phase} {
        for {set k 0} {$k < $channels} {incr k} {
            lappend names $prefix$k
        }
    }
    return $names
}

proc ::pedestal::write_deck {dir header netlist stimulus circuit devices events stop} {
    variable cell
    variable channels
    variable timing
    variable step
    variable limit

    set ports  [dict get $circuit ports]
    set probes [dict get $circuit probes]
    set bits   [::bbm::address_bits $channels]

    # out is the held node, loaded only by the block's own capacitor
    set others [list en out]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend others sel$bit
    }
    ::bbm::check_driven $cell $ports $stimulus $others

    set saved [list out nmos_out pmos_out]
    set lets  [list "let nmos = v(nmos_out)" "let pmos = v(pmos_out)"]
    for {set k 0} {$k < $channels} {incr k} {
        set gate  xdut.[dict get $probes $k gate]
        set phase xdut.[dict get $probes $k phase1_b]
        lappend saved $gate $phase
        lappend lets "let gate$k = v(\"$gate\")" "let phase$k = v(\"$phase\")"
    }

    # The threshold is read at the end of the run, where each copy has its
    # input at 0.9 V and its out within millivolts of it. Saving it at every
    # time point made the run about 30 % slower.
    set shows {}
    foreach role {nmos pmos} {
        set device [inner x$role [dict get $devices $role]]
        lappend shows "echo \"pedestal model x$role\"" "showmod $device : toxe cgdo" \
            "print @$device\[vth\]"
    }

    ::ngspice::init $dir
    set channel [::bbm::open_deck [file join $dir pedestal.sp] \
        "hold pedestal of $cell, written by benches/pedestal.tcl" \
        $header $netlist $stimulus $ports $cell]
    puts $channel ""
    puts $channel "* en and the address, every channel in turn"
    puts $channel [join [control_sources $events $bits $timing] \n]
    puts $channel ""
    puts $channel "* each device of the transmission gate on its own"
    puts $channel [join [copy_cards $channels $probes $devices] \n]
    puts $channel ""
    puts $channel ".control"
    puts $channel "save [join $saved]"
    puts $channel "tran $step [format %.6g $stop] 0 $limit"
    puts $channel [join $lets \n]
    puts $channel "set wr_singlescale"
    puts $channel "set wr_vecnames"
    puts $channel "wrdata pedestal.data [column_names $channels]"
    puts $channel [join $shows \n]
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
}

# toxe, cgdo and vth of each copy from the lines of the log, as a dict of
# instance to {toxe cgdo vth}
proc ::pedestal::read_models {lines instances} {
    set models  [dict create]
    set current ""
    foreach line $lines {
        if {[regexp {^pedestal model (\S+)\s*$} $line -> instance]} {
            set current $instance
            dict set models $current [dict create]
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {[regexp {^\s*(toxe|cgdo)\s+(\S+)\s*$} $line -> key value]
                || [regexp {^@m\.\S+\[(vth)\]\s*=\s*(\S+)\s*$} $line -> key value]} {
            if {![string is double -strict $value] || ($key ne "vth" && $value <= 0)} {
                error "the model of $current gives $key = $value"
            }
            dict set models $current $key [expr {double($value)}]
        }
    }
    foreach instance $instances {
        foreach key {toxe cgdo vth} {
            if {![dict exists $models $instance $key]} {
                error "the log gives no $key for the copy $instance"
            }
        }
    }
    return $models
}

# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

# Time-weighted mean over [start, stop], linear between samples
proc ::pedestal::mean {times values start stop} {
    if {$start < [lindex $times 0] || $stop > [lindex $times end] || $stop <= $start} {
        error "the window from $start to $stop s is not inside the run"
    }
    set area     0.0
    set previous $start
    set value    [::bbm::value_at $times $values $start]
    foreach time $times sample $values {
        if {$time <= $start} {
            continue
        }
        if {$time >= $stop} {
            break
        }
        set area [expr {$area + ($time - $previous) * ($value + $sample) / 2}]
        set previous $time
        set value    $sample
    }
    set last [::bbm::value_at $times $values $stop]
    set area [expr {$area + ($stop - $previous) * ($value + $last) / 2}]
    return [expr {$area / ($stop - $start)}]
}

# The data of a run, as the times and a dict of its named columns
proc ::pedestal::read_columns {path channels} {
    set data  [::held::read_data $path]
    set names [dict get $data names]
    set wanted [column_names $channels]
    foreach name $wanted {
        if {$name ni $names} {
            error "[file tail $path] holds no column $name"
        }
    }
    if {[llength $names] != [llength $wanted]} {
        error "[file tail $path] holds the columns {$names}, not {$wanted}"
    }
    return [list [dict get $data times] [dict create {*}[concat {*}[lmap name $names \
        column [dict get $data columns] {list $name $column}]]]]
}

# Drive of channel k at time t with out and its input at vin, the larger of
# its NMOS gate-source and PMOS source-gate voltages
proc ::pedestal::drive {times columns k vin t} {
    set out   [::bbm::value_at $times [dict get $columns out] $t]
    set low   [expr {min($out, $vin)}]
    set high  [expr {max($out, $vin)}]
    set nmos  [expr {[::bbm::value_at $times [dict get $columns gate$k] $t] - $low}]
    set pmos  [expr {$high - [::bbm::value_at $times [dict get $columns phase$k] $t]}]
    return [expr {max($nmos, $pmos)}]
}

# The step of a net across the fall of en: its mean over the held window
# less its mean over the window that ends at the fall
proc ::pedestal::step_of {times values fall timing} {
    dict with timing {}
    set tracked [mean $times $values [expr {$fall - $window}] $fall]
    set held    [mean $times $values [expr {$fall + $settle - $window}] [expr {$fall + $settle}]]
    return [list $tracked $held [expr {$held - $tracked}]]
}

# Each channel as a dict: its pedestal and the steps of its two copies, in
# volts, with the levels that the hand values need. The addressed channel
# must be on at the fall of en and no other, every channel must be off at
# the end of the held window, out must end the track at the input, and out
# must have settled by the held window.
proc ::pedestal::judge {times columns events stop timing vin level tracking drift} {
    set channels [llength $events]
    if {[lindex $times end] < $stop * (1 - 1e-6)} {
        error "the run ends at [lindex $times end] s, before the stop time $stop"
    }
    set settle [dict get $timing settle]
    set window [dict get $timing window]

    set results {}
    foreach event $events {
        set k    [dict get $event channel]
        set fall [dict get $event fall]
        set read [expr {$fall + $settle}]
        for {set j 0} {$j < $channels} {incr j} {
            set on [drive $times $columns $j $vin $fall]
            if {$j == $k && $on <= $level} {
                error "channel $k is not on at the end of its track"
            }
            if {$j != $k && $on > $level} {
                error "channel $j is on at the end of the track of channel $k"
            }
            if {[drive $times $columns $j $vin $read] > $level} {
                error "channel $j is on [format %.3f [expr {$settle * 1e9}]] ns after en\
                    falls on channel $k"
            }
        }

        lassign [step_of $times [dict get $columns out] $fall $timing] tracked held pedestal
        if {abs($tracked - $vin) > $tracking} {
            error [format "channel %d ends its track with out at %.6f V, not within %.3f mV of %.6f V" \
                $k $tracked [expr {$tracking * 1e3}] $vin]
        }
        set moved [expr {[::bbm::value_at $times [dict get $columns out] $read] \
            - [::bbm::value_at $times [dict get $columns out] [expr {$read - $window}]]}]
        if {abs($moved) > $drift} {
            error [format "out moves by %.4f mV across the held window of channel %d" \
                [expr {$moved * 1e3}] $k]
        }

        set result [dict create channel $k pedestal $pedestal tracked $tracked]
        foreach name {nmos pmos} {
            dict set result $name [lindex [step_of $times [dict get $columns $name] $fall $timing] 2]
        }
        foreach {name column} [list gate gate$k phase phase$k] {
            lassign [step_of $times [dict get $columns $column] $fall $timing] on off
            dict set result ${name}_on  $on
            dict set result ${name}_off $off
        }
        lappend results $result
    }
    return $results
}

proc ::pedestal::by_channel {one other} {
    return [expr {[dict get $one channel] - [dict get $other channel]}]
}

# The channel of the pedestal of largest magnitude, the first of equal ones
# in the order given
proc ::pedestal::worst {results} {
    if {[llength $results] == 0} {
        error "the run has no channel to judge"
    }
    set chosen [lindex $results 0]
    foreach result [lrange $results 1 end] {
        if {abs([dict get $result pedestal]) > abs([dict get $chosen pedestal])} {
            set chosen $result
        }
    }
    return $chosen
}

# Hand value of the charge that one device injects into out, in coulombs:
# half its channel charge, W L Cox (Vgs - Vt) with Vt at the tracked bias,
# plus its overlap capacitance on the out side times its gate swing.
# Electrons leave an NMOS, holes a PMOS.
proc ::pedestal::hand {kind w l toxe cgdo vth vin gate_on gate_off} {
    variable epsrox
    variable eps0
    set cox   [expr {$epsrox * $eps0 / $toxe}]
    set width [expr {$w * 1e-6}]
    switch -- $kind {
        nmos {
            set overdrive [expr {$gate_on - $vin - abs($vth)}]
            set sign -1
        }
        pmos {
            set overdrive [expr {$vin - $gate_on - abs($vth)}]
            set sign 1
        }
        default {
            error "no device kind $kind"
        }
    }
    set channel [expr {$width * $l * 1e-6 * $cox * max(0.0, $overdrive)}]
    set overlap [expr {$cgdo * $width * abs($gate_on - $gate_off)}]
    return [expr {$sign * ($channel / 2 + $overlap)}]
}

# Lines for signoff: the pedestal of each channel and of the worst, in mV,
# and the charge of each copy against its hand value, in fC
proc ::pedestal::report {results devices models load vin} {
    set results [lsort -command ::pedestal::by_channel $results]
    set lines {}
    foreach result $results {
        dict with result {
            lappend lines [format "pedestal_%d = %.4f" $channel [expr {$pedestal * 1e3}]]
            lappend lines [format "q_nmos_fc_%d = %.4f" $channel [expr {$nmos * $load * 1e15}]]
            lappend lines [format "q_pmos_fc_%d = %.4f" $channel [expr {$pmos * $load * 1e15}]]
        }
    }

    # each device of the worst channel against its hand value
    set chosen [worst $results]
    set k [dict get $chosen channel]
    foreach kind {nmos pmos} {
        set parameters [dict get $devices $kind parameters]
        set model      [dict get $models x$kind]
        set gate       [expr {$kind eq "nmos" ? "gate" : "phase"}]
        set gate_on    [dict get $chosen ${gate}_on]
        set gate_off   [dict get $chosen ${gate}_off]
        set q_hand     [hand $kind \
            [::stress::number [dict get $parameters w] w] \
            [::stress::number [dict get $parameters l] l] \
            [dict get $model toxe] [dict get $model cgdo] [dict get $model vth] \
            $vin $gate_on $gate_off]
        lappend lines [format "q_%s_fc = %.4f" $kind [expr {[dict get $chosen $kind] * $load * 1e15}]]
        lappend lines [format "q_%s_hand_fc = %.4f" $kind [expr {$q_hand * 1e15}]]
        lappend lines [format "vth_%s = %.4f" $kind [expr {abs([dict get $model vth])}]]
        lappend lines [format "swing_%s = %.4f" $kind [expr {abs($gate_on - $gate_off)}]]
    }
    lappend lines [format "pedestal_copies = %.4f" \
        [expr {([dict get $chosen nmos] + [dict get $chosen pmos]) * 1e3}]]
    lappend lines "pedestal_channel = $k"
    lappend lines [format "pedestal = %.4f" [expr {[dict get $chosen pedestal] * 1e3}]]
    return $lines
}

# ---------------------------------------------------------------------------
# Sign-off command
# ---------------------------------------------------------------------------

proc ::pedestal::run {dir header netlist} {
    variable root
    variable cell
    variable channels
    variable order
    variable stimulus
    variable leaf
    variable timing
    variable v_on
    variable tracking
    variable drift

    set path [file join $root $stimulus]
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read stimulus $path"
    }
    set vin     [::stress::parameter $path pedestal_vin]
    set load    [::stress::parameter $path pedestal_load]
    ::stress::parameter $path pedestal_source
    set devices [switch_devices [file join $root $leaf]]
    set circuit [::bbm::probes $netlist $cell $channels]
    lassign [schedule $order $channels $timing] events stop
    write_deck $dir $header $netlist $path $circuit $devices $events $stop

    set data [file join $dir pedestal.data]
    file delete -force $data
    set lines [::ngspice::run $dir pedestal.sp pedestal.log]
    set models [read_models $lines {xnmos xpmos}]
    lassign [read_columns $data $channels] times columns
    set results [judge $times $columns $events $stop $timing $vin $v_on $tracking $drift]
    return [report $results $devices $models $load $vin]
}

proc ::pedestal::main {} {
    ::stress::environment
    puts [join [run $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)] \n]
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::pedestal::main} message]} {
        puts stderr "pedestal: $message"
        exit 1
    }
}
