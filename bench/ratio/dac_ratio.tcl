#!/usr/bin/env tclsh
# usage: tclsh bench/ratio/dac_ratio.tcl SCHEMATIC [EXTRACTED]

source [file join [file dirname [info script]] .. common.tcl]
source [file join [file dirname [info script]] mim_ratio.tcl]

namespace eval dacratio {}

# Error in percent of one part of a side against its share in the schematic.
proc dacratio::share_error {built built_total drawn drawn_total} {
    expr {(($built / $built_total) / ($drawn / $drawn_total) - 1.0) * 100.0}
}

proc dacratio::main {arguments} {
    lassign [ratio::both dac_ratio $arguments] schematic_netlist extracted_netlist
    lassign [mimratio::kit_values] area_capacitance width_offset
    lassign [mimratio::groups $schematic_netlist $area_capacitance $width_offset 0] plates schematic counts
    lassign [mimratio::groups $extracted_netlist $area_capacitance $width_offset 0] \
        extracted_plates mim extracted_counts
    dict for {group top} $extracted_plates {
        if {![dict exists $plates $group]} {
            bench::fail "the extracted netlist has group $group that the schematic lacks"
        }
        if {[dict get $plates $group] ne $top} {
            bench::fail "group $group has its top plate on [dict get $plates $group] in the schematic and on $top in the extracted netlist"
        }
    }
    lassign [mimratio::wiring $extracted_netlist $extracted_plates] wiring cross
    set extracted [dict create]
    dict for {group capacitance} $mim {
        dict set extracted $group [expr {$capacitance + [dict get $wiring $group]}]
    }

    # SIDES
    set worst 0.0
    set worst_pair ""
    set msb_worst ""
    set bit_errors [dict create]
    foreach top [lsort -unique [dict values $plates]] {
        set drawn [dict filter $schematic script {group value} {expr {[dict get $plates $group] eq $top}}]
        set built [dict filter $extracted script {group value} {expr {[dict get $plates $group] eq $top}}]
        set sizes [lsort -real -decreasing [dict values $drawn]]
        if {[llength $sizes] < 2 || [lindex $sizes 0] == [lindex $sizes 1]} {
            bench::fail "top plate $top has no single largest group, so no MSB"
        }
        set side_wiring [dict filter $wiring script {group value} {
            expr {[dict get $extracted_plates $group] eq $top}
        }]
        if {[tcl::mathop::+ 0.0 {*}[dict values $side_wiring]] == 0.0} {
            bench::fail "the extracted netlist holds no wiring capacitance to $top"
        }
        lassign [ratio::largest_error $drawn $built] error pair
        if {$worst_pair eq "" || $error > $worst} {
            set worst $error
            set worst_pair $pair
        }
        set drawn_total [tcl::mathop::+ {*}[dict values $drawn]]
        set built_total [tcl::mathop::+ {*}[dict values $built]]
        dict for {group value} $drawn {
            dict set bit_errors $group \
                [share_error [dict get $built $group] $built_total $value $drawn_total]
        }

        # The MSB against the rest of its side, as the major carry sees it
        dict for {group value} $drawn {
            if {$value == [lindex $sizes 0]} {
                set msb $group
            }
        }
        set msb_built [dict get $built $msb]
        set msb_drawn [dict get $drawn $msb]
        set msb_error [share_error $msb_built [expr {$built_total - $msb_built}] \
                           $msb_drawn [expr {$drawn_total - $msb_drawn}]]
        puts [format "msb_error_pct_%s = %.6g" $msb $msb_error]
        if {$msb_worst eq "" || abs($msb_error) > abs($msb_worst)} {
            set msb_worst $msb_error
        }
    }

    dict for {group capacitance} $schematic {
        set units [dict get $extracted_counts $group]
        puts [format "* group %-8s top %-6s units %3g, MiM %.6g fF, wiring %.6g fF, to the other top %.6g fF" \
                  $group [dict get $plates $group] $units [expr {[dict get $mim $group] * 1e15}] \
                  [expr {[dict get $wiring $group] * 1e15}] [expr {[dict get $cross $group] * 1e15}]]
    }
    dict for {group error} $bit_errors {
        puts [format "bit_error_pct_%s = %.6g" $group $error]
    }
    dict for {group capacitance} $wiring {
        puts [format "wiring_ff_per_unit_%s = %.6g" $group \
                  [expr {$capacitance * 1e15 / [dict get $extracted_counts $group]}]]
    }
    puts "* largest error: [lindex $worst_pair 0] over [lindex $worst_pair 1]"
    puts [format "msb_error_pct = %.6g" $msb_worst]
    puts [format "error_pct = %.6g" $worst]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    bench::run dac_ratio {dacratio::main $::argv}
}
