# ---------------------------------------------------------------------------
# discount.tcl : MIM plate term removed from extracted netlists
# ---------------------------------------------------------------------------

namespace eval ::discount {
    variable root    [file dirname [file dirname [file normalize [info script]]]]

    variable model   sky130_fd_pr__cap_mim_m3_1
    variable upper   met4
    variable lower   met3

    # SPICE scale factors, longest first
    variable scales {
        meg 1e6  t 1e12  g 1e9  k 1e3  m 1e-3  u 1e-6  n 1e-9  p 1e-12  f 1e-15  a 1e-18
    }
}

source [file join $::discount::root ronmux kit.tcl]
source [file join $::discount::root ronmux netlist.tcl]
source [file join $::discount::root ronmux capacitor.tcl]

# ---------------------------------------------------------------------------
# Numbers
# ---------------------------------------------------------------------------

# A SPICE value as {number scale unit}. The unit may be the element's own
# (F, ohm) and nothing else, since ngspice skips any letters after the scale
# and would read 1x as 1.
proc ::discount::value {text unit} {
    variable scales
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$}
    if {![regexp $pattern $text -> number letters]} {
        error "'$text' is not a number"
    }
    set scale ""
    set factor 1.0
    foreach {name size} $scales {
        if {[string match -nocase $name* $letters]} {
            set scale  [string range $letters 0 [string length $name]-1]
            set factor $size
            break
        }
    }
    set rest [string range $letters [string length $scale] end]
    if {$rest ne "" && ![string equal -nocase $rest $unit]} {
        error "'$text' has a unit other than $unit"
    }
    set result [expr {double($number) * $factor}]
    if {!($result == $result && abs($result) < Inf)} {
        error "'$text' is not a finite number"
    }
    return [list $result $scale $rest]
}

# Plain numbers only: the kit's cap_mim_m3_1 takes w and l in um, so a scale
# suffix there is an error in the netlist, not a unit.
proc ::discount::size {text} {
    if {![::capacitor::positive $text]
            || ![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text]} {
        error "'$text' is not a positive plain number in um"
    }
    return [expr {double($text)}]
}

proc ::discount::femto {farads} {
    return [format %.3f [expr {$farads * 1e15}]]
}

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

proc ::discount::tokens {text} {
    return [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $text =]]
}

# Net of an extracted piece: "rc" extraction names the other pieces of a
# net NET__*, so cb_top__w_1934_1214t19 is cb_top.
proc ::discount::base {net} {
    set mark [string first __ $net]
    if {$mark > 0} {
        return [string range $net 0 [expr {$mark - 1}]]
    }
    return $net
}

proc ::discount::mim {path number tokens} {
    set nodes  {}
    set params [dict create]
    foreach token [lrange $tokens 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $token -> key text]} {
            dict set params [string tolower $key] $text
        } elseif {[dict size $params]} {
            error "$path line $number: node '$token' after the parameters"
        } else {
            lappend nodes $token
        }
    }
    set nodes [lrange $nodes 0 end-1]
    if {[llength $nodes] != 2} {
        error "$path line $number: [lindex $tokens 0] has [llength $nodes] nodes, a MIM device has two"
    }
    set sizes [dict create m 1.0]
    foreach key {w l m} {
        if {![dict exists $params $key]} {
            if {$key eq "m"} {
                continue
            }
            error "$path line $number: [lindex $tokens 0] has no $key"
        }
        if {[catch {size [dict get $params $key]} result]} {
            error "$path line $number: [lindex $tokens 0] $key $result"
        }
        dict set sizes $key $result
    }
    lassign $nodes top bottom
    if {[base $top] eq [base $bottom]} {
        error "$path line $number: [lindex $tokens 0] has both plates on net [base $top]"
    }
    set w [dict get $sizes w]
    set l [dict get $sizes l]
    set m [dict get $sizes m]
    return [dict create name [lindex $tokens 0] line $number top $top bottom $bottom \
        w $w l $l m $m area [expr {$w * $l * $m}]]
}

# Every card is read, so that a garbled one stops the discount even when
# it lies far from any MIM device.
proc ::discount::parse {path} {
    variable model
    set text  [::netlist::read_text $path]
    set lines [split $text \n]
    if {[string index $text end] eq "\n"} {
        set lines [lrange $lines 0 end-1]
    }

    set devices    {}
    set capacitors {}
    set cell       ""
    foreach card [::netlist::spans $path $lines] {
        set number [dict get $card first]
        set tokens [tokens [dict get $card text]]
        set head   [lindex $tokens 0]
        set kind   [string tolower [string index $head 0]]

        if {$kind eq "."} {
            switch -- [string tolower $head] {
                .subckt {
                    if {[llength $tokens] < 2} {
                        error "$path line $number: unparsed line: [dict get $card text]"
                    }
                    if {$cell eq ""} {
                        set cell [lindex $tokens 1]
                    }
                }
                .option - .options {
                    if {[regexp -nocase {\mscale=} [dict get $card text]]} {
                        error "$path line $number: a scale option changes w and l, which the\
                            discount reads in um"
                    }
                }
                .ends - .end - .param - .global - .include - .lib {
                }
                default {
                    error "$path line $number: unparsed line: [dict get $card text]"
                }
            }
            continue
        }

        switch -- $kind {
            x {
                if {[llength $tokens] < 3 || [string first = [lindex $tokens 1]] >= 0} {
                    error "$path line $number: unparsed line: [dict get $card text]"
                }
                set names {}
                foreach token $tokens {
                    if {[string first = $token] >= 0} {
                        break
                    }
                    lappend names $token
                }
                set device_model [lindex $names end]
                if {[string equal -nocase $device_model $model]} {
                    lappend devices [mim $path $number $tokens]
                } elseif {[string match -nocase sky130_fd_pr__cap_mim_* $device_model]} {
                    error "$path line $number: $device_model is a MIM device the discount has\
                        no coefficient for"
                }
            }
            c - r {
                if {[llength $tokens] != 4} {
                    error "$path line $number: unparsed line: [dict get $card text]"
                }
                set unit [expr {$kind eq "c" ? "F" : "ohm"}]
                if {[catch {value [lindex $tokens 3] $unit} parsed]} {
                    error "$path line $number: $head $parsed"
                }
                if {$kind eq "c"} {
                    lassign $parsed farads scale unit_text
                    lappend capacitors [dict create name $head line $number \
                        lines [dict get $card lines] a [lindex $tokens 1] b [lindex $tokens 2] \
                        value $farads scale $scale unit $unit_text]
                }
            }
            m - d {
                if {[llength $tokens] < 4} {
                    error "$path line $number: unparsed line: [dict get $card text]"
                }
            }
            default {
                error "$path line $number: unparsed line: [dict get $card text]"
            }
        }
    }
    if {$cell eq ""} {
        set cell [file rootname [file tail $path]]
    }
    return [dict create path $path cell $cell lines $lines devices $devices \
        capacitors $capacitors]
}

# ---------------------------------------------------------------------------
# Discount
# ---------------------------------------------------------------------------

proc ::discount::pair {a b} {
    return [lsort [list [base $a] [base $b]]]
}

# Devices on the same two plate nets draw on one list of capacitors, in
# netlist order, so that the nets never lose more than they hold.
proc ::discount::apply {netlist coefficient} {
    set path       [dict get $netlist path]
    set capacitors [dict get $netlist capacitors]
    set left       {}
    foreach capacitor $capacitors {
        lappend left [dict get $capacitor value]
    }

    set results {}
    foreach device [dict get $netlist devices] {
        set key      [pair [dict get $device top] [dict get $device bottom]]
        set expected [expr {$coefficient * [dict get $device area] * 1e-18}]
        set indices  {}
        set found    0.0
        set index    0
        foreach capacitor $capacitors {
            if {[pair [dict get $capacitor a] [dict get $capacitor b]] eq $key} {
                set farads [dict get $capacitor value]
                if {$farads <= 0} {
                    error "$path line [dict get $capacitor line]: [dict get $capacitor name]\
                        between the plates of [dict get $device name] is not a positive capacitance"
                }
                lappend indices $index
                set found [expr {$found + [lindex $left $index]}]
            }
            incr index
        }
        if {[llength $indices] == 0} {
            error "$path line [dict get $device line]: [dict get $device name] has no capacitor\
                between its plate nets [lindex $key 0] and [lindex $key 1]"
        }

        set needed $expected
        foreach index $indices {
            if {$needed <= 0} {
                break
            }
            set here [lindex $left $index]
            if {$here <= $needed} {
                set needed [expr {$needed - $here}]
                lset left $index 0.0
            } else {
                lset left $index [expr {$here - $needed}]
                set needed 0.0
            }
        }
        set removed [expr {$expected - $needed}]
        lappend results [dict merge $device [dict create \
            nets      $key \
            expected  $expected \
            found     $found \
            removed   $removed \
            remaining [expr {$found - $removed}]]]
    }

    set changes {}
    set index 0
    foreach capacitor $capacitors {
        set after [lindex $left $index]
        if {$after != [dict get $capacitor value]} {
            lappend changes [dict merge $capacitor [dict create after $after]]
        }
        incr index
    }
    return [dict create devices $results changes $changes]
}

# Same text with each changed capacitor deleted or given its reduced value,
# written in the scale it had.
proc ::discount::text {netlist result} {
    variable scales
    set lines [dict get $netlist lines]
    set drop  [dict create]
    set swap  [dict create]
    foreach change [dict get $result changes] {
        set card_lines [dict get $change lines]
        if {[dict get $change after] == 0} {
            foreach number $card_lines {
                dict set drop $number 1
            }
            continue
        }
        set factor 1.0
        set scale  [dict get $change scale]
        if {$scale ne ""} {
            set factor [dict get $scales [string tolower $scale]]
        }
        set number [format %.6g [expr {[dict get $change after] / $factor}]]
        dict set swap [lindex $card_lines 0] [join [list [dict get $change name] [dict get $change a] \
            [dict get $change b] $number$scale[dict get $change unit]]]
        foreach number [lrange $card_lines 1 end] {
            dict set drop $number 1
        }
    }

    set kept {}
    set number 0
    foreach line $lines {
        incr number
        if {[dict exists $drop $number]} {
            continue
        }
        if {[dict exists $swap $number]} {
            lappend kept [dict get $swap $number]
            continue
        }
        lappend kept $line
    }
    return "[join $kept \n]\n"
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

proc ::discount::report {netlist result coefficient tech output} {
    variable model
    variable upper
    variable lower

    set before 0.0
    foreach capacitor [dict get $netlist capacitors] {
        set before [expr {$before + [dict get $capacitor value]}]
    }
    set taken    0.0
    set expected 0.0
    foreach device [dict get $result devices] {
        set taken    [expr {$taken + [dict get $device removed]}]
        set expected [expr {$expected + [dict get $device expected]}]
    }
    set after [expr {$before - $taken}]

    set out {}
    lappend out "# Extraction discount of [dict get $netlist cell]" ""
    lappend out "| item | value |" "|---|---|"
    lappend out "| extracted netlist | [dict get $netlist path] |"
    lappend out "| discounted netlist | $output |"
    lappend out "| technology file | $tech |"
    lappend out "| $upper over $lower area coefficient | $coefficient aF/um2 |"
    lappend out "| $model devices | [llength [dict get $result devices]] |"
    lappend out "| expected plate terms | [femto $expected] fF |"
    lappend out "| removed | [femto $taken] fF |"
    if {$before > 0} {
        lappend out "| parasitic capacitance kept | [femto $after] of [femto $before] fF,\
            [format %.1f [expr {100.0 * $after / $before}]] % |"
    }
    lappend out ""

    lappend out "## Devices" ""
    lappend out "Found is the capacitance between the two plate nets, all pieces counted,\
        before the device's discount; remaining is what its nets keep after it."
    lappend out ""
    lappend out "| device | line | top plate | bottom plate | w um | l um | area um2 | expected fF | found fF | removed fF | remaining fF |"
    lappend out "|---|---:|---|---|---:|---:|---:|---:|---:|---:|---:|"
    foreach device [dict get $result devices] {
        set area [format %.2f [dict get $device area]]
        if {[dict get $device m] != 1} {
            append area " (m [format %g [dict get $device m]])"
        }
        lappend out [format "| %s | %d | %s | %s | %g | %g | %s | %s | %s | %s | %s |" \
            [dict get $device name] [dict get $device line] \
            [base [dict get $device top]] [base [dict get $device bottom]] \
            [dict get $device w] [dict get $device l] $area \
            [femto [dict get $device expected]] [femto [dict get $device found]] \
            [femto [dict get $device removed]] [femto [dict get $device remaining]]]
    }
    lappend out ""

    lappend out "## Capacitors changed" ""
    lappend out "| capacitor | line | nets | before fF | after fF |"
    lappend out "|---|---:|---|---:|---:|"
    foreach change [dict get $result changes] {
        set after [expr {[dict get $change after] == 0 ? "deleted" : [femto [dict get $change after]]}]
        lappend out [format "| %s | %d | %s %s | %s | %s |" \
            [dict get $change name] [dict get $change line] \
            [dict get $change a] [dict get $change b] \
            [femto [dict get $change value]] $after]
    }
    return "[join $out \n]\n"
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

proc ::discount::coefficient {tech} {
    variable upper
    variable lower
    return [::capacitor::overlap $tech $upper $lower]
}

# Both files are written only once everything has been read and worked out,
# and through temporary names, so an error leaves neither behind.
proc ::discount::run {input output report_path {tech ""}} {
    set input_full  [file normalize $input]
    set output_full [file normalize $output]
    set report_full [file normalize $report_path]
    if {$output_full eq $input_full || $report_full eq $input_full} {
        error "discount: an output would overwrite the extracted netlist $input"
    }
    if {$output_full eq $report_full} {
        error "discount: netlist and report are both $output"
    }
    if {$tech eq ""} {
        set tech [::kit::techfile]
    }

    set netlist     [parse $input]
    set coefficient [coefficient $tech]
    set result      [apply $netlist $coefficient]
    set netlist_text [text $netlist $result]
    set report_text  [report $netlist $result $coefficient $tech $output]

    set written {}
    if {[catch {
        foreach {path body} [list $output_full $netlist_text $report_full $report_text] {
            file mkdir [file dirname $path]
            set channel [open $path.part w]
            lappend written $path.part
            puts -nonewline $channel $body
            close $channel
        }
        file rename -force $output_full.part $output_full
        file rename -force $report_full.part $report_full
    } message]} {
        foreach path $written {
            file delete -force $path
        }
        error "discount: cannot write $output or $report_path: $message"
    }
    return $result
}
