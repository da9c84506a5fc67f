# ---------------------------------------------------------------------------
# discount.test : MIM plate term removed from extracted netlists
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ::discount_test {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable cases    [file join $root tests cases]
    variable fixtures [file join $root tests fixtures]
}

source [file join $::discount_test::root ronmux discount.tcl]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc ::discount_test::case {name} {
    variable cases
    return [file join $cases $name]
}

proc ::discount_test::fixture {name} {
    variable fixtures
    return [file join $fixtures $name]
}

# A run folder of its own under the system's temporary folder, so that the
# tests leave nothing in the project.
proc ::discount_test::scratch {} {
    close [file tempfile path discount]
    file delete $path
    file mkdir $path
    return $path
}

proc ::discount_test::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Discount into a scratch folder: {result folder}
proc ::discount_test::run {input {tech ""}} {
    set folder [scratch]
    set result [::discount::run $input [file join $folder out.spice] \
        [file join $folder report.md] $tech]
    return [list $result $folder]
}

# Each device as {name expected removed remaining} in fF
proc ::discount_test::figures {input} {
    lassign [run $input] result folder
    file delete -force $folder
    set rows {}
    foreach device [dict get $result devices] {
        lappend rows [list [dict get $device name] \
            [::discount::femto [dict get $device expected]] \
            [::discount::femto [dict get $device removed]] \
            [::discount::femto [dict get $device remaining]]]
    }
    return $rows
}

# Capacitor cards of the discounted netlist with their continuations, in order
proc ::discount_test::capacitor_cards {input} {
    lassign [run $input] result folder
    set cards {}
    set inside 0
    foreach line [split [slurp [file join $folder out.spice]] \n] {
        if {[string match +* $line]} {
            if {$inside} {
                lappend cards $line
            }
            continue
        }
        set inside [string match {[Cc]*} $line]
        if {$inside} {
            lappend cards $line
        }
    }
    file delete -force $folder
    return $cards
}

# The error's message, and what the run left in its folder
proc ::discount_test::failure {input {tech ""}} {
    set folder [scratch]
    set status [catch {::discount::run $input [file join $folder out.spice] \
        [file join $folder report.md] $tech} message]
    set left [lsort [glob -nocomplain -tails -directory $folder *]]
    file delete -force $folder
    if {!$status} {
        return "no error"
    }
    return [list $message $left]
}

proc ::discount_test::command {args} {
    variable root
    set status [catch {exec tclsh [file join $root bin discount] {*}$args 2>@1} output]
    return [list $status $output]
}

# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------

test discount-1.1 {plain, scaled and unit values} -body {
    lmap text {8.5e-15 42.3345f 2fF 2F 1.5p 518.241} {
        format %.6g [lindex [::discount::value $text F] 0]
    }
} -result {8.5e-15 4.23345e-14 2e-15 2e-15 1.5e-12 518.241}

test discount-1.2 {a letter ngspice would skip is refused} -body {
    ::discount::value 2.0x F
} -returnCodes error -result {'2.0x' has a unit other than F}

test discount-1.3 {nan is no number} -body {
    ::discount::value nan F
} -returnCodes error -result {'nan' is not a number}

test discount-1.4 {an overflowing exponent is no finite number} -body {
    ::discount::value 1e999 F
} -returnCodes error -result {'1e999' is not a finite number}

test discount-1.5 {pieces of a net share its name, a look-alike does not} -body {
    lmap net {cb_top__w_1934_1214t19 xswitch4_cb_top__w_4254_13524t19 cb_top topx} {
        ::discount::base $net
    }
} -result {cb_top xswitch4_cb_top cb_top topx}

# ---------------------------------------------------------------------------
# Coefficient
# ---------------------------------------------------------------------------

test discount-2.1 {met4 over met3 of the kit's technology file} -body {
    ::discount::coefficient [::kit::techfile]
} -result 84.03

test discount-2.2 {a technology file without the coefficient fails and writes nothing} -body {
    ::discount_test::failure [::discount_test::case discount_short.spice] \
        [::discount_test::case discount_no_overlap.tech]
} -match glob -result {{*no line 'defaultoverlap allm4 metal4 allm3 metal3 VALUE'*} {}}

# ---------------------------------------------------------------------------
# 22.2 um square extracted by Magic
# ---------------------------------------------------------------------------

# By hand: 84.03 aF/um2 * 22.2 um * 22.2 um = 84.03 * 492.84 aF = 41.413 fF.
test discount-3.1 {the square's discount against the hand value} -body {
    set row [lindex [::discount_test::figures [::discount_test::fixture mim_square.spice]] 0]
    set hand [expr {84.03 * 492.84 * 1e-3}]
    list [lrange $row 0 2] [format %.3f $hand]
} -result {{X0 41.413 41.413} 41.413}

test discount-3.2 {Magic shows 42.3 fF between the plates, 0.92 fF of it stays} -body {
    lassign [::discount_test::run [::discount_test::fixture mim_square.spice]] result folder
    set device [lindex [dict get $result devices] 0]
    file delete -force $folder
    list [::discount::femto [dict get $device found]] [::discount::femto [dict get $device remaining]]
} -result {42.334 0.921}

test discount-3.3 {the reduced card keeps Magic's femto scale, the others stay} -body {
    ::discount_test::capacitor_cards [::discount_test::fixture mim_square.spice]
} -result {{C0 top bottom 0.921155f} {C1 top VSUBS 3.20831f} {C2 bottom VSUBS 9.937f}}

test discount-3.4 {the report names the device, its nets and its figures} -body {
    lassign [::discount_test::run [::discount_test::fixture mim_square.spice]] result folder
    set text [::discount_test::slurp [file join $folder report.md]]
    file delete -force $folder
    regexp -line -inline {^\| X0 .*$} $text
} -result {{| X0 | 4 | top | bottom | 22.2 | 22.2 | 492.84 | 41.413 | 42.334 | 41.413 | 0.921 |}}

# ---------------------------------------------------------------------------
# Pieces and order
# ---------------------------------------------------------------------------

# 3 + 4 fF go, and 1.403 fF of the 2.5 fF card; topx and vss keep theirs.
test discount-4.1 {a term split over pieces of both plate nets} -body {
    ::discount_test::figures [::discount_test::case discount_pieces.spice]
} -result {{X0 8.403 8.403 1.097}}

test discount-4.2 {pieces deleted in order, the continued card rewritten on one line} -body {
    ::discount_test::capacitor_cards [::discount_test::case discount_pieces.spice]
} -result {{C0 top__a_10_20t0 vss 2.0e-15} {C3 topx bottom 5.0e-15} {C4 top bottom__a_30_40t3 1.097e-15} {C5 bottom__a_30_40t1 vss 1.0e-15}}

test discount-4.3 {larger term first: only it is reduced} -body {
    list [::discount_test::figures [::discount_test::case discount_large_first.spice]] \
        [::discount_test::capacitor_cards [::discount_test::case discount_large_first.spice]]
} -result {{{X0 8.403 8.403 2.597}} {{C0 top bottom 1.597e-15} {C1 top bottom 1e-15}}}

test discount-4.4 {smaller term first: it goes, the larger is reduced} -body {
    list [::discount_test::figures [::discount_test::case discount_small_first.spice]] \
        [::discount_test::capacitor_cards [::discount_test::case discount_small_first.spice]]
} -result {{{X0 8.403 8.403 2.597}} {{C1 top bottom 2.597e-15}}}

test discount-4.5 {two units on one pair of nets draw on the same terms} -body {
    ::discount_test::figures [::discount_test::case discount_shared.spice]
} -result {{X0 8.403 8.403 3.597} {X1 8.403 3.597 0.000}}

test discount-4.6 {m multiplies the area} -body {
    ::discount_test::figures [::discount_test::case discount_multiplied.spice]
} -result {{X0 16.806 16.806 3.194}}

# ---------------------------------------------------------------------------
# Never more than is there
# ---------------------------------------------------------------------------

test discount-5.1 {a smaller term than expected is removed, no more} -body {
    list [::discount_test::figures [::discount_test::case discount_short.spice]] \
        [::discount_test::capacitor_cards [::discount_test::case discount_short.spice]]
} -result {{{X0 8.403 5.000 0.000}} {{C2 bottom vss 10f}}}

test discount-5.2 {1 aF above the expected term stays} -body {
    list [::discount_test::figures [::discount_test::case discount_just_above.spice]] \
        [::discount_test::capacitor_cards [::discount_test::case discount_just_above.spice]]
} -result {{{X0 8.403 8.403 0.001}} {{C0 top bottom 1e-18}}}

test discount-5.3 {1 aF below the expected term: all 8.402 fF go} -body {
    list [::discount_test::figures [::discount_test::case discount_just_below.spice]] \
        [::discount_test::capacitor_cards [::discount_test::case discount_just_below.spice]]
} -result {{{X0 8.403 8.402 0.000}} {}}

# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

test discount-6.1 {a MIM device with no plate term fails and writes nothing} -body {
    ::discount_test::failure [::discount_test::case discount_no_term.spice]
} -match glob -result {{*discount_no_term.spice line 3: X0 has no capacitor between its plate nets bottom and top} {}}

test discount-6.2 {a garbled value fails with its line} -body {
    ::discount_test::failure [::discount_test::case discount_garbled.spice]
} -match glob -result {{*discount_garbled.spice line 5: C1 '2.0x' has a unit other than F} {}}

test discount-6.3 {a line that is no card fails with its line} -body {
    ::discount_test::failure [::discount_test::case discount_stray.spice]
} -match glob -result {{*discount_stray.spice line 5: unparsed line: extraction stopped here} {}}

test discount-6.4 {a missing netlist fails} -body {
    ::discount_test::failure [::discount_test::case discount_none.spice]
} -match glob -result {{cannot read netlist *discount_none.spice} {}}

test discount-6.5 {a MIM device without w fails} -body {
    ::discount_test::failure [::discount_test::case discount_no_width.spice]
} -match glob -result {{*discount_no_width.spice line 3: X0 has no w} {}}

test discount-6.6 {w and l with a scale suffix fail} -body {
    ::discount_test::failure [::discount_test::case discount_scaled_width.spice]
} -match glob -result {{*line 3: X0 w '10u' is not a positive plain number in um} {}}

test discount-6.7 {both plates on pieces of one net fail} -body {
    ::discount_test::failure [::discount_test::case discount_one_net.spice]
} -match glob -result {{*line 3: X0 has both plates on net top} {}}

test discount-6.8 {a second-layer MIM device fails rather than pass undiscounted} -body {
    ::discount_test::failure [::discount_test::case discount_second_layer.spice]
} -match glob -result {{*line 3: sky130_fd_pr__cap_mim_m3_2 is a MIM device*} {}}

test discount-6.9 {an output on the extracted netlist itself is refused} -body {
    set folder [::discount_test::scratch]
    set input  [file join $folder in.spice]
    file copy [::discount_test::case discount_short.spice] $input
    set status [catch {::discount::run $input $input [file join $folder report.md]} message]
    set left [lsort [glob -nocomplain -tails -directory $folder *]]
    file delete -force $folder
    list $status $left
} -result {1 in.spice}

# ---------------------------------------------------------------------------
# Extracted leaf ronmux_sw
# ---------------------------------------------------------------------------

# C_B is 7.25 x 11 um: 84.03 * 79.75 aF = 6.701 fF expected.
test discount-7.1 {C_B of the extracted leaf: removed and remaining plate terms} -body {
    ::discount_test::figures [::discount_test::fixture ronmux_sw_extracted.spice]
} -result {{X13 6.701 6.701 0.985}}

test discount-7.2 {the leaf's netlist changes in the one plate card only} -body {
    lassign [::discount_test::run [::discount_test::fixture ronmux_sw_extracted.spice]] result folder
    set before [split [::discount_test::slurp [::discount_test::fixture ronmux_sw_extracted.spice]] \n]
    set after  [split [::discount_test::slurp [file join $folder out.spice]] \n]
    file delete -force $folder
    set changed {}
    foreach old $before new $after {
        if {$old ne $new} {
            lappend changed $new
        }
    }
    list [llength $before] [llength $after] $changed
} -result {948 948 {{Cw44 cb_bottom__a_1208_480t2 cb_top__w_1934_1214t19 9.85137e-16}}}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

test discount-8.1 {the command writes both files and prints each device} -body {
    set folder [::discount_test::scratch]
    lassign [::discount_test::command [::discount_test::fixture mim_square.spice] \
        [file join $folder out.spice] [file join $folder report.md]] status output
    set left [lsort [glob -nocomplain -tails -directory $folder *]]
    file delete -force $folder
    list $status [regexp -inline {expected +[0-9.]+ fF  removed +[0-9.]+ fF} $output] $left
} -result {0 {{expected  41.413 fF  removed  41.413 fF}} {out.spice report.md}}

test discount-8.2 {the command fails on a garbled netlist and writes nothing} -body {
    set folder [::discount_test::scratch]
    lassign [::discount_test::command [::discount_test::case discount_garbled.spice] \
        [file join $folder out.spice] [file join $folder report.md]] status output
    set left [lsort [glob -nocomplain -tails -directory $folder *]]
    file delete -force $folder
    list $status [string match "discount: *line 5*" $output] $left
} -result {1 1 {}}

test discount-8.3 {the command refuses a missing argument} -body {
    lindex [::discount_test::command [::discount_test::fixture mim_square.spice]] 0
} -result 1

cleanupTests
