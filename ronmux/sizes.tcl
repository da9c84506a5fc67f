# ---------------------------------------------------------------------------
# sizes.tcl : name = number files of the sizing engine
# ---------------------------------------------------------------------------

namespace eval ::sizes {}

proc ::sizes::finite {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    if {[catch {expr {abs($text) < 1e300}} small]} {
        return 0
    }
    return $small
}

# Lines of name = number pairs, names aligned.
proc ::sizes::lines {pairs} {
    set width 0
    foreach {name value} $pairs {
        set width [expr {max($width, [string length $name])}]
    }
    set lines {}
    foreach {name value} $pairs {
        if {![regexp {^[a-z][a-z0-9_]*$} $name] || ![finite $value]} {
            error "not a name = number pair: '$name' '$value'"
        }
        lappend lines [format "%-*s = %s" $width $name $value]
    }
    return $lines
}

proc ::sizes::write {path title pairs} {
    set text [lines $pairs]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# $title, written by the ronmux sizing engine"
    puts $channel [join $text \n]
    close $channel
}

# Pairs of a sizes file as a dict. A line that is not a comment, blank or
# name = number, or a name given twice, is an error with file and line.
proc ::sizes::read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read sizes file $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set pairs  [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([a-z][a-z0-9_]*)\s*=\s*(\S+)$} $line -> name value] || ![finite $value]} {
            error "$path:$number: not a name = number line: $line"
        }
        if {[dict exists $pairs $name]} {
            error "$path:$number: $name is given twice"
        }
        dict set pairs $name $value
    }
    return $pairs
}
