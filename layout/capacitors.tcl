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

# Groups that turn their tabs right in each column, each side in every
# other column, so that each channel serves one side. With an even number
# of columns that would leave one side a line more, so the first column
# turns none and its channel serves both sides.
proc turns {columns first second} {
    set right [list]
    set shift [expr {$columns % 2 == 0}]
    for {set column 0} {$column < $columns} {incr column} {
        if {$shift && $column == 0} {
            lappend right {}
        } else {
            lappend right [expr {($column + $shift) % 2 ? $first : $second}]
        }
    }
    return $right
}

# Options of the arrays on the integrators' differential nodes: no line
# of one side runs beside one of the other, each side has as many lines,
# the shield is open under the bottom plates, and the top-plate stripes
# are as narrow as met5.1 allows.
proc apart {first second columns {tops 2}} {
    set options [list sides [list $first $second] right [turns $columns $first $second] ends 1 open 1]
    if {$tops == 2} {
        lappend options stripe 1.6
    }
    return $options
}

# SAMPLING AND FEEDBACK
# Every array is of 3.5 x 3.5 um units in one ring of dummies, saved as a
# part only, with its buses clear for the integrator's via stacks. A top
# plate gains about 0.5 fF a unit to VSS in a row beside the dummy ring, so
# the arrays of eight rows give side P rows 0 3 5 6 and side N rows 1 2 4
# 7, one edge row each with the same centroid and spread.
foreach {cell sides columns prefix apart} {
    ci1 {P N N P N P P N} 8 CI 1
    cs2 {P N N P N P P N} 2 CS 0
    ci2 {P N N P N P P N} 2 CI 1
} {
    lassign [side_rows $sides $columns [dict create P ${prefix}_P N ${prefix}_N]] rows tops
    set options {}
    if {$apart} {
        set options [apart ${prefix}_P ${prefix}_N $columns]
    }
    nookcell::mim_array $cell $rows 3.5 3.5 1 $tops 1 $options
    nookcell::write $cell mag
}

# CMFB
nookcell::mim_array cmfb_cc {{CC_P CC_N} {CC_N CC_P}} 3.5 3.5 1 {} 1 [apart CC_P CC_N 2 1]
nookcell::write cmfb_cc mag
nookcell::mim_array cmfb_cr {{CR_P} {CR_N}} 3.5 3.5 1 {TOP_P TOP_N} 1 [apart CR_P CR_N 1]
nookcell::write cmfb_cr mag
