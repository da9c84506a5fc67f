# ---------------------------------------------------------------------------
# capacitor.test : MIM sizing, technology coefficients and bottom plate
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ::capacitor_test {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}

source [file join $::capacitor_test::root ronmux capacitor.tcl]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc ::capacitor_test::case {name} {
    variable cases
    return [file join $cases $name]
}

proc ::capacitor_test::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the kit's technology file cannot be found"
    }
    return $::env(PDK_ROOT)
}

proc ::capacitor_test::kit_tech {} {
    return [file join [pdk_root] sky130A libs.tech magic sky130A.tech]
}

# ok, or the value in fF with its distance from the target
proc ::capacitor_test::near {farads target tolerance} {
    set femto [expr {$farads * 1e15}]
    if {abs($femto - $target) <= $tolerance} {
        return ok
    }
    return [format "%.3f fF is not within %g fF of %g fF" $femto $tolerance $target]
}

proc ::capacitor_test::pair {coefficients} {
    return [list [dict get $coefficients area] [dict get $coefficients edge]]
}

# ---------------------------------------------------------------------------
# MIM side
# ---------------------------------------------------------------------------

test capacitor-1.1 {1 pF returns a side of 22.20 um} -body {
    dict get [::capacitor::mim_side 1e-12] side
} -result 22.20

test capacitor-1.2 {250 fF returns a side of 11.02 um} -body {
    dict get [::capacitor::mim_side 250e-15] side
} -result 11.02

# 2.0 x^2 + 0.76 x at x = 22.175 um is 1000.31 fF.
test capacitor-1.3 {the formula at the rounded 22.20 um side} -body {
    ::capacitor_test::near [dict get [::capacitor::mim_side 1e-12] c_formula] 1000.31 0.01
} -result ok

test capacitor-1.4 {four 11.02 um units by the model near 998 fF} -body {
    set unit [dict get [::capacitor::mim_side 250e-15] c_model]
    ::capacitor_test::near [expr {4 * $unit}] 998 1
} -result ok

# An ac run of the kit's model at tt gave 250.136 fF and 1000.314 fF.
test capacitor-1.5 {the model of one 11.02 um and one 22.20 um unit as ngspice gave them} -body {
    list [::capacitor_test::near [dict get [::capacitor::mim_side 250e-15] c_model] 250.136 0.01] \
        [::capacitor_test::near [dict get [::capacitor::mim_side 1e-12] c_model] 1000.314 0.01]
} -result {ok ok}

test capacitor-1.6 {just inside the least capacitance} -body {
    dict get [::capacitor::mim_side 1.001e-15] side
} -result 0.57

test capacitor-1.7 {just past the least capacitance fails} -body {
    ::capacitor::mim_side 0.999e-15
} -returnCodes error -match glob -result {capacitor: capacitance 0.999e-15 F is outside*}

test capacitor-1.8 {just inside the greatest capacitance} -body {
    dict get [::capacitor::mim_side 0.999e-10] side
} -result 223.33

test capacitor-1.9 {just past the greatest capacitance fails} -body {
    ::capacitor::mim_side 1.001e-10
} -returnCodes error -match glob -result {capacitor: capacitance 1.001e-10 F is outside*}

test capacitor-1.10 {a negative capacitance fails} -body {
    ::capacitor::mim_side -1e-12
} -returnCodes error -match glob -result {capacitor: capacitance -1e-12 F is outside*}

test capacitor-1.11 {a capacitance that is not a finite number fails} -body {
    lmap value {{} 1pF NaN Inf} {
        catch {::capacitor::mim_side $value} message
        set message
    }
} -match glob -result {{capacitor: capacitance '' is not a finite number}\
    {capacitor: capacitance '1pF' is not a finite number}\
    {capacitor: capacitance 'NaN' is not a finite number}\
    {capacitor: capacitance 'Inf' is not a finite number}}

# ---------------------------------------------------------------------------
# Kit's technology file
# ---------------------------------------------------------------------------

test capacitor-2.1 {met3 over the substrate from the kit's file} -body {
    ::capacitor_test::pair [::capacitor::coefficients [::capacitor_test::kit_tech] substrate]
} -result {12.37 40.99}

test capacitor-2.2 {met3 over met2 from the kit's file} -body {
    ::capacitor_test::pair [::capacitor::coefficients [::capacitor_test::kit_tech] met2]
} -result {86.19 69.85}

test capacitor-2.3 {met4 over met3 from the kit's file} -body {
    ::capacitor::overlap [::capacitor_test::kit_tech] met4 met3
} -result 84.03

test capacitor-2.4 {a 24.36 x 22.60 um plate over the substrate gives 10.7 fF} -body {
    set coefficients [::capacitor::coefficients [::capacitor_test::kit_tech] substrate]
    ::capacitor_test::near [::capacitor::bottom 24.36 22.60 $coefficients] 10.7 0.05
} -result ok

test capacitor-2.5 {a bottom plate over anything else fails} -body {
    lmap over {met1 {} Substrate} {
        catch {::capacitor::coefficients [::capacitor_test::kit_tech] $over} message
        set message
    }
} -result {{capacitor: bottom plate over 'met1', expected substrate or met2}\
    {capacitor: bottom plate over '', expected substrate or met2}\
    {capacitor: bottom plate over 'Substrate', expected substrate or met2}}

test capacitor-2.6 {overlap of a lower layer over a higher one fails} -body {
    ::capacitor::overlap [::capacitor_test::kit_tech] met3 met4
} -returnCodes error -result {capacitor: met3 does not lie above met4}

test capacitor-2.7 {overlap of an unknown layer fails} -body {
    ::capacitor::overlap [::capacitor_test::kit_tech] metal4 met3
} -returnCodes error -match glob -result {capacitor: layer 'metal4', expected one of met1,*}

test capacitor-2.8 {the made-up kit nokit has no technology file} -body {
    set path [file join [::capacitor_test::pdk_root] nokit libs.tech magic nokit.tech]
    ::capacitor::coefficients $path substrate
} -returnCodes error -match glob -result {capacitor: cannot read technology file */nokit/libs.tech/magic/nokit.tech}

# ---------------------------------------------------------------------------
# Technology file extracts
# ---------------------------------------------------------------------------

test capacitor-3.1 {the nominal variant before the low and high ones} -body {
    set tech [::capacitor_test::case tech_nominal_first.tech]
    list [::capacitor_test::pair [::capacitor::coefficients $tech substrate]] \
        [::capacitor_test::pair [::capacitor::coefficients $tech met2]] \
        [::capacitor::overlap $tech met4 met3]
} -result {{12.37 40.99} {86.19 69.85} 84.03}

test capacitor-3.2 {the nominal variant after the high and low ones} -body {
    set tech [::capacitor_test::case tech_nominal_last.tech]
    list [::capacitor_test::pair [::capacitor::coefficients $tech substrate]] \
        [::capacitor_test::pair [::capacitor::coefficients $tech met2]] \
        [::capacitor::overlap $tech met4 met3]
} -result {{12.37 40.99} {86.19 69.85} 84.03}

test capacitor-3.3 {a missing line fails, naming the file} -body {
    ::capacitor::coefficients [::capacitor_test::case tech_missing.tech] substrate
} -returnCodes error -match glob \
    -result {capacitor: */tech_missing.tech has no line 'defaultperimeter allm3 metal3 VALUE'*}

test capacitor-3.4 {a line in the low and high variants only fails} -body {
    ::capacitor::coefficients [::capacitor_test::case tech_variant_only.tech] substrate
} -returnCodes error -match glob \
    -result {capacitor: */tech_variant_only.tech has no line 'defaultperimeter allm3 metal3 VALUE'*}

test capacitor-3.5 {a garbled value fails, naming the line} -body {
    ::capacitor::coefficients [::capacitor_test::case tech_garbled.tech] substrate
} -returnCodes error -match glob \
    -result {capacitor: */tech_garbled.tech line 15: 'defaultareacap allm3 metal3' value '12.3x7' is not*}

test capacitor-3.6 {a line without its value fails, naming the line} -body {
    ::capacitor::coefficients [::capacitor_test::case tech_no_value.tech] met2
} -returnCodes error -match glob \
    -result {capacitor: */tech_no_value.tech line 20: expected one value after*}

test capacitor-3.7 {a repeated line with another value fails, naming both lines} -body {
    ::capacitor::coefficients [::capacitor_test::case tech_repeated.tech] substrate
} -returnCodes error -match glob \
    -result {capacitor: */tech_repeated.tech lines 16 and 45 give 'defaultareacap allm3 metal3' two values, 12.37 and 12.47}

test capacitor-3.8 {a repeated line with the same value is read} -body {
    ::capacitor_test::pair \
        [::capacitor::coefficients [::capacitor_test::case tech_repeated_same.tech] substrate]
} -result {12.37 40.99}

test capacitor-3.9 {a zero overlap fails} -body {
    ::capacitor::overlap [::capacitor_test::case tech_zero.tech] met4 met3
} -returnCodes error -match glob \
    -result {capacitor: */tech_zero.tech line 25: * value '0' is not a finite positive number}

test capacitor-3.10 {a negative edge value fails} -body {
    ::capacitor::coefficients [::capacitor_test::case tech_negative.tech] met2
} -returnCodes error -match glob \
    -result {capacitor: */tech_negative.tech line 21: * value '-69.85' is not a finite positive number}

test capacitor-3.11 {a value that is not a number fails} -body {
    ::capacitor::coefficients [::capacitor_test::case tech_nan.tech] substrate
} -returnCodes error -match glob \
    -result {capacitor: */tech_nan.tech line 16: * value 'nan' is not a finite positive number}

test capacitor-3.12 {a value beyond the range of a double fails} -body {
    ::capacitor::coefficients [::capacitor_test::case tech_infinite.tech] substrate
} -returnCodes error -match glob \
    -result {capacitor: */tech_infinite.tech line 15: * value '1e999' is not a finite positive number}

test capacitor-3.13 {a file that ends inside its extract section fails} -body {
    ::capacitor::coefficients [::capacitor_test::case tech_truncated.tech] substrate
} -returnCodes error -match glob -result {capacitor: */tech_truncated.tech ends inside its extract section}

test capacitor-3.14 {a missing file fails} -body {
    ::capacitor::overlap [::capacitor_test::case tech_absent.tech] met4 met3
} -returnCodes error -match glob -result {capacitor: cannot read technology file */tech_absent.tech}

# ---------------------------------------------------------------------------
# Bottom plate
# ---------------------------------------------------------------------------

# 12.37 * 10 * 20 + 40.99 * 2 * 30 aF is 2474.0 + 2459.4 aF, 4.9334 fF.
test capacitor-4.1 {area and edge terms by hand} -body {
    ::capacitor_test::near [::capacitor::bottom 10 20 {area 12.37 edge 40.99}] 4.9334 1e-6
} -result ok

test capacitor-4.2 {a zero or negative width fails} -body {
    lmap w {0 -1 -0.0} {
        catch {::capacitor::bottom $w 10 {area 12.37 edge 40.99}} message
        set message
    }
} -result {{capacitor: plate w '0' is not a finite positive size in um}\
    {capacitor: plate w '-1' is not a finite positive size in um}\
    {capacitor: plate w '-0.0' is not a finite positive size in um}}

test capacitor-4.3 {a zero or negative length fails} -body {
    lmap l {0 -22.6} {
        catch {::capacitor::bottom 10 $l {area 12.37 edge 40.99}} message
        set message
    }
} -result {{capacitor: plate l '0' is not a finite positive size in um}\
    {capacitor: plate l '-22.6' is not a finite positive size in um}}

test capacitor-4.4 {a size that is not a finite number fails} -body {
    lmap w {{} wide NaN Inf} {
        catch {::capacitor::bottom $w 10 {area 12.37 edge 40.99}} message
        set message
    }
} -result {{capacitor: plate w '' is not a finite positive size in um}\
    {capacitor: plate w 'wide' is not a finite positive size in um}\
    {capacitor: plate w 'NaN' is not a finite positive size in um}\
    {capacitor: plate w 'Inf' is not a finite positive size in um}}

test capacitor-4.5 {coefficients without an edge term fail} -body {
    ::capacitor::bottom 10 20 {area 12.37}
} -returnCodes error -result {capacitor: coefficients have no edge term}

test capacitor-4.6 {a garbled coefficient fails} -body {
    ::capacitor::bottom 10 20 {area 12.37 edge -40.99}
} -returnCodes error -result {capacitor: edge coefficient '-40.99' is not a finite number of zero or more}

cleanupTests
