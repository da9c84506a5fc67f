# ---------------------------------------------------------------------------
# blocknet.test : block netlists of the tiler
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ::blocknet_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

source [file join $::blocknet_test::root ronmux blocknet.tcl]

proc ::blocknet_test::committed {channels} {
    variable root
    set channel [open [file join $root cells ronmux$channels.spice] r]
    set text [read $channel]
    close $channel
    return $text
}

# Cards of one instance of the text, by name.
proc ::blocknet_test::card {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    error "no card $name"
}

# ---------------------------------------------------------------------------
# Ports and straps
# ---------------------------------------------------------------------------

test blocknet-1.1 {ports of the 8:1 block} -body {
    ::blocknet::ports 8
} -result {in0 in1 in2 in3 in4 in5 in6 in7 out top sel0 sel1 sel2 en vref vdd vss}

test blocknet-1.2 {address bits of each size} -body {
    list [::blocknet::bits 4] [::blocknet::bits 8] [::blocknet::bits 16]
} -result {2 3 4}

test blocknet-1.3 {a channel count the tiler does not build fails} -body {
    ::blocknet::bits 12
} -returnCodes error -result {a ronmux block has 4, 8 or 16 channels, not '12'}

test blocknet-1.4 {a garbled channel count fails} -body {
    ::blocknet::ports eight
} -returnCodes error -result {a ronmux block has 4, 8 or 16 channels, not 'eight'}

test blocknet-1.5 {a set bit straps to the true line, a clear bit to the complement} -body {
    list [::blocknet::strap 8 5 0] [::blocknet::strap 8 5 1] [::blocknet::strap 8 2 0] [::blocknet::strap 8 2 1]
} -result {s0 s1_b s0_b s1}

test blocknet-1.6 {bits the block does not use strap to the complement of a select tied low} -body {
    list [::blocknet::strap 8 7 3] [::blocknet::strap 4 3 2] [::blocknet::strap 16 15 3]
} -result {s3_b s2_b s3}

test blocknet-1.7 {a channel past the last fails} -body {
    ::blocknet::strap 8 8 0
} -returnCodes error -result {channel '8' is not one of the 8}

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

test blocknet-2.1 {channel 6 of the 8:1 block decodes 110} -body {
    ::blocknet_test::card [::blocknet::text 8] Xdecoder6
} -result {Xdecoder6 s0_b s1 s2 s3_b en_b phase1_6 phase1_b_6 phase2_6 phase2_b_6 vdd vss ronmux_dec}

test blocknet-2.2 {the 4:1 block ties its unused select inputs to vss} -body {
    ::blocknet_test::card [::blocknet::text 4] Xselect
} -result {Xselect sel0 sel1 vss vss en s0 s0_b s1 s1_b s2 s2_b s3 s3_b en_b vdd vss ronmux_seldrv}

test blocknet-2.3 {every channel of the 16:1 block has its own decode} -body {
    set text [::blocknet::text 16]
    set codes {}
    for {set k 0} {$k < 16} {incr k} {
        lappend codes [join [lrange [::blocknet_test::card $text Xdecoder$k] 1 4]]
    }
    llength [lsort -unique $codes]
} -result 16

foreach channels {4 8 16} {
    test blocknet-3.$channels "the committed netlist of ronmux$channels is the writer's" -body {
        string equal [::blocknet_test::committed $channels] [::blocknet::text $channels]
    } -result 1
}

cleanupTests
