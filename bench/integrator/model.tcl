#!/usr/bin/env tclsh
# usage: tclsh bench/integrator/model.tcl OSDI

source [file join [file dirname [info script]] transfer.tcl]

namespace eval modelcheck {
    variable tolerance_mv 1.0
    variable end_of_phi2 48.9e-9 ;# into the period, 0.1 ns before P2 falls
    # Input in V and code of each period after the reset. x1 moves by up
    # to 0.475 V a period and reaches +0.46 and -0.46 V, with the DAC and
    # the input each carrying most of the charge in some periods.
    variable sequence {
        0.30 11
        0.10 15
        -0.05 16
        0.0 21
        -0.45 17
        -0.20 15
        0.05 14
        0.30 10
        0.25 12
        -0.45 19
    }
    # ngspice's own step control ends the model's exponential settling
    # about 2e-4 of the step short, and a largest step of 0.05 ns brings
    # that under 3e-5.
    variable model_step 0.05n
    variable ports {INP INN X1P X1N REFP REFN VCM VCMI D0 D1 D2 D3 D4 P1 P1B P1D P1DB P2 P2B P2D P2DB RST VDD VSS}
}

# The output at the end of each phi2 after the reset, from rows of time
# and output.
proc modelcheck::ends {rows count} {
    variable end_of_phi2
    set values [list]
    for {set number 1} {$number <= $count} {incr number} {
        set at [expr {$bench::start + $number * $bench::period + $end_of_phi2}]
        lappend values [lindex [transfer::value_at $rows $at] 0]
    }
    return $values
}

# The difference of the model from the circuit in mV at each period, and
# the largest of them with its sign and period.
proc modelcheck::compare {model circuit} {
    if {[llength $model] != [llength $circuit] || [llength $model] == 0} {
        bench::fail "[llength $model] model outputs against [llength $circuit] of the circuit"
    }
    set differences [list]
    set worst 0.0
    set where 0
    set number 0
    foreach value $model reference $circuit {
        incr number
        foreach item [list $value $reference] {
            if {![string is double -strict $item] || [string match -nocase *n* $item]} {
                bench::fail "output '$item' of period $number is not a number"
            }
        }
        set difference [expr {($value - $reference) * 1e3}]
        lappend differences $difference
        if {abs($difference) > abs($worst)} {
            set worst $difference
            set where $number
        }
    }
    return [list $differences $worst $where]
}

# Outputs of an ideal integrator, x + a1 (u - dac), after each period
# past the reset.
proc modelcheck::ideal {inputs codes} {
    set outputs [list]
    set x 0.0
    foreach input [lrange $inputs 1 end] code [lrange $codes 1 end] {
        set x [expr {$x + 0.5 * ($input - [transfer::dac_level $code])}]
        lappend outputs $x
    }
    return $outputs
}

# The wrapper that gives the compiled model the integrator's subcircuit.
proc modelcheck::wrapper {} {
    variable ports
    return ".subckt integrator1 $ports
nmodel $ports integrator_model
.ends
.model integrator_model integrator
"
}

proc modelcheck::record_control {stop {step ""}} {
    return "tran 5n [format %.6g $stop][expr {$step eq "" ? "" : " 0 $step"}]
let output = v(outp) - v(outn)
wrdata record.txt output"
}

proc modelcheck::stop {count} {
    expr {$bench::start + ($count + 2) * $bench::period}
}

# The extracted integrator's output at the end of each phi2 after the
# reset, run from the operating point that a power-up gives.
proc modelcheck::circuit_ends {folder inputs codes} {
    set count [expr {[llength $inputs] - 1}]
    set seed [bench::initial $folder [transfer::deck integrator1 $inputs $codes " "] {xdut.cmfb xdut.sinkbias}]
    bench::write [file join $folder circuit.spice] \
        [string map [list ".control" "$seed\n.control"] \
             [transfer::deck integrator1 $inputs $codes [record_control [stop $count]]]]
    bench::ngspice [file join $folder circuit.spice] {{Error: * out of range for ^}}
    return [ends [bench::read_columns [file join $folder record.txt] 1] $count]
}

# The same for the compiled model, in a folder of its own.
proc modelcheck::model_ends {folder osdi inputs codes} {
    variable model_step
    if {![file isfile $osdi]} {
        bench::fail "no compiled model $osdi"
    }
    set count [expr {[llength $inputs] - 1}]
    file mkdir $folder
    bench::write [file join $folder .spiceinit] \
        "set ngbehavior=hsa\nset num_threads=1\nosdi [file normalize $osdi]\n"
    bench::write [file join $folder wrapper.spice] [wrapper]
    bench::write [file join $folder model.spice] \
        [string map [list ".include scaled.spice" ".include wrapper.spice"] \
             [transfer::deck integrator1 $inputs $codes [record_control [stop $count] $model_step]]]
    bench::ngspice [file join $folder model.spice]
    return [ends [bench::read_columns [file join $folder record.txt] 1] $count]
}

# Fails when the largest difference is over the tolerance.
proc modelcheck::judge {worst where} {
    variable tolerance_mv
    if {abs($worst) > $tolerance_mv} {
        bench::fail [format "the model is %+.3f mV from the circuit at the end of phi2 of period %d, past %.1f mV" \
                             $worst $where $tolerance_mv]
    }
}

proc modelcheck::run {osdi} {
    variable sequence
    if {![file isfile $osdi]} {
        bench::fail "no compiled model $osdi"
    }
    set folder [bench::prepare 1]
    set inputs [concat 0.0 [lmap {input code} $sequence {set input}]]
    set codes [concat 15 [lmap {input code} $sequence {set code}]]
    set circuit [circuit_ends $folder $inputs $codes]
    set model [model_ends [file join $folder model] $osdi $inputs $codes]

    lassign [compare $model $circuit] differences worst where
    lassign [compare [ideal $inputs $codes] $circuit] - ideal_worst ideal_where
    set number 0
    foreach value $model reference $circuit difference $differences {
        incr number
        puts [format "* period %2d: circuit %+.4f V, model %+.4f V, %+.3f mV" $number $reference $value $difference]
    }
    puts [format "model_error_mv = %.3f" $worst]
    puts [format "model_error_period = %d" $where]
    puts [format "ideal_error_mv = %.3f" $ideal_worst]
    puts [format "ideal_error_period = %d" $ideal_where]
    judge $worst $where
    return 0
}

proc modelcheck::main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh bench/integrator/model.tcl OSDI"
        return 2
    }
    return [run [lindex $arguments 0]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    bench::run model {modelcheck::main $::argv}
}
