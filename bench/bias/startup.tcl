#!/usr/bin/env tclsh
# usage: tclsh bench/bias/startup.tcl CELL PORTS GATE DRAIN SOURCE [INPUTS]
# The core current is the sum over the extracted devices whose gate is GATE
# between DRAIN and SOURCE. PORTS lists the cell's ports in order; VDD and
# VSS are driven, INPUTS (PORT=volts ...) ramp up with VDD, and the rest
# are left open.

source [file join [file dirname [info script]] bias.tcl]

proc biasbench::startup {arguments} {
    variable ramp
    variable stop
    if {[llength $arguments] ni {5 6}} {
        puts stderr "usage: tclsh bench/bias/startup.tcl CELL PORTS GATE DRAIN SOURCE \[INPUTS\]"
        return 2
    }
    lassign $arguments cell ports gate drain source inputs
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_RES} {
        if {![info exists ::env($name)]} {
            fail "$name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)
    set temperature $::env(SIGNOFF_TEMP)
    set rs [sheet_resistance $::env(SIGNOFF_RES)]

    # res_xhigh_po bodies scaled for the run temperature
    set channel [open $::env(SIGNOFF_NETLIST)]
    set text [read $channel]
    close $channel
    if {[catch {resistortc::scale $text $temperature $rs} scaled]} {
        fail "$::env(SIGNOFF_NETLIST): $scaled"
    }
    write [file join $folder scaled.spice] $scaled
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
[join [lmap input $inputs {
    lassign [split $input =] port value
    if {![string is double -strict $value] || [string tolower $port] ni $nodes} {
        fail "cannot drive '$input'"
    }
    format "v%s %s 0 pwl(0 0 %s %s)" [string tolower $port] [string tolower $port] $ramp $value
}] \n]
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
    write [file join $folder .spiceinit] "set ngbehavior=hsa\nset num_threads=1\n"
    ngspice [file join $folder startup.spice]
    lassign [read_wrdata [file join $folder startup.txt]] times values
    puts "* core current at the end: [format %.4g [expr {[lindex $values end] * 1e6}]] uA through [llength $devices] devices"
    puts [format "settled_us = %.4f" [settled $times $values]]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    netlist::run startup {biasbench::startup $::argv}
}
