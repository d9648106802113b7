package require tcltest 2
namespace import ::tcltest::*

source bench/stage1/settle.tcl
source bench/stage1/supply.tcl

proc stage1_refusal {body} {
    try {
        uplevel 1 $body
    } trap {BENCH REFUSED} {message} {
        return $message
    }
    return "no refusal"
}

proc stage1_limit {name} {
    set text ""
    foreach path {signoff/stage1.toml signoff/stage1.limits.toml} {
        set channel [open $path]
        append text [read $channel]
        close $channel
    }
    if {![regexp "name = \"$name\"\nfigure = \"\[^\"\]*\"\nmax = (\[0-9.\]+)\n" $text -> limit]} {
        error "no $name row with a max"
    }
    return $limit
}

# A record from 0 to stop in 0.05 ns steps: value at each time given by
# a command taking the time in ns
proc stage1_record {stop shape} {
    set times [list]
    set values [list]
    for {set index 0} {$index * 0.05e-9 <= $stop + 1e-15} {incr index} {
        set time [expr {$index * 0.05e-9}]
        lappend times $time
        lappend values [{*}$shape [expr {$time * 1e9}]]
    }
    return [list $times $values]
}

# A step of size at rise that approaches its final value exponentially and
# is within band of it after settle ns; the band is 0.1% of the step
proc stage1_exponential {rise size settle nanoseconds} {
    if {$nanoseconds <= $rise} {
        return 0.0
    }
    set tau [expr {$settle / log(1000.0)}]
    return [expr {$size * (1 - exp(-($nanoseconds - $rise) / $tau))}]
}

# The settle sequence's own plan, with records of x1, x2 and cs2 that
# settle each window after the times given as {signal direction ns ...}
proc stage1_figures {settles {keep *}} {
    lassign [settle::expand $settle::sequence] periods inputs codes windows
    set windows [lsearch -all -inline -glob $windows $keep]
    set edges [bench::plan $periods]
    set stop [dict get [lindex $edges end] end]
    set records [dict create]
    foreach signal [dict keys $settles] {
        set pieces [list]
        foreach window $windows {
            lassign $window name direction index phase
            if {$name ne $signal} {
                continue
            }
            lassign [dict get [lindex $edges $index] $phase] rise fall
            lappend pieces [list [expr {$rise * 1e9}] [expr {$direction eq "up" ? 0.5 : -0.5}] \
                                [dict get $settles $signal $direction]]
        }
        if {[llength $pieces] > 0} {
            dict set records $signal [stage1_record $stop [list stage1_pieces $pieces]]
        }
    }
    return [settle::figures $edges $windows $records]
}

# The sum of steps, each {rise size settle}
proc stage1_pieces {pieces nanoseconds} {
    set value 0.0
    foreach piece $pieces {
        lassign $piece rise size settle
        set value [expr {$value + [stage1_exponential $rise $size $settle $nanoseconds]}]
    }
    return $value
}

# PHASE PLAN
test stage1-plan-normal "a normal period keeps the phase plan's edges" -body {
    set edges [bench::plan [list [bench::normal] [bench::normal]]]
    set period [lindex $edges 1]
    lmap name {P1 P1D P2 P2D} {
        lmap at [dict get $period $name] {format %.1f [expr {($at - [dict get $period start]) * 1e9}]}
    }
} -result {{0.0 19.5} {0.0 20.0} {29.0 49.0} {29.0 49.5}}

test stage1-plan-period "two normal periods start 50 ns apart" -body {
    set edges [bench::plan [list [bench::normal] [bench::normal]]]
    format %.1f [expr {([dict get [lindex $edges 1] start] - [dict get [lindex $edges 0] start]) * 1e9}]
} -result 50.0

test stage1-plan-hold "a held phase keeps the gaps of the plan" -body {
    set edges [bench::plan {{60e-9 60e-9}}]
    set period [lindex $edges 0]
    lmap name {P1 P2D} {
        lmap at [dict get $period $name] {format %.1f [expr {($at - [dict get $period start]) * 1e9}]}
    }
} -result {{0.0 60.0} {69.5 130.0}}

test stage1-plan-empty "an empty plan fails" -body {
    stage1_refusal {bench::plan {}}
} -result "no period in the plan"

test stage1-plan-garbled "a phase length that is not a time fails" -body {
    stage1_refusal {bench::plan {{19.5e-9 long}}}
} -result "phase length 'long' is not a time of 1 ns or more"

test stage1-sequence "each signal is measured in both directions in held phases" -body {
    lassign [settle::expand $settle::sequence] periods inputs codes windows
    lsort [lmap window $windows {lrange $window 0 1}]
} -result {{cs2 down} {cs2 up} {x1 down} {x1 up} {x2 down} {x2 up}}

test stage1-sequence-levels "the inputs and codes move x1 by 0.5 V each measured phase" -body {
    lassign [settle::expand $settle::sequence] periods inputs codes windows
    set x1 0.0
    set levels [list]
    foreach input $inputs code $codes {
        set x1 [expr {$x1 + 0.5 * ($input - ($code - 15) / 8.0)}]
        lappend levels [format %.2f $x1]
    }
    set levels
} -result {0.00 0.50 0.00 -0.50 0.00 0.00}

# SETTLE FIGURES
test stage1-settle-later-up "a rise slower than the fall is reported" -body {
    set figures [stage1_figures {x1 {up 14.0 down 11.0} x2 {up 10.0 down 10.0} cs2 {up 8.0 down 8.0}}]
    format %.1f [dict get $figures x1]
} -result 14.0

test stage1-settle-later-down "a fall slower than the rise is reported" -body {
    set figures [stage1_figures {x1 {up 11.0 down 14.0} x2 {up 10.0 down 10.0} cs2 {up 8.0 down 8.0}}]
    format %.1f [dict get $figures x1]
} -result 14.0

test stage1-settle-each "each signal has its own figure" -body {
    set figures [stage1_figures {x1 {up 12.0 down 11.0} x2 {up 9.0 down 13.0} cs2 {up 7.0 down 6.0}}]
    lmap name {x1 x2 cs2} {format %.1f [dict get $figures $name]}
} -result {12.0 13.0 7.0}

test stage1-settle-past-limit "x1 settling 20.01 ns misses settle_x1 and 19.99 ns meets it" -body {
    set limit [stage1_limit settle_x1]
    lmap settle {20.01 19.99} {
        set figures [stage1_figures [list x1 [list up $settle down 11.0] x2 {up 9.0 down 9.0} \
                                         cs2 {up 7.0 down 7.0}]]
        expr {[dict get $figures x1] <= $limit}
    }
} -result {0 1}

test stage1-settle-cs2-limit "Cs2 settling 19.51 ns misses x1_cs2 and 19.49 ns meets it" -body {
    set limit [stage1_limit x1_cs2]
    lmap settle {19.51 19.49} {
        set figures [stage1_figures [list x1 {up 11.0 down 11.0} x2 {up 9.0 down 9.0} \
                                         cs2 [list up 7.0 down $settle]]]
        expr {[dict get $figures cs2] <= $limit}
    }
} -result {0 1}

test stage1-settle-tail "the tail's time constant of an exponential up step" -body {
    lassign [settle::expand $settle::sequence] periods inputs codes windows
    set edges [bench::plan $periods]
    set rise [expr {[lindex [dict get [lindex $edges 1] P2] 0] * 1e9}]
    set record [stage1_record 700e-9 [list stage1_pieces [list [list $rise 0.5 [expr {2.0 * log(1000.0)}]]]]]
    format %.3f [expr {[settle::tail_constant $edges $windows [dict create x1 $record] x1] * 1e9}]
} -result 2.000

# Final at 0.5 from 12 ns, a bump 1 mV high from 18 to 18.5 ns
proc stage1_bump {nanoseconds} {
    if {$nanoseconds < 2.0} {
        return 0.0
    }
    if {$nanoseconds < 12.0} {
        return [expr {0.5 * ($nanoseconds - 2.0) / 10.0}]
    }
    if {$nanoseconds >= 18.0 && $nanoseconds <= 18.5} {
        return 0.501
    }
    return 0.5
}

test stage1-settle-leaves-again "a waveform in the band at 12 ns that leaves it at 18 ns reports the later time" -body {
    lassign [stage1_record 70e-9 stage1_bump] times values
    format %.2f [expr {[bench::settle_time $times $values 2e-9 62e-9 0.5] * 1e9}]
} -result 16.53

test stage1-settle-short-hold "a measured phase shorter than the hold fails" -body {
    lassign [settle::expand $settle::sequence] periods inputs codes windows
    set edges [bench::plan [lrepeat [llength $periods] [bench::normal]]]
    set record [stage1_record 400e-9 {stage1_exponential 1.0 0.5 5.0}]
    stage1_refusal {settle::figures $edges $windows [dict create x1 $record x2 $record cs2 $record]}
} -result "the P2 of period 1 is held 20.0 ns, less than the 60 ns a measured phase needs"

test stage1-settle-missing "a signal without a record fails" -body {
    stage1_refusal {stage1_figures {x1 {up 12.0 down 11.0} x2 {up 9.0 down 13.0}}}
} -result "no record of cs2"

test stage1-settle-one-direction "a signal measured in one direction only fails" -body {
    stage1_refusal {stage1_figures {x1 {up 12.0 down 11.0}} {x1 up *}}
} -result "x1 is measured in up, both directions are needed"

test stage1-settle-unsettled "a window still outside the band 10 ns before its end reports the whole hold" -body {
    set figures [stage1_figures {x1 {up 52.5 down 11.0} x2 {up 10.0 down 10.0} cs2 {up 8.0 down 8.0}}]
    lmap name {x1 x1_up x1_down} {format %.2f [dict get $figures $name]}
} -result {60.00 60.00 11.00}

test stage1-settle-just-settled "a window that settles just inside its last 10 ns reports its time" -body {
    set figures [stage1_figures {x1 {up 52.0 down 11.0} x2 {up 10.0 down 10.0} cs2 {up 8.0 down 8.0}}]
    format %.2f [dict get $figures x1_up]
} -result 49.76

test stage1-settle-unsettled-default "the step bench's default still fails an output that never settles" -body {
    lassign [stage1_record 70e-9 {stage1_exponential 2.0 0.5 58.0}] times values
    stage1_refusal {bench::settle_time $times $values 2e-9 62e-9 0.5}
} -match glob -result "the output never settles*"

test stage1-settle-unsettled-garbled "an unsettled mode that is neither fail nor hold fails" -body {
    lassign [stage1_record 70e-9 {stage1_exponential 2.0 0.5 10.0}] times values
    stage1_refusal {bench::settle_time $times $values 2e-9 62e-9 0.5 10e-9 "" ignore}
} -result "an unsettled mode is either fail or hold, got 'ignore'"

test stage1-settle-flat "an output that does not step fails" -body {
    lassign [settle::expand $settle::sequence] periods inputs codes windows
    set edges [bench::plan $periods]
    set record [stage1_record 700e-9 {stage1_exponential 1.0 0.0 5.0}]
    stage1_refusal {settle::figures $edges $windows [dict create x1 $record x2 $record cs2 $record]}
} -match glob -result "the output moves by 0.0000 V where a step of 0.5 V was driven"

# SUPPLY AVERAGE
proc stage1_current {nanoseconds} {
    expr {1e-3 + 0.4e-3 * sin(2 * acos(-1) * $nanoseconds / 50.0) + 0.2e-3 * cos(4 * acos(-1) * $nanoseconds / 50.0)}
}

test stage1-supply-mean "a current with a known mean over whole periods" -body {
    lassign [stage1_record 600e-9 stage1_current] times values
    format %.6f [expr {[supply::mean $times $values 51e-9 551e-9 50e-9] * 1e3}]
} -result 1.000000

test stage1-supply-part "a span that is not whole periods is refused" -body {
    lassign [stage1_record 600e-9 stage1_current] times values
    stage1_refusal {supply::mean $times $values 51e-9 526e-9 50e-9}
} -result "475.000 ns is not a whole number of periods"

test stage1-supply-short "a record that ends before the span is refused" -body {
    lassign [stage1_record 500e-9 stage1_current] times values
    stage1_refusal {supply::mean $times $values 51e-9 551e-9 50e-9}
} -result "the record does not cover 51.00 to 551.00 ns"

test stage1-supply-garbled "a garbled value is refused" -body {
    lassign [stage1_record 600e-9 stage1_current] times values
    lset values 100 nan-ish
    stage1_refusal {supply::mean $times $values 51e-9 551e-9 50e-9}
} -match glob -result "cannot read the record at *"

test stage1-model-lines "the model's samples are read one a line" -body {
    supply::parse_samples "0.353553 18\n0.367239 17" 2
} -result {{0.353553 0.367239} {18 17}}

test stage1-model-garbled "a garbled line of the model fails" -body {
    stage1_refusal {supply::parse_samples "0.353553 18\nTraceback (most recent call last)" 2}
} -result "cannot read the model's line 'Traceback (most recent call last)'"

test stage1-model-count "too few samples from the model fail" -body {
    stage1_refusal {supply::parse_samples "0.353553 18" 2}
} -result "the model gave 1 samples, 2 were asked for"

test stage1-model-codes "the model's codes of the -6 dBFS run from reset" -body {
    lassign [supply::model_samples 4] inputs codes
    set codes
} -result {18 17 20 16}

# SUMMER LOAD
# The capacitor lines of the settle bench's deck, with the environment of
# a bench and the summer's table as given
proc stage1_loads {summer} {
    set saved [array get ::env SIGNOFF_*]
    set table $bench::summer
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_VDD) 1.8
    set bench::summer $summer
    try {
        lassign [settle::expand $settle::sequence] periods inputs codes windows
        return [lsearch -all -inline [split [stage1bench::deck [bench::plan $periods] $inputs $codes tran] \n] {c*}]
    } finally {
        set bench::summer $table
        unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_VDD)
        array set ::env $saved
    }
}

test stage1-summer "the stage's deck loads X1P, X1N, X2P and X2N with the summer" -body {
    stage1_loads $bench::summer
} -result {{csummer_x1p x1p 0 1.5e-13} {csummer_x1n x1n 0 1.5e-13} {csummer_x2p x2p 0 7.5e-14} {csummer_x2n x2n 0 7.5e-14}}

test stage1-summer-table "the loads follow the library's table" -body {
    stage1_loads {x1 1e-12 x2 2e-12}
} -result {{csummer_x1p x1p 0 1e-12} {csummer_x1n x1n 0 1e-12} {csummer_x2p x2p 0 2e-12} {csummer_x2n x2n 0 2e-12}}
