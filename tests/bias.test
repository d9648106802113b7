package require tcltest 2
namespace import ::tcltest::*

source bench/bias/spread.tcl

# A current that starts at zero, jumps to 1 uA at 1.2 us and rings down
proc bias_wave {excursion at {samples 400}} {
    set times [list]
    set values [list]
    for {set index 0} {$index <= $samples} {incr index} {
        set time [expr {$index * 10e-6 / $samples}]
        set value [expr {$time < 1.2e-6 ? 0.0 : 1e-6}]
        if {abs($time - $at) < 1e-12} {
            set value [expr {1e-6 * (1 + $excursion)}]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

proc bias_refusal {body} {
    try {
        uplevel 1 $body
    } trap {BENCH REFUSED} {message} {
        return $message
    }
    return "no refusal"
}

# SETTLING
test bias-settled "the last sample outside the band sets the time" -body {
    lassign [bias_wave 0.0 0] times values
    format %.3f [bench::settled $times $values]
} -result 0.175

test bias-settled-just-past "a sample 1.01% off at 3 us counts as outside" -body {
    lassign [bias_wave 0.0101 3e-6] times values
    format %.3f [bench::settled $times $values]
} -result 2.000

test bias-settled-just-inside "a sample 0.99% off at 3 us counts as settled" -body {
    lassign [bias_wave 0.0099 3e-6] times values
    format %.3f [bench::settled $times $values]
} -result 0.175

test bias-never-settles "a current still moving near the end fails" -body {
    lassign [bias_wave 0.05 9.5e-6] times values
    bias_refusal {bench::settled $times $values}
} -match glob -result "the current never settles*"

test bias-zero-state "a run that ends with no current fails" -body {
    bias_refusal {bench::settled {0 1e-6 2e-6 3e-6} {0 0 0 0}}
} -match glob -result "*the zero-current state"

# SIMULATOR OUTPUT
test bias-no-output "a missing simulator output fails" -body {
    bias_refusal {bench::read_wrdata tests/cases/bias_absent.txt}
} -match glob -result "no simulation output*"

test bias-garbled-output "a garbled simulator output fails" -body {
    bias_refusal {bench::read_wrdata tests/cases/bias_garbled.txt}
} -match glob -result "*:3: cannot read '2.0e-08 nan?'"

test bias-short-output "a run of a few samples fails" -body {
    bias_refusal {bench::read_wrdata tests/cases/bias_short.txt}
} -match glob -result "*holds 2 samples"

# EXTREMES
test bias-extremes-forward "lowest and highest in one order" -body {
    biasbench::extremes {{a 2.0} {b 1.0} {c 3.0}}
} -result {{b 1.0} {c 3.0}}

test bias-extremes-backward "lowest and highest in the other order" -body {
    biasbench::extremes {{c 3.0} {b 1.0} {a 2.0}}
} -result {{b 1.0} {c 3.0}}

test bias-extremes-none "no point fails" -body {
    bias_refusal {biasbench::extremes {}}
} -result "no operating point to compare"

# CORNERS AND DEVICES
test bias-sheet "the res corners map to the kit's sheet resistance" -body {
    lmap res {high low typ} {bench::sheet_resistance $res}
} -result {2300 1700 2000}

test bias-sheet-unknown "an unknown res corner fails" -body {
    bias_refusal {bench::sheet_resistance nokit}
} -result "no res_xhigh_po sheet resistance for the res corner 'nokit'"

test bias-core-devices "core devices are found with drain and source either way" -body {
    bench::core_devices tests/cases/bias_core.spice vgn {x1 VSS}
} -result {x0 x2}

test bias-core-missing "a netlist without the core fails" -body {
    bias_refusal {bench::core_devices tests/cases/bias_core.spice vgx {x1 VSS}}
} -match glob -result "*holds no device with gate vgx*"

# PARALLEL FINGERS
proc merge_case {{edit {}}} {
    set channel [open tests/cases/merge_fingers.spice]
    set text [string map $edit [read $channel]]
    close $channel
    return [bench::merge_parallel $text]
}

test bias-merge-fingers "fingers of one size merge, in either order of drain and source" -body {
    lsearch -inline -all [split [merge_case] \n] xmerged*
} -result {{xmerged1 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2.5 ps=7 w=2 l=0.15 mult=2 m=2} {xmerged2 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=3 l=0.15 mult=1 m=1} {xmerged3 A B sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5 mult=2 m=2}}

test bias-merge-keeps "other lines stay, the merged devices before .ends" -body {
    set lines [lsearch -all -inline -not -exact [split [merge_case] \n] {}]
    list [lsearch -inline $lines C0*] [lindex $lines end] [llength [lsearch -all $lines X*]]
} -result {{C0 A VSS 1.5f} {.ends cell} 0}

test bias-merge-garbled "a garbled size fails" -body {
    bias_refusal {merge_case {w=3 w=3O}}
} -match glob -result "cannot read 'w=3O'*"

test bias-merge-no-end "a netlist without .ends fails" -body {
    bias_refusal {merge_case {{.ends cell} {}}}
} -result "the netlist has no .ends"
