#!/usr/bin/env tclsh
# usage: tclsh bench/stage1/settle.tcl

source [file join [file dirname [info script]] .. common.tcl]
source [file join [file dirname [info script]] stage1.tcl]

namespace eval settle {
    variable hold 60e-9
    variable step 0.5
    # One period a line: P1 and P2 high times, the input sampled in P1, the
    # code of P2, and what is measured in P1 and in P2.
    variable sequence {
        {normal normal 0.0 15 {} {}}
        {normal hold 0.5 11 {} {x1 up}}
        {hold hold -0.5 19 {cs2 up} {x1 down x2 up}}
        {normal normal -0.5 19 {} {}}
        {hold hold 0.5 11 {cs2 down} {x2 down}}
        {normal normal 0.0 15 {} {}}
    }
    # Nets of the extracted stage. Cs2's side N samples X1P.
    variable capacitor {xdut.xint2_bsn xdut.xint2_topn xdut.xint2_bsp xdut.xint2_topp}
}

# Phase lengths, inputs, codes and the measured windows of the sequence.
# A window is {signal direction period phase}.
proc settle::expand {sequence} {
    variable hold
    set periods [list]
    set inputs [list]
    set codes [list]
    set windows [list]
    set index 0
    foreach line $sequence {
        lassign $line first second input code sampled integrated
        lappend periods [lmap kind [list $first $second] length [bench::normal] {
            expr {$kind eq "hold" ? $hold : $length}
        }]
        lappend inputs $input
        lappend codes $code
        foreach {signal direction} $sampled {
            lappend windows [list $signal $direction $index P1]
        }
        foreach {signal direction} $integrated {
            lappend windows [list $signal $direction $index P2]
        }
        incr index
    }
    return [list $periods $inputs $codes $windows]
}

# Settling time in ns of each signal, the later of its two directions.
# records maps a signal to its times and values, and each window must hold
# at least the settle hold.
proc settle::figures {edges windows records} {
    variable step
    variable hold
    set times [dict create]
    foreach window $windows {
        lassign $window signal direction index phase
        if {![dict exists $records $signal]} {
            bench::fail "no record of $signal"
        }
        lassign [dict get [lindex $edges $index] $phase] rise fall
        if {$fall - $rise < $hold - 1e-12} {
            bench::fail "the $phase of period $index is held [format %.1f [expr {($fall - $rise) * 1e9}]] ns, less than the [format %.0f [expr {$hold * 1e9}]] ns a measured phase needs"
        }
        lassign [dict get $records $signal] record values
        set expected [expr {$direction eq "up" ? $step : -$step}]
        set time [bench::settle_time $record $values $rise $fall $expected 10e-9 "" hold]
        dict lappend times $signal $direction [expr {$time * 1e9}]
    }
    set result [dict create]
    dict for {signal pairs} $times {
        set directions [dict keys $pairs]
        if {[lsort $directions] ne {down up}} {
            bench::fail "$signal is measured in [join $directions { and }], both directions are needed"
        }
        dict set result $signal [tcl::mathfunc::max {*}[dict values $pairs]]
        dict set result ${signal}_up [dict get $pairs up]
        dict set result ${signal}_down [dict get $pairs down]
    }
    return $result
}

# Time constant of the linear tail of a signal's up step, from its last
# exits from bands of 2% and 0.2% of the step.
proc settle::tail_constant {edges windows records signal} {
    variable step
    set index [lsearch -exact -index 0 [lsearch -all -inline -exact -index 1 $windows up] $signal]
    if {$index < 0} {
        bench::fail "no up step of $signal"
    }
    set window [lindex [lsearch -all -inline -exact -index 1 $windows up] $index]
    lassign $window - - period phase
    lassign [dict get [lindex $edges $period] $phase] rise fall
    lassign [dict get $records $signal] record values
    return [bench::tail_constant $record $values $rise $fall $step]
}

# A reset, then x1 steps up and down by 0.5 V, Cs2 samples each level and
# x2 steps by it, every measured phase held 60 ns.
proc settle::run {} {
    variable sequence
    variable capacitor
    set folder [bench::prepare 1]
    lassign [expand $sequence] periods inputs codes windows
    set edges [bench::plan $periods]
    set initial [stage1bench::initial $folder $edges $inputs $codes]
    lassign $capacitor bottom_p top_p bottom_n top_n
    set stop [dict get [lindex $edges end] end]
    set control "tran 0.2n [format %.6g $stop]
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
let cs2 = v($bottom_p) - v($top_p) - v($bottom_n) + v($top_n)
let x1_common = (v(x1p) + v(x1n)) / 2
let x2_common = (v(x2p) + v(x2n)) / 2
wrdata settle.txt x1 x2 cs2 x1_common x2_common"
    bench::write [file join $folder settle.spice] \
        [string map [list ".control" "$initial\n.control"] [stage1bench::deck $edges $inputs $codes $control]]
    bench::ngspice [file join $folder settle.spice] {{Error: * out of range for ^}}
    set rows [bench::read_columns [file join $folder settle.txt] 5]
    set records [dict create]
    foreach name {x1 x2 cs2 x1_common x2_common} column {1 2 3 4 5} {
        dict set records $name [list [lmap row $rows {lindex $row 0}] [lmap row $rows {lindex $row $column}]]
    }
    set result [figures $edges $windows $records]
    set settled [expr {[dict get $result x1_up] <= ($settle::hold - 10e-9) * 1e9 + 1e-6}]
    if {$settled} {
        set tau [tail_constant $edges $windows $records x1]
    }
    foreach name {x1 x2 cs2} {
        puts [format "* %s up %.3f ns, down %.3f ns" $name [dict get $result ${name}_up] [dict get $result ${name}_down]]
    }
    puts [format "x1_ns = %.3f" [dict get $result x1]]
    puts [format "x2_ns = %.3f" [dict get $result x2]]
    puts [format "x1_cs2_ns = %.3f" [dict get $result cs2]]
    if {$settled} {
        puts [format "x1_tau_ns = %.3f" [expr {$tau * 1e9}]]
    } else {
        puts "* x1's tail is not fitted, because its up step does not settle within the hold"
    }
    foreach name {x1 x2} {
        set common [lindex [dict get $records ${name}_common] 1 end]
        puts [format "%s_cm_mv = %.2f" $name [expr {($common - $bench::vcm) * 1e3}]]
    }
    return 0
}

proc settle::main {arguments} {
    if {[llength $arguments] != 0} {
        puts stderr "usage: tclsh bench/stage1/settle.tcl"
        return 2
    }
    return [run]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    bench::run settle {settle::main $::argv}
}
