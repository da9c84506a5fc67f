# ---------------------------------------------------------------------------
# netlist.tcl : logical cards of a SPICE netlist
# ---------------------------------------------------------------------------

namespace eval ::netlist {}

proc ::netlist::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Cards of the given lines as dicts of first line, every line number and
# joined text. Blank and comment lines belong to no card and are skipped,
# because ngspice joins a continuation to the card above a comment.
proc ::netlist::spans {path lines} {
    set cards {}
    set number 0
    foreach line $lines {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        if {[string index $trimmed 0] eq "+"} {
            if {[llength $cards] == 0} {
                error "$path line $number continues no line"
            }
            set card [lindex $cards end]
            dict lappend card lines $number
            dict append card text " [string trim [string range $trimmed 1 end]]"
            lset cards end $card
            continue
        }
        lappend cards [dict create first $number lines [list $number] text $trimmed]
    }
    return $cards
}

# Cards of a netlist file as {number text} pairs
proc ::netlist::cards {path} {
    set cards {}
    foreach card [spans $path [split [read_text $path] \n]] {
        lappend cards [list [dict get $card first] [dict get $card text]]
    }
    return $cards
}
