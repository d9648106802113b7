package require tcltest 2
namespace import ::tcltest::*

source layout/nookcell.tcl

# Mean position of each label, with every row read left to right
proc centroids {rows} {
    set sums [dict create]
    set counts [dict create]
    set y 0
    foreach row $rows {
        set x 0
        foreach label $row {
            dict incr counts $label
            if {![dict exists $sums $label]} {
                dict set sums $label [list 0.0 0.0]
            }
            lassign [dict get $sums $label] sx sy
            dict set sums $label [list [expr {$sx + $x}] [expr {$sy + $y}]]
            incr x
        }
        incr y
    }
    set result [dict create]
    dict for {label sum} $sums {
        set count [dict get $counts $label]
        dict set result $label [lmap value $sum {expr {$value / $count}}]
    }
    return $result
}

# ARGUMENTS
foreach {name arguments message} {
    odd-fingers    {nmos 5.0 0.5 3 1 1 ABBA} "fingers must be even and at least 2, got 3"
    no-fingers     {nmos 5.0 0.5 0 1 1 ABBA} "fingers must be even and at least 2, got 0"
    narrow         {nmos 0.415 0.5 2 1 1 ABBA} "W = 0.415 um is under the kit minimum of 0.42 um"
    short          {pmos 5.0 0.145 2 1 1 ABBA} "L = 0.145 um is under the kit minimum of 0.15 um"
    no-dummies     {nmos 5.0 0.5 2 1 0 ABBA} "dummies must be at least 1, got 0"
    no-multiplier  {nmos 5.0 0.5 2 0 1 ABBA} "multiplier must be at least 1, got 0"
    fraction       {nmos 5.0 0.5 2.5 1 1 ABBA} "fingers must be a whole number, got '2.5'"
    off-grid       {nmos 5.0012 0.5 2 1 1 ABBA} "W = 5.0012 um is off the 0.005 um grid"
    type           {nokit 5.0 0.5 2 1 1 ABBA} "device type must be one of nmos, pmos, nmoslvt, pmoslvt, got 'nokit'"
    pattern        {nmos 5.0 0.5 2 1 1 ABAB} "pattern must be ABBA or ABBA/BAAB, got 'ABAB'"
} {
    test centroid_pair-$name "the pair refuses $name" -body [list \
        nookcell::centroid_pair pair {*}$arguments] -returnCodes error -result "nookcell: $message"
}

test cascode_mirror-ratio "the mirror refuses a ratio of zero" -body {
    nookcell::cascode_mirror mirror nmos 2.5 1.0 2 1 1 0
} -returnCodes error -result "nookcell: ratio must be a whole number of at least 1, got '0'"

test mos-minimum "the kit minimum W and L are accepted, in grid steps" -body {
    nookcell::mos_arguments pmos 0.42 0.15 2 1 1
} -result {84 30 100}

# PATTERNS
test pair_rows-two "ABBA over BAAB, twice along" -body {
    nookcell::pair_rows ABBA/BAAB 2
} -result {{A B B A A B B A} {B A A B B A A B}}

test pair_rows-centroid "both devices of two rows share their centroid" -body {
    set centres [centroids [nookcell::pair_rows ABBA/BAAB 3]]
    expr {[dict get $centres A] eq [dict get $centres B]}
} -result 1

test mirror_pattern-four "one to four puts the input unit in the middle" -body {
    nookcell::mirror_pattern 4 1
} -result {B B A B B}

test mirror_pattern-two "two input units sit symmetric" -body {
    nookcell::mirror_pattern 4 2
} -result {B B A B B B B A B B}

test mirror_pattern-centroid "one to two, twice along, shares its centroid" -body {
    set centres [centroids [list [nookcell::mirror_pattern 2 2]]]
    expr {[dict get $centres A] eq [dict get $centres B]}
} -result 1

# An even count with one input unit cannot be symmetric. The input sits
# half a unit right of the middle, two thirds of a unit from the output.
test mirror_pattern-even "one to three is off centre by half a unit" -body {
    set centres [centroids [list [nookcell::mirror_pattern 3 1]]]
    expr {[lindex [dict get $centres A] 0] - [lindex [dict get $centres B] 0]}
} -result 0.6666666666666667

# ROW PLAN
test row_plan-shared "units share sources and dummies take the active role" -body {
    lassign [nookcell::row_plan {{{D 1} {A 2} {B 2} {D 1}}} 0 100] gates regions x_end extents
    list [lmap gate $gates {lindex $gate 1}] [lmap region $regions {lrange $region 1 2}] $x_end
} -result {{D A A B B D} {{D source} {A source} {A drain} {B source} {B drain} {B source} {D drain}} 1104}

test row_plan-islands "islands stand apart by the island space" -body {
    lassign [nookcell::row_plan {{{A 2}} {{B 2}}} 0 100] gates regions x_end extents
    set extents
} -result {{0 416} {476 892}}

# MIRRORS WITH SEVERAL OUTPUTS
test mirror_pattern-outputs "each output gets its share of the row" -body {
    set labels [nookcell::mirror_pattern {1 4} 1]
    list $labels [llength [lsearch -all $labels C]] [llength [lsearch -all $labels B]]
} -result {{C C B A C C} 4 1}

test mirror_pattern-three "three equal outputs around the input" -body {
    nookcell::mirror_pattern {1 1 1} 1
} -result {B C A E}

test mirror_pattern-empty "a mirror with no output is refused" -body {
    nookcell::mirror_pattern {} 1
} -returnCodes error -result "nookcell: a mirror needs at least one output ratio"

test cascode_mirror-split "a split source must name an output" -body {
    nookcell::cascode_mirror mirror nmos 2.0 1.0 2 1 1 {1 4} 0.5 {3}
} -returnCodes error -result "nookcell: split must name outputs 1 to 2, got '3'"
