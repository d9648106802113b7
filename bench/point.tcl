#!/usr/bin/env tclsh
# usage: tclsh bench/point.tcl [--sample N] FOLDER PROCESS RES TEMP VDD EXTRACTED COMMAND...

source [file join [file dirname [info script]] common.tcl]

namespace eval point {}

# Runs a command bench at one point outside signoff's corners, with the
# environment and model lines that signoff gives a command bench.
proc point::main {arguments} {
    set sample 0
    if {[lindex $arguments 0] eq "--sample"} {
        set sample [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
        if {![string is digit -strict $sample] || $sample < 1} {
            puts stderr "point: the sample must be a whole number from 1"
            return 2
        }
    }
    if {[llength $arguments] < 7} {
        puts stderr "usage: tclsh bench/point.tcl \[--sample N\] FOLDER PROCESS RES TEMP VDD EXTRACTED COMMAND..."
        return 2
    }
    lassign $arguments folder process res temp vdd extracted
    if {$process ni {tt ss ff sf fs} || $res ni {low nom high}} {
        puts stderr "point: process must be tt, ss, ff, sf or fs and res low, nom or high"
        return 2
    }
    if {![info exists ::env(PDK_ROOT)]} {
        puts stderr "point: PDK_ROOT is not set"
        return 2
    }
    file mkdir $folder
    bench::write [file join $folder header.spice] [bench::models $process $res $temp $vdd $sample]
    set ::env(SIGNOFF_HEADER) [file normalize [file join $folder header.spice]]
    set ::env(SIGNOFF_NETLIST) [file normalize $extracted]
    set ::env(SIGNOFF_DIR) [file normalize $folder]
    set ::env(SIGNOFF_PROCESS) $process
    set ::env(SIGNOFF_RES) $res
    set ::env(SIGNOFF_CAP) $res
    set ::env(SIGNOFF_TEMP) $temp
    set ::env(SIGNOFF_VDD) $vdd
    set ::env(SIGNOFF_CORNER) "${process}_res_${res}_temp_${temp}_vdd_$vdd"
    set status [catch {exec {*}[lrange $arguments 6 end] > [file join $folder command.log] 2>@1}]
    puts -nonewline [bench::read_text [file join $folder command.log]]
    return $status
}

bench::run point {point::main $::argv}
