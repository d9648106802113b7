# Rows of side P and side N, top first, as groups and top plates
proc side_rows {sides columns groups} {
    set rows [list]
    set tops [list]
    foreach side $sides {
        lappend rows [lrepeat $columns [dict get $groups $side]]
        lappend tops TOP_$side
    }
    return [list $rows $tops]
}

# SAMPLING AND FEEDBACK
# Every array is of 3.5 x 3.5 um units in one ring of dummies, saved as a
# part only, with its buses clear for the integrator's via stacks. A top
# plate gains about 0.5 fF a unit to VSS in a row beside the dummy ring, so
# the arrays of eight rows give side P rows 0 3 5 6 and side N rows 1 2 4
# 7, one edge row each with the same centroid and spread.
foreach {cell sides columns prefix} {
    ci1 {P N N P N P P N} 8 CI
    cs2 {P N N P N P P N} 2 CS
    ci2 {P N N P N P P N} 2 CI
} {
    lassign [side_rows $sides $columns [dict create P ${prefix}_P N ${prefix}_N]] rows tops
    nookcell::mim_array $cell $rows 3.5 3.5 1 $tops 1
    nookcell::write $cell mag
}

# CMFB
nookcell::mim_array cmfb_cc {{CC_P CC_N CC_N CC_P} {CC_N CC_P CC_P CC_N}} 3.5 3.5 1 {} 1
nookcell::write cmfb_cc mag
nookcell::mim_array cmfb_cr {{CR_P} {CR_N}} 3.5 3.5 1 {TOP_P TOP_N} 1
nookcell::write cmfb_cr mag
