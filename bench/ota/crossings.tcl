#!/usr/bin/env tclsh
# usage: tclsh bench/ota/crossings.tcl FOLDER POINT...

source [file join [file dirname [info script]] .. common.tcl]

namespace eval crossings {
    variable figures {
        ac {gain_db gm_ms phase_margin_deg pole2_mhz supply_ma cm_offset_mv}
        step {step_ns}
    }
}

# The figures of one bench's log, every one of them present.
proc crossings::read_log {path names} {
    set text [bench::read_text $path "no log $path"]
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    set values [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            bench::fail "$path holds no $name: [string trim [lindex [split [string trim $text] \n] end]]"
        }
        dict set values $name [dict get $found $name]
    }
    return $values
}

# The point of the greatest total of a figure over the cells, from a dict
# of point to a dict of cell to value.
proc crossings::greatest {totals} {
    set best ""
    dict for {point value} $totals {
        if {$best eq "" || $value > [dict get $totals $best]} {
            set best $point
        }
    }
    return $best
}

# A point is PROCESS_RES_TEMP_VDD, and folder holds
# CELL/BENCH/POINT/command.log.
proc crossings::main {arguments} {
    variable figures
    if {[llength $arguments] < 2} {
        puts stderr "usage: tclsh bench/ota/crossings.tcl FOLDER POINT..."
        return 2
    }
    set folder [lindex $arguments 0]
    set rows [list]
    set totals [dict create]
    foreach point [lrange $arguments 1 end] {
        set row [list [string map {_ {, }} $point]]
        set total 0.0
        foreach cell {ota ota2} {
            set values [dict create]
            dict for {bench names} $figures {
                set values [dict merge $values [read_log [file join $folder $cell $bench $point command.log] $names]]
            }
            foreach name {gain_db gm_ms phase_margin_deg step_ns supply_ma cm_offset_mv} {
                lappend row [dict get $values $name]
            }
            set total [expr {$total + [dict get $values supply_ma]}]
        }
        lappend row [format %.3f $total]
        lappend rows $row
        dict set totals $point $total
    }
    set heading {point}
    foreach cell {ota ota2} {
        foreach name {"gain (dB)" "gm (mS)" "phase margin (deg)" "step (ns)" "current (mA)" "common mode (mV)"} {
            lappend heading "$cell $name"
        }
    }
    lappend heading "total current (mA)"
    puts "| [join $heading { | }] |"
    puts "|[string repeat ---| [llength $heading]]"
    foreach row $rows {
        puts "| [join $row { | }] |"
    }
    set best [greatest $totals]
    puts ""
    puts "The highest total current is [format %.3f [dict get $totals $best]] mA at [string map {_ {, }} $best]."
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    bench::run crossings {crossings::main $::argv}
}
