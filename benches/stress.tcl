# ---------------------------------------------------------------------------
# stress.tcl : pair voltages of every device of a cell
# ---------------------------------------------------------------------------

namespace eval ::stress {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable cell     ronmux_sw
    variable ports    {in out phase1 phase1_b phase2 phase2_b vdd vss}
    variable window   1e-9
    variable step     1e-11
    variable stop     9e-08
    # An odd number of picoseconds. After each corner ngspice steps 0.1, 0.2,
    # 0.4 and 0.8 times the limit and then the limit, so its quiet steps end
    # on half picoseconds, clear of the stimulus corners on whole ones. At
    # 20 ps they ran onto the corners of 50 and 70 ps edges a few 1e-21 s
    # short, and ngspice 45 stopped on the step that was left.
    variable limit    1.7e-11
    variable stimulus benches/stress_sw.sp
    variable usage    "tclsh benches/stress.tcl ?CELL STIMULUS?"
}

source [file join $::stress::root ronmux held.tcl]
source [file join $::stress::root ronmux netlist.tcl]
source [file join $::stress::root ronmux ngspice.tcl]

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

# Cards of a netlist and of the files it includes, as {path number text}.
# The kit's model files hold no cell and are passed over.
proc ::stress::cards {path {parents {}}} {
    set path [file normalize $path]
    if {$path in $parents} {
        error "$path includes itself"
    }
    set result {}
    foreach card [::netlist::cards $path] {
        lassign $card number line
        if {[regexp -nocase {^\.inc(lude)?\s+['"]?([^'"\s]+)} $line -> - name]} {
            if {[regexp {/libs\.tech/|sky130_fd_pr} $name]} {
                continue
            }
            if {[file pathtype $name] ne "absolute"} {
                set name [file join [file dirname $path] $name]
            }
            lappend result {*}[cards $name [list {*}$parents $path]]
            continue
        }
        lappend result [list $path $number $line]
    }
    return $result
}

# Tokens of a card, with spaces around = taken out
proc ::stress::tokens {line} {
    return [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
}

# Node tokens after the first word, up to the first parameter
proc ::stress::node_tokens {tokens} {
    set nodes {}
    foreach token [lrange $tokens 1 end] {
        if {[string first = $token] >= 0 || [string equal -nocase $token params:]} {
            break
        }
        lappend nodes $token
    }
    return $nodes
}

# Subcircuits by lower-case name, each a dict of name, path, ports, closed
# and body, the cards between .subckt and .ends. A second definition is
# passed over, as ngspice keeps the first.
proc ::stress::subcircuits {path} {
    set found  [dict create]
    set bodies [dict create]
    set inside ""
    foreach card [cards $path] {
        lassign $card file number line
        set tokens  [tokens $line]
        set keyword [string tolower [lindex $tokens 0]]
        if {$keyword eq ".subckt"} {
            if {$inside ne ""} {
                error "$file line $number: subcircuit [lindex $tokens 1] inside\
                    [dict get $found $inside name]"
            }
            set key [string tolower [lindex $tokens 1]]
            if {[dict exists $found $key]} {
                set inside "-"
                continue
            }
            dict set found $key [dict create name [lindex $tokens 1] path $file \
                ports [string tolower [node_tokens [lrange $tokens 1 end]]] closed 0]
            dict set bodies $key {}
            set inside $key
        } elseif {$keyword eq ".ends"} {
            if {$inside ni {"" "-"}} {
                dict set found $inside closed 1
            }
            set inside ""
        } elseif {$inside ni {"" "-"}} {
            dict lappend bodies $inside $card
        }
    }
    dict for {key body} $bodies {
        dict set found $key body $body
    }
    return $found
}

# Net of a node inside an instance: a port takes the net above, and an
# inner net is named by the instance path, x1.n as ngspice names it.
proc ::stress::net {node nets prefix} {
    if {$node eq "0"} {
        return 0
    }
    if {[dict exists $nets $node]} {
        return [dict get $nets $node]
    }
    return $prefix$node
}

# MOS devices of one subcircuit and of the subcircuits that it instantiates.
# C and R elements are parasitics and other sky130_fd_pr__ devices are not
# MOS, so both are passed over. Any other element could hide a MOS and is
# an error.
proc ::stress::expand {subcircuits key prefix nets parents} {
    set subcircuit [dict get $subcircuits $key]
    set cell [dict get $subcircuit name]
    if {![dict get $subcircuit closed]} {
        error "[dict get $subcircuit path]: subcircuit $cell has no .ends"
    }

    set devices {}
    foreach card [dict get $subcircuit body] {
        lassign $card path number line
        regsub -all {\s*=\s*} $line = line
        set tokens [tokens $line]
        set name   [lindex $tokens 0]
        set kind   [string tolower [string index $name 0]]
        if {$kind in {c r} || [string match -nocase .param* $name]} {
            continue
        }
        if {$kind ne "x"} {
            error "$path line $number: unparsed line in $cell: $line"
        }

        set nodes [node_tokens $tokens]
        set model [lindex $nodes end]
        set nodes [string tolower [lrange $nodes 0 end-1]]
        set mapped {}
        foreach node $nodes {
            lappend mapped [net $node $nets $prefix]
        }

        if {[regexp -nocase {^sky130_fd_pr__(special_)?[np]fet_} $model]} {
            if {[llength $nodes] != 4} {
                error "$path line $number: MOS device $name has [llength $nodes] terminals, not 4"
            }
            lassign $mapped drain gate source body
            lappend devices [dict create name $prefix$name model $model \
                drain $drain gate $gate source $source body $body]
        } elseif {[regexp -nocase {^sky130_fd_pr__} $model]} {
            continue
        } elseif {[dict exists $subcircuits [string tolower $model]]} {
            set inner [string tolower $model]
            if {$inner in $parents || $inner eq $key} {
                error "$path line $number: subcircuit $model instantiates itself"
            }
            set ports [dict get $subcircuits $inner ports]
            if {[llength $ports] != [llength $nodes]} {
                error "$path line $number: $name connects [llength $nodes] nodes\
                    to the [llength $ports] ports of $model"
            }
            set below [dict create]
            foreach port $ports node $mapped {
                dict set below $port $node
            }
            lappend devices {*}[expand $subcircuits $inner \
                $prefix[string tolower $name]. $below [list {*}$parents $key]]
        } else {
            error "$path line $number: unknown subcircuit $model in $name"
        }
    }
    return $devices
}

# The MOS devices of one cell, schematic or extracted, its subcircuits
# flattened, with the cell's ports.
proc ::stress::read_netlist {path cell} {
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
    set devices [expand $subcircuits $key "" $nets {}]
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

# Vector names of every device pair, as a dict of vector to {device pair
# plus minus}, plus and minus being the nets.
proc ::stress::pair_vectors {cell circuit} {
    set vectors [dict create]
    foreach device [dict get $circuit devices] {
        set name [dict get $device name]
        set base [string tolower [regsub -all {[^A-Za-z0-9_]} $name _]]
        set d    [dict get $device drain]
        set g    [dict get $device gate]
        set s    [dict get $device source]
        foreach {pair plus minus} [list vgs $g $s vgd $g $d vds $d $s] {
            set vector ${base}_$pair
            if {[dict exists $vectors $vector]} {
                error "devices of $cell give the vector name $vector twice"
            }
            dict set vectors $vector [list $name $pair $plus $minus]
        }
    }
    return $vectors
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
    dict for {vector entry} [pair_vectors $cell $circuit] {
        lassign $entry name pair plus minus
        dict set columns $vector [list $name $pair]
        lappend lets "let $vector = [node $plus $cell_ports] - [node $minus $cell_ports]"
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
# Stimulus of a block
# ---------------------------------------------------------------------------

# A number with the SPICE scale suffixes, 490n for 4.9e-7
proc ::stress::number {text where} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} \
            $text -> value suffix]} {
        error "$where: $text is not a number"
    }
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return [expr {double($value)}]
}

# Value of a .param card of a stimulus that the bench reads
proc ::stress::parameter {path name} {
    foreach card [::netlist::cards $path] {
        lassign $card number line
        if {[regexp -nocase "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*$" $line -> text]} {
            return [number $text "$path line $number"]
        }
    }
    error "stimulus $path sets no .param $name"
}

# Nodes of the element cards of a stimulus. The bench writes the control
# block, so a stimulus with one of its own is an error.
proc ::stress::stimulus_nodes {path} {
    set nodes {}
    foreach card [::netlist::cards $path] {
        lassign $card number line
        set tokens  [tokens $line]
        set keyword [string tolower [lindex $tokens 0]]
        if {$keyword eq ".control"} {
            error "$path line $number: the stimulus has a control block, which the bench writes"
        }
        if {[string index $keyword 0] eq "."} {
            continue
        }
        lappend nodes {*}[string tolower [lrange $tokens 1 2]]
    }
    return [lsort -unique $nodes]
}

# ---------------------------------------------------------------------------
# Deck of a block
# ---------------------------------------------------------------------------

# A block has about 2,000 pair vectors, too many to write at a 10 ps grid,
# so ngspice reduces each to its peak and its held value and echoes one line
# for each. Pairs of the same two nets are reduced once; a pair whose two
# nets are one is 0 V and is not reduced.
proc ::stress::groups {vectors} {
    set groups  [dict create]
    set trivial {}
    dict for {vector entry} $vectors {
        lassign $entry name pair plus minus
        if {$plus eq $minus} {
            lappend trivial $vector
            continue
        }
        dict lappend groups [lsort [list $plus $minus]] $vector
    }
    return [list $groups $trivial]
}

# Held value on the uniform grid: |v| eroded over a window of samples by
# doubling its span, each step the elementwise min (a + b - |a - b|)/2 of
# two shifted slices. A window of that many samples spans one grid step
# less than the time window, so the value bounds held::sustained from above.
proc ::stress::erosion {expression samples} {
    set lines [list "let stress_low = abs($expression)"]
    set span  1
    set cut   0
    while {2 * $span <= $samples} {
        lappend lines \
            "let stress_a = stress_low\[0,stress_n-[expr {$cut + $span + 1}]\]" \
            "let stress_b = stress_low\[$span,stress_n-[expr {$cut + 1}]\]" \
            "let stress_low = (stress_a + stress_b - abs(stress_a - stress_b))/2"
        incr cut  $span
        set  span [expr {2 * $span}]
    }
    set rest [expr {$samples - $span}]
    if {$rest > 0} {
        lappend lines \
            "let stress_a = stress_low\[0,stress_n-[expr {$cut + $rest + 1}]\]" \
            "let stress_b = stress_low\[$rest,stress_n-[expr {$cut + 1}]\]" \
            "let stress_low = (stress_a + stress_b - abs(stress_a - stress_b))/2"
    }
    lappend lines "let stress_value = vecmax(stress_low)"
    return $lines
}

# Write the init file and the deck of a block into dir. The result holds the
# columns (vector to {device pair}), the groups (net pair to its vectors) in
# the order of their index, and the trivial vectors.
proc ::stress::write_block_deck {dir header netlist cell circuit stimulus stop limit} {
    variable step
    variable window

    set cell_ports [dict get $circuit ports]
    set driven [stimulus_nodes $stimulus]
    foreach port $cell_ports {
        if {$port ni $driven} {
            error "the stimulus [file tail $stimulus] drives no port $port of $cell"
        }
    }

    set vectors [pair_vectors $cell $circuit]
    set columns [dict create]
    dict for {vector entry} $vectors {
        dict set columns $vector [lrange $entry 0 1]
    }
    lassign [groups $vectors] groups trivial

    set samples [expr {int(round($window / $step))}]
    if {$samples < 2} {
        error "the window $window s is less than two grid steps of $step s"
    }

    # save takes node names without v()
    set saved {}
    dict for {pair members} $groups {
        foreach net $pair {
            if {$net ne "0"} {
                lappend saved [expr {$net in $cell_ports ? $net : "xdut.$net"}]
            }
        }
    }
    set saved [lsort -unique $saved]
    if {[llength $saved] == 0} {
        error "$cell has no pair of two different nets"
    }

    ::ngspice::init $dir

    # The transient is the run's first plot, tran1, and the uniform grid,
    # made from one node, the second. Each pair is made in the first and
    # interpolated onto the second, so that no more than one pair is held
    # on the grid at a time. The erosion is most of the reduction's time, so
    # a pair whose peak is below the largest held value found so far is
    # reported below and not eroded: its own held value cannot be larger.
    set channel [open [file join $dir stress.sp] w]
    puts $channel "* stress of $cell, written by benches/stress.tcl"
    puts $channel ".include [file normalize $header]"
    puts $channel ".include [file normalize $netlist]"
    puts $channel ".include [file normalize $stimulus]"
    puts $channel "xdut $cell_ports $cell"
    puts $channel ".control"
    puts $channel "save $saved"
    puts $channel "tran $step $stop 0 $limit"
    puts $channel "let stress_end = time\[length(time) - 1\]"
    puts $channel "echo \"stress_end \$&stress_end\""
    puts $channel "linearize [lindex $saved 0]"
    puts $channel "let stress_n = length(time)"
    puts $channel "let stress_best = 0"
    set index 0
    dict for {pair members} $groups {
        lassign $pair plus minus
        puts $channel ""
        puts $channel "setplot tran1"
        puts $channel "let stress_pair = [node $plus $cell_ports] - [node $minus $cell_ports]"
        puts $channel "let stress_value = vecmax(abs(stress_pair))"
        puts $channel "echo \"stress_peak $index \$&stress_value\""
        puts $channel "setplot tran2"
        puts $channel "if tran1.stress_value < stress_best"
        puts $channel "echo \"stress_below $index\""
        puts $channel "else"
        puts $channel [join [erosion "interpolate(tran1.stress_pair)" $samples] \n]
        puts $channel "echo \"stress_held $index \$&stress_value\""
        puts $channel "if stress_value > stress_best"
        puts $channel "let stress_best = stress_value"
        puts $channel "end"
        puts $channel "end"
        incr index
    }
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    return [dict create columns $columns groups $groups trivial $trivial]
}

# ---------------------------------------------------------------------------
# Reduction of a block
# ---------------------------------------------------------------------------

# A finite number, since Tcl takes nan and inf for doubles
proc ::stress::finite {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    if {[catch {expr {abs($text) < 1e300}} finite]} {
        return 0
    }
    return $finite
}

# The peak and held value of each of count pairs from the lines of the log,
# as two lists in the order of the pairs. Each pair must be reported once
# with its peak and once held or below, and the run must reach the stop
# time. A pair below has an empty held value, and its peak must be below
# the largest held value, or it could have been the worst.
proc ::stress::read_reduction {lines count stop} {
    set end ""
    foreach line $lines {
        set tokens [regexp -all -inline {\S+} $line]
        set kind   [lindex $tokens 0]
        if {![string match stress_* $kind]} {
            continue
        }
        switch -- $kind {
            stress_end {
                if {[llength $tokens] != 2 || ![finite [lindex $tokens 1]] || $end ne ""} {
                    error "unparsed line of the reduction: [string trim $line]"
                }
                set end [lindex $tokens 1]
            }
            stress_peak - stress_held - stress_below {
                lassign $tokens - index value
                set width [expr {$kind eq "stress_below" ? 2 : 3}]
                if {[llength $tokens] != $width || ![string is digit -strict $index]
                        || ($width == 3 && (![finite $value] || $value < 0))} {
                    error "unparsed line of the reduction: [string trim $line]"
                }
                scan $index %d index
                if {$index >= $count} {
                    error "the reduction reports pair $index, the deck has $count"
                }
                set slot [expr {$kind eq "stress_peak" ? "peak" : "held"}]
                if {[info exists found($slot,$index)]} {
                    if {[lindex $found($slot,$index) 0] ne $kind} {
                        error "the reduction reports pair $index both held and below"
                    }
                    error "the reduction reports $kind of pair $index twice"
                }
                set found($slot,$index) [list $kind $value]
            }
            default {
                error "unparsed line of the reduction: [string trim $line]"
            }
        }
    }

    if {$end eq ""} {
        error "the reduction reports no end time"
    }
    if {$end < $stop * (1 - 1e-6)} {
        error "the run ends at $end s, before the stop time $stop"
    }
    set peaks {}
    set helds {}
    set best  ""
    for {set index 0} {$index < $count} {incr index} {
        foreach {slot kind} {peak stress_peak held stress_held} {
            if {![info exists found($slot,$index)]} {
                error "the reduction reports no $kind of pair $index of $count"
            }
        }
        lappend peaks [lindex $found(peak,$index) 1]
        lappend helds [lindex $found(held,$index) 1]
        if {[lindex $found(held,$index) 0] eq "stress_held"
                && ($best eq "" || [lindex $helds end] > $best)} {
            set best [lindex $helds end]
        }
    }

    foreach peak $peaks held $helds {
        if {$held eq "" && ($best eq "" || $peak >= $best)} {
            error "the reduction passes over a pair of peak $peak V, not below\
                the largest held value [expr {$best eq "" ? "(none)" : "$best V"}]"
        }
    }
    return [list $peaks $helds]
}

# Worst held and worst peak over the vectors, in the form of held::worst.
# Each vector takes the values of its group, and a trivial one 0 V. A group
# reported below has no held value and is passed over for the worst held.
# Ties go to the first vector of the columns.
proc ::stress::pick {columns groups trivial peaks helds} {
    set value [dict create]
    set index 0
    dict for {pair members} $groups {
        foreach vector $members {
            dict set value $vector [list [lindex $peaks $index] [lindex $helds $index]]
        }
        incr index
    }
    foreach vector $trivial {
        dict set value $vector {0.0 0.0}
    }

    set best(peak) {"" -1.0}
    set best(held) {"" -1.0}
    foreach vector [dict keys $columns] {
        if {![dict exists $value $vector]} {
            error "no value for the vector $vector"
        }
        lassign [dict get $value $vector] peak held
        foreach figure {peak held} {
            if {[set $figure] ne "" && [set $figure] > [lindex $best($figure) 1]} {
                set best($figure) [list $vector [set $figure]]
            }
        }
    }
    return [dict create names [dict keys $value] peak $best(peak) held $best(held)]
}

# ---------------------------------------------------------------------------
# Sign-off command
# ---------------------------------------------------------------------------

proc ::stress::environment {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
}

# The leaf, with the stimulus of stress_sw.sp
proc ::stress::leaf {} {
    variable cell
    variable window

    environment
    set dir $::env(SIGNOFF_DIR)

    set circuit [read_netlist $::env(SIGNOFF_NETLIST) $cell]
    set columns [write_deck $dir $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $cell $circuit]
    set data    [simulate $dir]
    set result  [held::worst $data $window]
    set devices [llength [dict get $circuit devices]]

    return [report $result $columns $devices]
}

# Any cell, with a stimulus that sets stress_stop and stress_limit, the stop
# time and the largest step of its run
proc ::stress::block {cell stimulus} {
    variable root

    environment
    set dir $::env(SIGNOFF_DIR)

    if {[file pathtype $stimulus] ne "absolute"} {
        set stimulus [file join $root $stimulus]
    }
    if {![file isfile $stimulus] || ![file readable $stimulus]} {
        error "cannot read stimulus $stimulus"
    }
    set stop  [parameter $stimulus stress_stop]
    set limit [parameter $stimulus stress_limit]

    set circuit [read_netlist $::env(SIGNOFF_NETLIST) $cell]
    set deck    [write_block_deck $dir $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) \
        $cell $circuit $stimulus $stop $limit]
    set lines   [::ngspice::run $dir stress.sp stress.log]
    set groups  [dict get $deck groups]
    lassign [read_reduction $lines [dict size $groups] $stop] peaks helds
    set result  [pick [dict get $deck columns] $groups [dict get $deck trivial] $peaks $helds]
    set devices [llength [dict get $circuit devices]]
    set lines   [report $result [dict get $deck columns] $devices]

    # An extraction numbers its devices, so the nets of the worst pairs are
    # named too.
    set vectors [pair_vectors $cell $circuit]
    foreach figure {held peak} {
        lassign [dict get $vectors [lindex [dict get $result $figure] 0]] name pair plus minus
        lappend lines "worst $figure nets: $plus $minus"
    }
    return $lines
}

proc ::stress::main {arguments} {
    variable usage
    switch -- [llength $arguments] {
        0 {
            set lines [leaf]
        }
        2 {
            set lines [block {*}$arguments]
        }
        default {
            error "usage: $usage"
        }
    }
    puts [join $lines \n]
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::stress::main $::argv} message]} {
        puts stderr "stress: $message"
        exit 1
    }
}
