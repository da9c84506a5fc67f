# ---------------------------------------------------------------------------
# mc500.tcl : report of the mismatch samples of make mc500
# ---------------------------------------------------------------------------

namespace eval ::mc500 {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # bench, figure, unit, and whether its worst is the largest magnitude
    # or the least value
    variable figures {
        pedestal pedestal mV magnitude
        bbm      gap_ns   ns least
    }

    # samples of the pedestal_mc row in CI, the first seeds of the same draw
    variable ci_samples 40

    variable usage "tclsh benches/mc500.tcl FOLDER CORNERS SAMPLES SECONDS COMMAND"
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# Corner and seed of a run folder from the first line of its header, as
# signoff writes it: "* tt sample 12", or "* tt" for a nominal run
proc ::mc500::point {folder} {
    set path [file join $folder header.spice]
    if {![file isfile $path]} {
        error "run folder $folder has no header.spice"
    }
    set channel [open $path r]
    set first [gets $channel]
    close $channel
    if {[regexp {^\* (\S+) sample ([0-9]+)\s*$} $first -> corner seed]} {
        return [list $corner $seed]
    }
    if {[regexp {^\* (\S+)\s*$} $first -> corner]} {
        return [list $corner ""]
    }
    error "$path begins with '$first', not the corner and sample of a run"
}

# The value of one figure in a run's output, which must be printed once
proc ::mc500::value {path figure} {
    if {![file isfile $path]} {
        error "no output $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set found {}
    foreach line $lines {
        if {[regexp "^$figure = (\\S+)\\s*\$" $line -> text]} {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
                error "$path gives $figure = $text"
            }
            lappend found [expr {double($text)}]
        }
    }
    if {[llength $found] != 1} {
        error "$path gives $figure [llength $found] times, not once"
    }
    return [lindex $found 0]
}

# Every run of a bench under the folder, as a dict of corner to a dict of
# seed to value; the nominal run has the seed "".
proc ::mc500::collect {folder bench figure} {
    set runs [dict create]
    set bench_folder [file join $folder $bench]
    if {![file isdirectory $bench_folder]} {
        error "no runs of bench $bench in $folder"
    }
    foreach run [lsort [glob -nocomplain -type d -directory $bench_folder *]] {
        lassign [point $run] corner seed
        if {[dict exists $runs $corner $seed]} {
            error "two runs of $bench at $corner, seed '$seed'"
        }
        dict set runs $corner $seed [value [file join $run command.log] $figure]
    }
    return $runs
}

# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------

# Mean, sample sigma, and the worst sample with its seed, the first of equal
# ones in seed order
proc ::mc500::statistics {samples pick} {
    set count [dict size $samples]
    if {$count < 2} {
        error "a statistic needs two samples at least, not $count"
    }
    set sum 0.0
    dict for {seed value} $samples {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    set worst ""
    foreach seed [lsort -integer [dict keys $samples]] {
        set value [dict get $samples $seed]
        set squares [expr {$squares + ($value - $mean) ** 2}]
        switch -- $pick {
            magnitude {set worse [expr {$worst eq "" || abs($value) > abs([lindex $worst 1])}]}
            least     {set worse [expr {$worst eq "" || $value < [lindex $worst 1]}]}
            default   {error "no pick $pick"}
        }
        if {$worse} {
            set worst [list $seed $value]
        }
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [dict create count $count mean $mean sigma $sigma \
        worst_seed [lindex $worst 0] worst [lindex $worst 1]]
}

# The samples of seeds 1 to count
proc ::mc500::first {samples count} {
    set chosen [dict create]
    for {set seed 1} {$seed <= $count} {incr seed} {
        if {[dict exists $samples $seed]} {
            dict set chosen $seed [dict get $samples $seed]
        }
    }
    return $chosen
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

proc ::mc500::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short=7 HEAD} hash]} {
        error "cannot name the commit of $root: $hash"
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes]} {
        error "cannot read the state of $root: $changes"
    }
    return [list $hash [expr {$changes ne ""}]]
}

proc ::mc500::number {value} {
    return [format %.4f $value]
}

# Mean, sigma and mean -+ 3 sigma, as table cells
proc ::mc500::spread {statistics} {
    set mean  [dict get $statistics mean]
    set sigma [dict get $statistics sigma]
    return [list [number $mean] [number $sigma] [number [expr {$mean - 3 * $sigma}]] \
        [number [expr {$mean + 3 * $sigma}]]]
}

proc ::mc500::report {folder corners samples seconds command} {
    variable figures
    variable ci_samples

    lassign [commit] hash changed
    set subset [expr {min($samples, $ci_samples)}]
    set runs 0
    set tables {}
    set missing {}
    foreach {bench figure unit pick} $figures {
        set collected [collect $folder $bench $figure]
        foreach corner $corners {
            if {![dict exists $collected $corner]} {
                error "no run of bench $bench at $corner in $folder"
            }
            set all     [dict get $collected $corner]
            set nominal "not run"
            if {[dict exists $all ""]} {
                set nominal [number [dict get $all ""]]
            }
            set drawn   [dict remove $all ""]
            incr runs [dict size $all]
            for {set seed 1} {$seed <= $samples} {incr seed} {
                if {![dict exists $drawn $seed]} {
                    lappend missing "$bench at $corner, seed $seed"
                }
            }
            set every [statistics $drawn $pick]
            set early [statistics [first $drawn $subset] $pick]
            lappend tables [list $bench.$figure $unit $corner $nominal $every $early]
        }
    }
    if {[llength $missing]} {
        error "[llength $missing] samples gave no value, the first being [lindex $missing 0]"
    }

    set lines {}
    lappend lines "# Mismatch samples of ronmux8" ""
    lappend lines "Run of commit $hash[expr {$changed ? ", with changes not committed" : ""}]:\
        `$command`, runs in $folder. Seeds 1 to $samples at each corner, the seeds of CI's\
        pedestal_mc row being 1 to $ci_samples. $runs runs took [format %.0f $seconds] s\
        of wall time, [format %.1f [expr {$seconds / $runs}]] s per run." ""
    lappend lines "Mean, sample sigma and the worst sample with its seed are given in the following\
        table, over all $samples samples and over the first $subset. The worst pedestal is the\
        largest magnitude, and the worst gap the least." ""
    lappend lines "| figure | corner | nominal | samples | mean | sigma | mean - 3 sigma | mean + 3 sigma | worst | seed | first $subset: mean | sigma | mean - 3 sigma | mean + 3 sigma |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach table $tables {
        lassign $table name unit corner nominal every early
        set row [list "$name ($unit)" $corner $nominal [dict get $every count]]
        lappend row {*}[spread $every]
        lappend row [number [dict get $every worst]] [dict get $every worst_seed]
        lappend row {*}[spread $early]
        lappend lines "| [join $row { | }] |"
    }
    return $lines
}

proc ::mc500::main {arguments} {
    variable usage
    if {[llength $arguments] != 5} {
        error "usage: $usage"
    }
    lassign $arguments folder corners samples seconds command
    if {![string is integer -strict $samples] || $samples < 2} {
        error "samples must be a whole number of 2 or more, not $samples"
    }
    if {![string is double -strict $seconds] || $seconds < 0} {
        error "seconds must be a number of 0 or more, not $seconds"
    }
    puts [join [report $folder [split $corners ,] $samples $seconds $command] \n]
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::mc500::main $::argv} message]} {
        puts stderr "mc500: $message"
        exit 1
    }
}
