package require tcltest 2
namespace import ::tcltest::*

proc dac_ratio {args} {
    set status [catch {exec tclsh bench/ratio/dac_ratio.tcl {*}$args} output]
    return [list $status $output]
}

proc dac_case {name} {
    dac_ratio tests/cases/dac_schematic.spice tests/cases/dac_$name.spice
}

proc dac_figure {name figure} {
    lassign [dac_case $name] status output
    if {$status != 0 || ![regexp -line "^$figure = (\\S+)\$" $output -> value]} {
        error "dac_ratio on $name: $output"
    }
    return $value
}

proc dac_ratio_limit {} {
    set channel [open signoff/stage1.limits.toml]
    set text [read $channel]
    close $channel
    if {![regexp {name = "dac_ratio"[^\[]*\nmax = ([0-9.]+)\n} $text -> limit]} {
        error "no dac_ratio row with a max in signoff/stage1.limits.toml"
    }
    return $limit
}

# FIGURES
# Each side holds bits of 1, 2 and 4 units of 2 fF x 4.15 x 4.15 = 34.445 fF
# with 1.8 fF of wiring a unit, 36.245 fF in all.
test dac_ratio-exact "wiring in proportion gives no error" -body {
    list [dac_figure exact error_pct] [dac_figure exact msb_error_pct] \
        [dac_figure exact bit_error_pct_b0_n] [dac_figure exact wiring_ff_per_unit_b2_p]
} -result {0 0 0 1.8}

# B2_P carries 0.101 % of 4 x 36.245 fF = 0.146430 fF more than its share.
test dac_ratio-past "a ratio just past the bound fails the row" -body {
    set value [dac_figure past error_pct]
    list $value [expr {$value > [dac_ratio_limit]}]
} -result {0.101 1}

test dac_ratio-inside "a ratio just inside the bound meets the row" -body {
    expr {[dac_figure inside error_pct] <= [dac_ratio_limit]}
} -result 1

test dac_ratio-lsb-high "the largest error on the LSB of the P side is found" -body {
    list [dac_figure lsb_high error_pct] [string match "*largest error: b0_p over*" [dac_case lsb_high]]
} -result {1 1}

test dac_ratio-msb-high "the largest error on the MSB of the N side is found" -body {
    list [dac_figure msb_high error_pct] [string match "*largest error: b2_n over*" [dac_case msb_high]]
} -result {1 1}

# The MSB figure takes the larger of the two sides, first P, then N.
test dac_ratio-msb-on-p "the MSB error of the P side is chosen over an exact N side" -body {
    list [dac_figure past msb_error_pct] [dac_figure past msb_error_pct_b2_n]
} -result {0.101 0}

test dac_ratio-msb-on-n "the MSB error of the N side is chosen over an exact P side" -body {
    list [dac_figure msb_high msb_error_pct] [dac_figure msb_high msb_error_pct_b2_p]
} -result {1 0}

# By hand, an LSB 1 % high moves the MSB against the rest of its side by
# 4 x 36.245 / (3 x 36.245 + 0.36245) x 3 / 4 - 1 = -0.332226 %, and the
# MSB against the side's total by (144.98 / 254.07745) / (4 / 7) - 1
# = -0.142653 %.
test dac_ratio-lsb-moves-msb "an LSB error moves the MSB figures by the hand values" -body {
    list [dac_figure lsb_high msb_error_pct] [dac_figure lsb_high bit_error_pct_b2_p]
} -result {-0.332226 -0.142653}

# By hand: a B0_P unit of 4.1 x 4 um is 2 fF x 4.25 x 4.15 = 35.275 fF, so
# B0_P = 37.075 fF against 36.245 fF for each unit of B1_P, and
# 37.075 / 36.245 - 1 = 2.28997 %.
test dac_ratio-hand "one wide unit against the hand calculation" -body {
    dac_figure hand error_pct
} -result 2.28997

test dac_ratio-environment "the extracted netlist comes from SIGNOFF_NETLIST" -setup {
    set saved [array get ::env SIGNOFF_NETLIST]
    set ::env(SIGNOFF_NETLIST) tests/cases/dac_hand.spice
} -body {
    lindex [dac_ratio tests/cases/dac_schematic.spice] 1
} -cleanup {
    unset ::env(SIGNOFF_NETLIST)
    array set ::env $saved
} -match glob -result "*error_pct = 2.28997*"

# REFUSED INPUTS
foreach {name pattern} {
    garbled   "*a parasitic needs two nets and a value*"
    wrong_top "*group b0_n has its top plate on top_n in the schematic and on top_p*"
    no_wiring "*holds no wiring capacitance to top_n*"
    split_top "*group b1_n has top plates top_n and top_p*"
    extra_group "*has group b5_p that the schematic lacks*"
    absent    "*cannot read tests/cases/dac_absent.spice*"
} {
    test dac_ratio-refuses-$name "the $name case fails" -body {
        dac_case $name
    } -match glob -result "1 {$pattern}"
}

test dac_ratio-no-msb "a side with two largest groups has no MSB and fails" -body {
    dac_ratio tests/cases/dac_no_msb.spice tests/cases/dac_no_msb.spice
} -match glob -result "1 {*has no single largest group*}"

test dac_ratio-no-kit "no PDK_ROOT fails" -setup {
    set saved [array get ::env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
} -body {
    dac_case exact
} -cleanup {
    array set ::env $saved
} -match glob -result "1 {*PDK_ROOT is not set*}"

test dac_ratio-usage "no argument is a usage error" -body {
    lindex [dac_ratio] 0
} -result 1
