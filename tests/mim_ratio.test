package require tcltest 2
namespace import ::tcltest::*

proc mim_ratio {args} {
    set status [catch {exec tclsh bench/ratio/mim_ratio.tcl {*}$args} output]
    return [list $status $output]
}

proc mim_case {name} {
    mim_ratio tests/cases/mim_schematic.spice tests/cases/mim_$name.spice
}

proc mim_figure {name figure} {
    lassign [mim_case $name] status output
    if {$status != 0 || ![regexp -line "^$figure = (\\S+)\$" $output -> value]} {
        error "mim_ratio on $name: $output"
    }
    return $value
}

proc mim_ratio_limit {} {
    set channel [open signoff/primitives.limits.toml]
    set text [read $channel]
    close $channel
    if {![regexp {name = "mim_ratio"[^\[]*\nmax = ([0-9.]+)\n} $text -> limit]} {
        error "no mim_ratio row with a max in signoff/primitives.limits.toml"
    }
    return $limit
}

# FIGURES
test mim_ratio-exact "equal groups give no error and equal wiring" -body {
    list [mim_figure exact error_pct] [mim_figure exact wiring_ff_per_unit_a] \
        [mim_figure exact wiring_ff_per_unit_b] [mim_figure exact wiring_spread_pct]
} -result {0 1.8 1.8 0}

# A group is 8 x 2 fF x 4.15 x 4.15 = 275.56 fF of MiM. B's wiring of
# 14.69286 fF against A's 14.4 fF makes B 0.101 % over A.
test mim_ratio-past "a ratio just past the bound fails the row" -body {
    set value [mim_figure past error_pct]
    list $value [expr {$value > [mim_ratio_limit]}]
} -result {0.101 1}

test mim_ratio-inside "a ratio just inside the bound meets the row" -body {
    expr {[mim_figure inside error_pct] <= [mim_ratio_limit]}
} -result 1

test mim_ratio-a-high "more wiring on A is found" -body {
    list [mim_figure a_high error_pct] [mim_figure a_high wiring_ff_per_unit_a]
} -result {1 2.16245}

test mim_ratio-b-high "more wiring on B is found" -body {
    list [mim_figure b_high error_pct] [mim_figure b_high wiring_ff_per_unit_b]
} -result {1 2.16245}

# By hand: one A unit of 4.1 x 4 um is 2 fF x 4.25 x 4.15 = 35.275 fF, 0.83 fF
# over the unit, so A = 275.56 + 0.83 + 14.4 = 290.79 fF against B = 289.96 fF,
# and 0.83 / 289.96 = 0.286246 %.
test mim_ratio-hand "one wide unit against the hand calculation" -body {
    mim_figure hand error_pct
} -result 0.286246

test mim_ratio-environment "the extracted netlist comes from SIGNOFF_NETLIST" -setup {
    set saved [array get ::env SIGNOFF_NETLIST]
    set ::env(SIGNOFF_NETLIST) tests/cases/mim_hand.spice
} -body {
    lindex [mim_ratio tests/cases/mim_schematic.spice] 1
} -cleanup {
    unset ::env(SIGNOFF_NETLIST)
    array set ::env $saved
} -match glob -result "*error_pct = 0.286246*"

# REFUSED INPUTS
foreach {name pattern} {
    garbled       "*a parasitic needs two nets and a value*"
    two_tops      "*top plate on top2, where the others are on top*"
    missing_group "*that the extracted netlist lacks*"
    nokit         "*nokit_mim is not sky130_fd_pr__cap_mim_m3_1*"
    no_width      "*x2 has no w*"
} {
    test mim_ratio-refuses-$name "the $name case fails" -body {
        mim_case $name
    } -match glob -result "1 {$pattern}"
}

test mim_ratio-no-wiring "an extraction with no wiring to the top plate fails" -body {
    mim_ratio tests/cases/mim_schematic.spice tests/cases/mim_schematic.spice
} -match glob -result "1 {*holds no wiring capacitance to top*}"

test mim_ratio-no-netlist "a missing extracted netlist fails" -body {
    mim_case absent
} -match glob -result "1 {*cannot read tests/cases/mim_absent.spice*}"

test mim_ratio-no-kit "no PDK_ROOT fails" -setup {
    set saved [array get ::env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
} -body {
    mim_case exact
} -cleanup {
    array set ::env $saved
} -match glob -result "1 {*PDK_ROOT is not set*}"
