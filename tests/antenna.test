package require tcltest 2
namespace import ::tcltest::*

namespace eval antennatest {}

# Exit status and merged output of one run of the antenna check.
proc antennatest::run {args} {
    set status 0
    if {[catch {exec tclsh check/antenna.tcl {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# Exit status, then one flag per pattern for whether the output matches it.
proc antennatest::verdict {patterns args} {
    lassign [run {*}$args] status output
    set result [list $status]
    foreach pattern $patterns {
        lappend result [string match $pattern $output]
    }
    return $result
}

# The verdict on a captured log of Magic
proc antennatest::log {patterns cell name} {
    return [verdict $patterns -log $cell [file join tests cases $name.txt]]
}

# The verdict on a live run of Magic with the given directory first on PATH
proc antennatest::live {patterns path args} {
    set saved $::env(PATH)
    if {$path ne ""} {
        set ::env(PATH) [file normalize $path]:$saved
    }
    try {
        return [verdict $patterns -work build/test/antenna {*}$args]
    } finally {
        set ::env(PATH) $saved
    }
}

# Nets in the order of the report on a captured log
proc antennatest::nets {cell name} {
    lassign [run -log $cell [file join tests cases $name.txt]] status output
    set nets [list]
    foreach {match net} [regexp -all -inline {net (\S+), plane} $output] {
        lappend nets $net
    }
    return $nets
}

proc antennatest::case {name} {
    return [file join tests cases $name.mag]
}

# CAPTURED LOGS

test antenna-clean {a clean run passes with its device count} -body {
    antennatest::log {"PASS antenna_clean: 1 MOS device, no antenna violation"} antenna_clean antenna_clean
} -result {0 1}

test antenna-one {one violation fails with its net, plane, ratio and limit} -body {
    antennatest::log {"*FAIL antenna_one: net LONG, plane metal1: ratio 1127.32 > limit 400,*"
        "*1 violation, worst on net LONG at ratio 1127.32 (limit 400)*"} antenna_one antenna_one
} -result {1 1 1}

test antenna-two {the worse of two violations is named when Magic reports it first} -body {
    antennatest::log {"*2 violations, worst on net LONG at ratio 1127.32 (limit 400)*"
        "*net SHORT, plane metal1: ratio 670.173 > limit 400*"} antenna_two antenna_two
} -result {1 1 1}

test antenna-two-swapped {the worse of two violations is named when Magic reports it second} -body {
    antennatest::log {"*2 violations, worst on net LONG at ratio 1127.32 (limit 400)*"
        "*net SHORT, plane metal1: ratio 670.173 > limit 400*"} antenna_two_swapped antenna_two_swapped
} -result {1 1 1}

test antenna-close {of 670.173 on metal1 and 672.33 on locali, reported in that order, the second is worst} -body {
    antennatest::log {"*2 violations, worst on net LOCAL at ratio 672.33 (limit 400)*"} \
        antenna_layers antenna_layers
} -result {1 1}

test antenna-limits {of 1127.32 against 400 and 3413.03 against 2633.64, the first is worst} -body {
    antennatest::log {"*2 violations, worst on net LONG at ratio 1127.32 (limit 400)*"
        "*net TIED, plane metal1: ratio 3413.03 > limit 2633.64*"} antenna_limits antenna_limits
} -result {1 1 1}

test antenna-limits-swapped {the same two, reported the other way round} -body {
    antennatest::log {"*2 violations, worst on net LONG at ratio 1127.32 (limit 400)*"} \
        antenna_limits_swapped antenna_limits_swapped
} -result {1 1}

test antenna-worst-first {violations are listed worst first} -body {
    antennatest::nets antenna_two_swapped antenna_two_swapped
} -result {LONG SHORT}

test antenna-past {a ratio of 400.002 against 400 fails} -body {
    antennatest::log {"*net WIRE, plane metal1: ratio 400.002 > limit 400*"} antenna_past antenna_past
} -result {1 1}

test antenna-inside {the same wire 0.02 um shorter passes} -body {
    antennatest::log {"PASS antenna_inside: 1 MOS device, no antenna violation"} antenna_inside antenna_inside
} -result {0 1}

test antenna-stacked {a metal2 wire tied to diffusion only through metal3 over a stacked via fails} -body {
    antennatest::log {"*net TIED, plane metal2: ratio 1155 > limit 400*"} antenna_stacked antenna_stacked
} -result {1 1}

test antenna-once {a violation that Magic reports in the check of every plane above it counts once} -body {
    antennatest::log {"*1 violation, worst*"} antenna_one antenna_one
} -result {1 1}

test antenna-contact {a violation on the vias of metal1 counts from the check of metal2} -body {
    antennatest::log {"*net LONG, plane metal1 contact: ratio 1127.32 > limit 400*"} antenna_one antenna_contact
} -result {1 1}

test antenna-unnamed {a violation whose net was not named still fails} -body {
    antennatest::log {"*net (not named), plane metal1*"} antenna_one antenna_unnamed
} -result {1 1}

# REFUSED LOGS

test antenna-garbled {a garbled line in a violation fails with its line number} -body {
    antennatest::log {"*FAIL antenna_one: unreadable: line 75: cannot parse*in a violation*"} \
        antenna_one antenna_garbled
} -result {1 1}

test antenna-unknown-line {a line of Magic the parser does not know fails} -body {
    antennatest::log {"*FAIL antenna_clean: unreadable: line 25: cannot parse \"Warning:*"} \
        antenna_clean antenna_unknown
} -result {1 1}

test antenna-empty {an empty output fails} -body {
    antennatest::log {"*FAIL antenna_empty: unreadable: no cell named*"} antenna_empty antenna_empty
} -result {1 1}

test antenna-absent {a cell that Magic could not read fails} -body {
    antennatest::log {"*FAIL antenna_absent: unreadable: line 21: cell antenna_absent was not read*"} \
        antenna_absent antenna_absent
} -result {1 1}

test antenna-truncated {an output that stops inside the check fails} -body {
    antennatest::log {"*FAIL antenna_one: unreadable: the check did not finish*"} antenna_one antenna_truncated
} -result {1 1}

test antenna-not-above {a violation whose ratio is under its limit is refused} -body {
    antennatest::log {"*unreadable: line 75: ratio 399.9 is not above its limit 400*"} antenna_one antenna_not_above
} -result {1 1}

test antenna-equal {a violation whose ratio equals its limit is refused} -body {
    antennatest::log {"*unreadable: line 75: ratio 400 is not above its limit 400*"} antenna_one antenna_equal
} -result {1 1}

test antenna-nan {a ratio that is not a number is refused} -body {
    antennatest::log {"*unreadable: line 75: ratio nan or limit 400 is not a number*"} antenna_one antenna_nan
} -result {1 1}

test antenna-no-device {a cell with no device extracted fails} -body {
    antennatest::log {"*FAIL antenna_no_mos: no device extracted*"} antenna_no_mos antenna_no_mos
} -result {1 1}

test antenna-no-gate {a cell of capacitors alone has no gate to check and passes} -body {
    antennatest::log {"PASS dac5: 100 devices, none of them MOS, so no gate to check"} dac5 antenna_dac5
} -result {0 1}

test antenna-missing-plane {an output without the check of one plane fails} -body {
    antennatest::log {"*FAIL antenna_clean: unreadable: plane locali was not checked*"} antenna_clean antenna_no_locali
} -result {1 1}

test antenna-other-cell {the log of another cell fails} -body {
    antennatest::log {"*FAIL antenna_two: unreadable: the log is of cell antenna_one*"} antenna_two antenna_one
} -result {1 1}

test antenna-no-log {a missing log fails} -body {
    antennatest::log {"*FAIL antenna_one: unreadable:*"} antenna_one antenna_nowhere
} -result {1 1}

# LIVE RUNS OF MAGIC

test antenna-live-clean {Magic passes the clean layout} -body {
    antennatest::live {"*PASS antenna_clean: 1 MOS device, no antenna violation*"
        "*1 cells checked, 0 failed*"} "" [antennatest::case antenna_clean]
} -result {0 1 1}

test antenna-live-two {Magic names both nets of the two violations} -body {
    antennatest::live {"*net LONG, plane metal1: ratio 1127.32 > limit 400*"
        "*net SHORT, plane metal1: ratio 670.173 > limit 400*"} "" [antennatest::case antenna_two_swapped]
} -result {1 1 1}

test antenna-live-stacked {the check finds the metal2 violation behind a stacked via} -body {
    antennatest::live {"*FAIL antenna_stacked: net TIED, plane metal2: ratio 1155 > limit 400*"} "" \
        [antennatest::case antenna_stacked]
} -result {1 1}

test antenna-live-missing {a missing layout fails without running Magic} -body {
    antennatest::live {"*FAIL antenna_nowhere: unreadable: no such file*"} "" [antennatest::case antenna_nowhere]
} -result {1 1}

test antenna-live-crash {a crash of Magic fails} -body {
    antennatest::live {"*FAIL antenna_clean: magic *SIGSEGV*"} tests/cases/antenna_crash \
        [antennatest::case antenna_clean]
} -result {1 1}

test antenna-live-silent {a Magic that prints nothing fails} -body {
    antennatest::live {"*FAIL antenna_clean: unreadable: no cell named*"} tests/cases/antenna_silent \
        [antennatest::case antenna_clean]
} -result {1 1}

test antenna-fail-first {a passing cell after a failing one does not clear the failure} -body {
    antennatest::live {"*FAIL antenna_one*" "*PASS antenna_clean*" "*2 cells checked, 1 failed*"} "" \
        [antennatest::case antenna_one] [antennatest::case antenna_clean]
} -result {1 1 1 1}

test antenna-no-arguments {no arguments is a usage error} -body {
    antennatest::verdict {"*usage:*"}
} -result {2 1}
