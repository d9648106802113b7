package require tcltest 2
namespace import ::tcltest::*

source bench/stage1/sndr.tcl

proc sndr_refusal {body} {
    try {
        uplevel 1 $body
    } trap {BENCH REFUSED} {message} {
        return $message
    }
    return "no refusal"
}

# Levels of codes of a DAC with the given weights and fixed unit, in units
# of the reference
proc sndr_level {weights fixed code} {
    set sum $fixed
    foreach weight $weights bit {0 1 2 3 4} {
        set sum [expr {$sum + (($code >> $bit) & 1 ? $weight : -$weight)}]
    }
    expr {$sum / 16.0}
}

# x1 before and after each DAC step of the bench, for an integrator of
# the given gain against a1 that starts each step at start
proc sndr_changes {weights fixed gain {start 0.0}} {
    lmap step [dacstep::steps] {
        lassign $step code input
        list $start [expr {$start + 0.5 * $gain * ($input - [sndr_level $weights $fixed $code])}]
    }
}

proc sndr_weights {weights fixed gain} {
    set moves [dacstep::moves [dacstep::steps] [sndr_changes $weights $fixed $gain]]
    set measured [dacstep::gain $moves]
    dacstep::weights [dacstep::levels $moves $measured]
}

proc sndr_round {values {digits 9}} {
    lmap value $values {format %.${digits}f $value}
}

# WEIGHTS FROM KNOWN CHARGES
test sndr-binary "a binary DAC reads binary with no error" -body {
    lassign [sndr_weights {1 2 4 8 16} 1 0.997] weights fixed
    list [sndr_round $weights] [format %.9f $fixed] [sndr_round [dacstep::errors $weights] 12]
} -result {{1.000000000 2.000000000 4.000000000 8.000000000 16.000000000} 1.000000000 {0.000000000000 0.000000000000 0.000000000000 0.000000000000}}

test sndr-msb "an MSB 1e-4 heavy reads msb_error 1e-4" -body {
    lassign [sndr_weights {1 2 4 8 16.0016} 1 1.0] weights fixed
    lassign [dacstep::worst [dacstep::errors $weights]] msb largest
    list [format %.6e $msb] [format %.6e $largest]
} -result {1.000000e-04 1.000000e-04}

test sndr-scale "the weights in LSB hold 31 and keep the fixed unit's share" -body {
    lassign [sndr_weights {1.01 2.02 4.04 8.08 16.16} 1.01 1.0] weights fixed
    lassign [dacstep::in_lsb $weights $fixed] scaled scaled_fixed
    list [sndr_round $scaled 6] [format %.6f $scaled_fixed]
} -result {{1.000000 2.000000 4.000000 8.000000 16.000000} 1.000000}

test sndr-offset "an offset of every step moves the fixed unit alone" -body {
    lassign [sndr_weights {1 2 4 8 16} 1.003 1.0] weights fixed
    list [sndr_round $weights 6] [format %.6f $fixed]
} -result {{1.000000 2.000000 4.000000 8.000000 16.000000} 1.003000}

test sndr-start "a step taken from x1 of 1 mV reads as one taken from zero" -body {
    set moves [dacstep::moves [dacstep::steps] [sndr_changes {1 2 4 8 16.0016} 1 1.0 0.001]]
    lassign [dacstep::weights [dacstep::levels $moves [dacstep::gain $moves]]] weights
    format %.6e [lindex [dacstep::errors $weights] end]
} -result 1.000000e-04

test sndr-gain "the gain step gives the integrator's gain" -body {
    format %.6f [dacstep::gain [dacstep::moves [dacstep::steps] [sndr_changes {1 2 4 8 16} 1 0.9931]]]
} -result 0.993100

test sndr-gain-low "a gain of 0.499 of a1 is refused" -body {
    sndr_refusal {dacstep::gain [dacstep::moves [dacstep::steps] [sndr_changes {1 2 4 8 16} 1 0.499]]}
} -result "the gain step gives the integrator 0.4990 of a1"

test sndr-gain-inside "a gain of 0.501 of a1 is taken" -body {
    format %.4f [dacstep::gain [dacstep::moves [dacstep::steps] [sndr_changes {1 2 4 8 16} 1 0.501]]]
} -result 0.5010

test sndr-gain-high "a gain of 1.501 of a1 is refused" -body {
    sndr_refusal {dacstep::gain [dacstep::moves [dacstep::steps] [sndr_changes {1 2 4 8 16} 1 1.501]]}
} -result "the gain step gives the integrator 1.5010 of a1"

# LARGEST ERROR
test sndr-worst-first "the larger error in size is taken when it comes first" -body {
    dacstep::worst {-3e-4 2e-4 0 1e-5}
} -result {1e-5 -3e-4}

test sndr-worst-last "the larger error in size is taken when it comes last" -body {
    dacstep::worst {2e-4 0 1e-5 -3e-4}
} -result {-3e-4 -3e-4}

test sndr-worst-bits "the larger carry error is found on a lower bit and on the MSB" -body {
    set results [list]
    foreach weights {{1 2.0006 4.0006 8.0012 16.00400024} {1 2.0002 4.0002 8.0004 15.99599976}} {
        lassign [dacstep::worst [dacstep::errors $weights]] msb largest
        lappend results [format %.3e $largest]
    }
    set results
} -result {3.000e-04 -3.000e-04}

# REFUSALS OF THE DERIVATION
test sndr-missing-code "a carry code without a step is refused" -body {
    set moves [dacstep::moves [dacstep::steps] [sndr_changes {1 2 4 8 16} 1 1.0]]
    set levels [dacstep::levels [dict remove $moves 13] 1.0]
    sndr_refusal {dacstep::weights $levels}
} -result "no level of code 13"

test sndr-garbled-change "an x1 that is not a number is refused" -body {
    set changes [sndr_changes {1 2 4 8 16} 1 1.0]
    lset changes 3 1 0.1x
    sndr_refusal {dacstep::moves [dacstep::steps] $changes}
} -result "x1 of the step of code 12 is '0.1x', not a number"

test sndr-short-changes "a step without x1 is refused" -body {
    sndr_refusal {dacstep::moves [dacstep::steps] [lrange [sndr_changes {1 2 4 8 16} 1 1.0] 1 end]}
} -result "9 x1 changes for 10 steps"

test sndr-twice "a code stepped twice is refused" -body {
    set steps [dacstep::steps]
    lset steps 1 [lindex $steps 0]
    sndr_refusal {dacstep::moves $steps [sndr_changes {1 2 4 8 16} 1 1.0]}
} -result "code 7 is stepped twice"

test sndr-no-gain "a run without the gain step gives no gain" -body {
    sndr_refusal {dacstep::gain [dacstep::moves [dacstep::steps 0] [lrange [sndr_changes {1 2 4 8 16} 1 1.0] 0 end-1]]}
} -result "no gain step, which needs code 15 at 0 V and at 0.05 V"

test sndr-negative "carries that make a weight negative are refused" -body {
    set levels [dict create 7 -1 8 -0.875 11 -0.5 12 -0.375 13 -0.25 14 -0.4 15 0 16 0.125 17 0.25]
    sndr_refusal {dacstep::weights $levels}
} -result "the carries give the weights 1, -0.2, 1.8, 3.6, 7.2, not all positive"

test sndr-four-weights "four weights give no carry errors" -body {
    sndr_refusal {dacstep::errors {1 2 4 8}}
} -result "4 weights, 5 are needed"

# RECORD
test sndr-record-garbled "a garbled line of the record is refused" -body {
    sndr_refusal {bench::read_columns tests/cases/sndr_record_garbled.txt 1}
} -result "tests/cases/sndr_record_garbled.txt:13: cannot read '1.200000e-08 1.2e-4x'"

test sndr-record-missing "a missing record is refused" -body {
    sndr_refusal {bench::read_columns tests/cases/absent.txt 2}
} -result "no simulation output tests/cases/absent.txt"

test sndr-record-short "a record that ends before the reading is refused" -body {
    set rows [list {0 0.1 0.2} {1e-9 0.1 0.2} {2e-9 0.1 0.2}]
    sndr_refusal {dacstep::changes $rows [bench::plan [lrepeat 3 [bench::normal]]] {1}}
} -result "the record does not reach 79.50 ns"

# IDEAL CAPACITORS
# Runs the bench on an ideal stage, with the MSB capacitors of both sides
# scaled, and returns the weights in LSB and the MSB error.
proc sndr_ideal {case {scale 1.0}} {
    set folder [makeDirectory sndr_$case[string map {. _} $scale]]
    set channel [open tests/cases/$case.spice]
    set text [read $channel]
    close $channel
    set msb [format %.10gf [expr {426.32 * $scale}]]
    set netlist [file join $folder stage1.spice]
    set channel [open $netlist w]
    puts -nonewline $channel [regsub -all -line {^(C1B4[PN] \S+ \S+) 426\.32f$} $text "\\1 $msb"]
    close $channel
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel "* ideal parts need no models"
    close $channel
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_HEADER [file normalize $header] SIGNOFF_NETLIST [file normalize $netlist] \
                         SIGNOFF_DIR [file normalize $folder] SIGNOFF_VDD 1.8 SIGNOFF_TEMP 27 SIGNOFF_RES nom]
    try {
        set result [dacstep::measure]
    } finally {
        foreach name [array names ::env SIGNOFF_*] {
            unset ::env($name)
        }
        array set ::env $saved
    }
    lassign [dacstep::in_lsb [dict get $result weights] [dict get $result fixed]] weights fixed
    list [concat $weights $fixed] [lindex [dacstep::errors [dict get $result weights]] end]
}

proc sndr_binary {values} {
    set worst 0.0
    foreach value $values binary {1 2 4 8 16 1} {
        set worst [expr {max($worst, abs($value / $binary - 1))}]
    }
    return $worst
}

test sndr-ideal "ideal capacitors with Cs1 apart come out binary within 1e-5" -body {
    lassign [sndr_ideal stage1_ideal] weights msb
    expr {[sndr_binary $weights] < 1e-5 && abs($msb) < 1e-5}
} -result 1

test sndr-ideal-merged "ideal capacitors with Cs1 in the MSB come out binary within 1e-5" -body {
    lassign [sndr_ideal stage1_ideal_merged] weights msb
    expr {[sndr_binary $weights] < 1e-5 && abs($msb) < 1e-5}
} -result 1

test sndr-ideal-past "an MSB 1.2e-5 heavy reads past 1e-5" -body {
    lassign [sndr_ideal stage1_ideal 1.000012] weights msb
    expr {$msb > 1e-5}
} -result 1

test sndr-ideal-inside "an MSB 0.8e-5 heavy reads inside 1e-5" -body {
    lassign [sndr_ideal stage1_ideal_merged 1.000008] weights msb
    expr {$msb > 0.5e-5 && $msb < 1e-5}
} -result 1

# TRANSFER PART
test sndr-plan "the short form's codes leave the smallest inputs" -body {
    sndr::transfer_plan $sndr::targets [dacstep::codes]
} -result {{0.05 0.0 -0.05 -0.05 0.0 0.05} {13 15 17 17 15 13}}

test sndr-plan-far "a target past the full scale is refused" -body {
    sndr_refusal {sndr::transfer_plan {1.2} [dacstep::codes]}
} -result "no code takes x1 from 0.0 to 1.2 within the full scale"

# Equations of an integrator of the given gain and pole at the levels
# {level input ...}, each planned at plan or else at its level
proc sndr_equations {gain pole coefficient cases {plan ""}} {
    lmap {level input} $cases {
        list $level $input [expr {$pole * $level + $gain * $coefficient * $input}] \
            [expr {$plan eq "" ? $level : $plan}]
    }
}

test sndr-solve "two inputs at each of two levels give gain and pole" -body {
    set equations [concat [sndr_equations 0.997 0.9988 0.5 {0.15 0.0 0.151 -0.3} 0.15] \
                       [sndr_equations 0.995 0.9991 0.5 {-0.149 0.0 -0.15 0.3} -0.15]]
    lassign [sndr::solve $equations 0.5] levels gains poles
    list [sndr_round $levels 4] [sndr_round $gains 6] [sndr_round $poles 6]
} -result {{-0.1495 0.1505} {0.995000 0.997000} {0.999100 0.998800}}

test sndr-solve-zero "a level planned nearer zero than 0.02 V is left out" -body {
    set equations [concat [sndr_equations 1 1 1 {0.019 0.1 0.019 -0.1}] \
                       [sndr_equations 1 1 1 {0.15 0.0 0.15 -0.3}]]
    sndr_refusal {sndr::solve $equations 1.0}
} -result "the transfer part gives 1 levels with two inputs 0.02 V apart, at least 2 are needed"

test sndr-solve-zero-inside "a level planned 0.021 V from zero is taken" -body {
    set equations [concat [sndr_equations 1 1 1 {0.021 0.1 0.021 -0.1}] \
                       [sndr_equations 1 1 1 {0.15 0.0 0.15 -0.3}]]
    lindex [sndr::solve $equations 1.0] 0
} -result {0.021 0.15}

test sndr-solve-stray "a plan of one equation is left out and the two levels stay" -body {
    set equations [concat [sndr_equations 0.99 0.998 1 {0.15 0.0 0.15 -0.3}] {{-0.049 0.2 0.15 0.0}} \
                       [sndr_equations 1 1 1 {-0.15 0.0 -0.15 0.3}]]
    lassign [sndr::solve $equations 1.0] levels gains poles
    list $levels [sndr_round $gains 6] [sndr_round $poles 6]
} -result {{-0.15 0.15} {1.000000 0.990000} {1.000000 0.998000}}

test sndr-solve-one "a second level with one equation leaves too few levels" -body {
    set equations [concat [sndr_equations 1 1 1 {0.15 0.0 0.15 -0.3}] {{-0.15 0.2 0.05 -0.15}}]
    sndr_refusal {sndr::solve $equations 1.0}
} -result "the transfer part gives 1 levels with two inputs 0.02 V apart, at least 2 are needed"

test sndr-solve-spread "inputs 0.0199 V apart give no level" -body {
    set equations [concat [sndr_equations 1 1 1 {0.15 0.0 0.15 0.0199}] \
                       [sndr_equations 1 1 1 {-0.15 0.0 -0.15 0.3}]]
    sndr_refusal {sndr::solve $equations 1.0}
} -result "the transfer part gives 1 levels with two inputs 0.02 V apart, at least 2 are needed"

test sndr-solve-spread-inside "inputs 0.0201 V apart are taken" -body {
    set equations [concat [sndr_equations 0.99 0.998 1 {0.15 0.0 0.15 0.0201}] \
                       [sndr_equations 1 1 1 {-0.15 0.0 -0.15 0.3}]]
    lassign [sndr::solve $equations 1.0] levels gains poles
    list [sndr_round $gains 6] [sndr_round $poles 6]
} -result {{1.000000 0.990000} {1.000000 0.998000}}

test sndr-solve-garbled "a garbled equation is refused" -body {
    sndr_refusal {sndr::solve {{0.15 0.0 0.1x 0.15} {0.15 0.1 0.2 0.15}} 1.0}
} -result "equation '0.15 0.0 0.1x 0.15' holds '0.1x', not a number"

test sndr-solve-short "an equation without its plan is refused" -body {
    sndr_refusal {sndr::solve {{0.15 0.0 0.15}} 1.0}
} -result "equation '0.15 0.0 0.15' is not a start, an input, an end and a plan"

test sndr-solve-offset "starts 80 mV off their plan keep their levels" -body {
    set equations [concat [sndr_equations 0.99 0.998 1 {0.07 0.0 0.08 -0.3} 0.15] \
                       [sndr_equations 1 1 1 {-0.23 0.0 -0.22 0.3} -0.15]]
    lassign [sndr::solve $equations 1.0] levels gains poles
    list [sndr_round $levels 4] [sndr_round $gains 6] [sndr_round $poles 6]
} -result {{-0.2250 0.0750} {1.000000 0.990000} {1.000000 0.998000}}

test sndr-solve-crossed "levels whose means cross their plans' order are refused" -body {
    set equations [concat [sndr_equations 1 1 1 {0.1 0.0 0.1 -0.3} 0.15] [sndr_equations 1 1 1 {0.2 0.0 0.2 0.3} 0.3]]
    lset equations 0 0 0.35
    lset equations 1 0 0.35
    sndr_refusal {sndr::solve $equations 1.0}
} -result "the levels 0.3500, 0.2000 do not rise"

# x1 and x2 after each period of the short form from an integrator pair
# of known gain, pole and offsets, with the DAC of known levels
proc sndr_outputs {levels gain1 pole1 gain2 pole2 offset1 offset2} {
    lassign [sndr::transfer_plan $sndr::targets [dacstep::codes]] inputs codes
    set x1 0.0
    set x2 0.0
    set outputs [list [list $x1 $x2]]
    foreach input $inputs code $codes {
        set next1 [expr {$pole1 * $x1 + $gain1 * 0.5 * ($input - [dict get $levels $code]) + $offset1}]
        set x2 [expr {$pole2 * $x2 + $gain2 * $x1 + $offset2}]
        set x1 $next1
        lappend outputs [list $x1 $x2]
    }
    list $inputs $codes $outputs
}

test sndr-equations "the short form gives back both integrators and leaves the offsets out" -body {
    set levels [dict create]
    foreach code [dacstep::codes] {
        dict set levels $code [sndr_level {1 2 4 8 16} 1 $code]
    }
    lassign [sndr_outputs $levels 0.997 0.9988 0.996 0.9992 0.0 20e-6] inputs codes outputs
    lassign [sndr::equations $outputs $inputs $codes $sndr::targets $levels 20e-6] first second
    set result [list]
    foreach equations [list $first $second] coefficient {0.5 1.0} {
        lassign [sndr::solve $equations $coefficient] curve_levels gains poles
        lappend result [llength $curve_levels] [sndr_round $gains 6] [sndr_round $poles 6]
    }
    set result
} -result {2 {0.997000 0.997000} {0.998800 0.998800} 2 {0.996000 0.996000} {0.999200 0.999200}}

test sndr-equations-code "a transfer code without a measured level is refused" -body {
    sndr_refusal {sndr::equations {{0 0} {0.1 0} {0.1 0.1}} {0.2 0.0} {9 15} {0.1 0.1} {15 0.0} 0.0}
} -result "code 9 of the transfer part has no measured level"

test sndr-x2-offset "x2's offset is its change less x1 before the step, averaged" -body {
    format %.3e [sndr::offset {{{1e-3 2e-4} {0 1.22e-3}} {{-1e-3 0} {0 -9.8e-4}}}]
} -result 2.000e-05

test sndr-offset-none "no DAC step gives no offset" -body {
    sndr_refusal {sndr::offset {}}
} -result "no DAC step to take x2's offset from"

test sndr-interpolate "the gain at zero is the line between the levels" -body {
    list [format %.6f [sndr::interpolate {-0.15 0.15} {0.99 0.996} 0.0]] [sndr::interpolate {-0.15 0.15} {0.99 0.996} 0.3]
} -result {0.993000 0.996}

# CAPACITORS
# Worked by hand from tests/cases/sndr_stage.spice with a 26.645 fF unit:
# cs1 16 units, 426.32 fF; cdac 48 units and 10 fF of wiring, 1288.96 fF;
# cs2 8 units, 213.16 fF; ci1 32 units and 5 fF, 857.64 fF; cp1 the summing
# node's 120 fF and the top plate's 60 fF with their twins' 20 and 10 fF
# once more and 493 fF of devices, 703 fF; cl1 x1's 340 fF, 40 fF once more,
# Cc's 2 units, the summer's 150 fF and 120 fF of devices, 703.29 fF
test sndr-capacitors "the capacitors of a stage with Cs1 apart" -body {
    dict map {name value} [sndr::capacitors tests/cases/sndr_stage.spice nom] {format %.2f [expr {$value * 1e15}]}
} -result {cs1 426.32 cdac 1288.96 cs2 213.16 ci1 857.64 cp1 703.00 cl1 703.29}

test sndr-capacitors-merged "after the merge Cs1 is the MSB group" -body {
    set folder [makeDirectory sndr_merged_stage]
    set channel [open tests/cases/sndr_stage.spice]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder stage1.spice] w]
    puts -nonewline $channel [regsub -all -line {^X\d+ xint1_top[pn] xint1_bs[pn] .*\n} $text ""]
    close $channel
    set values [sndr::capacitors [file join $folder stage1.spice] nom]
    list [format %.2f [expr {[dict get $values cs1] * 1e15}]] [format %.2f [expr {[dict get $values cdac] * 1e15}]]
} -result {436.32 862.64}

test sndr-capacitors-high "the cap-high corner reads 2.23 fF/um2 over sides grown by 0.245 um" -body {
    format %.4f [expr {[dict get [sndr::capacitors tests/cases/sndr_stage.spice high] cs2] * 1e15}]
} -result [format %.4f [expr {8 * 2.23 * 3.745 * 3.745}]]

test sndr-capacitors-nokit "a kit that is not there is refused" -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) /nonexistent/nokit
    try {
        sndr_refusal {sndr::capacitors tests/cases/sndr_stage.spice nom}
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -result "cannot read /nonexistent/nokit/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice: no such file"

test sndr-capacitors-net "a stage without the CMFB node is refused" -body {
    set folder [makeDirectory sndr_no_cmfb]
    set channel [open tests/cases/sndr_stage.spice]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder stage1.spice] w]
    puts -nonewline $channel [regsub -all -line {^X\d+ xint1_cmfb .*\n} $text ""]
    close $channel
    sndr_refusal {sndr::capacitors [file join $folder stage1.spice] nom}
} -match glob -result "net xint1_cmfb is not in *"

# MODEL FILE AND FIGURES
proc sndr_curves {} {
    dict create x1 {{-0.15 0.15} {0.997 0.997} {0.9988 0.9988}} x2 {{0.15 0.3} {0.997 0.997} {0.9992 0.9992}}
}

proc sndr_values {} {
    sndr::capacitors tests/cases/sndr_stage.spice nom
}

test sndr-json-four "a weight missing from the model's file is refused" -body {
    sndr_refusal {sndr::json {1 2 4 8} 1 [sndr_curves] [sndr_values] 27}
} -result "4 bit weights, the model takes 5"

test sndr-json-nan "a weight that is not a number is refused" -body {
    sndr_refusal {sndr::json {1 2 NaN 8 16} 1 [sndr_curves] [sndr_values] 27}
} -result "'NaN' is not a number for the model"

test sndr-json-curve "a file without x2's curve is refused" -body {
    sndr_refusal {sndr::json {1 2 4 8 16} 1 [dict remove [sndr_curves] x2] [sndr_values] 27}
} -result "no curve of x2"

test sndr-parse "the four figures are read" -body {
    sndr::parse "sndr_db = 86.12\nsndr_d4_db = 81.00\nsndr_thermal_db = 69.20\nsndr_corrected_db = 95.65\n"
} -result {sndr_db 86.12 sndr_d4_db 81.00 sndr_thermal_db 69.20 sndr_corrected_db 95.65}

test sndr-parse-three "a model run that prints three figures is refused" -body {
    sndr_refusal {sndr::parse "sndr_db = 86.12\nsndr_d4_db = 81.00\nsndr_thermal_db = 69.20\n"}
} -result "the model printed no sndr_corrected_db"

test sndr-parse-twice "a figure printed twice is refused" -body {
    sndr_refusal {sndr::parse "sndr_db = 86.12\nsndr_db = 81.00\n"}
} -result "the model printed sndr_db twice"

test sndr-parse-garbled "a figure that is not a number is refused" -body {
    sndr_refusal {sndr::parse "sndr_db = nan\n"}
} -result "cannot read the model's line 'sndr_db = nan'"

test sndr-parse-unknown "a figure the bench does not know is refused" -body {
    sndr_refusal {sndr::parse "sndr_db = 86.12\nsndr_x_db = 1\n"}
} -result "the model printed sndr_x_db, which the bench does not know"

test sndr-model-three "a model that prints three figures fails the bench" -body {
    set saved [array get ::env PYTHON]
    set ::env(PYTHON) [file normalize tests/cases/model_three_figures]
    try {
        set path [file join [makeDirectory sndr_three] sndr.json]
        bench::write $path [sndr::json {1 2 4 8 16} 1 [sndr_curves] [sndr_values] 27]
        sndr_refusal {sndr::model $path}
    } finally {
        unset ::env(PYTHON)
        array set ::env $saved
    }
} -result "the model printed no sndr_corrected_db"

test sndr-model-weight "a file that lacks a weight fails in the model and in the bench" -body {
    set path [file join [makeDirectory sndr_weight] sndr.json]
    set text [sndr::json {1 2 4 8 16} 1 [sndr_curves] [sndr_values] 27]
    bench::write $path [string map {"\[1, 2, 4, 8, 16\]" "\[1, 2, 4, 8\]"} $text]
    sndr_refusal {sndr::model $path}
} -match glob -result "the model ended with an error: *weights must hold 5 numbers, got 4*"

test sndr-model "the model reads the bench's file and gives four figures" -body {
    set path [file join [makeDirectory sndr_model] sndr.json]
    bench::write $path [sndr::json {1 2 4 8 16} 1 [sndr_curves] [sndr_values] 27]
    set figures [sndr::model $path]
    list [dict keys $figures] [expr {[dict get $figures sndr_db] > 95}]
} -result {{sndr_db sndr_d4_db sndr_thermal_db sndr_corrected_db} 1}

