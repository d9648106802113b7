package require tcltest 2
namespace import ::tcltest::*

source bench/integrator/transfer.tcl

proc transfer_refusal {body} {
    try {
        uplevel 1 $body
    } trap {BENCH REFUSED} {message} {
        return $message
    }
    return "no refusal"
}

proc transfer_gain_limit {} {
    set channel [open signoff/stage1.toml]
    set text [read $channel]
    close $channel
    if {![regexp {name = "integrator1_gain"\nfigure = "[^"]*"\nmin = (-?[0-9.]+)\nmax = ([0-9.]+)\n} $text -> low high]} {
        error "no integrator1_gain row with min and max in signoff/stage1.toml"
    }
    return [list $low $high]
}

# Outputs after each period of the bench's own sequence, from a model
# x' = pole x + gain coefficient input - coefficient dac, where gain and
# pole are commands taking the level
proc transfer_outputs {coefficient dac gain pole} {
    lassign [transfer::sequence $coefficient $transfer::levels $dac] inputs codes kinds
    set outputs [list]
    set output 0.0
    foreach input $inputs code $codes kind $kinds {
        if {$kind eq "reset"} {
            set output 0.0
        } else {
            set error [expr {$input - [transfer::dac_level $code]}]
            set output [expr {[{*}$pole $output] * $output + [{*}$gain $output] * $coefficient * $error}]
        }
        lappend outputs $output
    }
    return [list $outputs $kinds]
}

proc transfer_worst {coefficient dac gain pole} {
    lassign [transfer_outputs $coefficient $dac $gain $pole] outputs kinds
    lassign [transfer::derive $outputs $kinds $coefficient] levels gains poles
    lmap value [transfer::worst $gains $poles] {format %.4f $value}
}

proc transfer_constant {value level} {
    return $value
}

# The gain of the level and the step is the same, so a constant gain
# reads back exactly
test transfer-exact "a change of exactly 0.5 of the input reads as no error" -body {
    transfer_worst 0.5 1 {transfer_constant 1.0} {transfer_constant 1.0}
} -result {0.0000 0.0000}

test transfer-past-limit "a gain 1.01% low fails the 1% row" -body {
    lassign [transfer_worst 0.5 1 {transfer_constant 0.9899} {transfer_constant 1.0}] error
    list $error [expr {$error < [lindex [transfer_gain_limit] 0]}]
} -result {-1.0100 1}

test transfer-inside-limit "a gain 0.99% high passes the 1% row" -body {
    lassign [transfer_worst 0.5 1 {transfer_constant 1.0099} {transfer_constant 1.0}] error
    list $error [expr {$error > [lindex [transfer_gain_limit] 1]}]
} -result {0.9900 0}

test transfer-pole "a pole of 1 - 1e-3 reads as 1000 ppm" -body {
    transfer_worst 1.0 0 {transfer_constant 1.0} {transfer_constant 0.999}
} -result {0.0000 1000.0000}

proc transfer_low_worse {level} {
    expr {$level < 0 ? 0.995 : 0.998}
}

proc transfer_high_worse {level} {
    expr {$level < 0 ? 0.998 : 0.995}
}

test transfer-worst-low "the worse gain is kept when it comes first" -body {
    transfer_worst 0.5 1 transfer_low_worse {transfer_constant 1.0}
} -match glob -result {-0.50* 0.0000}

test transfer-worst-high "the worse gain is kept when it comes last" -body {
    transfer_worst 0.5 1 transfer_high_worse {transfer_constant 1.0}
} -match glob -result {-0.50* 0.0000}

test transfer-worst-pole "the worse pole is kept in either order" -body {
    list [lindex [transfer_worst 1.0 0 {transfer_constant 1.0} {transfer_high_worse}] 1] \
        [lindex [transfer_worst 1.0 0 {transfer_constant 1.0} {transfer_low_worse}] 1]
} -result {5000.0000 5000.0000}

test transfer-json "the table is the model's format" -body {
    transfer::json x1 {-0.6 0.6} {0.998 0.997} {0.9999 0.9998}
} -result {{"integrators": {"x1": {"level": [-0.6, 0.6], "gain": [0.998, 0.997], "pole": [0.9999, 0.9998]}}}}

test transfer-levels-fall "levels that do not rise fail" -body {
    transfer_refusal {transfer::sequence 0.5 {-0.6 -0.45 -0.3 -0.2 -0.1 0.2 0.1 0.3 0.45 0.6} 1}
} -result "the levels must rise, 0.1 follows 0.2"

test transfer-levels-few "eight levels fail" -body {
    transfer_refusal {transfer::sequence 0.5 {-0.6 -0.45 -0.3 -0.1 0.1 0.3 0.45 0.6} 1}
} -result "8 levels, at least 9 are needed"

test transfer-levels-garbled "a level that is not a number fails" -body {
    transfer_refusal {transfer::sequence 0.5 {-0.6 -0.45 -0.3 -0.2 -O.1 0.1 0.2 0.3 0.45 0.6} 1}
} -result "level '-O.1' is not a number"

test transfer-missing-period "an output missing for a period fails" -body {
    lassign [transfer_outputs 0.5 1 {transfer_constant 1.0} {transfer_constant 1.0}] outputs kinds
    transfer_refusal {transfer::derive [lrange $outputs 0 end-1] $kinds 0.5}
} -result "30 outputs for 31 periods"

test transfer-garbled-output "a garbled output fails" -body {
    lassign [transfer_outputs 0.5 1 {transfer_constant 1.0} {transfer_constant 1.0}] outputs kinds
    transfer_refusal {transfer::derive [lreplace $outputs 3 3 nan] $kinds 0.5}
} -result "output 'nan' is not a number"

test transfer-short-record "a record that ends before the last sample fails" -body {
    transfer_refusal {transfer::samples {{0 0.1 0.8} {1e-8 0.1 0.8} {2e-8 0.1 0.8}} 2}
} -match glob -result "the record does not reach*"

test transfer-garbled-record "a garbled simulator record fails" -body {
    transfer_refusal {bench::read_columns tests/cases/transfer_garbled.txt 2}
} -match glob -result "tests/cases/transfer_garbled.txt:2: cannot read*"

test transfer-unknown "an unknown integrator fails" -body {
    transfer_refusal {transfer::run nokit_integrator}
} -result "no integrator is known as nokit_integrator"

test transfer-sample-between "a sample between two rows is interpolated" -body {
    lmap value [transfer::value_at {{0 0.0 0.8} {1e-9 0.1 0.9}} 0.25e-9] {format %.3f $value}
} -result {0.025 0.825}

# INITIAL STATE
test transfer-power-up "the power-up ramps VDD and holds every other source at its value at time 0" -body {
    bench::power_up "vsupply vdd 0 1.62
vp1 p1 0 pulse(0 1.62 1e-09 1e-10 1e-10 1.94e-08 5e-08)
vp1b p1b 0 pulse(1.62 0 1e-09 1e-10 1e-10 1.94e-08 5e-08)
vrst rst 0 pwl(0 1.62 1.1e-08 1.62 1.11e-08 0)
vin in 0 pwl(0 0.000000 4.1e-08 0.000000 4.11e-08 0.1)
vcm vcm 0 0.8
xdut inp inn outp outn vcm vcmi p1 p1b rst vdd 0 integrator2"
} -result {vsupply vdd 0 pwl(0 0 1e-6 1.62)
vp1 p1 0 0
vp1b p1b 0 1.62
vrst rst 0 1.62
vin in 0 0.000000
vcm vcm 0 0.8
xdut inp inn outp outn vcm vcmi p1 p1b rst vdd 0 integrator2}

proc transfer_state {text} {
    set path [file join [makeDirectory transfer_state] power_up.txt]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test transfer-final-state "the last row gives the cell's node voltages, without sources' nodes, branches and device internals" -body {
    bench::final_state [transfer_state " time d0 einp#branch m.xdut.xmerged2.msky130_fd_pr__pfet_01v8#body xdut.sinkbias xdut.xota_vbp
 0.0 0.0 0.0 0.0 0.0 0.0
 4.0e-06 1.62 -2.4e-10 3.5e-10 6.04e-01 7.08e-01
"]
} -result {xdut.sinkbias 6.04e-01 xdut.xota_vbp 7.08e-01}

test transfer-final-state-missing "a missing power-up record fails" -body {
    transfer_refusal {bench::final_state [file join [temporaryDirectory] no_power_up.txt]}
} -match glob -result "no simulation output *"

test transfer-final-state-short "a row shorter than the names fails" -body {
    transfer_refusal {bench::final_state [transfer_state " time xdut.sinkbias xdut.cmfb
 4.0e-06 6.04e-01
"]}
} -match glob -result "cannot read the last row of *"

test transfer-final-state-garbled "a value that is not a number fails" -body {
    transfer_refusal {bench::final_state [transfer_state " time xdut.sinkbias
 4.0e-06 nan-ish
"]}
} -match glob -result "cannot read xdut.sinkbias = 'nan-ish' in *"

test transfer-rails "a power-up state inside the supply passes" -body {
    bench::within_rails {xdut.sinkbias 0.606 xdut.xota_vbp 1.067 xdut.nwell 1.98} 1.98
} -result {}

test transfer-rails-over "a node 0.31 V over VDD fails" -body {
    transfer_refusal {bench::within_rails {xdut.sinkbias 0.606 xdut.xota_vbp 2.29} 1.98}
} -result "the power-up left xdut.xota_vbp at 2.290 V, outside the supply of 1.98 V"

test transfer-rails-under "a node 0.31 V under VSS fails" -body {
    transfer_refusal {bench::within_rails {xdut.xota_vbp -0.31 xdut.sinkbias 0.606} 1.62}
} -result "the power-up left xdut.xota_vbp at -0.310 V, outside the supply of 1.62 V"


# SUMMER LOAD
# The capacitor lines of an integrator's deck, with the environment of a
# bench and the summer's table as given
proc transfer_loads {cell summer} {
    set saved [array get ::env SIGNOFF_*]
    set table $bench::summer
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_VDD) 1.8
    set bench::summer $summer
    try {
        lassign [transfer::sequence 0.5 $transfer::levels 1] inputs codes kinds
        return [lsearch -all -inline [split [transfer::deck $cell $inputs $codes] \n] {c*}]
    } finally {
        set bench::summer $table
        unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_VDD)
        array set ::env $saved
    }
}

test transfer-summer-x1 "integrator1's outputs carry the summer's load of x1" -body {
    transfer_loads integrator1 $bench::summer
} -result {{csummer_outp outp 0 1.5e-13} {csummer_outn outn 0 1.5e-13}}

test transfer-summer-x2 "integrator2's outputs carry the summer's load of x2" -body {
    transfer_loads integrator2 $bench::summer
} -result {{csummer_outp outp 0 7.5e-14} {csummer_outn outn 0 7.5e-14}}

test transfer-summer-table "the loads follow the library's table" -body {
    list [transfer_loads integrator1 {x1 1e-12 x2 2e-12}] [transfer_loads integrator2 {x1 1e-12 x2 2e-12}]
} -result {{{csummer_outp outp 0 1e-12} {csummer_outn outn 0 1e-12}} {{csummer_outp outp 0 2e-12} {csummer_outn outn 0 2e-12}}}

# IDEAL INTEGRATOR
# The merged integrator1 with ideal capacitors, switches and amplifier runs
# through the bench's own decks and derivation, and its gain must be a1
# within 1e-5. These runs take Gear integration at the bench's tolerances,
# because the bench's trapezoidal integration rings after the switch edges
# and reads this netlist up to 1.4e-5 off.
proc transfer_ideal {name {scale 1.0}} {
    set folder [makeDirectory transfer_$name]
    set channel [open tests/cases/integrator1_ideal.spice]
    set text [read $channel]
    close $channel
    set capacitance [format %.8gf [expr {852.64 * $scale}]]
    set netlist [file join $folder integrator1.spice]
    set channel [open $netlist w]
    puts -nonewline $channel [string map [list "X1N 852.64f" "X1N $capacitance" "X1P 852.64f" "X1P $capacitance"] $text]
    close $channel
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel "* ideal parts need no models"
    close $channel
    set saved [array get ::env SIGNOFF_*]
    set options $transfer::options
    array set ::env [list SIGNOFF_HEADER [file normalize $header] SIGNOFF_NETLIST [file normalize $netlist] \
                         SIGNOFF_DIR [file normalize $folder] SIGNOFF_VDD 1.8 SIGNOFF_TEMP 27 SIGNOFF_RES nom]
    set transfer::options "$options method=gear"
    try {
        transfer::run integrator1
    } finally {
        set transfer::options $options
        foreach name [array names ::env SIGNOFF_*] {
            unset ::env($name)
        }
        array set ::env $saved
    }
    set channel [open [file join $folder transfer.json]]
    set table [read $channel]
    close $channel
    if {![regexp {"gain": \[([^\]]*)\]} $table -> gains]} {
        error "no gains in [file join $folder transfer.json]"
    }
    set worst 0.0
    foreach gain [split $gains ,] {
        if {abs($gain - 1.0) > abs($worst)} {
            set worst [expr {$gain - 1.0}]
        }
    }
    return $worst
}

test transfer-ideal "the ideal merged integrator gives a1 within 1e-5" -body {
    expr {abs([transfer_ideal ideal]) < 1e-5}
} -output "*gain_error_pct*" -match glob -result 1

test transfer-ideal-past "Ci 1.2e-5 high reads past 1e-5" -body {
    expr {[transfer_ideal ideal_past 1.000012] < -1e-5}
} -output "*gain_error_pct*" -match glob -result 1

test transfer-ideal-inside "Ci 0.8e-5 high reads inside 1e-5" -body {
    expr {[transfer_ideal ideal_inside 1.000008] > -1e-5}
} -output "*gain_error_pct*" -match glob -result 1
