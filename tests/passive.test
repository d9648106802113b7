package require tcltest 2
namespace import ::tcltest::*

source layout/nookcell.tcl

# RESISTOR ARGUMENTS
foreach {name arguments message} {
    width          {0.5 2.2 2 1} "W must be a kit width (0.35, 0.69, 1.41, 2.85, 5.73 um), got '0.5'"
    short          {0.69 0.495 2 1} "L = 0.495 um is under the kit minimum of 0.5 um"
    no-segments    {0.69 2.2 0 1} "segments must be at least 1, got 0"
    negative-dummy {0.69 2.2 2 -1} "dummies must not be negative, got -1"
    fraction       {0.69 2.2 1.5 1} "segments must be a whole number, got '1.5'"
    off-grid       {0.69 2.2013 2 1} "L = 2.2013 um is off the 0.005 um grid"
} {
    test xhigh_resistor-$name "the resistor refuses $name" -body [list \
        nookcell::xhigh_resistor resistor {*}$arguments] -returnCodes error -result "nookcell: $message"
}

# PNP ARGUMENTS
test ringed_pnp-emitter "an emitter other than the kit's two is refused" -body {
    nookcell::ringed_pnp pnp 1.00
} -returnCodes error -result "nookcell: emitter must be 3.40 or 0.68 um, got '1.00'"

test ringed_pnp-ring "a ring under the tap minimum is refused" -body {
    nookcell::ringed_pnp pnp 3.40 0.25
} -returnCodes error -result "nookcell: ring width = 0.25 um is under the contacted tap minimum of 0.29 um"

test draw_ring-ntap "an n-tap ring with its well under the ring only is accepted" -body {
    nookcell::ring_arguments ntap 1.0 1.0 0.5 0 0
} -result ""

# MIM ARGUMENTS
foreach {name arguments message} {
    ragged     {{{A B} {A}}} "every row of the group map must hold 2 groups, got 'A'"
    empty      {{}} "the group map holds no row"
    top        {{{A TOP}}} "'TOP' cannot name a group"
    digit      {{{A 1B}}} "'1B' cannot name a group"
    small      {{{A B}} 1.95 4.0} "unit W = 1.95 um is under 2.0 um, which a via4 needs"
    rings      {{{A B}} 4.0 4.0 -1} "dummy rings must be a whole number of at least 0, got '-1'"
    tops-count {{{A B} {B A}} 4.0 4.0 1 {TP}} "tops must name the top plate of each of the 2 active rows, got 'TP'"
    tops-three {{{A} {B} {C}} 4.0 4.0 1 {TP TN TX}} "at most two top plates, got 'TP TN TX'"
    tops-vss   {{{A} {B}} 4.0 4.0 1 {TP VSS}} "'VSS' cannot name a top plate"
    tops-group {{{A} {TN}} 4.0 4.0 1 {TP TN}} "'TN' cannot name a group"
    clear      {{{A B}} 4.0 4.0 1 {} 2} "clear must be 0 or 1, got '2'"
    clear-word {{{A B}} 4.0 4.0 1 {} yes} "clear must be 0 or 1, got 'yes'"
} {
    test mim_array-$name "the array refuses $name" -body [list \
        nookcell::mim_array array {*}$arguments] -returnCodes error -result "nookcell: $message"
}

# Two groups over four columns take each place twice
test mim_line-turn "the line order turns from column to column" -body {
    lmap column {0 1 2 3} {nookcell::mim_line 0 0 $column 2}
} -result {-230 -330 -230 -330}

test mim_line-dummy "a line left of the array keeps its own place" -body {
    nookcell::mim_line 1000 3 -1 3
} -result 470

# MIM OPTIONS
foreach {name arguments message} {
    options-odd     {{{A B}} 3.5 3.5 1 {} 1 {sides}} "options must be a dict, got 'sides'"
    options-unknown {{{A B}} 3.5 3.5 1 {} 1 {shield 1}} "unknown option 'shield'"
    sides-missing   {{{A B}} 3.5 3.5 1 {} 1 {sides {A C}}} "sides must split the groups 'A B' in two, got 'A C'"
    sides-one       {{{A B}} 3.5 3.5 1 {} 1 {sides {{A B} {}}}} "sides must split the groups 'A B' in two, got '{A B} {}'"
    sides-twice     {{{A B}} 3.5 3.5 1 {} 1 {sides {{A B} B}}} "sides must split the groups 'A B' in two, got '{A B} B'"
    ends-word       {{{A B}} 3.5 3.5 1 {} 1 {ends yes}} "ends must be 0 or 1, got 'yes'"
    open-two        {{{A B}} 3.5 3.5 1 {} 1 {open 2}} "open must be 0 or 1, got '2'"
    right-count     {{{A B}} 3.5 3.5 1 {} 1 {right {A}}} "right must name the groups of each of the 2 columns, got 'A'"
    right-group     {{{A B}} 3.5 3.5 1 {} 1 {right {{} C}}} "right names 'C', which is not a group"
    right-no-ring   {{{A B}} 3.5 3.5 0 {} 1 {right {{} A}}} "right needs a ring of dummies for the channel right of the array"
    stripe-one-top  {{{A B}} 3.5 3.5 1 {} 1 {stripe 1.6}} "stripe needs two top plates"
    stripe-narrow   {{{A} {B}} 3.5 3.5 1 {TP TN} 1 {stripe 1.595}} "stripe = 1.595 um must lie between 1.60 um (met5.1) and 3.4 um (met5.2)"
    stripe-wide     {{{A} {B}} 3.5 3.5 1 {TP TN} 1 {stripe 3.405}} "stripe = 3.405 um must lie between 1.60 um (met5.1) and 3.4 um (met5.2)"
    stripe-word     {{{A} {B}} 3.5 3.5 1 {TP TN} 1 {stripe wide}} "stripe must be a number in um, got 'wide'"
} {
    test mim_array-$name "the array refuses $name" -body [list \
        nookcell::mim_array array {*}$arguments] -returnCodes error -result "nookcell: $message"
}

test mim_options-default "no option leaves the signed drawing" -body {
    nookcell::mim_options {} {A B}
} -result {sides {} right {} ends 0 open 0 stripe {}}

test mim_options-edges "the stripe's limits are accepted" -body {
    list [nookcell::mim_options {stripe 1.6} {A B}] [nookcell::mim_options {stripe 3.4} {A B}]
} -result {{sides {} right {} ends 0 open 0 stripe 1.6} {sides {} right {} ends 0 open 0 stripe 3.4}}

test mim_columns-uniform "without right every column stands one gap from the next" -body {
    nookcell::mim_columns {{A} {B} {}} {} 1 700 460
} -result {0 1160 2320 3480}

test mim_columns-right "each channel is as wide as its lines and holes need" -body {
    nookcell::mim_columns {{A VSS B} {A} {B C}} {{} {B C}} 1 700 600
} -result {0 1300 2460 3720}

test mim_channel-turn "without sides the lines turn from column to column" -body {
    list [nookcell::mim_channel {A B C} 0 {}] [nookcell::mim_channel {A B C} 1 {}]
} -result {{A B C} {C A B}}

test mim_channel-sides "a VSS line parts the sides, the near side taking turns" -body {
    list [nookcell::mim_channel {A B} 0 {A B}] [nookcell::mim_channel {A B} 1 {A B}]
} -result {{A VSS B} {B VSS A}}

test mim_channel-side-turn "each side turns its own lines" -body {
    nookcell::mim_channel {A B C} 1 {{A C} B}
} -result {B VSS C A}

test mim_channel-one-side "a channel of one side carries no VSS line" -body {
    list [nookcell::mim_channel {B} 0 {A B}] [nookcell::mim_channel {A C} 1 {{A C} B}]
} -result {B {C A}}

test mim_channel-empty "a channel that serves no group carries no line" -body {
    list [nookcell::mim_channel {} 0 {A B}] [nookcell::mim_channel {} 1 {}]
} -result {{} {}}

# N-DIFFUSION RESISTOR ARGUMENTS
test nd_resistor-narrow "a width under the end contact is refused" -body {
    nookcell::nd_resistor resistor 0.35 13.7 4 1
} -returnCodes error -result "nookcell: W = 0.35 um is under 0.42 um, which the end contact needs"

test nd_resistor-short "a body under 1 um is refused" -body {
    nookcell::nd_resistor resistor 0.42 0.9 4 1
} -returnCodes error -result "nookcell: L = 0.9 um is under the kit minimum of 1.0 um"
