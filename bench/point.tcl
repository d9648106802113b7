#!/usr/bin/env tclsh
# usage: tclsh bench/point.tcl FOLDER PROCESS RES TEMP VDD EXTRACTED COMMAND...
# Runs a command bench at one point outside signoff's corners, with the
# environment and model header that signoff gives a command bench. res
# and cap move together, as in the specification's corners, and nom
# takes the typical resistors and capacitors.

namespace eval point {}

proc point::header {process res temp vdd} {
    set rescap [expr {$res eq "nom" ? "res_typical__cap_typical" : "res_${res}__cap_$res"}]
    set root $::env(PDK_ROOT)/sky130A/libs.tech/combined
    set lines [list "* $process res=$res temp=$temp vdd=$vdd"]
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    foreach file [list continuous/parameters_fet_$process continuous/parameters_res_$res \
                      continuous/parameters_cap_$res continuous/models_global continuous/models_fet \
                      continuous/models_bjt continuous/models_diodes continuous/models_resistors \
                      continuous/models_capacitors corners/$process corners/$process/specialized_cells \
                      rescap/$rescap rescap/${rescap}__lin] {
        if {![file isfile $root/$file.spice]} {
            error "no model file $root/$file.spice"
        }
        lappend lines ".include $root/$file.spice"
    }
    lappend lines ".option seed=1" ".temp $temp" ".param vdd=$vdd"
    return [join $lines \n]\n
}

proc point::main {arguments} {
    if {[llength $arguments] < 7} {
        puts stderr "usage: tclsh bench/point.tcl FOLDER PROCESS RES TEMP VDD EXTRACTED COMMAND..."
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
    set channel [open [file join $folder header.spice] w]
    puts -nonewline $channel [header $process $res $temp $vdd]
    close $channel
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
    set channel [open [file join $folder command.log]]
    puts -nonewline [read $channel]
    close $channel
    return $status
}

exit [point::main $::argv]
