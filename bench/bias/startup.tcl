#!/usr/bin/env tclsh
# usage: tclsh bench/bias/startup.tcl CELL PORTS GATE DRAIN SOURCE

source [file join [file dirname [info script]] .. common.tcl]

namespace eval biasbench {}

# The core current is the sum over the extracted devices whose gate is
# gate between drain and source. ports lists the cell's ports in order,
# VDD and VSS are driven and the rest left open.
proc biasbench::startup {arguments} {
    if {[llength $arguments] != 5} {
        puts stderr "usage: tclsh bench/bias/startup.tcl CELL PORTS GATE DRAIN SOURCE"
        return 2
    }
    lassign $arguments cell ports gate drain source
    set folder [bench::prepare]
    set vdd $::env(SIGNOFF_VDD)
    set devices [bench::core_devices [file join $folder scaled.spice] $gate [list $drain $source]]

    set nodes [lmap port $ports {
        expr {$port eq "VDD" ? "vdd" : $port eq "VSS" ? "0" : [string tolower $port]}
    }]
    set saves [lmap device $devices {format "@m.xdut.%s.msky130_fd_pr__nfet_01v8\[id\]" $device}]
    set total [join $saves " + "]
    set deck "* $cell start-up from 0 V on a [expr {$bench::ramp * 1e6}] us ramp
[bench::head]
vsupply vdd 0 pwl(0 0 $bench::ramp $vdd)
xdut $nodes $cell
.control
save [join $saves]
tran 2n $bench::stop uic
let core = $total
wrdata startup.txt core
.endc
.end
"
    bench::write [file join $folder startup.spice] $deck
    bench::ngspice [file join $folder startup.spice]
    lassign [bench::read_wrdata [file join $folder startup.txt]] times values
    puts "* core current at the end: [format %.4g [expr {[lindex $values end] * 1e6}]] uA through [llength $devices] devices"
    puts [format "settled_us = %.4f" [bench::settled $times $values]]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    bench::run startup {biasbench::startup $::argv}
}
