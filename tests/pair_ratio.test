package require tcltest 2
namespace import ::tcltest::*

proc pair_ratio {args} {
    set status [catch {exec tclsh bench/ratio/pair_ratio.tcl {*}$args} output]
    return [list $status $output]
}

proc ratio_case {name} {
    pair_ratio tests/cases/ratio_schematic.spice tests/cases/ratio_$name.spice
}

proc error_pct {name} {
    lassign [ratio_case $name] status output
    if {$status != 0 || ![regexp -line {^error_pct = (\S+)$} $output -> value]} {
        error "pair_ratio on $name: $output"
    }
    return $value
}

# The row's bound, read from the locked limits
proc pair_ratio_limit {} {
    set channel [open signoff/primitives.limits.toml]
    set text [read $channel]
    close $channel
    if {![regexp {name = "pair_ratio"[^\[]*\nmax = ([0-9.]+)\n} $text -> limit]} {
        error "no pair_ratio row with a max in signoff/primitives.limits.toml"
    }
    return $limit
}

# FIGURES
test pair_ratio-exact "equal fingers give no error" -body {
    error_pct exact
} -result 0

test pair_ratio-units "sizes with unit suffixes read as in um" -body {
    expr {[error_pct units] < 1e-9}
} -result 1

# One B finger of 5.0404 um: B = 70 + 10.0808 = 80.0808, 0.101 % over A
test pair_ratio-past "a ratio just past the bound fails the row" -body {
    list [error_pct past] [expr {[error_pct past] > [pair_ratio_limit]}]
} -result {0.101 1}

test pair_ratio-inside "a ratio just inside the bound meets the row" -body {
    list [error_pct inside] [expr {[error_pct inside] <= [pair_ratio_limit]}]
} -result {0.099 1}

test pair_ratio-a-high "a larger A is found" -body {
    error_pct a_high
} -result 0.25

test pair_ratio-b-high "a larger B is found" -body {
    error_pct b_high
} -result 0.25

# By hand: B = 7 x 5/0.5 + 5/0.505 = 79.900990, and 80/79.900990 - 1 = 0.123916 %
test pair_ratio-hand "one short finger against the hand calculation" -body {
    error_pct hand
} -result 0.123916

test pair_ratio-environment "the extracted netlist comes from SIGNOFF_NETLIST" -setup {
    set saved [array get ::env SIGNOFF_NETLIST]
    set ::env(SIGNOFF_NETLIST) tests/cases/ratio_hand.spice
} -body {
    lindex [pair_ratio tests/cases/ratio_schematic.spice] 1
} -cleanup {
    unset ::env(SIGNOFF_NETLIST)
    array set ::env $saved
} -match glob -result "*error_pct = 0.123916"

# REFUSED INPUTS
foreach {name pattern} {
    garbled       "*garbled parameter 'm='*"
    stray         "*cannot read: the rest of this line was lost*"
    missing_group "*that the extracted netlist lacks*"
    extra         "*that the schematic lacks*"
    no_ends       "*has no .ends*"
    nokit         "*nokit_nfet is not a MOS model of the kit*"
    other_cell    "*holds pair and the extracted netlist other*"
} {
    test pair_ratio-refuses-$name "the $name case fails" -body {
        ratio_case $name
    } -match glob -result "1 {$pattern}"
}

test pair_ratio-no-netlist "a missing extracted netlist fails" -body {
    ratio_case absent
} -match glob -result "1 {*cannot read tests/cases/ratio_absent.spice*}"

test pair_ratio-no-arguments "no netlist at all fails" -setup {
    set saved [array get ::env SIGNOFF_NETLIST]
    unset -nocomplain ::env(SIGNOFF_NETLIST)
} -body {
    lindex [pair_ratio tests/cases/ratio_schematic.spice] 0
} -cleanup {
    array set ::env $saved
} -result 1
