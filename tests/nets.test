package require tcltest 2
namespace import ::tcltest::*

proc nets {args} {
    set status [catch {exec tclsh bench/stage1/nets.tcl {*}$args} output]
    return [list $status $output]
}

proc nets_figures {cell name figures} {
    lassign [nets $cell tests/cases/nets_$name.spice] status output
    set values [list]
    foreach figure $figures {
        if {$status != 0 || ![regexp -line "^$figure = (\\S+)\$" $output -> value]} {
            error "nets on $name: $output"
        }
        lappend values $value
    }
    return $values
}

# FIGURES
# nets_ota by hand: INP has 10 fF to VSS, 2 fF to fa and 1.5 fF to INN, and
# 5 fF to OUTN, the other plate of its MiM. OUTP has 30, 7 and 1 fF kept and
# 6 and 4 fF to INN and CMFB, its MiMs' other plates.
test nets-own-plate "a coupling to the other plate of the net's own MiM is left out" -body {
    nets_figures ota ota {inp_ff outp_ff}
} -result {13.5 38}

test nets-own-plate-listed "the coupling left out is named in a comment line" -body {
    lindex [nets ota tests/cases/nets_ota.spice] 1
} -match glob -result "\\* inp: 5 fF to outn left out, *"

# fa has 2 fF to INP and 0.25 fF to OUTN, nets that are MiM plates of
# others but not of fa, so both stay: 2 + 3 + 20 + 0.25.
test nets-other-net "a coupling to another net's MiM plate is kept" -body {
    nets_figures ota ota {fa_ff}
} -result 25.25

# INP to INN is 1.5 fF, in 13.5 fF and in 11 + 2.5 + 1.5 = 15 fF.
test nets-cross-both "a coupling between the sides counts in both sides' figures" -body {
    nets_figures ota ota {inp_ff inp_cross_ff inn_ff inn_cross_ff}
} -result {13.5 1.5 15 1.5}

# OUTN: 31 + 7 + 0.25 kept, 5 to INP and 4.5 to CMFB left out. fb: 2.5 +
# 3 + 21 + 1.
test nets-ota-all "every figure of the OTA" -body {
    nets_figures ota ota {outp_cross_ff outn_ff outn_cross_ff fa_cross_ff fb_ff fb_cross_ff}
} -result {7 38.25 7 3 27.5 3}

test nets-ota2 "ota2 holds the same nets" -body {
    nets_figures ota2 ota2 {inp_ff outn_ff fb_ff}
} -result {13.5 38.25 27.5}

# nets_stage1: X1P has 100 fF to VSS, 20 fF to X1N and 2 fF to the first
# OTA's fa, and 40 fF to SUMN of integrator1, which Ci1 joins to it. The
# top plate keeps 0.5 fF to the other side's bottom plate.
test nets-stage1 "the stage's nets under their flat names" -body {
    nets_figures stage1 stage1 {x1p_ff x1p_cross_ff sum1n_ff top1p_ff top1n_ff fa1_ff sum2p_ff top2n_ff fb2_ff}
} -result {122 20 59 72.5 73 78 33 43 17}

# nets_integrator2: X2P has 40 fF to VSS, 3 fF to X2N and 0.25 fF to TOPP,
# and 6 fF to SUMN, its Ci's other plate. SUMP keeps 12 + 0.5, its 5 fF to
# X2N left out.
# TOPP keeps 9 + 2 + 0.25, its 4 fF to BSP left out, and TOPN 8 + 2.
test nets-integrator2 "an integrator alone, its OTA's nets under the OTA's instance" -body {
    nets_figures integrator2 integrator2 {x2p_ff x2p_cross_ff x2n_ff sump_ff sumn_cross_ff topp_ff topn_ff fa_ff fb_cross_ff}
} -result {43.25 3 45 12.5 0.5 11.25 10 21 1}

test nets-environment "the netlist comes from SIGNOFF_NETLIST" -setup {
    set saved [array get ::env SIGNOFF_NETLIST]
    set ::env(SIGNOFF_NETLIST) tests/cases/nets_ota.spice
} -body {
    lindex [nets ota] 1
} -cleanup {
    unset ::env(SIGNOFF_NETLIST)
    array set ::env $saved
} -match glob -result "*outn_ff = 38.25*"

# BUDGETS
# The rows of signoff/stage1.toml on nets_stage1, each against a stage whose
# nets all lie 0.01 fF over their rows and one whose nets lie 0.01 fF under.
proc nets_budget {name} {
    set channel [open signoff/stage1.toml]
    set text [read $channel]
    close $channel
    if {![regexp "name = \"$name\"\nfigure = \"nets_stage1\\.(\\w+)\"\nmax = (\[0-9.\]+)\n" $text -> figure limit]} {
        error "no $name row on nets_stage1 with a max"
    }
    return [list $figure $limit]
}

foreach {row figure} {
    net_x1p x1p_ff        net_x1n x1n_ff        net_x1_cross x1p_cross_ff
    net_sum1p sum1p_ff    net_sum1n sum1n_ff    net_sum1_cross sum1p_cross_ff
    net_top1p top1p_ff    net_top1n top1n_ff    net_top1_cross top1p_cross_ff
    net_x2p x2p_ff        net_x2n x2n_ff        net_x2_cross x2p_cross_ff
    net_sum2p sum2p_ff    net_sum2n sum2n_ff    net_sum2_cross sum2p_cross_ff
    net_top2p top2p_ff    net_top2n top2n_ff    net_top2_cross top2p_cross_ff
} {
    test nets-budget-$row "$figure 0.01 fF over $row misses it and 0.01 fF under meets it" -body {
        lassign [nets_budget $row] read limit
        list $read {*}[lmap name {over under} {
            expr {[nets_figures stage1 budget_$name [list $read]] <= $limit}
        }]
    } -result [list $figure 0 1]
}

# REFUSED INPUTS
foreach {name pattern} {
    missing   "*net fb of ota is not in tests/cases/nets_missing.spice"
    renamed   "*net fa of ota is not in tests/cases/nets_renamed.spice"
    bare      "*net fb of ota has no C line in tests/cases/nets_bare.spice"
    garbled   "*nets_garbled.spice:15: a parasitic needs two nets and a value: c3 inp inn"
    bad_value "*nets_bad_value.spice:15 value: '1.5q' is not a number"
    empty     "*tests/cases/nets_empty.spice: no subcircuit"
    absent    "*cannot read tests/cases/nets_absent.spice*"
    resistor  "*nets_resistor.spice holds resistors*"
    mim_three "*nets_mim_three.spice:7: MiM x4 needs two plates, has 3"
    ota2      "*nets_ota2.spice holds ota2, not ota"
} {
    test nets-refuses-$name "the $name case fails" -body {
        nets ota tests/cases/nets_$name.spice
    } -match glob -result "1 {$pattern}"
}

test nets-renamed-prints-nothing "a missing net stops the bench before any figure" -body {
    string match "*_ff = *" [lindex [nets ota tests/cases/nets_renamed.spice] 1]
} -result 0

test nets-unknown-cell "a cell without a net list is a usage error" -body {
    nets dac5 tests/cases/nets_ota.spice
} -match glob -result "1 {usage: *CELL one of stage1, integrator1, integrator2, ota, ota2}"

test nets-usage "no argument is a usage error" -body {
    lindex [nets] 0
} -result 1
