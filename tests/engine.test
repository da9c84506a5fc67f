# ---------------------------------------------------------------------------
# engine.test : kit, pool, gate curve, tables and command line
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ::engine_test {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}

source [file join $::engine_test::root ronmux engine.tcl]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc ::engine_test::case {name} {
    variable cases
    return [file join $cases $name]
}

proc ::engine_test::lines_of {name} {
    set channel [open [case $name] r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

proc ::engine_test::scratch {} {
    close [file tempfile path engine]
    file delete $path
    file mkdir $path
    return $path
}

# Environment variables set for one script, then put back.
proc ::engine_test::with_env {pairs script} {
    set saved {}
    foreach {name value} $pairs {
        if {[info exists ::env($name)]} {
            lappend saved $name [list 1 $::env($name)]
        } else {
            lappend saved $name [list 0 {}]
        }
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set failed [catch {uplevel 1 $script} result options]
    foreach {name entry} $saved {
        lassign $entry present value
        if {$present} {
            set ::env($name) $value
        } else {
            unset -nocomplain ::env($name)
        }
    }
    return -options $options $result
}

# Exit status and output of bin/ronmux in its own tclsh.
proc ::engine_test::command {args} {
    variable root
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $root bin ronmux] {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : $kind}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc ::engine_test::pool_jobs {folder names} {
    set jobs {}
    foreach name $names {
        set dir [file join $folder [file rootname $name]]
        file mkdir $dir
        file copy -force [case $name] $dir
        lappend jobs [list $dir $name run.log]
    }
    return $jobs
}

# ---------------------------------------------------------------------------
# Kit
# ---------------------------------------------------------------------------

test engine-kit-1.1 {the kit's models and technology file are found} -body {
    list [file tail [::kit::models]] [file tail [::kit::techfile]]
} -result {sky130.lib.spice sky130A.tech}

test engine-kit-1.2 {a kit that is not installed fails by its name} -body {
    ::engine_test::with_env {PDK nokit} {::kit::techfile}
} -returnCodes error -match glob -result {kit nokit is not installed: no folder */nokit}

test engine-kit-1.3 {no PDK_ROOT fails} -body {
    ::engine_test::with_env {PDK_ROOT ""} {::kit::models}
} -returnCodes error -result {PDK_ROOT is not set}

test engine-kit-1.4 {the corner header names the section, temperature and supply} -body {
    set header [::kit::header {name ss_1v62_m40 process ss vdd 1.62 temp -40}]
    list [regexp {\.lib \S+sky130.lib.spice ss\n} $header] [regexp {\.temp -40\n} $header] \
        [regexp {\.param vdd=1.62\n} $header]
} -result {1 1 1}

# ---------------------------------------------------------------------------
# Pool
# ---------------------------------------------------------------------------

test engine-pool-1.1 {three runs on two workers come back in job order} -body {
    set folder [::engine_test::scratch]
    set jobs [::engine_test::pool_jobs $folder {pool_divider.sp}]
    foreach copy {second third} {
        set dir [file join $folder $copy]
        file mkdir $dir
        file copy [::engine_test::case pool_divider.sp] $dir
        lappend jobs [list $dir pool_divider.sp run.log]
    }
    set found {}
    foreach lines [::pool::run $jobs 2] {
        lappend found [lsearch -inline -glob $lines {middle *}]
    }
    set found
} -cleanup {
    file delete -force $folder
} -result {{middle 0.5} {middle 0.5} {middle 0.5}}

test engine-pool-1.2 {a failed run fails the pool and names its folder} -body {
    set folder [::engine_test::scratch]
    ::pool::run [::engine_test::pool_jobs $folder {pool_divider.sp pool_broken.sp}] 2
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {ngspice failed in */pool_broken:*}

test engine-pool-1.3 {a deck that is missing fails} -body {
    set folder [::engine_test::scratch]
    ::pool::run [list [list $folder no_such_deck.sp run.log]] 1
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {ngspice failed in *}

test engine-pool-1.4 {a worker count that is not a whole number fails} -body {
    ::engine_test::with_env {RONMUX_JOBS two} {::pool::workers}
} -returnCodes error -result {RONMUX_JOBS must be a whole number of at least 1, not 'two'}

test engine-pool-1.5 {no workers fails} -body {
    ::engine_test::with_env {RONMUX_JOBS 0} {::pool::workers}
} -returnCodes error -result {RONMUX_JOBS must be a whole number of at least 1, not '0'}

# ---------------------------------------------------------------------------
# Gate curve
# ---------------------------------------------------------------------------

test engine-gate-1.1 {the curve is read in input order} -body {
    ::gatecurve::read [::engine_test::lines_of gate_log.txt] {0.10 0.15 0.20}
} -result {{0.10 1.715210e+00} {0.15 1.762010e+00} {0.20 1.809500e+00}}

test engine-gate-1.2 {a missing point fails} -body {
    ::gatecurve::read [::engine_test::lines_of gate_log.txt] {0.10 0.15 0.20 0.25}
} -returnCodes error -result {the log holds 3 gate points, the engine steps 4 inputs}

test engine-gate-1.3 {a garbled value fails} -body {
    ::gatecurve::read [::engine_test::lines_of gate_log_garbled.txt] {0.10 0.15 0.20}
} -returnCodes error -result {unparsed gate point line: gate_point 1.500000e-01 nan}

test engine-gate-1.4 {a gate below its input fails} -body {
    ::gatecurve::read [::engine_test::lines_of gate_log_below.txt] {0.10 0.15 0.20}
} -returnCodes error -result {gate at 0.149000e+00 V does not stand above the input of 0.15 V}

test engine-gate-1.5 {an input just past the slack from its point fails} -body {
    ::gatecurve::read [::engine_test::lines_of gate_log.txt] {0.10 0.1489 0.20}
} -returnCodes error -result {gate point at 1.500000e-01 V where 0.1489 V was expected}

test engine-gate-1.6 {an input just inside the slack is read at its point} -body {
    lindex [::gatecurve::read [::engine_test::lines_of gate_log.txt] {0.10 0.1491 0.20}] 1 0
} -result 0.1491

test engine-gate-1.7 {a switch with other ports fails} -body {
    ::gatecurve::ports_of [::engine_test::case gate_switch_ports.spice]
} -returnCodes error -match glob -result {*ronmux_sw has ports {in out phase2 phase2_b phase1 phase1_b vdd vss}, the engine drives*}

test engine-gate-1.8 {the staircase steps each input 1 ns into its period} -body {
    set lines [split [::gatecurve::staircase {0.10 0.15 0.20}] \n]
    list [llength $lines] [lindex $lines 2] [lindex $lines 3]
} -result [list 5 {+ 6.1e-08      0.10   6.11e-08     0.15} {+ 1.21e-07     0.15   1.211e-07    0.20}]

test engine-gate-1.9 {the deck reads the gate 37 ns after phase 2 of every period} -body {
    set folder [::engine_test::scratch]
    set job [::gatecurve::deck $folder {name tt_1v80_27 process tt vdd 1.8 temp 27} \
        {0.10 0.15} [file join $::engine_test::root cells ronmux_sw.spice]]
    set channel [open [file join {*}[lrange $job 0 1]] r]
    set text [read $channel]
    close $channel
    list [regexp {let last  = \(k\*6e-08 \+ 5.9e-08\)/1e-10} $text] \
        [regexp {Vphase2   phase2   0 pulse\(0     \{vdd\} 2.2e-08 } $text] \
        [regexp {tran 1e-10 1.2e-07} $text]
} -cleanup {
    file delete -force $folder
} -result {1 1 1}

# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

test engine-table-1.1 {rows are read against the curve} -body {
    ::tables::read [::engine_test::lines_of table_log.txt] {{0.10 1.715210} {0.15 1.762010} {0.20 1.809500}}
} -result {{0.10 1.715210 2.177e-03 5.000e-13} {0.15 1.762010 2.142e-03 6.000e-13} {0.20 1.809500 2.109e-03 7.000e-13}}

test engine-table-1.2 {a negative conductance fails} -body {
    ::tables::read [::engine_test::lines_of table_log_negative.txt] \
        {{0.10 1.715210} {0.15 1.762010} {0.20 1.809500}}
} -returnCodes error -result {conductance at 0.15 V is not positive: gn 2.142e-03 S, gp -1.530e-09 S}

test engine-table-1.3 {a gate that is not the curve's fails} -body {
    ::tables::read [::engine_test::lines_of table_log.txt] {{0.10 1.715210} {0.15 1.762} {0.20 1.809500}}
} -returnCodes error -match glob -result {conductance point at 0.15 V, gate 1.762010 V, where 0.15 V, gate 1.762 V*}

test engine-table-1.4 {a missing point fails} -body {
    ::tables::read [lrange [::engine_test::lines_of table_log.txt] 0 1] \
        {{0.10 1.715210} {0.15 1.762010} {0.20 1.809500}}
} -returnCodes error -result {the log holds 2 conductance points, the curve has 3}

test engine-table-1.5 {the drop is split evenly and the current is the half-difference} -body {
    set lines [split [::tables::points {{0.90 2.4}}] \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 6]
} -result {{alter vn_in dc = 0.900500} {alter vn_out dc = 0.899500} {let gn = (i(vn_out) - i(vn_in))/0.002}}

test engine-table-1.6 {the direct deck writes each device with its summed width and nf} -body {
    set folder [::engine_test::scratch]
    set job [::tables::deck $folder {name tt_1v80_27 process tt vdd 1.8 temp 27} {{0.90 2.4}} {2 4} direct]
    set channel [open [file join {*}[lrange $job 0 1]] r]
    set text [read $channel]
    close $channel
    list [regexp {sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2} $text] \
        [regexp {sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 nf=4} $text]
} -cleanup {
    file delete -force $folder
} -result {1 1}

# A run of the kit at two points, tt, a 1 mV drop across one reference
# finger of each kind, the NMOS gate at 1.8 V. By hand, R = 1/(k' W/L Vov):
# the 2/0.15 um NMOS at 0.1 V in, Vov about 1.25 V and k' of 100 to 300
# uA/V2, gives 200 to 600 ohm; the 6/0.15 um hvt PMOS at 1.7 V in, Vov
# about 1 V and k' of 30 to 90 uA/V2, gives 280 to 830 ohm. The bands are
# widened by half again, which still catches a factor of 2 and a swap.
test engine-table-2.1 {two operating points of the reference fingers at tt} -body {
    set folder [::engine_test::scratch]
    set curve {{0.10 1.8} {1.70 1.8}}
    set job [::tables::deck $folder {name tt_1v80_27 process tt vdd 1.8 temp 27} $curve]
    lassign [::tables::read [::ngspice::run {*}$job] $curve] low high
    lassign $low  - - gn_low gp_low
    lassign $high - - gn_high gp_high
    list [expr {1 / $gn_low > 200 && 1 / $gn_low < 900}] [expr {1 / $gp_high > 280 && 1 / $gp_high < 1250}] \
        [expr {$gn_low > $gn_high}] [expr {$gp_high > $gp_low}]
} -cleanup {
    file delete -force $folder
} -result {1 1 1 1}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

test engine-command-1.1 {mim returns the side of 1 pF} -body {
    set folder [::engine_test::scratch]
    lassign [::engine_test::command mim --c 1e-12 --build $folder] status output
    list $status [lindex [split $output \n] 0] [file exists [file join $folder sizing mim.sizes]] \
        [file exists [file join $folder sizing mim.md]]
} -cleanup {
    file delete -force $folder
} -result {0 {side_um      = 22.20} 1 1}

test engine-command-1.2 {mim returns the 250 fF unit} -body {
    set folder [::engine_test::scratch]
    lindex [split [lindex [::engine_test::command mim --c 250e-15 --build $folder] 1] \n] 0
} -cleanup {
    file delete -force $folder
} -result {side_um      = 11.02}

test engine-command-1.3 {bottom gives 10.7 fF over the substrate} -body {
    set folder [::engine_test::scratch]
    lassign [::engine_test::command bottom --w 24.36 --l 22.60 --over substrate --build $folder] status output
    list $status [lindex [split $output \n] end]
} -cleanup {
    file delete -force $folder
} -result {0 {c_bottom_ff   = 10.660}}

test engine-command-1.4 {bottom with the kit nokit fails} -body {
    set folder [::engine_test::scratch]
    ::engine_test::with_env {PDK nokit} {
        ::engine_test::command bottom --w 24.36 --l 22.60 --over met2 --build $folder
    }
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {ronmux: kit nokit is not installed*}}

test engine-command-1.5 {an unknown sub-command fails} -body {
    lindex [::engine_test::command widen] 0
} -result 1

test engine-command-1.6 {an option without its value fails} -body {
    ::engine_test::command mim --c
} -match glob -result {1 {ronmux: unexpected '--c'*}}

test engine-command-1.7 {a garbled number fails} -body {
    ::engine_test::command mim --c 1pF
} -result {1 {ronmux: --c needs a number, not '1pF'}}

test engine-command-2.1 {size with an unknown key stops at its line and writes nothing} -body {
    set folder [::engine_test::scratch]
    lassign [::engine_test::command size [::engine_test::case spec_unknown.spec] --build $folder] status output
    list $status [regexp {spec_unknown.spec:[0-9]+: } $output] [glob -nocomplain -directory $folder *]
} -cleanup {
    file delete -force $folder
} -result {1 1 {}}

test engine-command-2.2 {size with a garbled line stops at its line and writes nothing} -body {
    set folder [::engine_test::scratch]
    lassign [::engine_test::command size [::engine_test::case spec_unbalanced.spec] --build $folder] status output
    list $status [regexp {spec_unbalanced.spec:[0-9]+: } $output] [glob -nocomplain -directory $folder *]
} -cleanup {
    file delete -force $folder
} -result {1 1 {}}

test engine-command-2.3 {size with a missing spec file fails and writes nothing} -body {
    set folder [::engine_test::scratch]
    lassign [::engine_test::command size [file join $folder none.spec] --build $folder] status output
    list $status [glob -nocomplain -directory $folder *]
} -cleanup {
    file delete -force $folder
} -result {1 {}}

test engine-command-2.4 {size with the kit nokit fails and writes nothing} -body {
    set folder [::engine_test::scratch]
    set spec [file join $::engine_test::root specs ronmux8.spec]
    lassign [::engine_test::with_env {PDK nokit} {
        ::engine_test::command size $spec --build $folder
    }] status output
    list $status [string match {ronmux: kit nokit is not installed*} $output] \
        [glob -nocomplain -directory $folder *]
} -cleanup {
    file delete -force $folder
} -result {1 1 {}}

test engine-command-2.5 {size without a switch netlist fails and writes nothing} -body {
    set folder [::engine_test::scratch]
    set spec [file join $::engine_test::root specs ronmux8.spec]
    lassign [::engine_test::command size $spec --switch [file join $folder none.spice] --build $folder] \
        status output
    list $status $output [glob -nocomplain -directory $folder *]
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {ronmux: no switch netlist */none.spice} {}}

# ---------------------------------------------------------------------------
# Sizing run of the default spec
# ---------------------------------------------------------------------------

# These cases read what make wrote from specs/ronmux8.spec, and fail when
# the sizing run is missing.
proc ::engine_test::built {name} {
    variable root
    set path [file join $root build sizing $name]
    if {![file isfile $path]} {
        error "no $path; make runs the sizing engine first"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test engine-run-1.1 {prediction and direct sweep agree within 15 % at every corner and input} -body {
    set rows 0
    set outside {}
    foreach line [split [::engine_test::built ronmux8.agreement] \n] {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        lassign $line corner input predicted direct error
        if {![string is double -strict $error]} {
            error "unparsed agreement line: $line"
        }
        incr rows
        if {abs($error) > 15} {
            lappend outside "$corner $input $error"
        }
    }
    list $rows $outside
} -result {693 {}}

test engine-run-1.2 {one table of 33 inputs for each of the 21 corners} -body {
    set folder [file join $::engine_test::root build tables]
    set counts {}
    foreach corner [::spec::corners [::spec::read [file join $::engine_test::root specs ronmux8.spec]]] {
        set channel [open [file join $folder [dict get $corner name].ron] r]
        set count 0
        foreach line [split [read $channel] \n] {
            if {[string trim $line] ne "" && [string index [string trim $line] 0] ne "#"} {
                incr count
            }
        }
        close $channel
        lappend counts $count
    }
    list [llength $counts] [lsort -unique $counts]
} -result {21 33}

test engine-run-1.3 {the report names the sizes, the worst corner and input and the table} -body {
    set text [::engine_test::built ronmux8.md]
    list [regexp {\| XMN \| sky130_fd_pr__nfet_01v8 \| [0-9]+ \|} $text] \
        [regexp {greatest at [a-z]+_[0-9]v[0-9]+_m?[0-9]+ and [0-9.]+ V input} $text] \
        [llength [regexp -all -inline -line {^\| [a-z]+_[0-9]v[0-9]+_m?[0-9]+ \|} $text]]
} -result {1 1 21}

test engine-run-1.4 {the hand charge-sharing point lies in its band} -body {
    set sizes [::sizes::read [file join $::engine_test::root build sizing ronmux8.sizes]]
    set ratio [dict get $sizes hand_ratio]
    expr {$ratio >= 1 - $::chargeshare::below && $ratio <= 1 + $::chargeshare::above}
} -result 1

cleanupTests
