# ---------------------------------------------------------------------------
# pool.tcl : ngspice runs shared over a count of workers
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval ::pool {
    variable running 0
    variable status  [dict create]
}

# Workers default to the cores that this process may use, which nproc
# reads from the affinity mask, so a run under taskset gets its share.
proc ::pool::workers {} {
    if {[info exists ::env(RONMUX_JOBS)] && $::env(RONMUX_JOBS) ne ""} {
        set count $::env(RONMUX_JOBS)
    } elseif {[catch {exec nproc} count]} {
        set count 1
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "RONMUX_JOBS must be a whole number of at least 1, not '$count'"
    }
    return $count
}

proc ::pool::start {index dir deck log} {
    variable running
    set command [list sh -c {cd "$1" && exec env OMP_NUM_THREADS=1 ngspice -b "$2" >"$3" 2>&1} \
        sh $dir $deck $log]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ::pool::finish $index $channel]
    incr running
}

proc ::pool::finish {index channel} {
    variable running
    variable status
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        dict set status $index $message
    } else {
        dict set status $index ""
    }
    incr running -1
}

# Run every job, a {dir deck log} triple, with at most count at a time.
# The result is the lines of each log in job order; any failed run, or a
# failure that ngspice reports in its log, is an error naming every one.
proc ::pool::run {jobs {count ""}} {
    variable running
    variable status
    if {$count eq ""} {
        set count [workers]
    }
    set running 0
    set status  [dict create]

    set next 0
    while {$next < [llength $jobs] || $running > 0} {
        while {$running < $count && $next < [llength $jobs]} {
            lassign [lindex $jobs $next] dir deck log
            file delete -force [file join $dir $log]
            start $next $dir $deck $log
            incr next
        }
        vwait ::pool::running
    }

    set failures {}
    set results  {}
    set index -1
    foreach job $jobs {
        lassign $job dir deck log
        incr index
        set message [dict get $status $index]
        if {$message ne ""} {
            lappend failures "ngspice failed in $dir: $message"
            lappend results {}
            continue
        }
        if {[catch {::ngspice::read_log [file join $dir $log]} lines]} {
            lappend failures $lines
            lappend results {}
            continue
        }
        lappend results $lines
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $results
}
