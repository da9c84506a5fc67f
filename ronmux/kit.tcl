# ---------------------------------------------------------------------------
# kit.tcl : process kit files under PDK_ROOT
# ---------------------------------------------------------------------------

namespace eval ::kit {
    variable default sky130A
}

proc ::kit::root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return $::env(PDK_ROOT)
}

proc ::kit::name {} {
    variable default
    if {[info exists ::env(PDK)] && $::env(PDK) ne ""} {
        return $::env(PDK)
    }
    return $default
}

# A named kit that is not installed fails here, before any file of it is
# looked for, so that its message names the kit.
proc ::kit::folder {} {
    set folder [file join [root] [name]]
    if {![file isdirectory $folder]} {
        error "kit [name] is not installed: no folder $folder"
    }
    return $folder
}

proc ::kit::file_of {parts} {
    set path [file join [folder] {*}$parts]
    if {![file isfile $path] || ![file readable $path]} {
        error "kit [name] has no readable $path"
    }
    return $path
}

proc ::kit::models {} {
    return [file_of {libs.tech combined sky130.lib.spice}]
}

proc ::kit::techfile {} {
    return [file_of [list libs.tech magic [name].tech]]
}

# Corner header of every engine deck: process section, temperature, supply.
proc ::kit::header {corner} {
    set lines [list \
        "* corner [dict get $corner name], written by the ronmux sizing engine" \
        ".lib [models] [dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]"]
    return "[join $lines \n]\n"
}
