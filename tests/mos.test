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

# SIDES APART
# The procedures run in an interpreter of their own, with Magic's paint
# and port commands recording boxes in grid steps, so that the drawn pins
# and diffusion can be read back.
proc drawn {command} {
    set child [interp create]
    $child eval {
        source layout/nookcell.tcl
        set box {}
        set painted {}
        proc box {values args} {set ::box $args}
        proc paint {layer} {lappend ::painted [list $layer {*}$::box]}
        foreach name {label port load select snap} {
            proc $name {args} {}
        }
        proc cellname {args} {return {}}
    }
    if {[catch {$child eval $command} message]} {
        interp delete $child
        error $message
    }
    set pins [$child eval {dict get $nookcell::pins [lindex [dict keys $nookcell::pins] end]}]
    set painted [$child eval {set painted}]
    interp delete $child
    return [list $pins $painted]
}

proc pin_box {pins name} {
    set found [lsearch -all -inline -index 0 $pins $name]
    if {[llength $found] != 1} {
        error "[llength $found] pins named $name"
    }
    return [lrange [lindex $found 0] 2 5]
}

# Diffusion rows as {y0 y1}, highest first
proc rows {painted} {
    set rows [list]
    foreach item $painted {
        lassign $item layer x0 y0 x1 y1
        if {$layer in {ndiff pdiff}} {
            lappend rows [list $y0 $y1]
        }
    }
    lsort -unique -decreasing -integer -index 0 $rows
}

# Where each named pin lies against the rows: above, top (within the top
# row), between, bottom, below, or across
proc place {pins painted names} {
    set rows [rows $painted]
    lassign [lindex $rows 0] top0 top1
    lassign [lindex $rows end] bottom0 bottom1
    lmap name $names {
        lassign [pin_box $pins $name] x0 y0 x1 y1
        expr {$y0 >= $top1 ? "above" : $y1 <= $bottom0 ? "below"
              : $y0 >= $top0 && $y1 <= $top1 ? "top"
              : $y0 >= $bottom0 && $y1 <= $bottom1 ? "bottom"
              : $y0 >= $bottom1 && $y1 <= $top0 ? "between" : "across"}
    }
}

test cascode_mirror-sides "the first side's output and join lie above and over the top row, the second's under and over the bottom row" -body {
    lassign [drawn {nookcell::cascode_mirror m pmos 12.0 0.5 2 1 1 {9 9} 0.5 {} 1 {1 2}}] pins painted
    place $pins $painted {OUT1 XOUT1 XOUT2 OUT2 IN XIN VC}
} -result {above top bottom below across between between}

test cascode_mirror-sides-reversed "sides in the other order swap the outputs" -body {
    lassign [drawn {nookcell::cascode_mirror m pmos 12.0 0.5 2 1 1 {9 9} 0.5 {} 1 {2 1}}] pins painted
    place $pins $painted {OUT2 XOUT2 XOUT1 OUT1}
} -result {above top bottom below}

test cascode_mirror-sides-general "two of three outputs as sides, twice along, the third kept above with a split source" -body {
    lassign [drawn {nookcell::cascode_mirror m nmos 2.0 0.5 2 2 1 {1 2 1} 0.5 {1} 1 {3 2}}] pins painted
    place $pins $painted {OUT3 XOUT3 XOUT2 OUT2 OUT1 XOUT1 SOUT1}
} -result {above top bottom below above between below}

test cascode_mirror-sides-narrow "a row of the kit minimum W still holds each side's join" -body {
    lassign [drawn {nookcell::cascode_mirror m pmos 0.42 0.5 2 1 1 {1 1} 0.5 {} 1 {1 2}}] pins painted
    place $pins $painted {OUT1 XOUT1 XOUT2 OUT2}
} -result {above top bottom below}

# Without sides every output bus lies above the rows and every join
# between them, as in the signed cells
test cascode_mirror-no-sides "without sides both outputs lie above and both joins between the rows" -body {
    lassign [drawn {nookcell::cascode_mirror m pmos 12.0 0.5 2 1 1 {9 9} 0.5 {} 1}] pins painted
    place $pins $painted {OUT1 OUT2 XOUT1 XOUT2}
} -result {above above between between}

foreach {name sides message} {
    one        {1}     "sides must name two different outputs of 1 to 2, got '1'"
    three      {1 2 1} "sides must name two different outputs of 1 to 2, got '1 2 1'"
    same       {2 2}   "sides must name two different outputs of 1 to 2, got '2 2'"
    past       {1 3}   "sides must name two different outputs of 1 to 2, got '1 3'"
    zero       {0 1}   "sides must name two different outputs of 1 to 2, got '0 1'"
    garbled    {1 x}   "sides must name two different outputs of 1 to 2, got '1 x'"
} {
    test cascode_mirror-sides-$name "the mirror refuses sides $sides" -body [list \
        nookcell::cascode_mirror m pmos 12.0 0.5 2 1 1 {9 9} 0.5 {} 1 $sides] \
        -returnCodes error -result "nookcell: $message"
}

test cascode_mirror-sides-split "the upside-down side cannot have a split source" -body {
    nookcell::cascode_mirror m nmos 2.0 0.5 2 1 1 {1 1} 0.5 {2} 1 {1 2}
} -returnCodes error -result "nookcell: output 2 has its cascodes in the bottom row and cannot have a split source"

test centroid_pair-above-one-row "one row with GA above: GA over it, GB under it, the buses over it" -body {
    lassign [drawn {nookcell::centroid_pair p pmos 3.0 0.5 2 2 1 ABBA 0.5 A}] pins painted
    place $pins $painted {GA GB DA S DB}
} -result {above below top top top}

test centroid_pair-below-one-row "one row with GB above swaps the gates" -body {
    lassign [drawn {nookcell::centroid_pair p pmos 3.0 0.5 2 2 1 ABBA 0.5 B}] pins painted
    place $pins $painted {GB GA}
} -result {above below}

# In two rows each gate's jumper runs from its bus on one side of the top
# row to its bus on the same side of the bottom row
test centroid_pair-above-two-rows "two rows: GA from above the top row into the channel, GB from the channel to under the bottom row" -body {
    lassign [drawn {nookcell::centroid_pair p nmos 7.5 0.15 2 5 1 ABBA/BAAB 0.5 A}] pins painted
    lassign [rows $painted] top bottom
    lassign [pin_box $pins GA] - ga0 - ga1
    lassign [pin_box $pins GB] - gb0 - gb1
    list [expr {$ga1 > [lindex $top 1]}] [expr {$ga0 > [lindex $bottom 1] && $ga0 < [lindex $top 0]}] \
        [expr {$gb1 > [lindex $bottom 1] && $gb1 < [lindex $top 0]}] [expr {$gb0 < [lindex $bottom 0]}]
} -result {1 1 1 1}

test centroid_pair-risers-apart "two rows: DA and GA at the left end, DB and GB at the right end, S between DA and DB" -body {
    lassign [drawn {nookcell::centroid_pair p nmos 5.0 0.15 2 2 1 ABBA/BAAB 0.5 A}] pins painted
    set xs [lmap name {DA S GA GB DB} {lindex [pin_box $pins $name] 0}]
    expr {$xs eq [lsort -integer $xs]}
} -result 1

test centroid_pair-above-b-two-rows "two rows with GB above put GB's jumper at the left end" -body {
    lassign [drawn {nookcell::centroid_pair p nmos 5.0 0.15 2 2 1 ABBA/BAAB 0.5 B}] pins painted
    expr {[lindex [pin_box $pins GB] 0] < [lindex [pin_box $pins GA] 0]}
} -result 1

test centroid_pair-above-narrowest "W of 1.34 um holds the three buses over a row" -body {
    lassign [drawn {nookcell::centroid_pair p nmos 1.34 0.5 2 1 1 ABBA/BAAB 0.5 A}] pins painted
    llength $pins
} -result 5

test centroid_pair-above-narrow "W just under 1.34 um is refused with the option" -body {
    nookcell::centroid_pair p nmos 1.335 0.5 2 1 1 ABBA/BAAB 0.5 A
} -returnCodes error -result "nookcell: W = 1.335 um is under the 1.34 um that the buses over a row need"

foreach {name above} {lower a both AB number 1} {
    test centroid_pair-above-$name "the pair refuses above '$above'" -body [list \
        nookcell::centroid_pair p nmos 5.0 0.15 2 1 1 ABBA 0.5 $above] \
        -returnCodes error -result "nookcell: above must be A or B, got '$above'"
}

# BUILT PARTS
proc ports {cell} {
    set channel [open build/mag/$cell.mag]
    set lines [split [read $channel] \n]
    close $channel
    set ports [dict create]
    foreach line $lines next [lrange $lines 1 end] {
        if {[regexp {^[rf]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer x0 y0 x1 y1 name]
            && [string match "port *" $next]} {
            dict set ports $name [list $layer $x0 $y0 $x1 $y1]
        }
    }
    return $ports
}

test ota-sides "each OTA's mirrors have OUT1 above XOUT1 above XOUT2 above OUT2" -body {
    lmap cell {ota_source ota_sink ota2_source ota2_sink} {
        set ports [ports $cell]
        set levels [lmap name {OUT1 XOUT1 XOUT2 OUT2} {lindex [dict get $ports $name] 2}]
        expr {$levels eq [lsort -integer -decreasing $levels]}
    }
} -result {1 1 1 1}

test ota-pair-gates "each OTA's pair has its gate jumpers and drain risers on met3 at opposite ends" -body {
    lmap cell {ota_pair ota2_pair} {
        set ports [ports $cell]
        list [lmap name {GA GB DA DB} {lindex [dict get $ports $name] 0}] \
            [expr {[lindex [dict get $ports GA] 1] < [lindex [dict get $ports GB] 1]
                   && [lindex [dict get $ports DA] 1] < [lindex [dict get $ports DB] 1]}]
    }
} -result {{{metal3 metal3 metal3 metal3} 1} {{metal3 metal3 metal3 metal3} 1}}
