package require tcltest 2
namespace import ::tcltest::*

source bench/ota/crossings.tcl

proc crossings_refusal {body} {
    try {
        uplevel 1 $body
    } trap {BENCH REFUSED} {message} {
        return $message
    }
    return "no refusal"
}

test crossings-greatest-first "the greatest total is found when it comes first" -body {
    crossings::greatest {ss_low_125_1.98 1.293 ff_high_-40_1.62 1.101}
} -result ss_low_125_1.98

test crossings-greatest-last "the greatest total is found when it comes last" -body {
    crossings::greatest {ff_high_-40_1.62 1.101 ss_low_125_1.98 1.293}
} -result ss_low_125_1.98

test crossings-log "a bench log gives its figures" -body {
    crossings::read_log tests/cases/crossings_step.txt {step_ns}
} -result {step_ns 14.079}

test crossings-log-missing-figure "a log without a figure fails with its last line" -body {
    crossings_refusal {crossings::read_log tests/cases/crossings_failed.txt {step_ns}}
} -result "tests/cases/crossings_failed.txt holds no step_ns: ota: the output never settles: it leaves the band at 59.03 ns of a 60.0 ns hold"

test crossings-log-garbled "a garbled figure counts as missing" -body {
    crossings_refusal {crossings::read_log tests/cases/crossings_garbled.txt {step_ns}}
} -match glob -result "tests/cases/crossings_garbled.txt holds no step_ns*"

test crossings-log-absent "a missing log fails" -body {
    crossings_refusal {crossings::read_log tests/cases/crossings_absent.txt {step_ns}}
} -result "no log tests/cases/crossings_absent.txt"
