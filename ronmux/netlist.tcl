# ---------------------------------------------------------------------------
# netlist.tcl : logical cards of a SPICE netlist
# ---------------------------------------------------------------------------

namespace eval ::netlist {}

# Cards as {number text} pairs. Blank and comment lines are dropped first,
# because ngspice joins a continuation to the card above a comment.
proc ::netlist::cards {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} {
                error "$path line $number continues no line"
            }
            lassign [lindex $cards end] first previous
            lset cards end [list $first "$previous [string trim [string range $line 1 end]]"]
        } else {
            lappend cards [list $number $line]
        }
    }
    return $cards
}
