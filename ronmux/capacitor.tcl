# ---------------------------------------------------------------------------
# capacitor.tcl : MIM sizing and bottom-plate parasitics
# ---------------------------------------------------------------------------

namespace eval ::capacitor {
    # MIM law of Capacitors and Inductors, section 26.2
    variable area_density  2.0e-15
    variable edge_density  0.19e-15
    variable shrink        0.025

    # sky130_fd_pr__cap_mim_m3_1, typical r+c values
    variable model_area    2.00e-15
    variable model_edge    0.19e-15
    variable model_dw     -0.025

    variable c_least       1e-15
    variable c_most        1e-10

    variable layers {
        met1 {allm1 metal1}
        met2 {allm2 metal2}
        met3 {allm3 metal3}
        met4 {allm4 metal4}
        met5 {allm5 metal5}
    }
}

# ---------------------------------------------------------------------------
# Numbers
# ---------------------------------------------------------------------------

proc ::capacitor::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {$value == $value && abs($value) < Inf}]
}

proc ::capacitor::positive {value} {
    return [expr {[finite $value] && $value > 0}]
}

# ---------------------------------------------------------------------------
# MIM capacitor
# ---------------------------------------------------------------------------

# Both terms of the law act on the side less the shrink.
proc ::capacitor::formula {w l} {
    variable area_density
    variable edge_density
    variable shrink
    set we [expr {$w - $shrink}]
    set le [expr {$l - $shrink}]
    return [expr {$area_density * $we * $le + $edge_density * 2.0 * ($we + $le)}]
}

# The subcircuit sky130_fd_pr__cap_mim_m3_1 takes each side as
# w + m3_dw + tol_m3 and adds camimc times that area and cpmimc times that
# perimeter. The values are those of the r+c typical section, which the tt,
# ss, ff, sf and fs sections load: m3_dw = -0.025 um, tol_m3 = 0,
# camimc = 2.00 fF/um2, cpmimc = 0.19 fF/um. This is the law above, not
# 2.0 fF/um2 * (w + 0.15)(l + 0.15). An ac run of the model at tt gave
# 250.14 fF for 11.02 um and 1000.31 fF for 22.20 um.
proc ::capacitor::model {w l} {
    variable model_area
    variable model_edge
    variable model_dw
    set wc [expr {$w + $model_dw}]
    set lc [expr {$l + $model_dw}]
    return [expr {$model_area * $wc * $lc + $model_edge * 2.0 * ($wc + $lc)}]
}

proc ::capacitor::mim_side {c} {
    variable area_density
    variable edge_density
    variable shrink
    variable c_least
    variable c_most

    if {![finite $c]} {
        error "capacitor: capacitance '$c' is not a finite number" {} {CAPACITOR VALUE}
    }
    if {$c < $c_least || $c > $c_most} {
        error "capacitor: capacitance $c F is outside $c_least to $c_most F" {} {CAPACITOR RANGE}
    }

    # square root of Ca x^2 + 4 Cp x = C on the shrunk side x
    set a     $area_density
    set b     [expr {4.0 * $edge_density}]
    set x     [expr {(-$b + sqrt($b * $b + 4.0 * $a * $c)) / (2.0 * $a)}]
    set side  [format %.2f [expr {$x + $shrink}]]

    return [dict create \
        side      $side \
        c_formula [formula $side $side] \
        c_model   [model $side $side]]
}

# ---------------------------------------------------------------------------
# Technology file
# ---------------------------------------------------------------------------

# Lines of the extract section that Magic applies in its default style, the
# first one, and in that style's first variant. The kit's file gives the met3
# coefficients three times, nominal, low and high, in variant blocks, and
# only the nominal block counts here. Each entry is {number words}.
proc ::capacitor::extract_lines {tech} {
    if {![file isfile $tech] || ![file readable $tech]} {
        error "capacitor: cannot read technology file $tech" {} {CAPACITOR MISSING}
    }
    if {[catch {
        set channel [open $tech r]
        set text [read $channel]
        close $channel
    } message]} {
        error "capacitor: cannot read technology file $tech: $message" {} {CAPACITOR MISSING}
    }

    # join continued lines
    set joined {}
    set pending ""
    set start 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$pending eq ""} {
            set start $number
        }
        if {[string index $line end] eq "\\"} {
            append pending [string range $line 0 end-1] " "
            continue
        }
        append pending $line
        lappend joined [list $start $pending]
        set pending ""
    }
    if {$pending ne ""} {
        lappend joined [list $start $pending]
    }

    # sections, styles and variants
    set kept      {}
    set section   ""
    set styles    0
    set default   ""
    set applies   1
    set ended     0
    foreach entry $joined {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        set first [lindex $words 0]
        if {$section eq ""} {
            set section $first
            continue
        }
        if {$first eq "end"} {
            if {$section eq "extract"} {
                set ended 1
            }
            set section ""
            continue
        }
        if {$section ne "extract"} {
            continue
        }
        switch -- $first {
            style {
                incr styles
                set applies [expr {$styles == 1}]
                set default ""
                set index [lsearch -exact $words variants]
                if {$index >= 0} {
                    set default [lindex [variant_list [lrange $words $index+1 end]] 0]
                }
            }
            variants {
                if {$styles <= 1} {
                    set names [variant_list [lrange $words 1 end]]
                    set applies [expr {"*" in $names || $default in $names}]
                }
            }
            default {
                if {$applies} {
                    lappend kept [list $number $words]
                }
            }
        }
    }
    if {$section eq "extract" && !$ended} {
        error "capacitor: $tech ends inside its extract section" {} {CAPACITOR GARBLED}
    }
    return $kept
}

proc ::capacitor::variant_list {words} {
    set names {}
    foreach name [split [join $words ""] ,] {
        if {$name ne ""} {
            lappend names $name
        }
    }
    return $names
}

# Value after the given words. A line of two more words gives the same layer
# against named substrate types, Magic's longer form, and is another line.
proc ::capacitor::read_value {tech key} {
    set count [llength $key]
    set found {}
    foreach entry [extract_lines $tech] {
        lassign $entry number words
        if {[lrange $words 0 $count-1] ne $key || [llength $words] == $count + 3} {
            continue
        }
        if {[llength $words] != $count + 1} {
            error "capacitor: $tech line $number: expected one value after '$key', got '[join $words]'" \
                {} {CAPACITOR GARBLED}
        }
        set value [lindex $words end]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] \
                || ![positive $value]} {
            error "capacitor: $tech line $number: '$key' value '$value' is not a finite positive number" \
                {} {CAPACITOR GARBLED}
        }
        lappend found $number $value
    }
    if {[llength $found] == 0} {
        error "capacitor: $tech has no line '$key VALUE' in its default extraction style" \
            {} {CAPACITOR ABSENT}
    }
    lassign $found first value
    foreach {number other} [lrange $found 2 end] {
        if {$other != $value} {
            error "capacitor: $tech lines $first and $number give '$key' two values, $value and $other" \
                {} {CAPACITOR TWICE}
        }
    }
    return [expr {double($value)}]
}

# ---------------------------------------------------------------------------
# Coefficients
# ---------------------------------------------------------------------------

proc ::capacitor::coefficients {tech over} {
    switch -- $over {
        substrate {
            set area_key {defaultareacap allm3 metal3}
            set edge_key {defaultperimeter allm3 metal3}
        }
        met2 {
            set area_key {defaultoverlap allm3 metal3 allm2 metal2}
            set edge_key {defaultsideoverlap allm3 metal3 allm2 metal2}
        }
        default {
            error "capacitor: bottom plate over '$over', expected substrate or met2" {} {CAPACITOR OVER}
        }
    }
    return [dict create area [read_value $tech $area_key] edge [read_value $tech $edge_key]]
}

proc ::capacitor::overlap {tech upper lower} {
    variable layers
    foreach layer [list $upper $lower] {
        if {![dict exists $layers $layer]} {
            error "capacitor: layer '$layer', expected one of [join [dict keys $layers] {, }]" \
                {} {CAPACITOR LAYER}
        }
    }
    set names [dict keys $layers]
    if {[lsearch -exact $names $upper] <= [lsearch -exact $names $lower]} {
        error "capacitor: $upper does not lie above $lower" {} {CAPACITOR LAYER}
    }
    return [read_value $tech [list defaultoverlap {*}[dict get $layers $upper] \
        {*}[dict get $layers $lower]]]
}

# ---------------------------------------------------------------------------
# Bottom plate
# ---------------------------------------------------------------------------

proc ::capacitor::bottom {w l coefficients} {
    foreach {name value} [list w $w l $l] {
        if {![positive $value]} {
            error "capacitor: plate $name '$value' is not a finite positive size in um" \
                {} {CAPACITOR SIZE}
        }
    }
    if {[catch {dict size $coefficients}]} {
        error "capacitor: coefficients '$coefficients' are not a dict of area and edge" \
            {} {CAPACITOR COEFFICIENTS}
    }
    foreach name {area edge} {
        if {![dict exists $coefficients $name]} {
            error "capacitor: coefficients have no $name term" {} {CAPACITOR COEFFICIENTS}
        }
        set value [dict get $coefficients $name]
        if {![finite $value] || $value < 0} {
            error "capacitor: $name coefficient '$value' is not a finite number of zero or more" \
                {} {CAPACITOR COEFFICIENTS}
        }
    }
    set area [dict get $coefficients area]
    set edge [dict get $coefficients edge]
    return [expr {($area * $w * $l + $edge * 2.0 * ($w + $l)) * 1e-18}]
}
