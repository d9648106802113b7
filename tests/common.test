package require tcltest 2
namespace import ::tcltest::*

source bench/common.tcl

proc common_refusal {body} {
    try {
        uplevel 1 $body
    } trap {BENCH REFUSED} {message} {
        return $message
    }
    return "no refusal"
}

# SPICE READER
test common-read-instances "instances keep their case and parameters, with a continued line joined" -body {
    dict get [bench::read_spice tests/cases/spice_two.spice] Part instances
} -result {{XN {B A VSS VSS} sky130_fd_pr__nfet_01v8 {W 1 l 0.15 nf 2} tests/cases/spice_two.spice:3}}

test common-read-parasitics "a C line is a parasitic with its value in farads" -body {
    lassign [dict get [bench::read_spice tests/cases/spice_two.spice] Part parasitics] parasitic
    lreplace $parasitic 3 3 [format %.3g [lindex $parasitic 3]]
} -result {c A VSS 1.5e-15 tests/cases/spice_two.spice:5}

test common-read-order "every subcircuit in the file's order, with its ports, and nothing after .end" -body {
    set subckts [bench::read_spice tests/cases/spice_two.spice]
    list [dict keys $subckts] [dict get $subckts top ports] [llength [dict get $subckts top instances]]
} -result {{Part top} {IN OUT VSS} 1}

test common-read-fold "a folded reading is in lower case" -body {
    set subckts [bench::read_spice tests/cases/spice_two.spice 1]
    list [dict keys $subckts] [lindex [dict get $subckts part instances] 0 3]
} -result {{part top} {w 1 l 0.15 nf 2}}

test common-subcircuit-one "an extraction gives its one subcircuit with its name" -body {
    set netlist [bench::subcircuit tests/cases/ratio_exact.spice]
    list [dict get $netlist name] [llength [dict get $netlist instances]]
} -result {pair 20}

test common-subcircuit-two "a second subcircuit fails where a bench reads one" -body {
    common_refusal {bench::subcircuit tests/cases/spice_two.spice}
} -result "tests/cases/spice_two.spice:7: a second subcircuit; the bench reads one"

foreach {name message} {
    outside      "tests/cases/spice_outside.spice:2: line outside a subcircuit: R1 A B 1k"
    nested       "tests/cases/spice_nested.spice:3: .subckt inside outer"
    continuation "tests/cases/spice_continuation.spice:1: continuation with no line before it"
    ends         "tests/cases/spice_ends.spice:2: .ends before any .subckt"
    absent       "cannot read tests/cases/spice_absent.spice: no such file"
} {
    test common-read-$name "the $name case fails" \
        -body [list common_refusal [list bench::read_spice tests/cases/spice_$name.spice]] -result $message
}

# PHASE PLAN
test common-normal "a normal period's high times are the table's" -body {
    lmap length [bench::normal] {format %.2f [expr {$length * 1e9}]}
} -result {19.50 20.00}

test common-pulse "a pulse source and its complement" -body {
    list [bench::pulse P2 1.8] [bench::pulse P1D 1.8 1]
} -result {{vp2 p2 0 pulse(0 1.8 3e-08 1e-10 1e-10 1.99e-08 5e-08)} {vp1db p1db 0 pulse(1.8 0 1e-09 1e-10 1e-10 1.99e-08 5e-08)}}

# The pulse and the piecewise sources come from one table, so a normal
# period of the plan rises and falls where the pulse does.
test common-pulse-plan "the pulse and the plan's second normal period give the same edges" -body {
    set period [lindex [bench::plan [list [bench::normal] [bench::normal]]] 1]
    lmap name {P1 P1D P2 P2D} {
        regexp {pulse\(\S+ \S+ (\S+) (\S+) \S+ (\S+) (\S+)\)} [bench::pulse $name 1.8] -> delay edge width repeat
        lassign [dict get $period $name] rise fall
        list [format %.2f [expr {($delay + $repeat) * 1e9}]] [format %.2f [expr {($delay + $repeat + $edge + $width) * 1e9}]] \
            [format %.2f [expr {$rise * 1e9}]] [format %.2f [expr {$fall * 1e9}]]
    }
} -result {{51.00 70.50 51.00 70.50} {51.00 71.00 51.00 71.00} {80.00 100.00 80.00 100.00} {80.00 100.50 80.00 100.50}}

test common-stepped-count "values that do not match the periods fail" -body {
    common_refusal {bench::stepped [bench::plan [list [bench::normal]]] {0.1 0.2} start 0}
} -result "2 values for 1 periods"

test common-sources-input "an input just past the full scale fails" -setup {
    set saved [array get ::env SIGNOFF_VDD]
    set ::env(SIGNOFF_VDD) 1.8
} -body {
    set edges [bench::plan [list [bench::normal]]]
    list [common_refusal {bench::sources $edges {1.001} {15} {start 0} {start 0}}] \
        [regexp {vin in 0 pwl\(0 -1\)} [bench::sources $edges {-1.0} {15} {start 0} {start 0}]]
} -cleanup {
    unset ::env(SIGNOFF_VDD)
    array set ::env $saved
} -result {{input '1.001' is not a differential level within 1.0 V} 1}

test common-sources-code "a code past five bits fails" -setup {
    set saved [array get ::env SIGNOFF_VDD]
    set ::env(SIGNOFF_VDD) 1.8
} -body {
    common_refusal {bench::sources [bench::plan [list [bench::normal]]] {0.0} {32} {start 0} {start 0}}
} -cleanup {
    unset ::env(SIGNOFF_VDD)
    array set ::env $saved
} -result "code '32' is not a 5-bit code"

# MODELS
test common-models-missing "a kit without its model files fails" -setup {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) [file join [temporaryDirectory] nokit]
} -body {
    common_refusal {bench::models tt nom 27 1.8}
} -cleanup {
    unset ::env(PDK_ROOT)
    array set ::env $saved
} -match glob -result "no model file */nokit/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice"

test common-models-corner "a corner's lines name its files" -body {
    set lines [split [bench::models ss high -40 1.62] \n]
    list [lindex $lines 0] [llength [lsearch -all $lines *_high*]] [lrange $lines end-3 end-1]
} -result {{* ss res=high temp=-40 vdd=1.62} 4 {{.option seed=1} {.temp -40} {.param vdd=1.62}}}

test common-models-sample "a sample turns the mismatch on with its own seed" -body {
    set lines [split [bench::models tt nom 27 1.8 7] \n]
    list [lindex $lines 0] [lindex $lines 1] [lsearch -inline $lines {.option seed=*}]
} -result {{* tt sample 7 res=nom temp=27 vdd=1.8} {.param MC_MM_SWITCH=1} {.option seed=7}}

test common-models-nominal "without a sample the mismatch stays off" -body {
    set lines [split [bench::models tt nom 27 1.8] \n]
    list [lindex $lines 1] [lsearch -inline $lines {.option seed=*}]
} -result {{.param MC_MM_SWITCH=0} {.option seed=1}}

test common-models-sample-garbled "a sample that is not a whole number fails" -body {
    common_refusal {bench::models tt nom 27 1.8 7x}
} -result "sample '7x' is not a whole number"

test common-point-sample "point refuses a sample that is not a whole number from 1" -body {
    set results {}
    foreach sample {0 x 1.5} {
        set status [catch {exec tclsh bench/point.tcl --sample $sample folder tt nom 27 1.8 none.spice true} message]
        lappend results [string match "*the sample must be a whole number from 1*" $message]
    }
    set results
} -result {1 1 1}

# SUMMER LOAD
test common-summer "both sides of x1 and x2 take the summer's capacitors" -body {
    split [bench::summer_loads {x1 x1p x1n x2 x2p x2n}] \n
} -result {{csummer_x1p x1p 0 1.5e-13} {csummer_x1n x1n 0 1.5e-13} {csummer_x2p x2p 0 7.5e-14} {csummer_x2n x2n 0 7.5e-14}}

test common-summer-unknown "a signal without a summer load fails" -body {
    common_refusal {bench::summer_loads {x3 x3p x3n}}
} -result "no summer load for x3"
