# ---------------------------------------------------------------------------
# ngspice.tcl : batch ngspice runs in their own folders
# ---------------------------------------------------------------------------

namespace eval ::ngspice {
    variable failures {\merror\M|timestep too small|singular matrix|aborted|no convergence}
}

# The init file sets the sky130 compatibility mode and one thread, and is
# read from the run folder.
proc ::ngspice::init {dir} {
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set ngbehavior=hsa"
    puts $channel "set ng_nomodcheck"
    puts $channel "set num_threads=1"
    close $channel
}

# Run deck in dir, writing log there. The result is the log's lines; any
# failure that ngspice reports in them is an error.
proc ::ngspice::run {dir deck log} {
    file delete -force [file join $dir $log]
    set here [pwd]
    cd $dir
    set failed [catch {exec env OMP_NUM_THREADS=1 ngspice -b $deck >& $log} message]
    cd $here
    if {$failed} {
        error "ngspice failed in $dir: $message"
    }

    return [read_log [file join $dir $log]]
}

# Lines of a run's log; a failure that ngspice reports in them is an error.
proc ::ngspice::read_log {path} {
    variable failures

    if {![file isfile $path]} {
        error "ngspice wrote no log $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines {
        if {[regexp -nocase $failures $line]} {
            error "ngspice reported a failure in $path: [string trim $line]"
        }
    }
    return $lines
}
