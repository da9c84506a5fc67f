# ---------------------------------------------------------------------------
# match.tcl : switch schematic held against the engine's sizes
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] netlist.tcl]
source [file join [file dirname [file normalize [info script]]] sizes.tcl]

namespace eval ::match {
    variable cell    ronmux_sw
    variable devices {
        XMN  sky130_fd_pr__nfet_01v8      wn_um
        XMP  sky130_fd_pr__pfet_01v8_hvt  wp_um
    }
    variable slack   1e-6
}

# Model, w and l of each named device of the cell, as a dict by name.
proc ::match::read_devices {path {cell ""}} {
    if {$cell eq ""} {
        set cell $::match::cell
    }
    set found  [dict create]
    set inside 0
    foreach card [::netlist::cards $path] {
        lassign $card number line
        regsub -all {\s*=\s*} $line = line
        set tokens  [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $tokens 0]]
        if {$keyword eq ".subckt"} {
            set inside [string equal -nocase [lindex $tokens 1] $cell]
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        set name [string toupper [lindex $tokens 0]]
        set model {}
        set values [dict create]
        foreach token [lrange $tokens 1 end] {
            if {[regexp {^([a-z]+)=(.*)$} [string tolower $token] -> key value]} {
                dict set values $key $value
            } elseif {[string match -nocase sky130_fd_pr__* $token]} {
                set model [string tolower $token]
            }
        }
        foreach key {nf m} {
            if {![dict exists $values $key]} {
                dict set values $key 1
            }
        }
        dict set found $name [dict create model $model w [value_of $values w] \
            l [value_of $values l] nf [value_of $values nf] m [value_of $values m] number $number]
    }
    return $found
}

proc ::match::value_of {values key} {
    if {[dict exists $values $key]} {
        return [dict get $values $key]
    }
    return ""
}

# Differences between the schematic and the sizes, one line each; the
# list is empty when they agree.
proc ::match::differences {schematic sizes} {
    variable devices
    variable slack
    set found [read_devices $schematic]
    set lines {}
    foreach key {wn_um wp_um length_um n_fingers p_fingers} {
        if {![dict exists $sizes $key]} {
            error "the sizes hold no $key"
        }
    }
    foreach {name model key} $devices {
        if {![dict exists $found $name]} {
            lappend lines "$schematic has no device $name"
            continue
        }
        set device [dict get $found $name]
        set where  "$schematic:[dict get $device number]"
        if {[dict get $device model] ne $model} {
            lappend lines "$where: $name is [dict get $device model], the sizes are for $model"
        }
        set fingers [dict get $sizes [dict get {wn_um n_fingers wp_um p_fingers} $key]]
        foreach {parameter wanted} [list w [dict get $sizes $key] l [dict get $sizes length_um] nf $fingers m 1] {
            set value [dict get $device $parameter]
            if {![string is double -strict $value]} {
                lappend lines "$where: $name has no number for $parameter"
            } elseif {abs($value - $wanted) > $slack} {
                lappend lines "$where: $name has $parameter=$value, the sizes give $wanted"
            }
        }
    }
    return $lines
}

# ---------------------------------------------------------------------------
# Decoupling array
# ---------------------------------------------------------------------------

# Differences between the decoupling schematic and the sizes: every device
# an nfet_01v8 of the sized finger, and the fingers adding up to the count.
proc ::match::decap_differences {schematic sizes} {
    variable slack
    foreach key {decap_fingers decap_finger_w_um decap_finger_l_um} {
        if {![dict exists $sizes $key]} {
            error "the sizes hold no $key"
        }
    }
    set found [read_devices $schematic ronmux_decap]
    set lines {}
    if {![dict size $found]} {
        return [list "$schematic has no device in ronmux_decap"]
    }
    set total 0
    dict for {name device} $found {
        set where "$schematic:[dict get $device number]"
        if {[dict get $device model] ne "sky130_fd_pr__nfet_01v8"} {
            lappend lines "$where: $name is [dict get $device model], the array is of sky130_fd_pr__nfet_01v8"
            continue
        }
        set numbers 1
        foreach parameter {w l nf m} {
            if {![string is double -strict [dict get $device $parameter]]} {
                lappend lines "$where: $name has no number for $parameter"
                set numbers 0
            }
        }
        if {!$numbers} {
            continue
        }
        set nf [dict get $device nf]
        if {$nf < 1 || $nf != round($nf)} {
            lappend lines "$where: $name has nf=$nf"
            continue
        }
        if {[dict get $device m] != 1} {
            lappend lines "$where: $name has m=[dict get $device m], where each row is its own device"
        }
        set finger [expr {double([dict get $device w]) / $nf}]
        if {abs($finger - [dict get $sizes decap_finger_w_um]) > $slack} {
            lappend lines "$where: $name has fingers of $finger um, the sizes give [dict get $sizes decap_finger_w_um]"
        }
        if {abs([dict get $device l] - [dict get $sizes decap_finger_l_um]) > $slack} {
            lappend lines "$where: $name has l=[dict get $device l], the sizes give [dict get $sizes decap_finger_l_um]"
        }
        incr total [expr {int(round($nf))}]
    }
    if {$total != [dict get $sizes decap_fingers]} {
        lappend lines "$schematic holds $total fingers in ronmux_decap, the sizes give [dict get $sizes decap_fingers]"
    }
    return $lines
}

# ---------------------------------------------------------------------------
# Sampling capacitor
# ---------------------------------------------------------------------------

# Differences between the capacitor schematics and the sizes: the unit a
# square cap_mim_m3_1 of the sized side, and the array that many units.
proc ::match::mim_differences {unit array sizes} {
    variable slack
    foreach key {mim_side_um mim_units} {
        if {![dict exists $sizes $key]} {
            error "the sizes hold no $key"
        }
    }
    set lines {}
    set found [read_devices $unit ronmux_mim]
    set mims  [dict filter $found script {name device} {
        string equal [dict get $device model] sky130_fd_pr__cap_mim_m3_1
    }]
    if {[dict size $mims] != 1} {
        lappend lines "$unit holds [dict size $mims] cap_mim_m3_1 in ronmux_mim, not one"
    }
    dict for {name device} $mims {
        set where "$unit:[dict get $device number]"
        foreach parameter {w l} {
            set value [dict get $device $parameter]
            if {![string is double -strict $value]} {
                lappend lines "$where: $name has no number for $parameter"
            } elseif {abs($value - [dict get $sizes mim_side_um]) > $slack} {
                lappend lines "$where: $name has $parameter=$value, the sizes give [dict get $sizes mim_side_um]"
            }
        }
    }
    set units 0
    foreach card [::netlist::cards $array] {
        lassign $card number line
        set tokens [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $tokens 0]] && [string equal -nocase [lindex $tokens end] ronmux_mim]} {
            incr units
        }
    }
    if {$units != [dict get $sizes mim_units]} {
        lappend lines "$array holds $units units ronmux_mim, the sizes give [dict get $sizes mim_units]"
    }
    return $lines
}
