#!/usr/bin/env tclsh
# usage: tclsh bench/ratio/pair_ratio.tcl SCHEMATIC [EXTRACTED]

source [file join [file dirname [info script]] .. common.tcl]
source [file join [file dirname [info script]] ratio.tcl]

namespace eval pairratio {
    variable mos_model {^sky130_fd_pr__[np]fet_}
}

# Sizes W x nf x m / L summed over the MOS devices that share model, gate,
# drain and source in either order, and bulk.
proc pairratio::groups {netlist} {
    variable mos_model
    set sums [dict create]
    foreach instance [dict get $netlist instances] {
        lassign $instance name nodes model parameters where
        if {![regexp $mos_model $model]} {
            bench::fail "$where: $model is not a MOS model of the kit"
        }
        if {[llength $nodes] != 4} {
            bench::fail "$where: a MOS device needs drain, gate, source, bulk and model"
        }
        lassign $nodes drain gate source bulk
        set size [expr {[bench::parameter $instance w] * [bench::parameter $instance nf 1.0]
                        * [bench::parameter $instance m 1.0] / [bench::parameter $instance l]}]
        set key [list $model $gate {*}[lsort [list $drain $source]] $bulk]
        if {![dict exists $sums $key]} {
            dict set sums $key 0.0
        }
        dict set sums $key [expr {[dict get $sums $key] + $size}]
    }
    if {[dict size $sums] == 0} {
        bench::fail "[dict get $netlist name] holds no MOS device"
    }
    return $sums
}

proc pairratio::main {arguments} {
    lassign [ratio::both pair_ratio $arguments] schematic_netlist extracted_netlist
    set schematic [groups $schematic_netlist]
    set extracted [groups $extracted_netlist]
    lassign [ratio::largest_error $schematic $extracted] worst pair

    dict for {key size} $schematic {
        puts [format "* %-60s schematic %.6g, extracted %.6g" $key $size [dict get $extracted $key]]
    }
    puts "* largest error: [lindex $pair 0] over [lindex $pair 1]"
    puts [format "error_pct = %.6g" $worst]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    bench::run pair_ratio {pairratio::main $::argv}
}
