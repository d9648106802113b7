source [file join [file dirname [info script]] .. ota ota.tcl]
source [file join [file dirname [info script]] .. integrator transfer.tcl]

namespace eval stage1bench {
    variable edge 0.1e-9
    variable start 1e-9          ;# first P1 rise
    variable normal {19.5e-9 20.0e-9}
    # From the phase plan: P1D falls 0.5 ns after P1, P2 rises 9.5 ns after
    # P1 falls, P2D falls 0.5 ns after P2 and the next P1 rises 0.5 ns later.
    variable delay 0.5e-9
    variable gap 9.5e-9
    # The input changes just after P1 rises in the period that samples it,
    # because a change in a held P2 couples into x1 through the open input
    # switches inside the settle window.
    variable input_change 1e-9
    variable code_lead 5e-9      ;# D changes this long before P2 rises
    variable reset_release 10e-9 ;# into period 0, while the integrators sample
    # CMFB gates of the extracted stage and the sink biases they start at
    variable gates {xdut.xint1_cmfb xdut.xint1_sinkbias xdut.xint2_cmfb xdut.xint2_sinkbias}
}

# PHASE PLAN

# Edges of a run of periods, each given as the lengths of its P1 and P2
# high times. Returns one dict a period: start, the rise and fall of P1,
# P1D, P2 and P2D, and end.
proc stage1bench::plan {periods} {
    variable start
    variable delay
    variable gap
    if {[llength $periods] == 0} {
        biasbench::fail "no period in the plan"
    }
    set at $start
    set edges [list]
    foreach period $periods {
        if {[llength $period] != 2} {
            biasbench::fail "a period takes two phase lengths, got '$period'"
        }
        lassign $period first second
        foreach length $period {
            if {![string is double -strict $length] || $length < 1e-9} {
                biasbench::fail "phase length '$length' is not a time of 1 ns or more"
            }
        }
        set p2 [expr {$at + $first + $gap}]
        lappend edges [dict create start $at \
                           P1 [list $at [expr {$at + $first}]] \
                           P1D [list $at [expr {$at + $first + $delay}]] \
                           P2 [list $p2 [expr {$p2 + $second}]] \
                           P2D [list $p2 [expr {$p2 + $second + $delay}]] \
                           end [expr {$p2 + $second + 2 * $delay}]]
        set at [expr {$p2 + $second + 2 * $delay}]
    }
    return $edges
}

# PWL points of a phase over the plan, low or high first.
proc stage1bench::phase_points {edges name low high} {
    variable edge
    set points [list 0 $low]
    foreach period $edges {
        lassign [dict get $period $name] rise fall
        lappend points $rise $low [expr {$rise + $edge}] $high $fall $high [expr {$fall + $edge}] $low
    }
    return $points
}

# PWL points of a value that changes once a period, at offset from the
# reference edge of each period; values holds one value a period.
proc stage1bench::stepped {edges values reference offset} {
    variable edge
    if {[llength $values] != [llength $edges]} {
        biasbench::fail "[llength $values] values for [llength $edges] periods"
    }
    set points [list 0 [lindex $values 0]]
    set previous [lindex $values 0]
    foreach period $edges value $values {
        set at [lindex [dict get $period $reference] 0]
        set at [expr {$at + $offset}]
        if {$value != $previous} {
            lappend points $at $previous [expr {$at + $edge}] $value
        }
        set previous $value
    }
    return $points
}

proc stage1bench::pwl {name node points} {
    set pairs [lmap {at value} $points {format "%.6g %.6g" $at $value}]
    return "$name $node 0 pwl([join $pairs { }])"
}

# DECK

# The extracted stage with ideal sources: the phases of the plan, a reset
# in period 0, one differential input and one code a period.
proc stage1bench::deck {edges inputs codes control} {
    variable input_change
    variable code_lead
    variable reset_release
    variable start
    set full_scale $transfer::full_scale
    set vdd $::env(SIGNOFF_VDD)
    foreach input $inputs {
        if {![string is double -strict $input] || abs($input) > $full_scale} {
            biasbench::fail "input '$input' is not a differential level within $full_scale V"
        }
    }
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 31} {
            biasbench::fail "code '$code' is not a 5-bit code"
        }
    }
    set sources [list]
    foreach name {P1 P1D P2 P2D} {
        set node [string tolower $name]
        lappend sources [pwl v$node $node [phase_points $edges $name 0 $vdd]] \
            [pwl v${node}b ${node}b [phase_points $edges $name $vdd 0]]
    }
    set release [expr {$start + $reset_release}]
    lappend sources [pwl vrst rst [list 0 $vdd $release $vdd [expr {$release + 1e-10}] 0]]
    lappend sources [pwl vin in [stepped $edges $inputs start $input_change]]
    foreach bit {0 1 2 3 4} {
        set levels [lmap code $codes {expr {($code >> $bit) & 1 ? $vdd : 0}}]
        lappend sources [pwl vd$bit d$bit [stepped $edges $levels P2 [expr {-$code_lead}]]]
    }
    return "* stage1 over [llength $edges] periods
[transfer::levels $vdd]
[join $sources \n]
einp inp vcm in 0 0.5
einn inn vcm in 0 -0.5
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
    transfer::initial $folder [deck $edges $inputs $codes " "] $gates
}
