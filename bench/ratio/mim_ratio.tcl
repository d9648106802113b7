#!/usr/bin/env tclsh
# usage: tclsh bench/ratio/mim_ratio.tcl SCHEMATIC [EXTRACTED]

source [file join [file dirname [info script]] .. common.tcl]
source [file join [file dirname [info script]] ratio.tcl]

namespace eval mimratio {
    variable model sky130_fd_pr__cap_mim_m3_1
    variable parameters continuous/parameters_cap_nom.spice
}

# Area capacitance and width offset of the MiM at the nominal corner,
# read from the kit.
proc mimratio::kit_values {} {
    variable parameters
    if {![info exists ::env(PDK_ROOT)]} {
        bench::fail "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined $parameters]
    set text [bench::read_text $path]
    set values [list]
    foreach name {sw_cap_mim_ca sw_cap_mim_dw} {
        set pattern [format {\.param %s = \{([-+0-9.eE]+)\+corner_factor} $name]
        if {![regexp $pattern $text -> value]} {
            bench::fail "$path: no nominal value of $name"
        }
        lappend values $value
    }
    return $values
}

# MiM capacitance of each group, in F, keyed by bottom-plate net, with the
# top plate of each group. Devices with both plates on one net are dummies
# and left out. With single set, every top plate must be one net.
proc mimratio::groups {netlist area_capacitance width_offset {single 1}} {
    variable model
    set plates [dict create]
    set sums [dict create]
    set counts [dict create]
    foreach instance [dict get $netlist instances] {
        lassign $instance name nodes device parameters where
        if {$device ne $model} {
            bench::fail "$where: $device is not $model"
        }
        if {[llength $nodes] != 2} {
            bench::fail "$where: a MiM needs its top and bottom plate"
        }
        lassign $nodes plate bottom
        if {$plate eq $bottom} {
            continue
        }
        set others [lsort -unique [dict values $plates]]
        if {$single && [llength $others] > 0 && $plate ni $others} {
            bench::fail "$where: top plate on $plate, where the others are on [lindex $others 0]"
        }
        if {[dict exists $plates $bottom] && [dict get $plates $bottom] ne $plate} {
            bench::fail "$where: group $bottom has top plates [dict get $plates $bottom] and $plate"
        }
        dict set plates $bottom $plate
        set width [bench::parameter $instance w]
        set length [bench::parameter $instance l]
        set multiplier [bench::parameter $instance m 1.0]
        set capacitance [expr {$area_capacitance * ($width + $width_offset * 1e6)
                               * ($length + $width_offset * 1e6) * $multiplier}]
        if {![dict exists $sums $bottom]} {
            dict set sums $bottom 0.0
            dict set counts $bottom 0.0
        }
        dict set sums $bottom [expr {[dict get $sums $bottom] + $capacitance}]
        dict set counts $bottom [expr {[dict get $counts $bottom] + $multiplier}]
    }
    if {[dict size $plates] == 0} {
        bench::fail "[dict get $netlist name] holds no MiM outside its dummies"
    }
    return [list $plates $sums $counts]
}

# Wiring capacitance from each group to its top plate, and to the other
# top plates. plates maps each group to its top plate.
proc mimratio::wiring {netlist plates} {
    set own [dict create]
    set cross [dict create]
    set tops [lsort -unique [dict values $plates]]
    foreach group [dict keys $plates] {
        dict set own $group 0.0
        dict set cross $group 0.0
    }
    foreach parasitic [dict get $netlist parasitics] {
        lassign $parasitic kind first second value
        if {$kind ne "c"} {
            continue
        }
        foreach {plate group} [list $first $second $second $first] {
            if {![dict exists $plates $group] || $plate ni $tops} {
                continue
            }
            set kind [expr {$plate eq [dict get $plates $group] ? "own" : "cross"}]
            dict set $kind $group [expr {[dict get [set $kind] $group] + $value}]
        }
    }
    return [list $own $cross]
}

proc mimratio::main {arguments} {
    lassign [ratio::both mim_ratio $arguments] schematic_netlist extracted_netlist
    lassign [kit_values] area_capacitance width_offset
    lassign [groups $schematic_netlist $area_capacitance $width_offset] plates schematic counts
    lassign [groups $extracted_netlist $area_capacitance $width_offset] extracted_plates mim extracted_counts
    set top [lindex [dict values $plates] 0]
    set extracted_top [lindex [dict values $extracted_plates] 0]
    if {$extracted_top ne $top} {
        bench::fail "the top plate is $top in the schematic and $extracted_top in the extracted netlist"
    }
    set wiring [lindex [wiring $extracted_netlist $extracted_plates] 0]
    set extracted [dict create]
    dict for {group capacitance} $mim {
        dict set extracted $group [expr {$capacitance + [dict get $wiring $group]}]
    }
    lassign [ratio::largest_error $schematic $extracted] worst pair

    # Wiring per unit in fF
    set per_unit [dict create]
    dict for {group capacitance} $wiring {
        dict set per_unit $group [expr {$capacitance * 1e15 / [dict get $extracted_counts $group]}]
    }
    set values [dict values $per_unit]
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    if {$mean == 0.0} {
        bench::fail "the extracted netlist holds no wiring capacitance to $top"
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
    bench::run mim_ratio {mimratio::main $::argv}
}
