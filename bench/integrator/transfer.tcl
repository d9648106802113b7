#!/usr/bin/env tclsh
# usage: tclsh bench/integrator/transfer.tcl integrator1|integrator2

source [file join [file dirname [info script]] .. common.tcl]

namespace eval transfer {
    variable input_change -20e-9 ;# from the start of the period that samples it
    variable code_change 24e-9   ;# D is valid from 28 ns of its period
    variable sample 15e-9        ;# into the next period, while the integrator holds
    variable levels {-0.6 -0.45 -0.3 -0.2 -0.1 0.1 0.2 0.3 0.45 0.6}
    variable step 0.05           ;# V of input in the gain period
    variable options "reltol=1e-4 vntol=1e-6 klu"
    variable integrators {
        integrator1 {coefficient 0.5 name x1 dac 1}
        integrator2 {coefficient 1.0 name x2 dac 0}
    }
}

# SEQUENCE

# The code k of the DAC that gives level (k - 15) / 8 of the reference.
proc transfer::dac_level {code} {
    expr {($code - 15) / 8.0}
}

# Inputs and codes, one a period, that reset the integrator, then at each
# level move to it, hold it and step it. Returns {inputs codes kinds}, with
# kind reset, move, hold or step; a hold and its step belong to the level
# before them.
proc transfer::sequence {coefficient levels dac} {
    variable step
    set full_scale $bench::full_scale
    set previous ""
    foreach level $levels {
        if {![bench::decimal $level]} {
            bench::fail "level '$level' is not a number"
        }
        if {$previous ne "" && $level <= $previous} {
            bench::fail "the levels must rise, $level follows $previous"
        }
        set previous $level
    }
    if {[llength $levels] < 9} {
        bench::fail "[llength $levels] levels, at least 9 are needed"
    }
    set inputs [list 0.0]
    set codes [list 15]
    set kinds [list reset]
    set output 0.0
    foreach level $levels {
        set error [expr {($level - $output) / $coefficient}]
        set code 15
        if {$dac} {
            set code [expr {15 + max(-15, min(15, round(-8 * $error)))}]
        }
        set input [expr {$error + [dac_level $code]}]
        if {abs($input) > $full_scale} {
            bench::fail "a move to $level needs [format %.3f $input] V of input"
        }
        lappend inputs $input 0.0 $step
        lappend codes $code 15 15
        lappend kinds move hold step
        set output [expr {$level + $coefficient * $step}]
    }
    return [list $inputs $codes $kinds]
}

# Gain and pole at each level from the output sampled once a period
# (outputs holds the value after each period of kinds). The hold gives the
# pole as the share of the output that survives a period, and the step the
# gain as its change against coefficient times the input, less the pole's.
proc transfer::derive {outputs kinds coefficient} {
    variable step
    if {[llength $outputs] != [llength $kinds]} {
        bench::fail "[llength $outputs] outputs for [llength $kinds] periods"
    }
    foreach value $outputs {
        if {![bench::decimal $value]} {
            bench::fail "output '$value' is not a number"
        }
    }
    set levels [list]
    set gains [list]
    set poles [list]
    foreach index [lsearch -all -exact $kinds hold] {
        if {[lindex $kinds $index-1] ne "move" || [lindex $kinds $index+1] ne "step"} {
            bench::fail "the hold of period $index is not between a move and a step"
        }
        set before [lindex $outputs $index-1]
        set held [lindex $outputs $index]
        set stepped [lindex $outputs $index+1]
        if {abs($before) < 1e-3} {
            bench::fail "the level of period $index is [format %.4g $before] V, too near zero for a pole"
        }
        set pole [expr {$held / $before}]
        lappend levels $before
        lappend poles $pole
        lappend gains [expr {($stepped - $pole * $held) / ($coefficient * $step)}]
    }
    if {[llength $levels] == 0} {
        bench::fail "no hold period"
    }
    return [list $levels $gains $poles]
}

# The largest gain error in % and pole error in ppm, with their sign.
proc transfer::worst {gains poles} {
    set gain_error 0.0
    foreach gain $gains {
        set error [expr {($gain - 1) * 100}]
        if {abs($error) > abs($gain_error)} {
            set gain_error $error
        }
    }
    set pole_error 0.0
    foreach pole $poles {
        set error [expr {(1 - $pole) * 1e6}]
        if {abs($error) > abs($pole_error)} {
            set pole_error $error
        }
    }
    return [list $gain_error $pole_error]
}

# The table of the model's bench for one integrator.
proc transfer::json {name levels gains poles} {
    set lists [list]
    foreach key {level gain pole} values [list $levels $gains $poles] {
        lappend lists "\"$key\": \[[join [lmap value $values {format %.6g $value}] {, }]\]"
    }
    return "{\"integrators\": {\"$name\": {[join $lists {, }]}}}"
}

# DECK

# The extracted integrator over whole periods of the plan with ideal
# phase, code and input sources, its outputs loaded by the summer.
proc transfer::deck {cell inputs codes {control ""}} {
    variable integrators
    variable options
    variable input_change
    variable code_change
    set period $bench::period
    set start $bench::start
    set vdd $::env(SIGNOFF_VDD)
    set stop [expr {$start + ([llength $inputs] + 1) * $period}]
    if {$control eq ""} {
        set control "tran 5n [format %.6g $stop]
let output = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
wrdata transfer.txt output common"
    }
    set edges [bench::plan [lrepeat [llength $inputs] [bench::normal]]]
    set sources [bench::sources $edges $inputs $codes [list start $input_change] [list start $code_change] 1]
    set load [bench::summer_loads [list [dict get $integrators $cell name] outp outn]]
    if {$cell eq "integrator1"} {
        set dut "xdut inp inn outp outn refp refn vcm vcmi d0 d1 d2 d3 d4 p1 p1b p1d p1db p2 p2b p2d p2db rst vdd 0 $cell"
    } else {
        set dut "xdut inp inn outp outn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rst vdd 0 $cell"
    }
    return "* $cell transfer over [llength $inputs] periods
[bench::head $options]
[bench::levels $vdd]
$sources
$load
$dut
.control
$control
.endc
.end
"
}

# RECORD

# The values of a record's columns at a time, interpolated; rows hold the
# time first.
proc transfer::value_at {rows at} {
    set low 0
    set high [expr {[llength $rows] - 1}]
    if {$high < 1 || $at < [lindex $rows 0 0] || $at > [lindex $rows end 0]} {
        bench::fail "the record does not reach [format %.2f [expr {$at * 1e9}]] ns"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set first [lindex $rows $low]
    set second [lindex $rows $high]
    set share [expr {($at - [lindex $first 0]) / ([lindex $second 0] - [lindex $first 0])}]
    return [lmap value0 [lrange $first 1 end] value1 [lrange $second 1 end] {
        expr {$value0 + $share * ($value1 - $value0)}
    }]
}

# Output and common mode after each of count periods, sampled while the
# integrator holds in the next period's phi1.
proc transfer::samples {rows count} {
    variable sample
    set period $bench::period
    set start $bench::start
    set outputs [list]
    set commons [list]
    for {set number 0} {$number < $count} {incr number} {
        lassign [value_at $rows [expr {$start + ($number + 1) * $period + $sample}]] output common
        lappend outputs $output
        lappend commons $common
    }
    return [list $outputs $commons]
}

# The settled common mode's distance from VCM, in mV, the larger of the
# last phi1 sample and the end of the last phi2, where the CMFB's refresh
# capacitors join the outputs.
proc transfer::common_offset {rows count} {
    variable sample
    set period $bench::period
    set start $bench::start
    set phases $bench::phases
    set vcm $bench::vcm
    set held [lindex [value_at $rows [expr {$start + $count * $period + $sample}]] 1]
    set integrating [lindex [value_at $rows [expr {$start + ($count - 1) * $period
                                                   + [lindex [dict get $phases P2] 1] - 1e-9}]] 1]
    set offsets [list [expr {($held - $vcm) * 1e3}] [expr {($integrating - $vcm) * 1e3}]]
    return [expr {abs([lindex $offsets 0]) >= abs([lindex $offsets 1]) ? [lindex $offsets 0] : [lindex $offsets 1]}]
}

proc transfer::run {cell} {
    variable integrators
    variable levels
    if {![dict exists $integrators $cell]} {
        bench::fail "no integrator is known as $cell"
    }
    dict with integrators $cell {}
    set folder [bench::prepare 1]
    lassign [sequence $coefficient $levels $dac] inputs codes kinds
    set seed [bench::initial $folder [deck $cell $inputs $codes " "] {xdut.cmfb xdut.sinkbias}]
    bench::write [file join $folder transfer.spice] \
        [string map [list ".control" "$seed\n.control"] [deck $cell $inputs $codes]]
    bench::ngspice [file join $folder transfer.spice] {{Error: * out of range for ^}}
    set rows [bench::read_columns [file join $folder transfer.txt] 2]
    lassign [samples $rows [llength $kinds]] outputs commons
    lassign [derive $outputs $kinds $coefficient] measured gains poles
    lassign [worst $gains $poles] gain_error pole_error
    set table [json $name [lmap value $measured {format %.6g $value}] $gains $poles]
    bench::write [file join $folder transfer.json] $table\n
    puts "* $table"
    puts [format "gain_error_pct = %.4f" $gain_error]
    puts [format "pole_error_ppm = %.1f" $pole_error]
    puts [format "cm_mv = %.2f" [common_offset $rows [llength $kinds]]]
    return 0
}

proc transfer::main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh bench/integrator/transfer.tcl integrator1|integrator2"
        return 2
    }
    return [run [lindex $arguments 0]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    bench::run transfer {transfer::main $::argv}
}
