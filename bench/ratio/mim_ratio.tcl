#!/usr/bin/env tclsh
# usage: tclsh bench/ratio/mim_ratio.tcl SCHEMATIC [EXTRACTED]

source [file join [file dirname [info script]] netlist.tcl]

namespace eval mimratio {
    variable model sky130_fd_pr__cap_mim_m3_1
    variable parameters continuous/parameters_cap_nom.spice
}

# Area capacitance and width offset of the MiM at the nominal corner,
# read from the kit.
proc mimratio::kit_values {} {
    variable parameters
    if {![info exists ::env(PDK_ROOT)]} {
        netlist::refuse "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined $parameters]
    if {![file isfile $path]} {
        netlist::refuse "cannot read $path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values [list]
    foreach name {sw_cap_mim_ca sw_cap_mim_dw} {
        set pattern [format {\.param %s = \{([-+0-9.eE]+)\+corner_factor} $name]
        if {![regexp $pattern $text -> value]} {
            netlist::refuse "$path: no nominal value of $name"
        }
        lappend values $value
    }
    return $values
}

# MiM capacitance of each group, in F, keyed by bottom-plate net, with the
# one net that every top plate shares. Devices with both plates on one net
# are dummies and left out.
proc mimratio::groups {netlist area_capacitance width_offset} {
    variable model
    set top ""
    set sums [dict create]
    set counts [dict create]
    foreach instance [dict get $netlist instances] {
        lassign $instance name nodes device parameters where
        if {$device ne $model} {
            netlist::refuse "$where: $device is not $model"
        }
        if {[llength $nodes] != 2} {
            netlist::refuse "$where: a MiM needs its top and bottom plate"
        }
        lassign $nodes plate bottom
        if {$plate eq $bottom} {
            continue
        }
        if {$top eq ""} {
            set top $plate
        } elseif {$plate ne $top} {
            netlist::refuse "$where: top plate on $plate, where the others are on $top"
        }
        set width [netlist::parameter $instance w]
        set length [netlist::parameter $instance l]
        set multiplier [netlist::parameter $instance m 1.0]
        set capacitance [expr {$area_capacitance * ($width + $width_offset * 1e6)
                               * ($length + $width_offset * 1e6) * $multiplier}]
        if {![dict exists $sums $bottom]} {
            dict set sums $bottom 0.0
            dict set counts $bottom 0.0
        }
        dict set sums $bottom [expr {[dict get $sums $bottom] + $capacitance}]
        dict set counts $bottom [expr {[dict get $counts $bottom] + $multiplier}]
    }
    if {$top eq ""} {
        netlist::refuse "[dict get $netlist name] holds no MiM outside its dummies"
    }
    return [list $top $sums $counts]
}

# Wiring capacitance from each group to the top plate.
proc mimratio::wiring {netlist top groups} {
    set wiring [dict create]
    foreach group [dict keys $groups] {
        dict set wiring $group 0.0
    }
    foreach parasitic [dict get $netlist parasitics] {
        lassign $parasitic kind first second value
        if {$kind ne "c"} {
            continue
        }
        foreach {plate group} [list $first $second $second $first] {
            if {$plate eq $top && [dict exists $wiring $group]} {
                dict set wiring $group [expr {[dict get $wiring $group] + $value}]
            }
        }
    }
    return $wiring
}

proc mimratio::main {arguments} {
    if {[llength $arguments] == 1 && [info exists ::env(SIGNOFF_NETLIST)]} {
        lappend arguments $::env(SIGNOFF_NETLIST)
    }
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh bench/ratio/mim_ratio.tcl SCHEMATIC \[EXTRACTED\] (or SIGNOFF_NETLIST set)"
        return 2
    }
    lassign $arguments schematic_path extracted_path
    lassign [kit_values] area_capacitance width_offset
    set schematic_netlist [netlist::read $schematic_path]
    set extracted_netlist [netlist::read $extracted_path]
    set name [dict get $schematic_netlist name]
    if {$name ne [dict get $extracted_netlist name]} {
        netlist::refuse "the schematic holds $name and the extracted netlist [dict get $extracted_netlist name]"
    }
    lassign [groups $schematic_netlist $area_capacitance $width_offset] top schematic counts
    lassign [groups $extracted_netlist $area_capacitance $width_offset] extracted_top mim extracted_counts
    if {$extracted_top ne $top} {
        netlist::refuse "the top plate is $top in the schematic and $extracted_top in the extracted netlist"
    }
    set wiring [wiring $extracted_netlist $top $mim]
    set extracted [dict create]
    dict for {group capacitance} $mim {
        dict set extracted $group [expr {$capacitance + [dict get $wiring $group]}]
    }
    lassign [netlist::largest_ratio_error $schematic $extracted] worst pair

    # Wiring per unit in fF
    set per_unit [dict create]
    dict for {group capacitance} $wiring {
        dict set per_unit $group [expr {$capacitance * 1e15 / [dict get $extracted_counts $group]}]
    }
    set values [dict values $per_unit]
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    if {$mean == 0.0} {
        netlist::refuse "the extracted netlist holds no wiring capacitance to $top"
    }
    set spread [expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / $mean * 100.0}]

    dict for {group capacitance} $schematic {
        puts [format "* group %-8s units %4g, MiM %.6g fF, wiring to %s %.6g fF, schematic %.6g fF" \
                  $group [dict get $extracted_counts $group] [expr {[dict get $mim $group] * 1e15}] \
                  $top [expr {[dict get $wiring $group] * 1e15}] [expr {$capacitance * 1e15}]]
    }
    puts "* largest error: [lindex $pair 0] over [lindex $pair 1]"
    puts [format "error_pct = %.6g" $worst]
    dict for {group value} $per_unit {
        puts [format "wiring_ff_per_unit_%s = %.6g" $group $value]
    }
    puts [format "wiring_spread_pct = %.6g" $spread]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    netlist::run mim_ratio {mimratio::main $::argv}
}
