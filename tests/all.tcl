# ---------------------------------------------------------------------------
# all.tcl : tcltest runner with the list of known misses
# ---------------------------------------------------------------------------

package require Tcl     8.6
package require tcltest 2.5

namespace eval ::harness {
    variable results {}
}

# ---------------------------------------------------------------------------
# Miss list
# ---------------------------------------------------------------------------

proc ::harness::readMisses {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set misses [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([A-Za-z0-9_.:-]+)\s+(\S.*)$} $line -> name reason]} {
            error "$path:$number: expected 'TESTNAME  reason', got '$line'"
        }
        if {[dict exists $misses $name]} {
            error "$path:$number: $name is listed twice"
        }
        dict set misses $name $reason
    }
    return $misses
}

# ---------------------------------------------------------------------------
# Outcomes
# ---------------------------------------------------------------------------

# A test chosen by -match and -skip that neither passes nor fails was held
# back by a constraint. It counts as a failure, since a test that can't run
# is never a pass.
proc ::harness::chosen {name} {
    foreach pattern [::tcltest::skip] {
        if {[string match $pattern $name]} {
            return 0
        }
    }
    foreach pattern [::tcltest::match] {
        if {[string match $pattern $name]} {
            return 1
        }
    }
    return 0
}

proc ::harness::classify {results misses} {
    set sorted [dict create passed {} misses {} unlisted {} fixed {} notrun {}]
    set seen {}
    foreach result $results {
        lassign $result name outcome
        lappend seen $name
        set listed [dict exists $misses $name]
        switch -- $outcome {
            pass {
                dict lappend sorted passed $name
                if {$listed} {
                    dict lappend sorted fixed $name
                }
            }
            fail - held {
                dict lappend sorted [expr {$listed ? "misses" : "unlisted"}] $name
            }
        }
    }
    foreach name [dict keys $misses] {
        if {$name ni $seen} {
            dict lappend sorted notrun $name
        }
    }
    return $sorted
}

# tcltest keeps only counts, so each test is wrapped and its outcome read
# from the change in those counts.
if {[info commands ::tcltest::harnessTest] eq ""} {
    rename ::tcltest::test ::tcltest::harnessTest
    proc ::tcltest::test {name args} {
        variable numTests
        set passed $numTests(Passed)
        set failed $numTests(Failed)
        catch {uplevel 1 [list ::tcltest::harnessTest $name {*}$args]} result options
        if {$numTests(Failed) > $failed} {
            set outcome fail
        } elseif {$numTests(Passed) > $passed} {
            set outcome pass
        } elseif {[::harness::chosen $name]} {
            set outcome held
        } else {
            set outcome skip
        }
        lappend ::harness::results [list $name $outcome]
        return -options $options $result
    }
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

proc ::harness::main {argv} {
    variable results
    set folder [file dirname [file normalize [info script]]]
    set broken 0
    set status 0

    if {[catch {
        set misses [readMisses [file join $folder misses]]
        ::tcltest::configure {*}$argv
        set ::tcltest::testSingleFile false

        foreach file [lsort [glob -nocomplain -directory $folder *.test]] {
            puts [file tail $file]
            if {[catch {uplevel #0 [list source -encoding utf-8 $file]} message]} {
                puts "test file error: [file tail $file]: $message"
                incr broken
            }
        }

        set sorted [classify $results $misses]
        foreach result $results {
            lassign $result name outcome
            if {$outcome eq "held"} {
                puts "held back by a constraint: $name"
            }
        }
        foreach name [dict get $sorted fixed] {
            puts "listed miss now passes, remove it from tests/misses: $name"
        }
        foreach name [dict get $sorted notrun] {
            puts "listed miss not run: $name"
        }
        foreach name [dict get $sorted unlisted] {
            puts "unlisted failure: $name"
        }
        set listed   [dict get $sorted misses]
        set unlisted [dict get $sorted unlisted]
        puts "misses: [expr {[llength $listed] ? [join $listed { }] : {none}}]"
        set failed [expr {[llength $listed] + [llength $unlisted] + $broken}]
        puts "[llength [dict get $sorted passed]] passed, $failed failed"
        if {[llength $unlisted] || $broken} {
            set status 1
        }
    } message]} {
        puts "harness error: $message"
        set passed [llength [lsearch -all -index 1 $results pass]]
        set failed [llength [lsearch -all -index 1 -regexp $results {^(fail|held)$}]]
        incr failed [expr {$broken + 1}]
        puts "$passed passed, $failed failed"
        set status 1
    }
    flush stdout
    return $status
}

# Test files source this one for its procedures, and then it must not run.
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    exit [::harness::main $::argv]
}
