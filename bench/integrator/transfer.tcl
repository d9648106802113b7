#!/usr/bin/env tclsh
# usage: tclsh bench/integrator/transfer.tcl integrator1|integrator2
# The extracted integrator runs whole periods of the first stage's phase
# plan with ideal phase, code and input sources. At each output level it
# holds one period with no input, for the pole, and steps one period with a
# small input, for the gain.

source [file join [file dirname [info script]] .. bias bias.tcl]

namespace eval transfer {
    variable period 50e-9
    variable edge 0.1e-9
    variable start 1e-9          ;# first P1 rise
    # rise and fall of each phase in a period, s
    variable phases {
        P1  {0 19.5e-9}
        P1D {0 20.0e-9}
        P2  {29.0e-9 49.0e-9}
        P2D {29.0e-9 49.5e-9}
    }
    variable input_change -20e-9 ;# from the start of the period that samples it
    variable code_change 24e-9   ;# D is valid from 28 ns of its period
    variable reset_release 10e-9 ;# into period 0, while the integrator samples
    variable sample 15e-9        ;# into the next period, while the integrator holds
    variable vcm 0.8
    variable vcmi 1.1
    variable refp 1.3
    variable refn 0.3
    variable levels {-0.6 -0.45 -0.3 -0.2 -0.1 0.1 0.2 0.3 0.45 0.6}
    variable step 0.05           ;# V of input in the gain period
    variable full_scale 1.0      ;# V, differential, the most an input may take
    variable options "reltol=1e-4 vntol=1e-6 klu"
    variable integrators {
        integrator1 {coefficient 0.5 name x1 dac 1}
        integrator2 {coefficient 1.0 name x2 dac 0}
    }
}

# PHASE PLAN

# A pulse source for a phase, or for its complement, repeating each period.
proc transfer::phase_source {name vdd {complement 0}} {
    variable phases
    variable period
    variable edge
    variable start
    lassign [dict get $phases $name] rise fall
    lassign [expr {$complement ? [list $vdd 0] : [list 0 $vdd]}] low high
    set node [string tolower $name][expr {$complement ? "b" : ""}]
    return [format "v%s %s 0 pulse(%s %s %.6g %.6g %.6g %.6g %.6g)" $node $node $low $high \
                [expr {$start + $rise}] $edge $edge [expr {$fall - $rise - $edge}] $period]
}

# PWL points of a value that changes once a period, offset from the start
# of the period that uses it; values holds one value a period.
proc transfer::stepped {values offset} {
    variable period
    variable edge
    variable start
    set points [list 0 [lindex $values 0]]
    set previous [lindex $values 0]
    set index 0
    foreach value $values {
        set at [expr {$start + $index * $period + $offset}]
        if {$index > 0 && $value != $previous} {
            lappend points [format %.6g $at] $previous [format %.6g [expr {$at + $edge}]] $value
        }
        set previous $value
        incr index
    }
    return $points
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
    variable full_scale
    set previous ""
    foreach level $levels {
        if {![resistortc::decimal $level]} {
            biasbench::fail "level '$level' is not a number"
        }
        if {$previous ne "" && $level <= $previous} {
            biasbench::fail "the levels must rise, $level follows $previous"
        }
        set previous $level
    }
    if {[llength $levels] < 9} {
        biasbench::fail "[llength $levels] levels, at least 9 are needed"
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
            biasbench::fail "a move to $level needs [format %.3f $input] V of input"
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
        biasbench::fail "[llength $outputs] outputs for [llength $kinds] periods"
    }
    foreach value $outputs {
        if {![resistortc::decimal $value]} {
            biasbench::fail "output '$value' is not a number"
        }
    }
    set levels [list]
    set gains [list]
    set poles [list]
    foreach index [lsearch -all -exact $kinds hold] {
        if {[lindex $kinds $index-1] ne "move" || [lindex $kinds $index+1] ne "step"} {
            biasbench::fail "the hold of period $index is not between a move and a step"
        }
        set before [lindex $outputs $index-1]
        set held [lindex $outputs $index]
        set stepped [lindex $outputs $index+1]
        if {abs($before) < 1e-3} {
            biasbench::fail "the level of period $index is [format %.4g $before] V, too near zero for a pole"
        }
        set pole [expr {$held / $before}]
        lappend levels $before
        lappend poles $pole
        lappend gains [expr {($stepped - $pole * $held) / ($coefficient * $step)}]
    }
    if {[llength $levels] == 0} {
        biasbench::fail "no hold period"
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

# The models, the extracted cell and the fixed levels of a deck.
proc transfer::levels {vdd} {
    variable vcm
    variable vcmi
    variable refp
    variable refn
    variable options
    return ".include $::env(SIGNOFF_HEADER)
.include scaled.spice
.option $options
vsupply vdd 0 $vdd
vcm vcm 0 $vcm
vcmi vcmi 0 $vcmi
vrefp refp 0 $refp
vrefn refn 0 $refn"
}

proc transfer::deck {cell inputs codes {control ""}} {
    variable period
    variable start
    variable input_change
    variable code_change
    variable reset_release
    set vdd $::env(SIGNOFF_VDD)
    set stop [expr {$start + ([llength $inputs] + 1) * $period}]
    if {$control eq ""} {
        set control "tran 5n [format %.6g $stop]
let output = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
wrdata transfer.txt output common"
    }
    set sources [list]
    foreach name {P1 P1D P2 P2D} {
        lappend sources [phase_source $name $vdd] [phase_source $name $vdd 1]
    }
    lappend sources [format "vrst rst 0 pwl(0 %s %.6g %s %.6g 0)" $vdd \
                         [expr {$start + $reset_release}] $vdd [expr {$start + $reset_release + 1e-10}]]
    set points [stepped $inputs $input_change]
    lappend sources "vin in 0 pwl([join [lmap {at value} $points {format "%s %.6f" $at $value}]])"
    foreach bit {0 1 2 3 4} {
        set levels [lmap code $codes {expr {($code >> $bit) & 1 ? $vdd : 0}}]
        set points [stepped $levels $code_change]
        lappend sources "vd$bit d$bit 0 pwl([join [lmap {at value} $points {format "%s %s" $at $value}]])"
    }
    if {$cell eq "integrator1"} {
        set dut "xdut inp inn outp outn refp refn vcm vcmi d0 d1 d2 d3 d4 p1 p1b p1d p1db p2 p2b p2d p2db rst vdd 0 $cell"
    } else {
        set dut "xdut inp inn outp outn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rst vdd 0 $cell"
    }
    return "* $cell transfer over [llength $inputs] periods
[levels $vdd]
[join $sources \n]
einp inp vcm in 0 0.5
einn inn vcm in 0 -0.5
$dut
.control
$control
.endc
.end
"
}

# INITIAL STATE

# A deck of the bench turned into a power-up: VDD ramps from 0 V in 1 us
# and every other source holds its value at time 0, so the reset stays
# asserted and no phase switches.
proc transfer::power_up {deck_text} {
    set lines [list]
    foreach line [split $deck_text \n] {
        if {[regexp {^vsupply (\S+) (\S+) (\S+)$} $line -> plus minus value]} {
            set line "vsupply $plus $minus pwl(0 0 1e-6 $value)"
        } elseif {[regexp {^(v\S+ \S+ \S+) pwl\(0 (\S+)( .*)?\)$} $line -> head value]} {
            set line "$head $value"
        } elseif {[regexp {^(v\S+ \S+ \S+) pulse\((\S+) .*\)$} $line -> head value]} {
            set line "$head $value"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Node voltages at the end of a record that ngspice wrote with its vector
# names and one scale; branch currents and device internals are left out.
proc transfer::final_state {path} {
    if {![file isfile $path]} {
        biasbench::fail "no simulation output $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        biasbench::fail "$path holds no rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set values [regexp -all -inline {\S+} [lindex $lines end]]
    if {[lindex $names 0] ne "time" || [llength $values] != [llength $names]} {
        biasbench::fail "cannot read the last row of $path"
    }
    set voltages [dict create]
    foreach name [lrange $names 1 end] value [lrange $values 1 end] {
        if {![string is double -strict $value]} {
            biasbench::fail "cannot read $name = '$value' in $path"
        }
        if {[regexp {^[A-Za-z0-9_]+(\.[A-Za-z0-9_]+)+$} $name] && ![string match m.* $name]} {
            dict set voltages $name $value
        }
    }
    return $voltages
}

# A node more than 0.3 V outside the supply after the power-up is a state
# that no circuit holds. With the sources held at their values from time 0
# and every node at 0 V (uic), ngspice left the extracted integrator1 at
# ff, 125 C, 1.98 V with VBP at 2.75 V.
proc transfer::within_rails {voltages vdd} {
    dict for {name value} $voltages {
        if {$value < -0.3 || $value > $vdd + 0.3} {
            biasbench::fail "the power-up left $name at [format %.3f $value] V, outside the supply of $vdd V"
        }
    }
}

# The operating point of the transient is seeded with every node voltage of
# the cell after a power-up with the reset asserted. Without the seed
# ngspice settled the extracted integrator1 at ff, 125 C, with or without
# KLU, in a state with VBP at -0.6 V, which no circuit holds. The CMFB gate
# starts at the sink bias, where the switched-capacitor CMFB holds it with
# the outputs at VCM, because from anywhere else its refresh capacitor of
# a fifth of the loop takes some twenty periods to bring it there. Returns
# the lines to add to the transient's deck.
proc transfer::initial {folder deck_text gates} {
    set control "tran 10n 4u 0 50n
set wr_vecnames
set wr_singlescale
wrdata power_up.txt all"
    set deck_text [string map [list "\n.control\n" "\n.control\n$control\n"] [power_up $deck_text]]
    biasbench::write [file join $folder power_up.spice] $deck_text
    biasbench::ngspice [file join $folder power_up.spice] {{Error: * out of range for ^}}
    set voltages [final_state [file join $folder power_up.txt]]
    within_rails $voltages $::env(SIGNOFF_VDD)
    set lines [list]
    dict for {name value} $voltages {
        lappend lines ".nodeset v($name)=$value"
    }
    set conditions [list]
    foreach {gate bias} $gates {
        if {![dict exists $voltages $bias]} {
            biasbench::fail "no $bias after the power-up"
        }
        lappend conditions "v($gate)=[dict get $voltages $bias]"
    }
    if {[llength $conditions] > 0} {
        lappend lines ".ic [join $conditions]"
    }
    return [join $lines \n]
}

# RECORD

# The values of a record's columns at a time, interpolated; rows hold the
# time first.
proc transfer::value_at {rows at} {
    set low 0
    set high [expr {[llength $rows] - 1}]
    if {$high < 1 || $at < [lindex $rows 0 0] || $at > [lindex $rows end 0]} {
        biasbench::fail "the record does not reach [format %.2f [expr {$at * 1e9}]] ns"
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
    variable period
    variable start
    variable sample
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
    variable period
    variable start
    variable sample
    variable phases
    variable vcm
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
        biasbench::fail "no integrator is known as $cell"
    }
    dict with integrators $cell {}
    set folder [biasbench::prepare 1]
    lassign [sequence $coefficient $levels $dac] inputs codes kinds
    set seed [initial $folder [deck $cell $inputs $codes " "] {xdut.cmfb xdut.sinkbias}]
    biasbench::write [file join $folder transfer.spice] \
        [string map [list ".control" "$seed\n.control"] [deck $cell $inputs $codes]]
    biasbench::ngspice [file join $folder transfer.spice] {{Error: * out of range for ^}}
    set rows [biasbench::read_columns [file join $folder transfer.txt] 2]
    lassign [samples $rows [llength $kinds]] outputs commons
    lassign [derive $outputs $kinds $coefficient] measured gains poles
    lassign [worst $gains $poles] gain_error pole_error
    set table [json $name [lmap value $measured {format %.6g $value}] $gains $poles]
    biasbench::write [file join $folder transfer.json] $table\n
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
    netlist::run transfer {transfer::main $::argv}
}
