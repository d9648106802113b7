#!/usr/bin/env tclsh
# usage: tclsh bench/stage1/nets.tcl CELL [EXTRACTED]

# READER
source [file join [file dirname [info script]] .. common.tcl]
namespace eval nets {}
interp alias {} nets::read {} bench::subcircuit
interp alias {} nets::refuse {} bench::fail
interp alias {} nets::run {} bench::run

namespace eval nets {
    # CRITICAL NETS
    # One pair of sides a line: the figure and the net of side P, then of
    # side N, as the flat extraction names them (x1/n is x1_n).
    variable cells {
        stage1 {
            x1p   X1P            x1n   X1N
            sum1p xint1_sump     sum1n xint1_sumn
            top1p xint1_topp     top1n xint1_topn
            fa1   xint1_xota_fa  fb1   xint1_xota_fb
            x2p   X2P            x2n   X2N
            sum2p xint2_sump     sum2n xint2_sumn
            top2p xint2_topp     top2n xint2_topn
            fa2   xint2_xota_fa  fb2   xint2_xota_fb
        }
        integrator1 {
            x1p  X1P      x1n  X1N
            sump SUMP     sumn SUMN
            topp TOPP     topn TOPN
            fa   XOTA_FA  fb   XOTA_FB
        }
        integrator2 {
            x2p  X2P      x2n  X2N
            sump SUMP     sumn SUMN
            topp TOPP     topn TOPN
            fa   XOTA_FA  fb   XOTA_FB
        }
        ota {
            inp  INP  inn  INN
            fa   FA   fb   FB
            outp OUTP outn OUTN
        }
        ota2 {
            inp  INP  inn  INN
            fa   FA   fb   FB
            outp OUTP outn OUTN
        }
    }
    variable mim sky130_fd_pr__cap_mim_m3_1
}

# Nets on the other plates of the MiMs that have net on one plate.
proc nets::plates {instances net} {
    variable mim
    set others [list]
    foreach instance $instances {
        lassign $instance name nodes model parameters where
        if {$model ne $mim} {
            continue
        }
        if {[llength $nodes] != 2} {
            refuse "$where: MiM $name needs two plates, has [llength $nodes]"
        }
        lassign $nodes top bottom
        if {$top eq $net && $bottom ne $net} {
            lappend others $bottom
        } elseif {$bottom eq $net && $top ne $net} {
            lappend others $top
        }
    }
    lsort -unique $others
}

# Every net that the netlist names, in ports, devices or C lines.
proc nets::known {netlist} {
    set names [dict create]
    foreach port [dict get $netlist ports] {
        dict set names $port 1
    }
    foreach instance [dict get $netlist instances] {
        foreach node [lindex $instance 1] {
            dict set names $node 1
        }
    }
    foreach parasitic [dict get $netlist parasitics] {
        dict set names [lindex $parasitic 1] 1
        dict set names [lindex $parasitic 2] 1
    }
    return $names
}

# A net's capacitance and its part to twin, both less the couplings to the
# other plates of its own MiMs. Returns the count of C lines on the net, the
# two figures and the couplings left out by net.
proc nets::figures {netlist net twin} {
    set excluded [plates [dict get $netlist instances] $net]
    set total 0.0
    set cross 0.0
    set lines 0
    set left_out [dict create]
    foreach parasitic [dict get $netlist parasitics] {
        lassign $parasitic kind first second value
        if {$first eq $net} {
            set other $second
        } elseif {$second eq $net} {
            set other $first
        } else {
            continue
        }
        if {$other eq $net} {
            continue
        }
        incr lines
        if {$other in $excluded} {
            if {![dict exists $left_out $other]} {
                dict set left_out $other 0.0
            }
            dict set left_out $other [expr {[dict get $left_out $other] + $value}]
            continue
        }
        set total [expr {$total + $value}]
        if {$other eq $twin} {
            set cross [expr {$cross + $value}]
        }
    }
    return [list $lines $total $cross $left_out]
}

proc nets::main {arguments} {
    variable cells
    if {[llength $arguments] == 1 && [info exists ::env(SIGNOFF_NETLIST)]} {
        lappend arguments $::env(SIGNOFF_NETLIST)
    }
    if {[llength $arguments] != 2 || ![dict exists $cells [lindex $arguments 0]]} {
        bench::usage "usage: tclsh bench/stage1/nets.tcl CELL \[EXTRACTED\] (or SIGNOFF_NETLIST set),\
            CELL one of [join [dict keys $cells] {, }]"
    }
    lassign $arguments cell path
    set netlist [read $path]
    if {[dict get $netlist name] ne $cell} {
        refuse "$path holds [dict get $netlist name], not $cell"
    }
    foreach parasitic [dict get $netlist parasitics] {
        if {[lindex $parasitic 0] ne "c"} {
            refuse "$path holds resistors, so its nets are split; the bench reads a C-only extraction"
        }
    }

    # CHECK EVERY NET BEFORE PRINTING
    set known [known $netlist]
    set rows [list]
    foreach {label_p net_p label_n net_n} [dict get $cells $cell] {
        set net_p [string tolower $net_p]
        set net_n [string tolower $net_n]
        foreach net [list $net_p $net_n] {
            if {![dict exists $known $net]} {
                refuse "net $net of $cell is not in $path"
            }
        }
        lappend rows [list $label_p $net_p $net_n] [list $label_n $net_n $net_p]
    }
    set results [list]
    foreach row $rows {
        lassign $row label net twin
        lassign [figures $netlist $net $twin] lines total cross left_out
        if {$lines == 0} {
            refuse "net $net of $cell has no C line in $path"
        }
        lappend results [list $label $net $total $cross $left_out]
    }

    foreach result $results {
        lassign $result label net total cross left_out
        dict for {other value} $left_out {
            puts [format "* %s: %.6g fF to %s left out, the other plate of its own MiM" \
                      $net [expr {$value * 1e15}] $other]
        }
        puts [format "%s_ff = %.6g" $label [expr {$total * 1e15}]]
        puts [format "%s_cross_ff = %.6g" $label [expr {$cross * 1e15}]]
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    nets::run nets {nets::main $::argv}
}
