# ---------------------------------------------------------------------------
# settle.tcl : settling of out after channel changes and turn-on
# ---------------------------------------------------------------------------

namespace eval ::settle {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable cell     ronmux8
    variable channels 8

    # Each part is one run, chosen by the parameter part: the level at which
    # out starts, held by .ic, and its events as {kind code level}. An en
    # event turns the block on after an off phase, with sel moved to code
    # while en was low; the first event of a part is the turn-on after the
    # start-up off phase. A sel event changes the address with en high.
    # level is the source voltage of the new channel. The mid-range inputs
    # 0.7, 0.8, 0.9, 1.0 and 1.4 V are the inputs of highest on-resistance at
    # the ten corners (the document ronmux block tiling, section 9), each
    # reached from both extremes.
    variable parts {
        1 {1.7
            {en 0 0.1} {sel 1 1.7} {sel 2 0.1} {sel 3 1.7} {sel 4 0.1} {sel 5 1.7}
            {sel 6 0.1} {sel 7 1.7}}
        2 {0.1
            {en 7 1.7} {sel 0 0.1} {en 7 1.7} {sel 6 0.1} {sel 5 1.7} {sel 4 0.1}
            {sel 3 1.7} {sel 2 0.1}}
        3 {1.7
            {en 2 0.1} {sel 1 1.7} {sel 0 0.1} {sel 5 0.7} {sel 2 1.7} {sel 7 0.8}
            {sel 4 0.1} {sel 1 0.9}}
        4 {0.1
            {en 6 1.7} {sel 3 1.0} {sel 0 0.1} {sel 5 1.4} {sel 2 1.7} {sel 7 0.7}
            {sel 4 1.7} {en 1 0.1}}
        5 {0.1
            {en 3 1.7} {sel 0 1.4} {sel 5 0.1} {sel 2 0.8} {sel 7 1.7} {sel 4 0.9}
            {sel 1 0.1} {sel 6 1.0}}
    }

    # input extremes
    variable low  0.1
    variable high 1.7

    # First rise of en, the window after each edge in which out must settle,
    # the lead of the input moves before each edge, the off phase before an
    # en event and the delay of its sel move after en falls
    variable enable   20e-9
    variable window   27e-9
    variable prepare  3e-9
    variable off      20e-9
    variable select   2e-9
    variable edge     1e-10
    variable ramp     1e-9

    # source resistance and settling band, a fraction of the step
    variable source   1e3
    variable fraction 1e-3

    # Grid of the run and its largest step. The trapezoidal rule decays a
    # tail too fast at long steps: at tt the bench read 0.06 ns short with
    # 0.5 ns steps and 0.02 ns short with 0.25 ns, against 0.1 ns steps.
    variable step     1e-10
    variable limit    2.5e-10
}

source [file join $::settle::root benches bbm.tcl]
source [file join $::settle::root ronmux blocknet.tcl]

# ---------------------------------------------------------------------------
# Events
# ---------------------------------------------------------------------------

# Label of a level in a figure name, 0p7 for 0.7 V
proc ::settle::level_name {level} {
    string map {. p} [format %.1f $level]
}

# Events of a part as dicts, in time order. Every input other than the old
# and new channels sits at the extreme from which the step comes, so that
# leakage through the open channels pulls against the final approach. The
# old channel's source stays where out starts until the window has closed.
proc ::settle::schedule {out_start events} {
    variable channels
    variable low
    variable high
    variable enable
    variable window
    variable prepare
    variable off
    variable select

    if {![llength $events]} {
        error "a part needs one event at least"
    }
    if {[lindex $events 0 0] ne "en"} {
        error "a part starts with an en event, not {[lindex $events 0]}"
    }

    set result {}
    set labels {}
    set start  $out_start
    set old    ""
    set time   ""
    foreach event $events {
        if {[llength $event] != 3} {
            error "event {$event} is not {kind code level}"
        }
        lassign $event kind code target
        if {$kind ni {en sel}} {
            error "event {$event} is neither en nor sel"
        }
        if {![string is digit -strict $code] || $code >= $channels} {
            error "event {$event} names no channel of $channels"
        }
        if {![string is double -strict $target] || $target < $low || $target > $high} {
            error "event {$event} sets an input outside $low to $high V"
        }
        if {$target == $start} {
            error "event {$event} leaves out where it is"
        }
        if {$kind eq "sel" && $code == $old} {
            error "event {$event} selects the channel that is on"
        }

        # timing
        if {$time eq ""} {
            set time   $enable
            set from   $code
            set fall   ""
        } elseif {$kind eq "en"} {
            set fall   [expr {$time + $window}]
            set time   [expr {$fall + $off}]
            set from   $old
        } else {
            set time   [expr {$time + $window + $prepare}]
            set from   $old
            set fall   ""
        }
        set move [expr {[llength $result] ? $time - $prepare : 0}]

        # levels
        set extreme [expr {$target > $start ? $low : $high}]
        set levels {}
        for {set k 0} {$k < $channels} {incr k} {
            if {$k == $code} {
                lappend levels $target
            } elseif {$old ne "" && $k == $old} {
                lappend levels $start
            } else {
                lappend levels $extreme
            }
        }

        set label [join [list $kind $from $code [level_name $start] [level_name $target]] _]
        if {$label in $labels} {
            error "the part holds the event $label twice"
        }
        lappend labels $label
        lappend result [dict create kind $kind from $from to $code start $start \
            target $target time $time fall $fall move $move levels $levels label $label]
        set start  $target
        set old    $code
    }
    return $result
}

# Stop time of a run: the end of the last window
proc ::settle::stop {events} {
    variable window
    expr {[dict get [lindex $events end] time] + $window}
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# Piecewise-linear source of input k, which moves over ramp at each event
proc ::settle::input_source {events k} {
    variable ramp
    set level  [lindex [dict get [lindex $events 0] levels] $k]
    set points [list 0 $level]
    foreach event [lrange $events 1 end] {
        set next [lindex [dict get $event levels] $k]
        if {$next != $level} {
            set move [dict get $event move]
            lappend points [format %.6g $move] $level [format %.6g [expr {$move + $ramp}]] $next
            set level $next
        }
    }
    return "Vsrc$k src$k 0 pwl([join $points])"
}

# Address lines: a sel event moves them at its edge, an en event while en
# is low
proc ::settle::select_sources {events bits} {
    variable edge
    variable select
    set lines {}
    set first [dict get [lindex $events 0] to]
    for {set bit 0} {$bit < $bits} {incr bit} {
        set level  [expr {($first >> $bit) & 1}]
        set points [list 0 [expr {$level ? "{vdd}" : 0}]]
        foreach event [lrange $events 1 end] {
            set next [expr {([dict get $event to] >> $bit) & 1}]
            if {$next == $level} {
                continue
            }
            if {[dict get $event kind] eq "en"} {
                set time [expr {[dict get $event fall] + $select}]
            } else {
                set time [dict get $event time]
            }
            lappend points [format %.6g $time] [expr {$level ? "{vdd}" : 0}] \
                [format %.6g [expr {$time + $edge}]] [expr {$next ? "{vdd}" : 0}]
            set level $next
        }
        lappend lines "Vsel$bit sel$bit 0 pwl([join $points])"
    }
    return $lines
}

proc ::settle::enable_source {events} {
    variable edge
    set points {0 0}
    foreach event $events {
        set fall [dict get $event fall]
        if {$fall ne ""} {
            lappend points [format %.6g $fall] {{vdd}} [format %.6g [expr {$fall + $edge}]] 0
        }
        if {[dict get $event kind] ne "en"} {
            continue
        }
        set rise [dict get $event time]
        lappend points [format %.6g $rise] 0 [format %.6g [expr {$rise + $edge}]] {{vdd}}
    }
    return "Ven en 0 pwl([join $points])"
}

# Write the init file and the deck into dir. After the transient, an ac
# point at 1 MHz with every channel open reads the capacitance on out.
proc ::settle::write_deck {dir header netlist events} {
    variable cell
    variable channels
    variable source
    variable step
    variable limit

    set bits  [::blocknet::bits $channels]
    set ports [::blocknet::ports $channels]

    set saved  {out}
    set lets   {}
    set names  {out}
    set inputs {}
    for {set k 0} {$k < $channels} {incr k} {
        lappend saved src$k xdut.phase1_$k xdut.phase2_$k
        lappend lets "let phase1_$k = v(xdut.phase1_$k)" "let phase2_$k = v(xdut.phase2_$k)"
        lappend names src$k phase1_$k phase2_$k
        lappend inputs [input_source $events $k] "Rsrc$k src$k in$k [format %g $source]"
    }

    ::ngspice::init $dir
    set channel [open [file join $dir settle.sp] w]
    puts $channel "* settling of $cell, written by benches/settle.tcl"
    puts $channel ".include [file normalize $header]"
    puts $channel ".include [file normalize $netlist]"
    puts $channel ""
    puts $channel "* supplies, and top held as the ADC holds it"
    puts $channel "Vdd  vdd  0 {vdd}"
    puts $channel "Vss  vss  0 0"
    puts $channel "Vref vref 0 {vdd}"
    puts $channel "Vtop top  0 0.9"
    puts $channel ""
    puts $channel "* enable and address"
    puts $channel [enable_source $events]
    puts $channel [join [select_sources $events $bits] \n]
    puts $channel ""
    puts $channel "* inputs through their source resistance"
    puts $channel [join $inputs \n]
    puts $channel ""
    puts $channel "* ac probe of out, idle in the transient"
    puts $channel "Iprobe 0 out dc 0 ac 1"
    puts $channel ""
    puts $channel "xdut $ports $cell"
    puts $channel ".ic v(out)=[format %.6g [dict get [lindex $events 0] start]]"
    puts $channel ".options reltol=1e-4 klu"
    puts $channel ""
    puts $channel ".control"
    puts $channel "save $saved"
    puts $channel "tran [format %.6g $step] [format %.6g [stop $events]] 0 [format %.6g $limit]"
    puts $channel [join $lets \n]
    puts $channel "set wr_singlescale"
    puts $channel "set wr_vecnames"
    puts $channel "wrdata settle.data $names"
    puts $channel "ac lin 1 1e6 1e6"
    puts $channel "let c_out_pf = 1e12*imag(1/v(out))/(2*pi*real(frequency))"
    puts $channel {echo "c_out_pf = $&c_out_pf"}
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    return $names
}

# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

# The run's data as a dict of times and a column for each name
proc ::settle::read_waves {path} {
    set data  [::held::read_data $path]
    set waves [dict create times [dict get $data times]]
    foreach name [dict get $data names] values [dict get $data columns] {
        dict set waves $name $values
    }
    return $waves
}

proc ::settle::column {waves name} {
    if {![dict exists $waves $name] || $name eq "times"} {
        error "the run's data holds no column $name"
    }
    return [dict get $waves $name]
}

# The last instant in [start, stop] at which the error enters the band
# about zero, linear between samples, or an error where it is outside the
# band at stop or never outside it
proc ::settle::last_entry {times errors band start stop what} {
    set at_stop [::bbm::value_at $times $errors $stop]
    if {abs($at_stop) > $band} {
        error "$what: out is [format %.3f [expr {$at_stop * 1e3}]] mV from the source at the end\
            of the window, [format %.2f [expr {($stop - $start) * 1e9}]] ns after the edge,\
            against a band of [format %.3f [expr {$band * 1e3}]] mV"
    }

    # the window's samples, with its ends
    set window_times  [list $start]
    set window_errors [list [::bbm::value_at $times $errors $start]]
    foreach time $times error $errors {
        if {$time > $start && $time < $stop} {
            lappend window_times  $time
            lappend window_errors $error
        }
    }
    lappend window_times  $stop
    lappend window_errors $at_stop

    for {set i [expr {[llength $window_times] - 2}]} {$i >= 0} {incr i -1} {
        set outside [lindex $window_errors $i]
        if {abs($outside) > $band} {
            set inside [lindex $window_errors [expr {$i + 1}]]
            set t0     [lindex $window_times $i]
            set t1     [lindex $window_times [expr {$i + 1}]]
            set edge   [expr {$outside > 0 ? $band : -$band}]
            return [expr {$t0 + ($t1 - $t0) * ($outside - $edge) / ($outside - $inside)}]
        }
    }
    error "$what: out never leaves the band of [format %.3f [expr {$band * 1e3}]] mV\
        about the source"
}

# First rise of a phase line through level in [start, stop]
proc ::settle::first_rise {times values level start stop what} {
    if {[::bbm::value_at $times $values $start] > $level} {
        error "$what is high at the edge"
    }
    foreach crossing [::bbm::crossings $times $values $level] {
        lassign $crossing at kind
        if {$at > $start && $at <= $stop && $kind eq "rise"} {
            return $at
        }
    }
    error "$what does not rise within [format %.2f [expr {($stop - $start) * 1e9}]] ns\
        of the edge"
}

# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

# Each event with its settling time, phase delays and the time constant of
# its tail, all from the middle of its edge. The error is out less the
# source of the new channel, and the band a fraction of the step between
# the source levels. The tail's time constant is read between the last
# entries into ten times the band and into the band.
proc ::settle::judge {waves events v_half} {
    variable edge
    variable window
    variable fraction

    set times [dict get $waves times]
    set stop  [stop $events]
    if {![llength $times] || [lindex $times end] < $stop * (1 - 1e-6)} {
        error "the run ends at [format %.2f [expr {[lindex $times end] * 1e9}]] ns,\
            before the stop time [format %.2f [expr {$stop * 1e9}]] ns"
    }
    set out [column $waves out]

    set results {}
    foreach event $events {
        set from   [dict get $event from]
        set to     [dict get $event to]
        set start  [dict get $event start]
        set target [dict get $event target]
        set what   "change $from to $to, $start to $target V"
        set origin [expr {[dict get $event time] + $edge / 2}]
        set close  [expr {[dict get $event time] + $window}]
        set source [column $waves src$to]

        set level [::bbm::value_at $times $source $origin]
        if {abs($level - $target) > 1e-6} {
            error "$what: the source of channel $to is at $level V at the edge, not $target V"
        }

        set errors {}
        foreach o $out s $source {
            lappend errors [expr {$o - $s}]
        }
        set band  [expr {$fraction * abs($target - $start)}]
        set entry [last_entry $times $errors $band $origin $close $what]
        set tail  [last_entry $times $errors [expr {10 * $band}] $origin $close $what]

        set phase1 [first_rise $times [column $waves phase1_$to] $v_half $origin $close \
            "$what: phase1 of channel $to"]
        set phase2 [first_rise $times [column $waves phase2_$to] $v_half $origin $close \
            "$what: phase2 of channel $to"]

        lappend results [dict create label [dict get $event label] kind [dict get $event kind] \
            from $from to $to \
            start $start target $target \
            t_settle [expr {$entry - $origin}] \
            tau [expr {($entry - $tail) / log(10)}] \
            t_phase1 [expr {$phase1 - $origin}] \
            t_phase2 [expr {$phase2 - $origin}]]
    }
    return $results
}

# The first of the results with the greatest value of key
proc ::settle::worst {results key} {
    set worst ""
    foreach result $results {
        if {$worst eq "" || [dict get $result $key] > [dict get $worst $key]} {
            set worst $result
        }
    }
    if {$worst eq ""} {
        error "the part has no event"
    }
    return $worst
}

# Lines for signoff, in ns
proc ::settle::report {results c_out} {
    set lines {}
    foreach result $results {
        dict with result {
            lappend lines [format "t_settle_ns_%s = %.4f" $label [expr {$t_settle * 1e9}]]
            lappend lines [format "t_phase2_ns_%s = %.4f" $label [expr {$t_phase2 * 1e9}]]
        }
    }
    set settle [worst $results t_settle]
    set phase1 [worst $results t_phase1]
    set phase2 [worst $results t_phase2]
    lappend lines [format "t_phase1_ns = %.4f" [expr {[dict get $phase1 t_phase1] * 1e9}]]
    lappend lines [format "t_phase2_ns = %.4f" [expr {[dict get $phase2 t_phase2] * 1e9}]]
    lappend lines "t_phase2_from = [dict get $phase2 from]"
    lappend lines "t_phase2_to = [dict get $phase2 to]"
    lappend lines [format "c_out_pf = %.4f" $c_out]
    lappend lines "t_settle_from = [dict get $settle from]"
    lappend lines "t_settle_to = [dict get $settle to]"
    lappend lines "t_settle_en = [expr {[dict get $settle kind] eq "en"}]"
    lappend lines [format "t_settle_start_v = %.2f" [dict get $settle start]]
    lappend lines [format "t_settle_target_v = %.2f" [dict get $settle target]]
    lappend lines [format "t_settle_phase1_ns = %.4f" [expr {[dict get $settle t_phase1] * 1e9}]]
    lappend lines [format "t_settle_phase2_ns = %.4f" [expr {[dict get $settle t_phase2] * 1e9}]]
    lappend lines [format "t_settle_tau_ns = %.4f" [expr {[dict get $settle tau] * 1e9}]]
    lappend lines [format "t_settle = %.4f" [expr {[dict get $settle t_settle] * 1e9}]]
    return $lines
}

# The capacitance line of the run's log
proc ::settle::read_capacitance {lines} {
    set found {}
    foreach line $lines {
        if {[regexp {^c_out_pf = (\S+)$} [string trim $line] -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "the run's log holds [llength $found] lines c_out_pf, not one"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value] || !($value > 0)} {
        error "the run's log gives c_out_pf = $value"
    }
    return $value
}

# ---------------------------------------------------------------------------
# Sign-off command
# ---------------------------------------------------------------------------

proc ::settle::run {dir header netlist part vdd} {
    lassign [measure $dir $header $netlist $part $vdd] results c_out
    return [list "part = $part" {*}[report $results $c_out]]
}

# Results and load of one part's run
proc ::settle::measure {dir header netlist part vdd} {
    variable parts
    if {![dict exists $parts $part]} {
        error "there is no part $part; the parts are [join [dict keys $parts] {, }]"
    }
    if {![string is double -strict $vdd] || !($vdd > 0)} {
        error "supply $vdd is not a voltage"
    }
    foreach {what path} [list header $header netlist $netlist] {
        if {![file isfile $path] || ![file readable $path]} {
            error "cannot read $what $path"
        }
    }

    set part_events [dict get $parts $part]
    set events [schedule [lindex $part_events 0] [lrange $part_events 1 end]]
    write_deck $dir $header $netlist $events

    set data [file join $dir settle.data]
    file delete -force $data
    set lines   [::ngspice::run $dir settle.sp settle.log]
    set c_out   [read_capacitance $lines]
    set results [judge [read_waves $data] $events [expr {$vdd / 2.0}]]
    return [list $results $c_out]
}

# Every part in turn, each in a folder of its own, judged together. The
# events of each part are labelled with its number, since parts share labels.
proc ::settle::run_all {dir header netlist vdd} {
    variable parts
    set results {}
    set c_out   0.0
    foreach part [dict keys $parts] {
        set folder [file join $dir part$part]
        file mkdir $folder
        lassign [measure $folder $header $netlist $part $vdd] part_results part_c_out
        foreach result $part_results {
            dict set result label p${part}_[dict get $result label]
            lappend results $result
        }
        set c_out [expr {max($c_out, $part_c_out)}]
    }
    return [list "parts = [dict size $parts]" {*}[report $results $c_out]]
}

proc ::settle::main {} {
    ::stress::environment
    if {![info exists ::env(SIGNOFF_VDD)] || $::env(SIGNOFF_VDD) eq ""} {
        error "SIGNOFF_VDD is not set"
    }
    if {[info exists ::env(SIGNOFF_PART)] && $::env(SIGNOFF_PART) ne ""} {
        puts [join [run $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) \
            $::env(SIGNOFF_PART) $::env(SIGNOFF_VDD)] \n]
        return
    }
    puts [join [run_all $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) \
        $::env(SIGNOFF_VDD)] \n]
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::settle::main} message]} {
        puts stderr "settle: $message"
        exit 1
    }
}
