# ---------------------------------------------------------------------------
# harness.test : miss list, outcomes and exit status of all.tcl
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

set testFolder    [file dirname [file normalize [info script]]]
set caseFolder    [file join $testFolder cases]
set scratchFolder [file join [file dirname $testFolder] build tests harness.[pid]]

if {[info commands ::harness::readMisses] eq ""} {
    source [file join $testFolder all.tcl]
}

# ---------------------------------------------------------------------------
# Runner in a scratch folder
# ---------------------------------------------------------------------------

# A copy of all.tcl runs in its own tclsh beside the given cases, so that
# its exit status is seen. An empty miss list name leaves tests/misses out.
proc runSuite {testFiles missList} {
    global testFolder caseFolder scratchFolder
    file delete -force $scratchFolder
    file mkdir $scratchFolder
    file copy [file join $testFolder all.tcl] $scratchFolder
    foreach name $testFiles {
        file copy [file join $caseFolder $name] $scratchFolder
    }
    if {$missList ne ""} {
        file copy [file join $caseFolder $missList] [file join $scratchFolder misses]
    }

    set status 0
    set command [list [info nameofexecutable] [file join $scratchFolder all.tcl]]
    if {[catch {exec {*}$command 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : $kind}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    file delete -force $scratchFolder
    return [list $status [lindex [split [string trimright $output \n] \n] end]]
}

# ---------------------------------------------------------------------------
# Miss list reader
# ---------------------------------------------------------------------------

test harness-1.1 {a miss list with comments, blank lines and a tab} -body {
    ::harness::readMisses [file join $caseFolder misses_good]
} -result {case-1.1 {reason after three spaces} case-1.2 {reason after a tab, with # inside}}

test harness-1.2 {an empty miss list} -body {
    ::harness::readMisses [file join $caseFolder misses_empty]
} -result {}

test harness-1.3 {a garbled miss list fails with its line} -body {
    ::harness::readMisses [file join $caseFolder misses_garbled]
} -returnCodes error -match glob -result {*misses_garbled:6: expected 'TESTNAME  reason'*}

test harness-1.4 {a missing miss list fails} -body {
    ::harness::readMisses [file join $caseFolder no_such_list]
} -returnCodes error -match glob -result {couldn't open*}

test harness-1.5 {a test listed twice fails} -body {
    ::harness::readMisses [file join $caseFolder misses_twice]
} -returnCodes error -match glob -result {*misses_twice:6: case-1.2 is listed twice}

test harness-1.6 {the project's miss list reads} -body {
    dict size [::harness::readMisses [file join $testFolder misses]]
} -match regexp -result {^[0-9]+$}

# ---------------------------------------------------------------------------
# Classification
# ---------------------------------------------------------------------------

test harness-2.1 {listed failures are misses, unlisted ones are not} -body {
    ::harness::classify {{a fail} {b fail} {c pass} {d skip}} {a why}
} -result {passed c misses a unlisted b fixed {} notrun {}}

test harness-2.2 {a listed test that passes or was not run is reported} -body {
    ::harness::classify {{a pass}} {a why b why}
} -result {passed a misses {} unlisted {} fixed a notrun b}

test harness-2.3 {a test held back by a constraint counts as a failure} -body {
    ::harness::classify {{a held} {b held}} {a why}
} -result {passed {} misses a unlisted b fixed {} notrun {}}

# ---------------------------------------------------------------------------
# Exit status and last line
# ---------------------------------------------------------------------------

test harness-3.1 {a listed miss does not fail the run} -body {
    runSuite suite_mixed.test misses_suite
} -result {0 {1 passed, 1 failed}}

test harness-3.2 {a listed miss that passes does not fail the run} -body {
    runSuite suite_mixed.test misses_good
} -result {0 {1 passed, 1 failed}}

test harness-3.3 {an unlisted failure fails the run} -body {
    runSuite suite_mixed.test misses_empty
} -result {1 {1 passed, 1 failed}}

test harness-3.4 {a garbled miss list fails the run} -body {
    runSuite suite_mixed.test misses_garbled
} -result {1 {0 passed, 1 failed}}

test harness-3.5 {a missing miss list fails the run} -body {
    runSuite suite_mixed.test {}
} -result {1 {0 passed, 1 failed}}

test harness-3.6 {a test file that can't be sourced fails the run} -body {
    runSuite suite_broken.test misses_empty
} -result {1 {1 passed, 1 failed}}

test harness-3.7 {a test held back by a constraint fails the run} -body {
    runSuite suite_held.test misses_empty
} -result {1 {0 passed, 1 failed}}

cleanupTests
