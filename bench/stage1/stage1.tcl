namespace eval stage1bench {
    # The input changes just after P1 rises in the period that samples it,
    # because a change in a held P2 couples into x1 through the open input
    # switches inside the settle window.
    variable input_change 1e-9
    variable code_lead 5e-9      ;# D changes this long before P2 rises
    # CMFB gates of the extracted stage and the sink biases they start at
    variable gates {xdut.xint1_cmfb xdut.xint1_sinkbias xdut.xint2_cmfb xdut.xint2_sinkbias}
}

# The extracted stage with ideal sources: the phases of the plan, a reset
# in period 0, one differential input and one code a period.
proc stage1bench::deck {edges inputs codes control} {
    variable input_change
    variable code_lead
    set sources [bench::sources $edges $inputs $codes [list start $input_change] [list P2 [expr {-$code_lead}]]]
    return "* stage1 over [llength $edges] periods
[bench::head {reltol=1e-4 vntol=1e-6 klu}]
[bench::levels $::env(SIGNOFF_VDD)]
$sources
[bench::summer_loads {x1 x1p x1n x2 x2p x2n}]
xdut inp inn x1p x1n x2p x2n refp refn vcm vcmi d0 d1 d2 d3 d4 p1 p1b p1d p1db p2 p2b p2d p2db rst vdd 0 stage1
.control
$control
.endc
.end
"
}

# A power-up with the reset asserted seeds the transient's operating
# point, with each CMFB gate at its sink bias, as in the transfer bench.
proc stage1bench::initial {folder edges inputs codes} {
    variable gates
    bench::initial $folder [deck $edges $inputs $codes " "] $gates
}
