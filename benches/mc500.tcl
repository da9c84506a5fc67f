# ---------------------------------------------------------------------------
# mc500.tcl : corner runs and report of make mc500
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

    # lines of the stamp that a finished corner leaves in its folder
    variable stamp_keys {corner commit changed seconds status command}

    variable usage "tclsh benches/mc500.tcl run CORNER SAMPLES JOBS FOLDER | report SAMPLES FOLDER..."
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

# Every run of a bench under the corner folders, as a dict of corner to a
# dict of seed to value; the nominal run has the seed "". signoff puts the
# runs of a call in the folder spec below its --out folder.
proc ::mc500::collect {folders bench figure} {
    set runs [dict create]
    foreach folder $folders {
        set bench_folder [file join $folder spec $bench]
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
    }
    return $runs
}

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

# The 500 samples of one corner take about 4 core-hours, so each corner is
# one call of signoff in a folder of its own, and the stamp it leaves lets
# make take the run up again at the first corner without one.
proc ::mc500::run {corner samples jobs folder} {
    variable stamp_keys
    lassign [commit] hash changed
    set command [list signoff sim signoff/ronmux8.toml pedestal bbm --corner $corner \
        --samples $samples -j $jobs --out $folder]

    file delete -force [file join $folder stamp]
    set start [clock seconds]
    set status 0
    if {[catch {exec {*}$command >& $folder.log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "signoff sim at $corner did not run: $message"
        }
        set status [lindex $code 2]
    }
    set seconds [expr {[clock seconds] - $start}]

    set channel [open [file join $folder stamp] w]
    foreach key $stamp_keys value [list $corner $hash $changed $seconds $status [join $command]] {
        puts $channel "$key $value"
    }
    close $channel
    return $status
}

# The stamp of a corner folder as a dict, every key once and in order
proc ::mc500::stamp {folder} {
    variable stamp_keys
    set path [file join $folder stamp]
    if {![file isfile $path]} {
        error "$folder has no stamp, so its call of signoff did not finish"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[llength $lines] != [llength $stamp_keys]} {
        error "$path has [llength $lines] lines, not [llength $stamp_keys]"
    }
    set stamp [dict create]
    foreach line $lines key $stamp_keys {
        if {![regexp {^(\S+) (\S.*)$} $line -> name value] || $name ne $key} {
            error "$path gives '$line' where $key was expected"
        }
        dict set stamp $key $value
    }
    foreach key {changed seconds status} {
        if {![string is integer -strict [dict get $stamp $key]] || [dict get $stamp $key] < 0} {
            error "$path gives $key [dict get $stamp $key], not a whole number"
        }
    }
    return $stamp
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

proc ::mc500::report {samples folders} {
    variable figures
    variable ci_samples

    set stamps {}
    set corners {}
    foreach folder $folders {
        set stamp [stamp $folder]
        set corner [dict get $stamp corner]
        if {$corner in $corners} {
            error "two folders hold corner $corner"
        }
        lappend stamps $stamp
        lappend corners $corner
    }

    set subset [expr {min($samples, $ci_samples)}]
    set counts [dict create]
    set tables {}
    set missing {}
    foreach {bench figure unit pick} $figures {
        set collected [collect $folders $bench $figure]
        foreach corner [dict keys $collected] {
            if {$corner ni $corners} {
                error "runs of bench $bench at $corner, which no stamp names"
            }
        }
        foreach corner $corners {
            if {![dict exists $collected $corner]} {
                error "no run of bench $bench at $corner"
            }
            set all     [dict get $collected $corner]
            set nominal "not run"
            if {[dict exists $all ""]} {
                set nominal [number [dict get $all ""]]
            }
            set drawn   [dict remove $all ""]
            dict incr counts $corner [dict size $all]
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
    lappend lines "Seeds 1 to $samples at each corner, the seeds of CI's pedestal_mc row being\
        1 to $ci_samples. Each corner was run by its own call of signoff, as the following\
        table gives with the wall time of the call." ""
    lappend lines "| corner | commit | command | runs | wall time, s | s per run | signoff status |"
    lappend lines "|---|---|---|---|---|---|---|"
    foreach stamp $stamps {
        set corner  [dict get $stamp corner]
        set runs    [dict get $counts $corner]
        set seconds [dict get $stamp seconds]
        set hash    [dict get $stamp commit]
        if {[dict get $stamp changed]} {
            append hash ", with changes not committed"
        }
        lappend lines "| $corner | $hash | `[dict get $stamp command]` | $runs | $seconds\
            | [format %.1f [expr {double($seconds) / $runs}]] | [dict get $stamp status] |"
    }
    lappend lines ""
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

# Corners whose call of signoff failed, where a row failed or a run did not
proc ::mc500::failures {folders} {
    set failed {}
    foreach folder $folders {
        set stamp [stamp $folder]
        if {[dict get $stamp status] != 0} {
            lappend failed "[dict get $stamp corner] (status [dict get $stamp status])"
        }
    }
    return $failed
}

proc ::mc500::whole {name text least} {
    if {![string is integer -strict $text] || $text < $least} {
        error "$name must be a whole number of $least or more, not $text"
    }
}

# The report is printed even where signoff failed at a corner, and the
# command then exits 1.
proc ::mc500::main {arguments} {
    variable root
    variable usage

    # folders are named from the project's root, as make names them
    cd $root
    set action [lindex $arguments 0]
    switch -- $action {
        run {
            if {[llength $arguments] != 5} {
                error "usage: $usage"
            }
            lassign [lrange $arguments 1 end] corner samples jobs folder
            whole samples $samples 2
            whole jobs $jobs 1
            file mkdir $folder
            run $corner $samples $jobs $folder
            return 0
        }
        report {
            if {[llength $arguments] < 3} {
                error "usage: $usage"
            }
            set samples [lindex $arguments 1]
            whole samples $samples 2
            set folders [lrange $arguments 2 end]
            puts [join [report $samples $folders] \n]
            set failed [failures $folders]
            if {[llength $failed]} {
                error "signoff failed at [join $failed {, }]; see the log beside each folder"
            }
            return 0
        }
    }
    error "usage: $usage"
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::mc500::main $::argv} message]} {
        puts stderr "mc500: $message"
        exit 1
    }
}
