#!/usr/bin/env tclsh
# usage: tclsh bench/stage1/sndr.tcl [full]

source [file join [file dirname [info script]] .. common.tcl]
source [file join [file dirname [info script]] dac_step.tcl]
source [file join [file dirname [info script]] nets.tcl]

namespace eval sndr {
    # x1 after each period of the transfer part, in V. x1 holds at each
    # level and leaves it, and x2, which integrates x1, visits two levels
    # with two different inputs each.
    variable targets {0.15 0.15 0 -0.15 -0.15 0}
    # The full form, outside CI: x1 at 0.1, 0.2 and 0.3 V of either sign,
    # x2 at five levels of either sign, and the default time step control.
    variable full_targets {
        0.1 0.1 0 -0.1 -0.1 0 -0.1 -0.1 0 0.1 0.1 0
        0.2 0.2 0 -0.2 -0.2 0 -0.2 -0.2 0 0.2 0.2 0
        0.3 0.3 0 -0.3 -0.3 0 -0.3 -0.3 0 0.3 0.3 0
    }
    variable full_options "reltol=1e-5 vntol=1e-6 klu rshunt=1e12"
    variable full_step 0.5e-9     ;# s, the largest time step of the full form
    variable coefficients {x1 0.5 x2 1.0}
    variable least_level 0.02     ;# V, a planned level nearer zero gives no pole
    variable least_spread 0.02    ;# V, the two inputs of a level must differ by this much
    variable figures {sndr_db sndr_d4_db sndr_thermal_db sndr_corrected_db}
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    # Switch, gate and drain capacitance at the first OTA's input and
    # output in phi2, which the extraction does not hold, from the hand
    # check of the settle bench at tt.
    variable devices {input 0.493e-12 output 0.12e-12}
    variable mim sky130_fd_pr__cap_mim_m3_1
}

# TRANSFER PART

# Inputs and codes that take x1 through the targets from zero, by the
# nominal loop. A hold is code 15 with no input; a move takes the code
# among codes whose level leaves the smallest input.
proc sndr::transfer_plan {targets codes} {
    variable coefficients
    set coefficient [dict get $coefficients x1]
    set inputs [list]
    set chosen [list]
    set x1 0.0
    foreach target $targets {
        if {![bench::decimal $target]} {
            bench::fail "target '$target' is not a number"
        }
        set error [expr {($target - $x1) / $coefficient}]
        if {abs($error) < 1e-12} {
            lappend inputs 0.0
            lappend chosen 15
        } else {
            set best ""
            foreach code $codes {
                set input [expr {$error + [dacstep::nominal $code]}]
                if {abs($input) <= $bench::full_scale && ($best eq "" || abs($input) < abs([lindex $best 1]))} {
                    set best [list $code $input]
                }
            }
            if {$best eq ""} {
                bench::fail "no code takes x1 from $x1 to $target within the full scale"
            }
            lappend chosen [lindex $best 0]
            lappend inputs [format %.6g [lindex $best 1]]
        }
        set x1 $target
    }
    return [list $inputs $chosen]
}

# Gain and pole at each level from equations {start input end plan}: end
# = pole x start + gain x coefficient x input, where plan is the start
# that the nominal loop gives. Equations of one plan share a level, the
# mean of their starts, so that a stage whose offset or DAC takes x1 and x2
# off their targets keeps its levels. A level needs two inputs that
# differ by least_spread and a plan least_level from zero, and a level
# that falls short is left out. Returns {levels gains poles}, and fails
# with fewer than two levels or with levels that do not rise with their
# plans.
proc sndr::solve {equations coefficient} {
    variable least_level
    variable least_spread
    foreach equation $equations {
        if {[llength $equation] != 4} {
            bench::fail "equation '$equation' is not a start, an input, an end and a plan"
        }
        foreach value $equation {
            if {![bench::decimal $value]} {
                bench::fail "equation '$equation' holds '$value', not a number"
            }
        }
    }
    set groups [dict create]
    foreach equation $equations {
        dict lappend groups [format %.3f [lindex $equation 3]] [lrange $equation 0 2]
    }
    set results [list]
    dict for {plan group} $groups {
        set inputs [lmap equation $group {lindex $equation 1}]
        set spread [expr {([tcl::mathfunc::max {*}$inputs] - [tcl::mathfunc::min {*}$inputs]) * $coefficient}]
        set level [expr {[tcl::mathop::+ {*}[lmap equation $group {lindex $equation 0}]] / [llength $group]}]
        if {abs($plan) < $least_level || $spread < $least_spread} {
            continue
        }

        # Least squares of end on start and coefficient x input
        set sxx 0.0
        set sxu 0.0
        set suu 0.0
        set sxy 0.0
        set suy 0.0
        foreach equation $group {
            lassign $equation start input end
            set driven [expr {$coefficient * $input}]
            set sxx [expr {$sxx + $start * $start}]
            set sxu [expr {$sxu + $start * $driven}]
            set suu [expr {$suu + $driven * $driven}]
            set sxy [expr {$sxy + $start * $end}]
            set suy [expr {$suy + $driven * $end}]
        }
        set determinant [expr {$sxx * $suu - $sxu * $sxu}]
        if {abs($determinant) <= 1e-12 * $sxx * $suu} {
            bench::fail "the equations at [format %.3f $level] V do not separate gain and pole"
        }
        lappend results [list $level [expr {($suy * $sxx - $sxy * $sxu) / $determinant}] \
                             [expr {($sxy * $suu - $suy * $sxu) / $determinant}] $plan]
    }
    if {[llength $results] < 2} {
        bench::fail "the transfer part gives [llength $results] levels with two inputs $least_spread V apart,\
            at least 2 are needed"
    }
    set results [lsort -real -index 3 $results]
    set levels [lmap result $results {lindex $result 0}]
    for {set index 1} {$index < [llength $levels]} {incr index} {
        if {[lindex $levels $index] <= [lindex $levels $index-1]} {
            bench::fail "the levels [format_levels $levels] do not rise"
        }
    }
    return [list $levels [lmap result $results {lindex $result 1}] [lmap result $results {lindex $result 2}]]
}

proc sndr::format_levels {levels} {
    join [lmap level $levels {format %.4f $level}] {, }
}

# Gain at a level, by the model's rule: linear between levels and held
# beyond them.
proc sndr::interpolate {levels values at} {
    if {$at <= [lindex $levels 0]} {
        return [lindex $values 0]
    }
    foreach level0 [lrange $levels 0 end-1] level1 [lrange $levels 1 end] \
        value0 [lrange $values 0 end-1] value1 [lrange $values 1 end] {
        if {$at <= $level1} {
            return [expr {$value0 + ($value1 - $value0) * ($at - $level0) / ($level1 - $level0)}]
        }
    }
    return [lindex $values end]
}

# Equations of x1 and x2 over the transfer periods, from x1 and x2 after
# each period (outputs, one {x1 x2} a period from period 0), with the
# starts that the nominal loop plans for x1's targets. x1 takes U less the
# DAC's measured level of its code, and x2 takes x1 as it holds, less x2's
# own offset a period.
proc sndr::equations {outputs inputs codes targets levels offset} {
    variable coefficients
    set first [list]
    set second [list]
    set plan1 0.0
    set plan2 0.0
    foreach index [lsearch -all $inputs *] input $inputs code $codes target $targets {
        if {![dict exists $levels $code]} {
            bench::fail "code $code of the transfer part has no measured level"
        }
        lassign [lindex $outputs $index] x1 x2
        lassign [lindex $outputs $index+1] next1 next2
        lappend first [list $x1 [expr {$input - [dict get $levels $code]}] $next1 $plan1]
        lappend second [list $x2 $x1 [expr {$next2 - $offset}] $plan2]
        set plan2 [expr {$plan2 + [dict get $coefficients x2] * $plan1}]
        set plan1 $target
    }
    return [list $first $second]
}

# x2's change a period with its input near zero, from the DAC steps, which
# reset both integrators: its change less x1 as it holds before the step.
proc sndr::offset {changes} {
    if {[llength $changes] == 0} {
        bench::fail "no DAC step to take x2's offset from"
    }
    set sum 0.0
    foreach change $changes {
        lassign $change before after
        lassign $before x1 x2
        set sum [expr {$sum + [lindex $after 1] - $x2 - $x1}]
    }
    return [expr {$sum / [llength $changes]}]
}

# CAPACITORS

# Area capacitance in F/um2 and width offset in um of the MiM at the cap
# corner of the point, read from the kit with corner_factor 1.
proc sndr::mim_values {corner} {
    if {![info exists ::env(PDK_ROOT)]} {
        bench::fail "PDK_ROOT is not set"
    }
    if {$corner in {"" typ nom}} {
        set corner nom
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous parameters_cap_$corner.spice]
    set text [bench::read_text $path]
    set values [list]
    foreach name {sw_cap_mim_ca sw_cap_mim_dw} scale {1.0 1e6} {
        set pattern [format {\.param %s = \{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}} $name]
        if {![regexp $pattern $text -> base delta]} {
            bench::fail "$path: no value of $name"
        }
        lappend values [expr {($base + $delta) * $scale}]
    }
    return $values
}

# MiM capacitance between two nets, in F, and the C lines between them.
proc sndr::between {netlist first second area offset} {
    variable mim
    set total 0.0
    set units 0
    foreach instance [dict get $netlist instances] {
        lassign $instance name nodes model
        if {$model ne $mim || [lsort $nodes] ne [lsort [list $first $second]]} {
            continue
        }
        set width [bench::parameter $instance w]
        set length [bench::parameter $instance l]
        set multiplier [bench::parameter $instance m 1.0]
        set total [expr {$total + $area * ($width + $offset) * ($length + $offset) * $multiplier}]
        incr units
    }
    if {$units == 0} {
        return 0.0
    }
    foreach parasitic [dict get $netlist parasitics] {
        lassign $parasitic kind one two value
        if {[lsort [list $one $two]] eq [lsort [list $first $second]]} {
            set total [expr {$total + $value}]
        }
    }
    return $total
}

# Every group of MiMs with a plate on top, as bottom net to capacitance.
proc sndr::groups {netlist top area offset} {
    variable mim
    set bottoms [list]
    foreach instance [dict get $netlist instances] {
        lassign $instance name nodes model
        if {$model eq $mim && [lindex $nodes 0] eq $top && [lindex $nodes 1] ne $top} {
            lappend bottoms [lindex $nodes 1]
        }
    }
    set groups [dict create]
    foreach bottom [lsort -unique $bottoms] {
        dict set groups $bottom [between $netlist $top $bottom $area $offset]
    }
    return $groups
}

# A net's capacitance less its own MiMs' plates, with its coupling to its
# twin counted once more, as the differential load sees it.
proc sndr::wiring {netlist net twin} {
    lassign [nets::figures $netlist $net $twin] lines total cross
    if {$lines == 0} {
        bench::fail "net $net has no C line in the extraction"
    }
    expr {$total + $cross}
}

# The capacitors of the model's noise terms, averaged over the two sides:
# cs1 (the capacitors that sample the input), cdac (every capacitor on
# integrator1's top plates), cs2, ci1, and cp1 and cl1, the rest of the
# capacitance at the first OTA's input and output in phi2.
proc sndr::capacitors {path corner} {
    variable devices
    set netlist [bench::subcircuit $path]
    lassign [mim_values $corner] area offset
    set known [nets::known $netlist]
    foreach net {xint1_topp xint1_topn xint1_sump xint1_sumn x1p x1n xint1_cmfb xint2_topp xint2_topn
                 xint2_bsp xint2_bsn} {
        if {![dict exists $known $net]} {
            bench::fail "net $net is not in $path"
        }
    }
    set values [dict create cs1 0.0 cdac 0.0 cs2 0.0 ci1 0.0 cp1 0.0 cl1 0.0]
    foreach side {p n} other {n p} {
        set groups [groups $netlist xint1_top$side $area $offset]
        # Cs1 stands apart before the merge, and is the MSB group after it
        set sampling [expr {[dict exists $groups xint1_bs$side] ? "xint1_bs$side" : "xint1_b4$side"}]
        if {![dict exists $groups $sampling]} {
            bench::fail "no input capacitor on xint1_top$side"
        }
        set output [expr {$side eq "p" ? "x1n" : "x1p"}]
        set parts [dict create \
            cs1 [dict get $groups $sampling] \
            cdac [tcl::mathop::+ {*}[dict values $groups]] \
            cs2 [between $netlist xint2_top$side xint2_bs$side $area $offset] \
            ci1 [between $netlist xint1_sum$side $output $area $offset] \
            cp1 [expr {[wiring $netlist xint1_sum$side xint1_sum$other]
                       + [wiring $netlist xint1_top$side xint1_top$other] + [dict get $devices input]}] \
            cl1 [expr {[wiring $netlist x1$side x1$other] + [between $netlist xint1_cmfb x1$side $area $offset]
                       + [dict get $bench::summer x1] + [dict get $devices output]}]]
        dict for {name value} $parts {
            if {!($value > 0)} {
                bench::fail "no $name on side [string toupper $side] of $path"
            }
            dict set values $name [expr {[dict get $values $name] + $value / 2}]
        }
    }
    return $values
}

# MODEL

proc sndr::numbers {values} {
    join [lmap value $values {format %.8g $value}] {, }
}

# The model's measurement file.
proc sndr::json {weights fixed curves capacitors temperature} {
    if {[llength $weights] != 5} {
        bench::fail "[llength $weights] bit weights, the model takes 5"
    }
    foreach value [concat $weights [list $fixed $temperature] [dict values $capacitors]] {
        if {![bench::decimal $value]} {
            bench::fail "'$value' is not a number for the model"
        }
    }
    set integrators [list]
    foreach name {x1 x2} {
        if {![dict exists $curves $name]} {
            bench::fail "no curve of $name"
        }
        lassign [dict get $curves $name] levels gains poles
        lappend integrators [format {"%s": {"level": [%s], "gain": [%s], "pole": [%s]}} \
                                 $name [numbers $levels] [numbers $gains] [numbers $poles]]
    }
    set parts [lmap {name value} $capacitors {format {"%s": %.6g} $name $value}]
    return [format "{\"weights\": \[%s\],\n \"fixed_weight\": %.8g,\n \"integrators\": {%s},\n\
        \"capacitors_f\": {%s},\n \"temperature_c\": %s}\n" \
                [numbers $weights] $fixed [join $integrators ",\n  "] [join $parts {, }] $temperature]
}

# The four figures of the model's output, each once.
proc sndr::parse {text} {
    variable figures
    set found [dict create]
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![bench::decimal $value]} {
            bench::fail "cannot read the model's line '$line'"
        }
        if {$name ni $figures} {
            bench::fail "the model printed $name, which the bench does not know"
        }
        if {[dict exists $found $name]} {
            bench::fail "the model printed $name twice"
        }
        dict set found $name $value
    }
    foreach name $figures {
        if {![dict exists $found $name]} {
            bench::fail "the model printed no $name"
        }
    }
    return $found
}

proc sndr::model {path} {
    variable root
    set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
    if {[catch {exec $python -c "import sys; sys.path.insert(0, '$root'); from model import sndr; sys.exit(sndr.main())" \
                    $path 2>@1} text]} {
        bench::fail "the model ended with an error: $text"
    }
    return [parse $text]
}

# RUN

# The periods of one run: a reset period, the transfer part and the DAC
# steps, each step with its reset, and one period to read the last step
# in. Returns the inputs, the codes, the count of transfer periods and the
# periods of the steps.
proc sndr::plan {targets steps} {
    lassign [transfer_plan $targets [dacstep::codes]] transfer_inputs transfer_codes
    set inputs [concat 0.0 $transfer_inputs]
    set codes [concat 15 $transfer_codes]
    set periods [list]
    foreach item $steps {
        lassign $item code input
        lappend periods [llength $inputs]
        lappend inputs $input
        lappend codes $code
    }
    lappend inputs 0.0
    lappend codes 15
    return [list $inputs $codes [llength $transfer_inputs] $periods]
}

# Weights, curves, capacitors and the model's figures of one run of the
# extracted stage, in the short form or the full one.
proc sndr::measure {form} {
    variable coefficients
    if {$form eq "full"} {
        variable full_targets
        variable full_options
        variable full_step
        set targets $full_targets
        set options $full_options
        set largest [format %.6g $full_step]
    } else {
        variable targets
        set options $dacstep::options
        set largest 5n
    }
    set folder [bench::prepare 1]
    set steps [dacstep::steps 0]
    lassign [plan $targets $steps] inputs codes count periods
    set edges [bench::plan [lrepeat [llength $inputs] [bench::normal]]]
    set resets [dacstep::resets $edges $periods]
    set stop [expr {[dict get [lindex $edges end] start] + $dacstep::read_at + 1e-9}]
    set control "tran $largest [format %.6g $stop] 0 $largest
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
wrdata sndr.txt x1 x2"
    set rows [dacstep::simulate $folder sndr \
                  [dacstep::seeded $folder $edges $inputs $codes $control $resets $options] 2]

    # Readings after the reset period and each transfer period
    set outputs [list]
    for {set index 1} {$index <= $count + 1} {incr index} {
        lappend outputs [dacstep::value_at $rows [expr {[dict get [lindex $edges $index] start] + $dacstep::read_at}]]
    }
    set changes [dacstep::changes $rows $edges $periods]
    set moves [dacstep::moves $steps [lmap change $changes {lmap reading $change {lindex $reading 0}}]]
    set offset [offset $changes]

    # The levels take x1's gain at zero, which the curve gives once the
    # levels are known; a second pass closes the loop.
    set transfer_inputs [lrange $inputs 1 $count]
    set transfer_codes [lrange $codes 1 $count]
    set gain 1.0
    foreach pass {1 2} {
        set levels [dacstep::levels $moves $gain]
        lassign [equations $outputs $transfer_inputs $transfer_codes $targets $levels $offset] first second
        set curves [dict create x1 [solve $first [dict get $coefficients x1]] \
                        x2 [solve $second [dict get $coefficients x2]]]
        lassign [dict get $curves x1] curve_levels curve_gains
        set gain [interpolate $curve_levels $curve_gains 0.0]
    }
    lassign [dacstep::weights $levels] weights fixed
    lassign [dacstep::in_lsb $weights $fixed] scaled scaled_fixed
    set corner [expr {[info exists ::env(SIGNOFF_CAP)] ? $::env(SIGNOFF_CAP) : ""}]
    set capacitors [capacitors $::env(SIGNOFF_NETLIST) $corner]
    set path [file join $folder sndr.json]
    bench::write $path [json $scaled $scaled_fixed $curves $capacitors $::env(SIGNOFF_TEMP)]
    return [dict create levels $levels gain $gain weights $weights fixed $fixed curves $curves \
                offset $offset capacitors $capacitors figures [model $path]]
}

proc sndr::run {form} {
    set result [measure $form]
    dict with result {}
    puts [dacstep::report $levels $gain $weights $fixed]
    foreach name {x1 x2} {
        lassign [dict get $curves $name] curve_levels curve_gains curve_poles
        foreach level $curve_levels curve_gain $curve_gains pole $curve_poles {
            puts [format "* %s at %+.4f V: gain %.6f, pole %.6f" $name $level $curve_gain $pole]
        }
    }
    puts [format "* x2 offset %.2f uV a period" [expr {$offset * 1e6}]]
    dict for {name value} $capacitors {
        puts [format "* %s %.2f fF" $name [expr {$value * 1e15}]]
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
    return 0
}

proc sndr::main {arguments} {
    if {[llength $arguments] > 1 || ([llength $arguments] == 1 && [lindex $arguments 0] ne "full")} {
        puts stderr "usage: tclsh bench/stage1/sndr.tcl \[full\]"
        return 2
    }
    return [run [expr {[llength $arguments] == 1 ? "full" : "short"}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    bench::run sndr {sndr::main $::argv}
}
