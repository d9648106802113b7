package require tcltest 2
namespace import ::tcltest::*

source bench/ota/ota.tcl

proc ota_refusal {body} {
    try {
        uplevel 1 $body
    } trap {NETLIST REFUSED} {message} {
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
gain_db = $gain
ugf_hz = 1.5e+08
phase_ugf = -135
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
    set figures [ota_ac [ota_ac_text 60.0 0.4 0.45]]
    lmap name {gain_db gm_ms tail_margin_v supply_ma phase_margin_deg} {
        format %.4g [dict get $figures $name]
    }
} -result {60 2.3 0.3 0.4 45}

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

test ota-ac-common-mode "outputs away from VCM fail" -body {
    ota_refusal {ota_ac [ota_ac_text 60 0.4 0.4 1.2]}
} -match glob -result "the common-mode loop did not settle*"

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
