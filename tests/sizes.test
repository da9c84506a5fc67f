# ---------------------------------------------------------------------------
# sizes.test : lines, writing and reading of sizes files
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ::sizes_test {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}

source [file join $::sizes_test::root ronmux sizes.tcl]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc ::sizes_test::case {name} {
    variable cases
    return [file join $cases $name]
}

# A folder of its own under the system's temporary folder, so that the
# tests leave nothing in the project.
proc ::sizes_test::scratch {} {
    close [file tempfile path sizes]
    file delete $path
    file mkdir $path
    return $path
}

# Exit codes of lines for each pair
proc ::sizes_test::codes {pairs} {
    return [lmap {name value} $pairs {catch {::sizes::lines [list $name $value]}}]
}

# ---------------------------------------------------------------------------
# Lines
# ---------------------------------------------------------------------------

test sizes-1.1 {names are aligned on the longest} -body {
    ::sizes::lines {n_fingers 2 wn_um 4.0 gate_area_um2 2.4000}
} -result {{n_fingers     = 2} {wn_um         = 4.0} {gate_area_um2 = 2.4000}}

test sizes-1.2 {the longest name last or first aligns the same} -body {
    list [::sizes::lines {wn_um 4.0 length_um 0.15}] [::sizes::lines {length_um 0.15 wn_um 4.0}]
} -result {{{wn_um     = 4.0} {length_um = 0.15}} {{length_um = 0.15} {wn_um     = 4.0}}}

test sizes-1.3 {values are written as given} -body {
    ::sizes::lines {mim_array_model_ff 1000.5 pedestal_mv -2.9}
} -result {{mim_array_model_ff = 1000.5} {pedestal_mv        = -2.9}}

test sizes-1.4 {a name that is not lower case, starts with a digit or holds a sign fails} -body {
    list [::sizes_test::codes {Wn_um 4.0 2wn 4.0 wn-um 4.0 {wn um} 4.0 {} 4.0}] \
        [catch {::sizes::lines {wn_um 4.0 Wp_um 12.0}} message] $message
} -result {{1 1 1 1 1} 1 {not a name = number pair: 'Wp_um' '12.0'}}

test sizes-1.5 {a value that is NaN, infinite or text fails} -body {
    list [::sizes_test::codes {wn nan wn NaN wn inf wn -inf wn 1e400 wn four wn 4um wn {}}] \
        [catch {::sizes::lines {wn_um 4.0 wp_um inf}} message] $message
} -result {{1 1 1 1 1 1 1 1} 1 {not a name = number pair: 'wp_um' 'inf'}}

test sizes-1.6 {a name without a value fails} -body {
    ::sizes::lines {wn_um 4.0 wp_um}
} -returnCodes error -result {not a name = number pair: 'wp_um' ''}

# ---------------------------------------------------------------------------
# Writing and reading
# ---------------------------------------------------------------------------

test sizes-2.1 {written pairs read back} -setup {
    set folder [::sizes_test::scratch]
} -body {
    set pairs {n_fingers 2 p_fingers 2 wn_um 4.0 wp_um 12.0 length_um 0.15 gate_area_um2 2.4000}
    set path [file join $folder sizing ronmux8.sizes]
    ::sizes::write $path "sizes of ronmux8" $pairs
    list [expr {[::sizes::read $path] eq $pairs}] [::sizes::read $path]
} -cleanup {
    file delete -force $folder
} -result {1 {n_fingers 2 p_fingers 2 wn_um 4.0 wp_um 12.0 length_um 0.15 gate_area_um2 2.4000}}

test sizes-2.2 {a written file opens with its title and holds aligned lines} -setup {
    set folder [::sizes_test::scratch]
} -body {
    set path [file join $folder ronmux8.sizes]
    ::sizes::write $path "sizes of ronmux8" {wn_um 4.0 length_um 0.15}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    split [string trimright $text \n] \n
} -cleanup {
    file delete -force $folder
} -result {{# sizes of ronmux8, written by the ronmux sizing engine} {wn_um     = 4.0} {length_um = 0.15}}

test sizes-2.3 {a bad pair writes no file} -setup {
    set folder [::sizes_test::scratch]
} -body {
    set path [file join $folder ronmux8.sizes]
    list [catch {::sizes::write $path "sizes of ronmux8" {wn_um 4.0 wp_um nan}}] [file exists $path]
} -cleanup {
    file delete -force $folder
} -result {1 0}

test sizes-2.4 {blank, comment and indented lines, with or without spaces round =} -body {
    ::sizes::read [::sizes_test::case sizes_good.sizes]
} -result {n_fingers 2 p_fingers 2 wn_um 4.0 wp_um 12.0 length_um 0.15}

test sizes-2.5 {a value followed by a unit fails with file and line} -body {
    ::sizes::read [::sizes_test::case sizes_garbled.sizes]
} -returnCodes error \
  -result "[::sizes_test::case sizes_garbled.sizes]:7: not a name = number line: wn_um       = 4.0 um"

test sizes-2.6 {a pair without = fails with file and line} -body {
    ::sizes::read [::sizes_test::case sizes_no_equals.sizes]
} -returnCodes error \
  -result "[::sizes_test::case sizes_no_equals.sizes]:6: not a name = number line: length_um     0.15"

test sizes-2.7 {a NaN value fails with file and line} -body {
    ::sizes::read [::sizes_test::case sizes_nan.sizes]
} -returnCodes error \
  -result "[::sizes_test::case sizes_nan.sizes]:6: not a name = number line: wp_um       = nan"

test sizes-2.8 {a name given twice fails at its second line} -body {
    ::sizes::read [::sizes_test::case sizes_twice.sizes]
} -returnCodes error -result "[::sizes_test::case sizes_twice.sizes]:8: wn_um is given twice"

test sizes-2.9 {a missing file fails} -body {
    ::sizes::read [::sizes_test::case sizes_missing.sizes]
} -returnCodes error -result "cannot read sizes file [::sizes_test::case sizes_missing.sizes]"

test sizes-2.10 {a folder fails} -body {
    ::sizes::read $::sizes_test::cases
} -returnCodes error -result "cannot read sizes file $::sizes_test::cases"

test sizes-2.11 {the engine's form reads whole} -body {
    set pairs [::sizes::read [::sizes_test::case sizes_engine.sizes]]
    list [dict size $pairs] [dict get $pairs wn_um] [dict get $pairs wp_um] [dict get $pairs length_um]
} -result {22 4.0 12.0 0.15}

cleanupTests
