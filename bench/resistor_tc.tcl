#!/usr/bin/env tclsh
# usage: tclsh bench/resistor_tc.tcl IN.spice OUT.spice TEMPERATURE [RS]

source [file join [file dirname [info script]] common.tcl]

namespace eval resistortc {}

proc resistortc::main {arguments} {
    if {[llength $arguments] ni {3 4}} {
        puts stderr "usage: tclsh bench/resistor_tc.tcl IN.spice OUT.spice TEMPERATURE \[RS\]"
        return 2
    }
    lassign $arguments input output temperature rs
    if {$rs eq ""} {
        set rs 2000
    }
    bench::body_factor $temperature $rs
    if {![file isfile $input]} {
        bench::fail "cannot read $input: no such file"
    }
    if {[catch {open $input r} channel]} {
        bench::fail "cannot read $input: $channel"
    }
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    try {
        set scaled [bench::scale_resistors $text $temperature $rs]
    } trap {BENCH REFUSED} {message} {
        bench::fail "$input: $message"
    }
    if {[catch {open $output w} channel]} {
        bench::fail "cannot write $output: $channel"
    }
    fconfigure $channel -translation binary
    puts -nonewline $channel $scaled
    close $channel
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    bench::run resistor_tc {resistortc::main $::argv}
}
