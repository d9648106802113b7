#!/usr/bin/env tclsh
# usage: tclsh bench/stage1/supply.tcl

source [file join [file dirname [info script]] .. common.tcl]
source [file join [file dirname [info script]] stage1.tcl]

namespace eval supply {
    variable periods 10          ;# after the reset period
    variable sources {idd vsupply refp vrefp refn vrefn vcm vcm vcmi vcmi}
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# Inputs and codes of the model's run, one line each.
proc supply::model_samples {count} {
    variable root
    set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
    if {[catch {exec $python -c "import sys; sys.path.insert(0, '$root'); from model import codes; codes.main()" $count} text]} {
        bench::fail "the model gave no codes: $text"
    }
    return [parse_samples $text $count]
}

proc supply::parse_samples {text count} {
    set inputs [list]
    set codes [list]
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]
            || ![string is integer -strict [lindex $line 1]]} {
            bench::fail "cannot read the model's line '$line'"
        }
        lappend inputs [lindex $line 0]
        lappend codes [lindex $line 1]
    }
    if {[llength $inputs] != $count} {
        bench::fail "the model gave [llength $inputs] samples, $count were asked for"
    }
    return [list $inputs $codes]
}

# Mean of a current over [start, stop], which must span whole periods of
# the record, by the trapezoid rule.
proc supply::mean {times values start stop period} {
    set count [expr {($stop - $start) / $period}]
    if {$count < 1 || abs($count - round($count)) > 1e-6} {
        bench::fail "[format %.3f [expr {($stop - $start) * 1e9}]] ns is not a whole number of periods"
    }
    if {[llength $times] < 2 || [lindex $times 0] > $start || [lindex $times end] < $stop - 1e-15} {
        bench::fail "the record does not cover [format %.2f [expr {$start * 1e9}]] to [format %.2f [expr {$stop * 1e9}]] ns"
    }
    set sum 0.0
    set previous ""
    foreach time $times value $values {
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            bench::fail "cannot read the record at '$time $value'"
        }
        if {$previous ne ""} {
            lassign $previous time0 value0
            set low [expr {max($time0, $start)}]
            set high [expr {min($time, $stop)}]
            if {$high > $low && $time > $time0} {
                set slope [expr {($value - $value0) / ($time - $time0)}]
                set first [expr {$value0 + $slope * ($low - $time0)}]
                set last [expr {$value0 + $slope * ($high - $time0)}]
                set sum [expr {$sum + ($first + $last) / 2 * ($high - $low)}]
            }
        }
        set previous [list $time $value]
    }
    return [expr {$sum / ($stop - $start)}]
}

# The stage clocked at fs = 20 MHz after a reset with the inputs and codes
# of the model's -6 dBFS run. The currents drawn from VDD, the references
# and the common levels are averaged over whole periods.
proc supply::run {} {
    variable periods
    variable sources
    set folder [bench::prepare 1]
    lassign [model_samples $periods] inputs codes
    set inputs [concat 0.0 $inputs]
    set codes [concat 15 $codes]
    set edges [bench::plan [lrepeat [llength $inputs] [bench::normal]]]
    set initial [stage1bench::initial $folder $edges $inputs $codes]
    set start [dict get [lindex $edges 1] start]
    set stop [dict get [lindex $edges end] end]
    set period [expr {([dict get [lindex $edges end] end] - [dict get [lindex $edges 1] start]) / $periods}]
    set names [dict keys $sources]
    set control "tran 0.5n [format %.6g $stop]
[join [lmap {name source} $sources {string cat "let $name = -i($source)"}] \n]
wrdata supply.txt [join $names]"
    bench::write [file join $folder supply.spice] \
        [string map [list ".control" "$initial\n.control"] [stage1bench::deck $edges $inputs $codes $control]]
    bench::ngspice [file join $folder supply.spice] {{Error: * out of range for ^}}
    set rows [bench::read_columns [file join $folder supply.txt] [llength $names]]
    set times [lmap row $rows {lindex $row 0}]
    set column 0
    foreach name $names {
        incr column
        set average [mean $times [lmap row $rows {lindex $row $column}] $start $stop $period]
        if {$name eq "idd"} {
            puts [format "idd_ma = %.4f" [expr {$average * 1e3}]]
        } else {
            puts [format "%s_ua = %.3f" $name [expr {$average * 1e6}]]
        }
    }
    return 0
}

proc supply::main {arguments} {
    if {[llength $arguments] != 0} {
        puts stderr "usage: tclsh bench/stage1/supply.tcl"
        return 2
    }
    return [run]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    bench::run supply {supply::main $::argv}
}
