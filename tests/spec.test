# ---------------------------------------------------------------------------
# spec.test : spec file reader, corner list and sweep inputs
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ::spec_test {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable cases   [file join $root tests cases]
    variable default [file join $root specs ronmux8.spec]
}

source [file join $::spec_test::root ronmux spec.tcl]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc ::spec_test::case {name} {
    variable cases
    return [file join $cases $name]
}

proc ::spec_test::scratch {} {
    close [file tempfile path spec]
    file delete $path
    file mkdir $path
    return $path
}

namespace eval ::spec_test {
    variable folder [scratch]
    variable count  0
}

proc ::spec_test::lines {} {
    variable default
    set channel [open $default r]
    set text [read $channel]
    close $channel
    return [split [string trimright $text \n] \n]
}

# Line of key in the default file, found by its leading word.
proc ::spec_test::line_of {key} {
    set index [lsearch -regexp [lines] "^$key\\s"]
    if {$index < 0} {
        error "no line for $key in the default spec file"
    }
    return [expr {$index + 1}]
}

# The default file with the line of each key replaced by the key and its
# value, in a file of its own in the scratch folder. A raw value is written
# as it stands, for garbled lines.
proc ::spec_test::variant {replacements {raw 0}} {
    variable folder
    variable count
    set lines [lines]
    dict for {key value} $replacements {
        if {!$raw} {
            set value [list $value]
        }
        lset lines [line_of $key]-1 [format "%-11s %s" $key $value]
    }
    set path [file join $folder variant[incr count].spec]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# The key's value read back, or the error with the file's path put as VARIANT.
proc ::spec_test::outcome {key value {extra {}} {raw 0}} {
    set path [variant [dict merge $extra [list $key $value]] $raw]
    if {[catch {::spec::read $path} result]} {
        if {[string first "$path:" $result] != 0} {
            return "no path at the start: $result"
        }
        return "VARIANT:[string range $result [string length $path:] end]"
    }
    return [dict get $result $key]
}

proc ::spec_test::names {corners} {
    return [lmap corner $corners {dict get $corner name}]
}

# ---------------------------------------------------------------------------
# Default spec
# ---------------------------------------------------------------------------

test spec-1.1 {the default spec reads with its values} -body {
    ::spec::read $::spec_test::default
} -result {channels 8 vdd {1.62 1.98} temp {-40 125} process {tt ss ff sf fs} vin {0.1 1.7} ron_max 1000 ron_margin 0.3 c_sample 1.0e-12 mim_units 4 decap 4.0e-12}

test spec-1.2 {keys in another order, with an indented comment, read the same} -body {
    expr {[::spec::read [::spec_test::case spec_order.spec]] eq [::spec::read $::spec_test::default]}
} -result 1

test spec-1.3 {21 corners, the typical one first} -body {
    set corners [::spec::corners [::spec::read $::spec_test::default]]
    list [llength $corners] [::spec_test::names $corners]
} -result {21 {tt_1v80_27 tt_1v62_m40 tt_1v62_125 tt_1v98_m40 tt_1v98_125 ss_1v62_m40 ss_1v62_125 ss_1v98_m40 ss_1v98_125 ff_1v62_m40 ff_1v62_125 ff_1v98_m40 ff_1v98_125 sf_1v62_m40 sf_1v62_125 sf_1v98_m40 sf_1v98_125 fs_1v62_m40 fs_1v62_125 fs_1v98_m40 fs_1v98_125}}

test spec-1.4 {a corner holds its name, process, supply and temperature} -body {
    set corners [::spec::corners [::spec::read $::spec_test::default]]
    list [lindex $corners 0] [lindex $corners 7]
} -result {{name tt_1v80_27 process tt vdd 1.8 temp 27} {name ss_1v98_m40 process ss vdd 1.98 temp -40}}

test spec-1.5 {33 sweep inputs from 0.10 to 1.70 V} -body {
    set inputs [::spec::inputs [::spec::read $::spec_test::default]]
    list [llength $inputs] $inputs
} -result {33 {0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.35 1.40 1.45 1.50 1.55 1.60 1.65 1.70}}

test spec-1.6 {corners follow the spec's process order} -body {
    set spec [::spec::read [::spec_test::variant {process {fs tt}}]]
    ::spec_test::names [::spec::corners $spec]
} -result {tt_1v80_27 fs_1v62_m40 fs_1v62_125 fs_1v98_m40 fs_1v98_125 tt_1v62_m40 tt_1v62_125 tt_1v98_m40 tt_1v98_125}

test spec-1.7 {a typical corner that the ranges repeat is kept once, first} -body {
    set spec [::spec::read [::spec_test::variant {process {ss tt} vdd {1.8 1.98} temp {27 125}}]]
    ::spec_test::names [::spec::corners $spec]
} -result {tt_1v80_27 ss_1v80_27 ss_1v80_125 ss_1v98_27 ss_1v98_125 tt_1v80_125 tt_1v98_27 tt_1v98_125}

test spec-1.8 {two supplies that round to one name fail} -body {
    ::spec::corners {process {ss} vdd {1.799 1.801} temp {-40 125}}
} -returnCodes error -result {spec: corners at 1.799 V -40 C and 1.801 V -40 C share the name ss_1v80_m40}

test spec-1.9 {inputs of a narrower range} -body {
    ::spec::inputs [::spec::read [::spec_test::variant {vin {0 0.2}}]]
} -result {0.00 0.05 0.10 0.15 0.20}

test spec-1.10 {reading, passing or failing, writes nothing beside the spec file} -setup {
    set ::spec_test::paths [list [::spec_test::variant {}] [::spec_test::variant {decap 1}]]
    set ::spec_test::before [lsort [glob -directory $::spec_test::folder *]]
} -body {
    ::spec::read [lindex $::spec_test::paths 0]
    catch {::spec::read [lindex $::spec_test::paths 1]}
    expr {[lsort [glob -directory $::spec_test::folder *]] eq $::spec_test::before}
} -result 1

# ---------------------------------------------------------------------------
# Ranges
# ---------------------------------------------------------------------------

# key, value, outcome, other keys changed with it
namespace eval ::spec_test {
    variable ranges {
        {channels   3                       fail}
        {channels   4                       pass}
        {channels   16                      pass}
        {channels   17                      fail}
        {channels   5                       fail}
        {channels   8.0                     fail}
        {vdd        {1.199 1.98}            fail}
        {vdd        {1.2 1.98}              pass}
        {vdd        {1.62 2.001}            fail}
        {vdd        {1.62 2.0}              pass}
        {vdd        {1.62 1.799}            fail}
        {vdd        {1.62 1.8}              pass}
        {vdd        {1.801 1.98}            fail}
        {vdd        {1.8 1.98}              pass}
        {vdd        {1.98 1.62}             fail}
        {vdd        {1.62 1.98 2.0}         fail}
        {temp       {-55.1 125}             fail}
        {temp       {-55 125}               pass}
        {temp       {-40 150.1}             fail}
        {temp       {-40 150}               pass}
        {temp       {-40 26.9}              fail}
        {temp       {-40 27}                pass}
        {temp       {27.1 125}              fail}
        {temp       {27 125}                pass}
        {temp       {125 -40}               fail}
        {process    {}                      fail}
        {process    tt                      pass}
        {process    {tt nokit}              fail}
        {process    {tt ss tt}              fail}
        {process    {fs sf ff ss tt}        pass}
        {vin        {-0.05 1.7}             fail}
        {vin        {0 1.7}                 pass}
        {vin        {0.1 2.0}               fail}
        {vin        {0.1 1.85}              fail    {vdd {1.62 1.8}}}
        {vin        {0.1 1.8}               pass    {vdd {1.62 1.8}}}
        {vin        {0.100000002 1.7}       fail}
        {vin        {0.1000000005 1.7}      pass}
        {vin        {0.1 1.699999998}       fail}
        {vin        {0.1 1.6999999995}      pass}
        {vin        {0.12 1.7}              fail}
        {vin        {1.7 0.1}               fail}
        {vin        {0.1}                   fail}
        {ron_max    9.99                    fail}
        {ron_max    10                      pass}
        {ron_max    1e5                     pass}
        {ron_max    100001                  fail}
        {ron_margin -0.001                  fail}
        {ron_margin 0                       pass}
        {ron_margin 0.899                   pass}
        {ron_margin 0.9                     fail}
        {c_sample   0.99e-13                fail}
        {c_sample   1e-13                   pass}
        {c_sample   1e-10                   pass}
        {c_sample   1.01e-10                fail}
        {mim_units  0                       fail}
        {mim_units  1                       pass}
        {mim_units  16                      pass}
        {mim_units  17                      fail}
        {mim_units  2                       fail}
        {mim_units  4.0                     fail}
        {decap      -1e-15                  fail}
        {decap      0                       pass}
        {decap      1e-10                   pass}
        {decap      1.01e-10                fail}
        {ron_max    inf                     fail}
        {ron_max    -Inf                    fail}
        {c_sample   1e999                   fail}
        {ron_max    0x3E8                   fail}
        {vdd        {nan 1.98}              fail}
        {temp       {-40 hot}               fail}
    }
    variable number 0
}

foreach row $::spec_test::ranges {
    lassign $row key value outcome extra
    set name spec-2.[incr ::spec_test::number]
    if {$outcome eq "pass"} {
        test $name "$key $value passes" -body [list ::spec_test::outcome $key $value $extra] \
            -result $value
    } else {
        test $name "$key $value fails on its line" -body [list ::spec_test::outcome $key $value $extra] \
            -match glob -result "VARIANT:[::spec_test::line_of $key]: $key *"
    }
}

# ---------------------------------------------------------------------------
# Garbled and incomplete files
# ---------------------------------------------------------------------------

test spec-3.1 {an unknown key fails} -body {
    ::spec::read [::spec_test::case spec_unknown.spec]
} -returnCodes error -result "[::spec_test::case spec_unknown.spec]:19: unknown key ron_min"

test spec-3.2 {a missing key fails on the last line} -body {
    ::spec::read [::spec_test::case spec_missing.spec]
} -returnCodes error -result "[::spec_test::case spec_missing.spec]:24: key decap is missing"

test spec-3.3 {a key given twice fails on its second line} -body {
    ::spec::read [::spec_test::case spec_repeated.spec]
} -returnCodes error -result "[::spec_test::case spec_repeated.spec]:15: key vdd is given twice, first on line 9"

test spec-3.4 {an unbalanced brace fails} -body {
    ::spec::read [::spec_test::case spec_unbalanced.spec]
} -returnCodes error -result "[::spec_test::case spec_unbalanced.spec]:9: unbalanced braces or quotes: vdd         {1.62 1.98"

test spec-3.5 {three elements on a line fail} -body {
    ::spec::read [::spec_test::case spec_three.spec]
} -returnCodes error -result "[::spec_test::case spec_three.spec]:17: expected a key and a value, got 3 elements: ron_max     1000 ohm"

test spec-3.6 {a key without a value fails} -body {
    ::spec::read [::spec_test::case spec_one.spec]
} -returnCodes error -result "[::spec_test::case spec_one.spec]:18: expected a key and a value, got 1 element: ron_margin"

test spec-3.7 {a value that is not a number fails} -body {
    ::spec::read [::spec_test::case spec_not_number.spec]
} -returnCodes error -result "[::spec_test::case spec_not_number.spec]:21: c_sample is not a number: 1pF"

test spec-3.8 {nan fails} -body {
    ::spec::read [::spec_test::case spec_nan.spec]
} -returnCodes error -result "[::spec_test::case spec_nan.spec]:17: ron_max is not a finite number: nan"

test spec-3.9 {an input range above a supply given later fails on the input's line} -body {
    ::spec::read [::spec_test::case spec_vin_above.spec]
} -returnCodes error -result "[::spec_test::case spec_vin_above.spec]:6: vin high end 1.85 is above the high end of vdd, 1.80"

test spec-3.10 {a missing file fails with its path} -body {
    ::spec::read [::spec_test::case spec_no_such.spec]
} -returnCodes error -result "cannot read spec file [::spec_test::case spec_no_such.spec]"

test spec-3.11 {a folder as the spec file fails with its path} -body {
    ::spec::read $::spec_test::cases
} -returnCodes error -result "cannot read spec file $::spec_test::cases"

test spec-3.12 {an extra closing brace fails} -body {
    ::spec_test::outcome vdd "\{1.62 1.98\}\}" {} 1
} -result "VARIANT:[::spec_test::line_of vdd]: not a Tcl list: vdd         \{1.62 1.98\}\}"

test spec-3.13 {a comment after a value fails} -body {
    ::spec_test::outcome channels "8  # eight" {} 1
} -match glob -result "VARIANT:[::spec_test::line_of channels]: expected a key and a value, got 4 elements: *"

test spec-3.14 {an empty file names every key missing} -setup {
    set ::spec_test::path [file join $::spec_test::folder empty.spec]
    close [open $::spec_test::path w]
} -body {
    ::spec::read $::spec_test::path
} -returnCodes error -result "$::spec_test::folder/empty.spec:1: keys channels, vdd, temp, process, vin, ron_max, ron_margin, c_sample, mim_units, decap are missing"

file delete -force $::spec_test::folder
cleanupTests
