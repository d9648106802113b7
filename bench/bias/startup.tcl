#!/usr/bin/env tclsh
# usage: tclsh bench/bias/startup.tcl CELL PORTS GATE DRAIN SOURCE
# The core current is the sum over the extracted devices whose gate is GATE
# between DRAIN and SOURCE. PORTS lists the cell's ports in order; VDD and
# VSS are driven and the rest left open.

source [file join [file dirname [info script]] bias.tcl]

proc biasbench::startup {arguments} {
    variable ramp
    variable stop
    if {[llength $arguments] != 5} {
        puts stderr "usage: tclsh bench/bias/startup.tcl CELL PORTS GATE DRAIN SOURCE"
        return 2
    }
    lassign $arguments cell ports gate drain source
    set folder [prepare]
    set vdd $::env(SIGNOFF_VDD)
    set devices [core_devices [file join $folder scaled.spice] $gate [list $drain $source]]

    set nodes [lmap port $ports {
        expr {$port eq "VDD" ? "vdd" : $port eq "VSS" ? "0" : [string tolower $port]}
    }]
    set saves [lmap device $devices {format "@m.xdut.%s.msky130_fd_pr__nfet_01v8\[id\]" $device}]
    set total [join $saves " + "]
    set deck "* $cell start-up from 0 V on a [expr {$ramp * 1e6}] us ramp
.include $::env(SIGNOFF_HEADER)
.include scaled.spice
vsupply vdd 0 pwl(0 0 $ramp $vdd)
xdut $nodes $cell
.control
save [join $saves]
tran 2n $stop uic
let core = $total
wrdata startup.txt core
.endc
.end
"
    write [file join $folder startup.spice] $deck
    ngspice [file join $folder startup.spice]
    lassign [read_wrdata [file join $folder startup.txt]] times values
    puts "* core current at the end: [format %.4g [expr {[lindex $values end] * 1e6}]] uA through [llength $devices] devices"
    puts [format "settled_us = %.4f" [settled $times $values]]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    netlist::run startup {biasbench::startup $::argv}
}
