#!/usr/bin/env tclsh
# usage: tclsh bench/stage1/dac_step.tcl

source [file join [file dirname [info script]] .. common.tcl]
source [file join [file dirname [info script]] stage1.tcl]

namespace eval dacstep {
    # Major carries, lower code first. 16 to 17 is the LSB itself.
    variable carries {{7 8} {11 12} {13 14} {15 16} {16 17}}
    variable gain_input 0.05      ;# V with code 15, for the integrator's own gain
    variable read_at 10e-9        ;# x1 is read this far into the next period, while it holds
    variable before 28.5e-9       ;# and this far into its own, just before P2
    # RST in the phi1 of every step, after x1 of the step before is read
    variable reset {10.5e-9 14e-9}
    # The input and the code of a step change after x1 of the step before
    # is read and before the reset, and leave 9 ns for the top plates to
    # settle before P1 falls. A code that changed while the top plates
    # float, as the phase plan allows, would couple into the step and make
    # it depend on the code before.
    variable change 10.2e-9
    # trtol 100 moved msb_error by 3e-7 against the default at tt and took
    # 40% less time; reltol 1e-5 is the resolution the rows need. rshunt
    # gives a floating node, such as the plate of an opened unit, a path
    # for the operating point, where ngspice's gmin stepping failed.
    variable options "reltol=1e-5 vntol=1e-6 klu trtol=100 rshunt=1e12"
    variable seed_options "reltol=1e-4 vntol=1e-6 klu rshunt=1e12"
    variable bits 5
    variable lsb_count 31         ;# LSB in the five bits together
}

# STEPS

# The DAC's nominal level of code k, (k - 15) / 8 of the reference.
proc dacstep::nominal {code} {
    expr {($code - 15) / 8.0}
}

proc dacstep::codes {} {
    variable carries
    lsort -integer -unique [concat {*}$carries]
}

# The steps as {code input}: each code of the carries at the input that
# cancels its nominal level, then, with gain set, code 15 at the gain
# input.
proc dacstep::steps {{gain 1}} {
    variable gain_input
    set steps [lmap code [codes] {list $code [nominal $code]}]
    if {$gain} {
        lappend steps [list 15 $gain_input]
    }
    return $steps
}

# Absolute RST windows of the given periods of edges.
proc dacstep::resets {edges periods} {
    variable reset
    lassign $reset rise fall
    lmap index $periods {
        set start [dict get [lindex $edges $index] start]
        list [expr {$start + $rise}] [expr {$start + $fall}]
    }
}

# Values of a record's columns at a time, interpolated; rows hold the time
# first.
proc dacstep::value_at {rows at} {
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

# A record's columns before and after each of the given periods, as
# {{before after} ...} a period, each a list of the columns.
proc dacstep::changes {rows edges periods} {
    variable read_at
    variable before
    set result [list]
    foreach index $periods {
        if {$index + 1 >= [llength $edges]} {
            bench::fail "period $index has no period after it to read x1 in"
        }
        set start [dict get [lindex $edges $index] start]
        set next [dict get [lindex $edges $index+1] start]
        lappend result [list [value_at $rows [expr {$start + $before}]] [value_at $rows [expr {$next + $read_at}]]]
    }
    return $result
}

# DERIVATION

# Checks the steps and the x1 before and after each, and returns the x1
# change of each step as a dict of code to change, with the gain step's
# change under the key gain.
proc dacstep::moves {steps changes} {
    variable gain_input
    if {[llength $steps] != [llength $changes]} {
        bench::fail "[llength $changes] x1 changes for [llength $steps] steps"
    }
    set moves [dict create]
    foreach step $steps change $changes {
        lassign $step code input
        if {[llength $change] != 2} {
            bench::fail "x1 of the step of code $code is '$change', not a value before and after"
        }
        foreach value $change {
            if {![bench::decimal $value]} {
                bench::fail "x1 of the step of code $code is '$value', not a number"
            }
        }
        lassign $change first last
        set move [expr {$last - $first}]
        if {$code == 15 && $input == $gain_input} {
            dict set moves gain $move
        } elseif {$input == [nominal $code]} {
            if {[dict exists $moves $code]} {
                bench::fail "code $code is stepped twice"
            }
            dict set moves $code $move
        } else {
            bench::fail "the step of code $code at $input V neither cancels the code nor gives the gain"
        }
    }
    return $moves
}

# The integrator's gain for the input against a1, from the gain step less
# the code-15 step.
proc dacstep::gain {moves} {
    variable gain_input
    if {![dict exists $moves gain] || ![dict exists $moves 15]} {
        bench::fail "no gain step, which needs code 15 at 0 V and at $gain_input V"
    }
    set gain [expr {([dict get $moves gain] - [dict get $moves 15]) / ($gain_input * 0.5)}]
    if {$gain < 0.5 || $gain > 1.5} {
        bench::fail "the gain step gives the integrator [format %.4f $gain] of a1"
    }
    return $gain
}

# The DAC level of each code in units of the reference, as a dict: the
# input less the x1 change over a1 times the gain. x1 stays near zero, so
# the gain needs no more than a percent.
proc dacstep::levels {moves gain} {
    set levels [dict create]
    dict for {code move} $moves {
        if {$code ne "gain"} {
            dict set levels $code [expr {[nominal $code] - $move / (0.5 * $gain)}]
        }
    }
    return $levels
}

# Bit weights, LSB first, and the fixed unit from the levels of the carry
# codes and of code 15, in units of a sixteenth of the reference. A set
# bit adds its weight and a clear one takes it off, so each carry's step
# is twice its bit less twice every bit below it.
proc dacstep::weights {levels} {
    variable carries
    foreach code [codes] {
        if {![dict exists $levels $code]} {
            bench::fail "no level of code $code"
        }
        if {![bench::decimal [dict get $levels $code]]} {
            bench::fail "the level of code $code is '[dict get $levels $code]', not a number"
        }
    }
    set steps [dict create]
    foreach pair $carries {
        lassign $pair low high
        dict set steps $low [expr {8 * ([dict get $levels $high] - [dict get $levels $low])}]
    }
    set weights [list [dict get $steps 16]]
    foreach code {13 11 7 15} {
        lappend weights [expr {[dict get $steps $code] + [tcl::mathop::+ {*}$weights]}]
    }
    foreach weight $weights {
        if {!($weight > 0)} {
            bench::fail "the carries give the weights [format_list $weights], not all positive"
        }
    }
    set fixed [expr {16 * [dict get $levels 15] + [dict get $steps 15]}]
    return [list $weights $fixed]
}

# Weights and the fixed unit scaled so that the five bits hold 31 LSB.
proc dacstep::in_lsb {weights fixed} {
    variable lsb_count
    set scale [expr {$lsb_count / [tcl::mathop::+ {*}$weights]}]
    list [lmap weight $weights {expr {$weight * $scale}}] [expr {$fixed * $scale}]
}

# Each bit's error against binary as its carry sees it, the bit against
# every bit below it and one LSB more, as a fraction, for bits 1 to 4.
proc dacstep::errors {weights} {
    variable bits
    if {[llength $weights] != $bits} {
        bench::fail "[llength $weights] weights, $bits are needed"
    }
    set errors [list]
    set below [lindex $weights 0]
    foreach weight [lrange $weights 1 end] {
        lappend errors [expr {$weight / ($below + [lindex $weights 0]) - 1}]
        set below [expr {$below + $weight}]
    }
    return $errors
}

# The MSB's error and the largest error of any bit, with its sign.
proc dacstep::worst {errors} {
    if {[llength $errors] == 0} {
        bench::fail "no bit error"
    }
    set largest 0.0
    foreach error $errors {
        if {abs($error) > abs($largest)} {
            set largest $error
        }
    }
    list [lindex $errors end] $largest
}

proc dacstep::format_list {values} {
    join [lmap value $values {format %.6g $value}] {, }
}

# Printed lines: the levels as comments, the weights and the fixed unit
# in LSB and the two errors.
proc dacstep::report {levels gain weights fixed} {
    variable lsb_count
    lassign [in_lsb $weights $fixed] scaled scaled_fixed
    lassign [worst [errors $weights]] msb largest
    set lines [list [format "* integrator gain %.6f of a1, one LSB is %.6f of a sixteenth of the input" \
                         $gain [expr {[tcl::mathop::+ {*}$weights] / $lsb_count}]]]
    foreach code [lsort -integer [dict keys $levels]] {
        lappend lines [format "* level of code %2d: %.7f against %.4f" $code [dict get $levels $code] [nominal $code]]
    }
    foreach weight $scaled index {0 1 2 3 4} {
        lappend lines [format "weight_%d = %.6f" $index $weight]
    }
    lappend lines [format "fixed_unit = %.6f" $scaled_fixed]
    lappend lines [format "msb_error = %.4e" $msb]
    lappend lines [format "worst_error_pct = %.5f" [expr {$largest * 100}]]
    return [join $lines \n]
}

# DECK

# The extracted stage with ideal sources on the phase plan, a reset in
# period 0 and in each {rise fall} of resets, one input and one code a
# period.
proc dacstep::deck {edges inputs codes control resets options} {
    variable change
    set sources [bench::sources $edges $inputs $codes [list start $change] [list start $change] 0 $resets]
    return "* stage1 over [llength $edges] periods
[bench::head $options]
[bench::levels $::env(SIGNOFF_VDD)]
$sources
[bench::summer_loads {x1 x1p x1n x2 x2p x2n}]
xdut inp inn x1p x1n x2p x2n refp refn vcm vcmi d0 d1 d2 d3 d4 p1 p1b p1d p1db p2 p2b p2d p2db rst vdd 0 stage1
.control
$control
.endc
.end
"
}

# The deck of a run seeded by a power-up with the reset asserted, with
# each CMFB gate at its sink bias. The power-up runs at the coarser
# tolerance, because it only seeds the operating point.
proc dacstep::seeded {folder edges inputs codes control resets {options ""}} {
    variable seed_options
    if {$options eq ""} {
        set options $dacstep::options
    }
    set initial [bench::initial $folder [deck $edges $inputs $codes " " $resets $seed_options] \
                     $stage1bench::gates]
    string map [list ".control" "$initial\n.control"] [deck $edges $inputs $codes $control $resets $options]
}

# A reset period, the steps, each with its own reset, and one period more
# to read the last step in. Returns the inputs, the codes and the periods
# of the steps.
proc dacstep::plan {steps} {
    set inputs [list 0.0]
    set codes [list 15]
    set periods [list]
    foreach step $steps {
        lassign $step code input
        lappend periods [llength $inputs]
        lappend inputs $input
        lappend codes $code
    }
    lappend inputs 0.0
    lappend codes 15
    return [list $inputs $codes $periods]
}

# Runs deck in folder and returns the rows of its record of count columns.
proc dacstep::simulate {folder name deck count} {
    bench::write [file join $folder $name.spice] $deck
    bench::ngspice [file join $folder $name.spice] {{Error: * out of range for ^}}
    bench::read_columns [file join $folder $name.txt] $count
}

# The levels, the gain, the weights and the fixed unit of one run.
proc dacstep::measure {} {
    variable read_at
    set folder [bench::prepare 1]
    set steps [steps]
    lassign [plan $steps] inputs codes periods
    set edges [bench::plan [lrepeat [llength $inputs] [bench::normal]]]
    set resets [resets $edges $periods]
    set stop [expr {[dict get [lindex $edges end] start] + $read_at + 1e-9}]
    set control "tran 5n [format %.6g $stop]
let x1 = v(x1p) - v(x1n)
wrdata dac_step.txt x1"
    set rows [simulate $folder dac_step [seeded $folder $edges $inputs $codes $control $resets] 1]
    set changes [lmap change [changes $rows $edges $periods] {
        lmap reading $change {lindex $reading 0}
    }]
    set moves [moves $steps $changes]
    set gain [gain $moves]
    set levels [levels $moves $gain]
    lassign [weights $levels] weights fixed
    return [dict create levels $levels gain $gain weights $weights fixed $fixed]
}

proc dacstep::run {} {
    set result [measure]
    dict with result {}
    puts [report $levels $gain $weights $fixed]
    return 0
}

proc dacstep::main {arguments} {
    if {[llength $arguments] != 0} {
        puts stderr "usage: tclsh bench/stage1/dac_step.tcl"
        return 2
    }
    return [run]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    bench::run dac_step {dacstep::main $::argv}
}
