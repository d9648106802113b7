package require tcltest 2
namespace import ::tcltest::*

source views/integrator_table.tcl
source bench/integrator/model.tcl

proc va_table {json {settle tests/cases/va_settle.txt}} {
    set status [catch {exec tclsh views/integrator_table.tcl $json $settle build/test/va/table/integrator_table.vams} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

proc va_refusal {body} {
    try {
        uplevel 1 $body
    } trap {BENCH REFUSED} {message} {
        return $message
    }
    return "no refusal"
}

# Compiles the model with the table of json and settle into folder.
proc va_compile {folder json settle} {
    file mkdir $folder
    exec tclsh views/integrator_table.tcl $json $settle $folder/integrator_table.vams
    exec openvaf -I $folder views/integrator.va -o $folder/integrator.osdi 2>@1
    return $folder/integrator.osdi
}

# x[n+1] = pole(x) x + gain(x) a (u - dac) with the curves interpolated
# as numpy's interp does
proc va_interp {x levels values} {
    if {$x <= [lindex $levels 0]} {
        return [lindex $values 0]
    }
    for {set index 1} {$index < [llength $levels]} {incr index} {
        set high [lindex $levels $index]
        if {$x <= $high} {
            set low [lindex $levels $index-1]
            set from [lindex $values $index-1]
            set to [lindex $values $index]
            return [expr {$from + ($to - $from) * ($x - $low) / ($high - $low)}]
        }
    }
    return [lindex $values end]
}

proc va_recursion {levels gains poles} {
    set x 0.0
    set outputs [list]
    foreach {input code} $modelcheck::sequence {
        set dac [expr {($code - 15) / 8.0}]
        set x [expr {[va_interp $x $levels $poles] * $x + [va_interp $x $levels $gains] * 0.5 * ($input - $dac)}]
        lappend outputs $x
    }
    return $outputs
}

proc va_model_run {osdi folder} {
    file mkdir $folder
    set channel [open $folder/header.spice w]
    puts $channel "* no models"
    close $channel
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) [file normalize $folder/header.spice]
    set ::env(SIGNOFF_VDD) 1.8
    try {
        set inputs [concat 0.0 [lmap {input code} $modelcheck::sequence {set input}]]
        set codes [concat 15 [lmap {input code} $modelcheck::sequence {set code}]]
        return [modelcheck::model_ends $folder $osdi $inputs $codes]
    } finally {
        foreach name {SIGNOFF_HEADER SIGNOFF_VDD} {
            unset -nocomplain ::env($name)
        }
        array set ::env $saved
    }
}

proc va_largest {outputs expected} {
    set largest 0.0
    foreach value $outputs reference $expected {
        set largest [expr {max($largest, abs($value - $reference))}]
    }
    return $largest
}

# TABLE
test va-table "the transfer test's curves become interpolating functions" -body {
    va_table tests/cases/va_transfer.json
    set channel [open build/test/va/table/integrator_table.vams]
    set text [read $channel]
    close $channel
    list [regexp {parameter real tau = 2.427e-09 from \(0:inf\);} $text] \
        [regexp {else if \(x <= 0.1\)\n +gain_at = 0.998 \+ \(0.998 - 0.998\) \* \(x - \(-0.1\)\) / \(0.1 - \(-0.1\)\);} $text] \
        [regexp {else\n +pole_at = 0.9986;} $text]
} -result {1 1 1}

test va-table-absent "a missing table fails the model's build step" -body {
    va_table tests/cases/va_absent.json
} -result {1 {integrator_table: cannot read tests/cases/va_absent.json: no such file}}

test va-table-garbled "a garbled table fails the model's build step" -body {
    va_table tests/cases/va_transfer_garbled.json
} -result {1 {integrator_table: tests/cases/va_transfer_garbled.json is not JSON}}

test va-table-short "a gain list shorter than the levels fails" -body {
    va_table tests/cases/va_transfer_short.json
} -result {1 {integrator_table: tests/cases/va_transfer_short.json: integrators.x1.gain holds 3 values, level holds 4}}

test va-table-text "a gain that is not a number fails" -body {
    va_table tests/cases/va_transfer_text.json
} -result {1 {integrator_table: tests/cases/va_transfer_text.json: integrators.x1.gain holds 'high', not a number}}

test va-table-other "a table of the second integrator alone fails" -body {
    va_table tests/cases/va_transfer_x2.json
} -result {1 {integrator_table: tests/cases/va_transfer_x2.json gives no integrators.x1}}

test va-table-falling "levels that do not rise fail" -body {
    va_table tests/cases/va_transfer_falling.json
} -result {1 {integrator_table: tests/cases/va_transfer_falling.json: integrators.x1.level must rise, -0.1 follows 0.1}}

test va-table-pole-past "a pole of 1.0101 fails" -body {
    va_table tests/cases/va_transfer_pole_past.json
} -result {1 {integrator_table: tests/cases/va_transfer_pole_past.json: integrators.x1.pole holds 1.0101, outside 0.5 to 1.01}}

test va-table-pole-inside "a pole of 1.0099, offset drift read at a small level, passes" -body {
    va_table tests/cases/va_transfer_pole_inside.json
} -result {0 {}}

test va-tau-absent "a settle output without x1_tau_ns fails" -body {
    va_table tests/cases/va_transfer.json tests/cases/va_settle_no_tau.txt
} -result {1 {integrator_table: tests/cases/va_settle_no_tau.txt holds 0 lines of x1_tau_ns, one is needed}}

test va-tau-garbled "a garbled x1_tau_ns fails" -body {
    va_table tests/cases/va_transfer.json tests/cases/va_settle_garbled.txt
} -result {1 {integrator_table: tests/cases/va_settle_garbled.txt: x1_tau_ns holds '2.4z7', not a number}}

test va-tau-twice "two values of x1_tau_ns fail" -body {
    va_table tests/cases/va_transfer.json tests/cases/va_settle_twice.txt
} -result {1 {integrator_table: tests/cases/va_settle_twice.txt holds 2 lines of x1_tau_ns, one is needed}}

# COMPARISON
test va-past-limit "a model 1.001 mV from the circuit fails" -body {
    lassign [modelcheck::compare {0.100 0.201001 -0.3} {0.100 0.200 -0.3}] differences worst where
    va_refusal {modelcheck::judge $worst $where}
} -result "the model is +1.001 mV from the circuit at the end of phi2 of period 2, past 1.0 mV"

test va-inside-limit "a model 0.999 mV from the circuit passes" -body {
    lassign [modelcheck::compare {0.100 0.200 -0.300999} {0.100 0.200 -0.3}] differences worst where
    list [format %.3f $worst] $where [va_refusal {modelcheck::judge $worst $where}]
} -result {-0.999 3 {no refusal}}

test va-worst-first "the largest difference is kept when it comes first" -body {
    lassign [modelcheck::compare {0.1008 0.2003 0.3} {0.1 0.2 0.3}] differences worst where
    list [format %.3f $worst] $where
} -result {0.800 1}

test va-worst-last "the largest difference is kept when it comes last" -body {
    lassign [modelcheck::compare {0.1003 0.2 0.2992} {0.1 0.2 0.3}] differences worst where
    list [format %.3f $worst] $where
} -result {-0.800 3}

test va-compare-count "outputs missing for a period fail" -body {
    va_refusal {modelcheck::compare {0.1 0.2} {0.1 0.2 0.3}}
} -result "2 model outputs against 3 of the circuit"

test va-compare-garbled "an output that is not a number fails" -body {
    va_refusal {modelcheck::compare {0.1 nan 0.3} {0.1 0.2 0.3}}
} -result "output 'nan' of period 2 is not a number"

test va-short-record "a record that ends 9.9 ns before the last end of phi2 fails" -body {
    set rows [list]
    for {set index 0} {$index < 109} {incr index} {
        lappend rows [list [expr {$index * 5e-9}] 0.0]
    }
    va_refusal {modelcheck::ends $rows 10}
} -result "the record does not reach 549.90 ns"

test va-ideal "the ideal integrator steps by a1 (u - dac) from the reset" -body {
    lmap value [modelcheck::ideal {0.0 0.3 0.1 -0.05} {15 11 15 16}] {format %.4f $value}
} -result {0.4000 0.4500 0.3625}

test va-no-model "a missing compiled model fails" -body {
    va_refusal {modelcheck::model_ends build/test/va/none tests/cases/va_absent.osdi {0 0} {15 15}}
} -result "no compiled model tests/cases/va_absent.osdi"

# MODEL
test va-model-ideal "with gain and pole of 1 the model follows x + a (u - dac) within 1 uV" -body {
    set osdi [va_compile build/test/va/ideal tests/cases/va_transfer_ideal.json tests/cases/va_settle_fast.txt]
    set outputs [va_model_run $osdi build/test/va/ideal/run]
    set expected [va_recursion {-0.6 0.6} {1.0 1.0} {1.0 1.0}]
    expr {[va_largest $outputs $expected] < 1e-6}
} -result 1

test va-model-table "the model follows the recursion with the table's curves within 1 uV" -body {
    set osdi [va_compile build/test/va/table tests/cases/va_transfer.json tests/cases/va_settle_fast.txt]
    set outputs [va_model_run $osdi build/test/va/table/run]
    set expected [va_recursion {-0.6 -0.1 0.1 0.6} {0.996 0.998 0.998 0.994} {0.9988 0.9990 0.9991 0.9986}]
    expr {[va_largest $outputs $expected] < 1e-6}
} -result 1

test va-model-settling "with a time constant of 2.427 ns each output ends short of its step by exp(-19.8/2.427) within 20 uV" -body {
    set osdi [va_compile build/test/va/slow tests/cases/va_transfer_ideal.json tests/cases/va_settle.txt]
    set outputs [va_model_run $osdi build/test/va/slow/run]
    set residual [expr {exp(-19.8 / 2.427)}]
    set x 0.0
    set expected [list]
    foreach {input code} $modelcheck::sequence {
        set target [expr {$x + 0.5 * ($input - ($code - 15) / 8.0)}]
        set x [expr {$target + ($x - $target) * $residual}]
        lappend expected $x
    }
    expr {[va_largest $outputs $expected] < 2e-5}
} -result 1
