package require tcltest 2
namespace import ::tcltest::*

source bench/ota/ota.tcl

proc ota_refusal {body} {
    try {
        uplevel 1 $body
    } trap {BENCH REFUSED} {message} {
        return $message
    }
    return "no refusal"
}

# Printed values of an ac run, with gain and the two tails' figures given
proc ota_ac_text {gain first_drain second_drain {common 0.8}} {
    return "gm_a = 1.1e-03
gm_b = 1.2e-03
vds_a = $first_drain
vds_b = $second_drain
vdsat_a = 0.1
vdsat_b = 0.1
supply = 4.0e-04
common = $common
cmfb_gate = 0.66
sink_bias = 0.64
gain_db = $gain
ugf_hz = 1.5e+08
phase_ugf = -135
pole2_hz = 4.0e+08
"
}

proc ota_ac {text} {
    otabench::ac_figures $text {gm_a gm_b} {vds_a vds_b} {vdsat_a vdsat_b}
}

proc ota_gain_limit {} {
    set channel [open signoff/stage1.limits.toml]
    set text [read $channel]
    close $channel
    if {![regexp {name = "ota_gain"[^\[]*\nmin = ([0-9.]+)\n} $text -> limit]} {
        error "no ota_gain row with a min in signoff/stage1.limits.toml"
    }
    return $limit
}

# An output that rises with the input at the given gain in dB, stepped in
# 10 mV of output from -1 V to 1 V; gain is a command taking the output.
proc ota_curve {gain} {
    set inputs [list 0.0]
    set outputs [list -1.0]
    for {set step 1} {$step <= 200} {incr step} {
        set output [expr {-1.0 + $step * 0.01}]
        set middle [expr {$output - 0.005}]
        set slope [expr {10 ** ([{*}$gain $middle] / 20.0)}]
        lappend inputs [expr {[lindex $inputs end] + 0.01 / $slope}]
        lappend outputs $output
    }
    return [list $inputs $outputs]
}

proc ota_flat {output} {
    expr {abs($output) < 0.5 ? 60.0 : 20.0}
}

proc ota_dip_high {output} {
    expr {abs($output) >= 0.5 ? 20.0 : ($output > 0.17 && $output < 0.19) ? 36.9 : 60.0}
}

proc ota_dip_low {output} {
    expr {abs($output) >= 0.5 ? 20.0 : ($output < -0.17 && $output > -0.19) ? 36.9 : 60.0}
}

# AC FIGURES
test ota-ac-figures "the ac figures from printed values" -body {
    set figures [ota_ac [ota_ac_text 60.0 0.4 0.45 0.83]]
    lmap name {gain_db gm_ms tail_margin_v supply_ma phase_margin_deg pole2_mhz cmfb_v sinkbias_v cm_offset_mv} {
        format %.4g [dict get $figures $name]
    }
} -result {60 2.3 0.3 0.4 45 400 0.66 0.64 30}

test ota-ac-gain-under "a gain just under 40 dB fails the row" -body {
    expr {[dict get [ota_ac [ota_ac_text 39.99 0.4 0.4]] gain_db] < [ota_gain_limit]}
} -result 1

test ota-ac-margin-forward "the smaller tail margin is kept, first device" -body {
    format %.3f [dict get [ota_ac [ota_ac_text 60 0.35 -0.45]] tail_margin_v]
} -result 0.250

test ota-ac-margin-backward "the smaller tail margin is kept, second device" -body {
    format %.3f [dict get [ota_ac [ota_ac_text 60 -0.45 0.35]] tail_margin_v]
} -result 0.250

test ota-ac-garbled "a garbled value fails" -body {
    ota_refusal {ota_ac [string map {"gain_db = 60" "gain_db = 6O"} [ota_ac_text 60 0.4 0.4]]}
} -result "no gain_db in the ngspice output"

test ota-ac-missing "a missing value fails" -body {
    ota_refusal {ota_ac [string map {"ugf_hz = 1.5e+08" ""} [ota_ac_text 60 0.4 0.4]]}
} -result "no ugf_hz in the ngspice output"

test ota-ac-common-mode "outputs far from VCM fail" -body {
    ota_refusal {ota_ac [ota_ac_text 60 0.4 0.4 1.01]}
} -match glob -result "the common-mode loop did not settle*"

test ota-ac-common-mode-inside "outputs just inside the lost-loop bound give a figure" -body {
    format %.1f [dict get [ota_ac [ota_ac_text 60 0.4 0.4 0.99]] cm_offset_mv]
} -result 190.0

test ota-ac-no-pole "a run whose phase never reaches -135 degrees fails" -body {
    ota_refusal {ota_ac [string map {"pole2_hz = 4.0e+08" "pole2_hz = failed"} [ota_ac_text 60 0.4 0.4]]}
} -result "no pole2_hz in the ngspice output"

# SWING FIGURES
test ota-swing-flat "a flat gain gives the full range" -body {
    lassign [ota_curve ota_flat] inputs outputs
    lmap value [otabench::swing_figures $inputs $outputs] {format %.3f $value}
} -result {1.000 60.000 60.000}

test ota-swing-dip-high "a dip under 37 dB at the upper end is found" -body {
    lassign [ota_curve ota_dip_high] inputs outputs
    lmap value [otabench::swing_figures $inputs $outputs] {format %.3f $value}
} -result {0.340 36.900 36.900}

test ota-swing-dip-low "a dip under 37 dB at the lower end is found" -body {
    lassign [ota_curve ota_dip_low] inputs outputs
    lmap value [otabench::swing_figures $inputs $outputs] {format %.3f $value}
} -result {0.340 36.900 36.900}

test ota-swing-short "a sweep of a few points fails" -body {
    ota_refusal {otabench::swing_figures {0 1 2} {0 1 2}}
} -result "a swing needs at least 10 points of input and output"

test ota-swing-falling "an input sweep that does not rise fails" -body {
    lassign [ota_curve ota_flat] inputs outputs
    ota_refusal {otabench::swing_figures [lreverse $inputs] $outputs}
} -result "the input sweep does not rise"

test ota-swing-no-crossing "an output that never crosses zero fails" -body {
    lassign [ota_curve ota_flat] inputs outputs
    ota_refusal {otabench::swing_figures [lrange $inputs 120 end] [lrange $outputs 120 end]}
} -result "the output does not cross zero in the sweep"

test ota-swing-unbounded "a sweep that never leaves the gain fails" -body {
    lassign [ota_curve ota_flat] inputs outputs
    ota_refusal {otabench::swing_figures [lrange $inputs 60 140] [lrange $outputs 60 140]}
} -result "the sweep does not reach the ends of the output range"

# SWING RECORD
# Rows of time, drive, output and error with the drive rising 0.1 V a
# sample from 0 and the output ten times it
proc ota_swing_rows {} {
    set rows [list]
    for {set index 0} {$index <= 20} {incr index} {
        set drive [expr {$index * 0.1}]
        lappend rows [list [expr {$index * 1e-6}] $drive [expr {10 * $drive}] [expr {0.01 * $drive}]]
    }
    return $rows
}

test ota-resample-between "levels between samples are interpolated" -body {
    lassign [otabench::resample [ota_swing_rows] 0 1 {0.05 0.5 0.95}] outputs errors
    list [lmap value $outputs {format %.3f $value}] [lmap value $errors {format %.4f $value}]
} -result {{0.500 5.000 9.500} {0.0005 0.0050 0.0095}}

test ota-resample-falling "a falling drive is resampled too" -body {
    set rows [lmap row [ota_swing_rows] {
        lassign $row at level amplified offset
        list $at [expr {-$level}] [expr {-$amplified}] $offset
    }]
    lassign [otabench::resample $rows 0 1 {0 -0.25 -1.95}] outputs
    lmap value $outputs {format %.2f $value}
} -result {0.00 -2.50 -19.50}

test ota-resample-short "a level the drive never reaches fails" -body {
    ota_refusal {otabench::resample [ota_swing_rows] 0 1e-5 {0.5 1.05}}
} -result "the drive never reaches 1.05 V"

test ota-swing-garbled "a garbled swing record fails" -body {
    ota_refusal {bench::read_columns tests/cases/swing_garbled.txt 3}
} -match glob -result "tests/cases/swing_garbled.txt:3: cannot read*"

test ota-swing-missing "a missing swing record fails" -body {
    ota_refusal {bench::read_columns tests/cases/swing_absent.txt 3}
} -result "no simulation output tests/cases/swing_absent.txt"

test ota-swing-columns "a record with a vector missing fails" -body {
    ota_refusal {bench::read_columns tests/cases/step_garbled.txt 3}
} -match glob -result "tests/cases/step_garbled.txt:1: cannot read*"

# STEP FIGURES

proc ota_step_limit {} {
    set channel [open signoff/stage1.toml]
    set text [read $channel]
    close $channel
    if {![regexp {name = "ota_step"\nfigure = "ota_step.step_ns"\nmax = ([0-9.]+)\n} $text -> limit]} {
        error "no ota_step row with a max in signoff/stage1.toml"
    }
    return $limit
}

# A step of size from -size/2 at start, a 2 ns ramp and then flat, in
# 0.1 ns samples to stop; deviations maps a time after start, in ns, to
# an offset from the final value in units of the step.
proc ota_step_wave {start stop size {deviations {}}} {
    set times [list]
    set values [list]
    set count [expr {round($stop * 1e10)}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * 1e-10}]
        set after [expr {($time - $start) * 1e9}]
        if {$after <= 0} {
            set value [expr {-$size / 2}]
        } elseif {$after < 2} {
            set value [expr {-$size / 2 + $size * $after / 2}]
        } else {
            set value [expr {$size / 2}]
        }
        dict for {at offset} $deviations {
            if {abs($after - $at) < 1e-6} {
                set value [expr {$value + $offset * $size}]
            }
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

proc ota_settle {deviations} {
    lassign [ota_step_wave 1e-9 61e-9 0.5 $deviations] times values
    format %.3f [expr {[bench::settle_time $times $values 1e-9 61e-9 0.5] * 1e9}]
}

test ota-step-band-outside "a sample 0.101% of the step off is outside the band" -body {
    ota_settle {9.0 0.00101}
} -result 9.001

test ota-step-band-inside "a sample 0.099% of the step off is inside the band" -body {
    ota_settle {9.0 0.00099}
} -result 1.998

test ota-step-band-below "a sample 0.101% under the final value is outside too" -body {
    ota_settle {9.0 -0.00101}
} -result 9.001

# The band's edge, 0.1% of the step, is crossed 15.01 or 14.99 ns after
# the step, interpolated between a sample outside and one on the final value
test ota-step-past-limit "a last exit at 15.01 ns fails the ota_step row" -body {
    set time [ota_settle [list 15.0 [expr {0.001 / 0.9}]]]
    list $time [expr {$time > [ota_step_limit]}]
} -result {15.010 1}

test ota-step-inside-limit "a last exit at 14.99 ns passes the ota_step row" -body {
    set time [ota_settle {14.9 0.01}]
    list $time [expr {$time > [ota_step_limit]}]
} -result {14.990 0}

# Up at 1 ns and down at 61 ns, each with its own late deviation
proc ota_two_steps {up down} {
    lassign [ota_step_wave 1e-9 61e-9 0.5 $up] times values
    lassign [ota_step_wave 61e-9 121e-9 -0.5 $down] down_times down_values
    foreach time $down_times value $down_values {
        if {$time > 61e-9} {
            lappend times $time
            lappend values $value
        }
    }
    set figures [otabench::step_figures $times $values {1e-9 61e-9 121e-9} 0.5]
    lmap name {up_ns down_ns step_ns} {format %.3f [dict get $figures $name]}
}

test ota-step-up-later "a rising step that settles later is reported" -body {
    ota_two_steps {12.0 0.005} {8.0 0.005}
} -result {12.080 8.080 12.080}

test ota-step-down-later "a falling step that settles later is reported" -body {
    ota_two_steps {8.0 0.005} {12.0 0.005}
} -result {8.080 12.080 12.080}

# Linear settling with a time constant of 1.5 ns after a 1 ns slew
test ota-step-tau "the tail's time constant of an exponential step" -body {
    set times [list]
    set values [list]
    for {set index 0} {$index <= 1210} {incr index} {
        set time [expr {$index * 1e-10}]
        set after [expr {$time - 1e-9}]
        if {$after <= 0} {
            set value -0.25
        } elseif {$after < 1e-9} {
            set value [expr {-0.25 + 0.1 * $after / 1e-9}]
        } elseif {$time <= 61e-9} {
            set value [expr {0.25 - 0.4 * exp(-($after - 1e-9) / 1.5e-9)}]
        } else {
            set value [expr {0.25 - 0.5 * (1 - exp(-($time - 61e-9) / 1.5e-9))}]
        }
        lappend times $time
        lappend values $value
    }
    set figures [otabench::step_figures $times $values {1e-9 61e-9 121e-9} 0.5]
    format %.2f [dict get $figures tau_ns]
} -result 1.50

test ota-step-never "an output still outside the band near the end of its hold fails" -body {
    ota_refusal {ota_settle {55.0 0.005}}
} -match glob -result "the output never settles*"

test ota-step-flat "a flat output fails" -body {
    lassign [ota_step_wave 1e-9 61e-9 0.0] times values
    ota_refusal {bench::settle_time $times $values 1e-9 61e-9 0.5}
} -result "the output moves by 0.0000 V where a step of 0.5 V was driven"

test ota-step-wrong-sense "a step against the drive fails" -body {
    lassign [ota_step_wave 1e-9 61e-9 -0.5] times values
    ota_refusal {bench::settle_time $times $values 1e-9 61e-9 0.5}
} -result "the output moves by -0.5000 V where a step of 0.5 V was driven"

test ota-step-short "a record that ends before the hold does fails" -body {
    lassign [ota_step_wave 1e-9 30e-9 0.5] times values
    ota_refusal {bench::settle_time $times $values 1e-9 61e-9 0.5}
} -result "the output record does not cover 1.0 to 61.0 ns"

test ota-step-garbled "a garbled simulator output fails" -body {
    ota_refusal {bench::read_wrdata tests/cases/step_garbled.txt}
} -match glob -result "tests/cases/step_garbled.txt:4: cannot read*"

test ota-step-missing "a missing simulator output fails" -body {
    ota_refusal {bench::read_wrdata tests/cases/step_absent.txt}
} -result "no simulation output tests/cases/step_absent.txt"

test ota-step-unknown-cell "a cell with no integrator fails" -body {
    ota_refusal {otabench::step nokit_ota}
} -result "no integrator is known for nokit_ota"

