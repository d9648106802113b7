package require tcltest 2
namespace import ::tcltest::*

source bench/crossings.tcl

proc crossings_refusal {body} {
    try {
        uplevel 1 $body
    } trap {BENCH REFUSED} {message} {
        return $message
    }
    return "no refusal"
}

# The run folders' logs are kept as command.txt, because *.log is build
# output; each test lays them out again as signoff names them.
proc crossings_runs {} {
    set runs build/test/crossings_runs
    file delete -force $runs
    foreach case [glob -directory tests/cases/crossings_runs */*] {
        set folder [file join $runs [file tail [file dirname $case]] [file tail $case]]
        file mkdir $folder
        foreach text [glob -nocomplain -directory $case command.txt] {
            file copy $text [file join $folder command.log]
        }
    }
    return $runs
}

# LOGS
test crossings-log "a bench log gives its figures" -body {
    crossings::read_log tests/cases/crossings_step.txt {step_ns}
} -result {step_ns 14.079}

test crossings-log-missing-figure "a log without a figure fails with its last line" -body {
    crossings_refusal {crossings::read_log tests/cases/crossings_failed.txt {step_ns}}
} -result "tests/cases/crossings_failed.txt holds no step_ns: ota: the output never settles: it leaves the band at 59.03 ns of a 60.0 ns hold"

test crossings-log-garbled "a garbled figure counts as missing" -body {
    crossings_refusal {crossings::read_log tests/cases/crossings_garbled.txt {step_ns}}
} -match glob -result "tests/cases/crossings_garbled.txt holds no step_ns*"

test crossings-log-absent "a missing log fails" -body {
    crossings_refusal {crossings::read_log tests/cases/crossings_absent.txt {step_ns}}
} -result "no log tests/cases/crossings_absent.txt"

test crossings-point-garbled "a point that is not PROCESS_RES_TEMP_VDD fails" -body {
    crossings_refusal {crossings::point_text ss_low_125}
} -result "point 'ss_low_125' is not PROCESS_RES_TEMP_VDD"

# WORST POINT
test crossings-worst-max-first "the worst of a max row is found when it comes first" -body {
    crossings::worst {name ota_step max 15.0} {ff_high_-40_1.62 11.92 ss_low_125_1.98 6.14}
} -result ff_high_-40_1.62

test crossings-worst-max-last "the worst of a max row is found when it comes last" -body {
    crossings::worst {name ota_step max 15.0} {ss_low_125_1.98 6.14 ff_high_-40_1.62 11.92}
} -result ff_high_-40_1.62

test crossings-worst-min-first "the worst of a min row is the least value, first" -body {
    crossings::worst {name gm1 min 2.2} {ff_high_-40_1.62 2.224 ss_low_125_1.98 3.572}
} -result ff_high_-40_1.62

test crossings-worst-min-last "the worst of a min row is the least value, last" -body {
    crossings::worst {name gm1 min 2.2} {ss_low_125_1.98 3.572 ff_high_-40_1.62 2.224}
} -result ff_high_-40_1.62

test crossings-worst-both-first "the worst of a two-sided row is the nearest either end, first" -body {
    crossings::worst {name ota_cm min -50.0 max 50.0} {sf_high_-40_1.62 -45.0 fs_low_125_1.98 30.0}
} -result sf_high_-40_1.62

test crossings-worst-both-last "the worst of a two-sided row is the nearest either end, last" -body {
    crossings::worst {name ota_cm min -50.0 max 50.0} {fs_low_125_1.98 30.0 sf_high_-40_1.62 -45.0}
} -result sf_high_-40_1.62

test crossings-greatest-first "the greatest supply current is found when it comes first" -body {
    crossings::greatest {ss_low_125_1.98 1.4592 ff_high_-40_1.62 0.72}
} -result ss_low_125_1.98

test crossings-greatest-last "the greatest supply current is found when it comes last" -body {
    crossings::greatest {ff_high_-40_1.62 0.72 ss_low_125_1.98 1.4592}
} -result ss_low_125_1.98

test crossings-margin-past "a value just past a max row has a negative margin" -body {
    expr {[crossings::margin {name supply_current max 1.5} 1.5001] < 0}
} -result 1

test crossings-margin-inside "a value just inside a min row has a positive margin" -body {
    expr {[crossings::margin {name gm1 min 2.2} 2.2001] > 0}
} -result 1

# LIMITS
test crossings-limits "rows are read from the configuration and the file it includes" -body {
    set limits [crossings::read_limits tests/cases/crossings_limits.toml]
    list [dict get $limits ota_step.step_ns] [dict get $limits ota_ac.cm_offset_mv] [dict get $limits ota_ac.gm_ms]
} -result {{{name ota_step max 15.0}} {{name ota_cm min -50.0 max 50.0}} {{name gm1 min 2.2}}}

test crossings-limits-garbled "a limit that is not a number fails" -body {
    crossings_refusal {crossings::read_limits tests/cases/crossings_limits_garbled.toml}
} -result "tests/cases/crossings_limits_garbled.toml:4: max is not a number: 1S"

test crossings-limits-no-figure "a row without a figure fails" -body {
    crossings_refusal {crossings::read_limits tests/cases/crossings_limits_no_figure.toml}
} -result "tests/cases/crossings_limits_no_figure.toml: the row at line 1 has no figure"

test crossings-limits-unread "a line of a row that cannot be read fails" -body {
    crossings_refusal {crossings::read_limits tests/cases/crossings_limits_unread.toml}
} -result "tests/cases/crossings_limits_unread.toml:4: cannot read 'max 15'"

test crossings-limits-absent "a missing configuration fails" -body {
    crossings_refusal {crossings::read_limits tests/cases/crossings_absent.toml}
} -result "no configuration tests/cases/crossings_absent.toml"

# TABLE
set crossings_points {ss_low_125_1.98 sf_high_-40_1.62 ff_high_-40_1.62 fs_high_-40_1.62}

test crossings-table "a value just past its row is the worst and a miss, one just inside is plain, a failed run has no figures" -body {
    lassign [crossings::table [crossings_runs] ota_step $crossings_points \
        [crossings::read_limits tests/cases/crossings_limits.toml]] lines misses failures
    list [join [lrange $lines 2 end] \n] $misses [llength $failures]
} -result [list [join {
    {| point | step (ns) |}
    {|---|---|}
    {| row | ota_step, at most 15 ns |}
    {| ss, res and cap low, 125 C, 1.98 V | 6.139 |}
    {| sf, res and cap high, -40 C, 1.62 V | 14.99 |}
    {| ff, res and cap high, -40 C, 1.62 V | **15.01** (miss) |}
    {| fs, res and cap high, -40 C, 1.62 V | failed |}
    {}
    {The bench gave no figures at fs, res and cap high, -40 C, 1.62 V: build/test/crossings_runs/ota_step/fs_high_-40_1.62/command.log holds no step_ns: ota: the output never settles: it leaves the band at 59.03 ns of a 60.0 ns hold}
} \n] {{ota_step.step_ns at ff, res and cap high, -40 C, 1.62 V: 15.01 ns against ota_step, at most 15 ns}} 1]

test crossings-report-fails "a report with a failed run says so" -body {
    lassign [crossings::report [crossings_runs] tests/cases/crossings_limits.toml test \
        {ss_low_125_1.98 fs_high_-40_1.62}] text failures
    set failures
} -result 17

# COMMANDS
test crossings-commands "each bench of make crossings runs the command of its signoff bench" -body {
    set commands [crossings::read_commands signoff/stage1.toml]
    set channel [open bench/crossings.mk]
    set text [read $channel]
    close $channel
    set differ [list]
    set count 0
    foreach {line bench command} [regexp -all -inline -line {^crossing_command_(\w+) := (.*)$} $text] {
        incr count
        if {![dict exists $commands $bench] || [dict get $commands $bench] ne $command} {
            lappend differ $bench
        }
    }
    list $count $differ
} -result {9 {}}

test crossings-commands-order "a command before its bench's name fails" -body {
    crossings_refusal {crossings::read_commands tests/cases/crossings_command_first.toml}
} -result {tests/cases/crossings_command_first.toml: a bench's command comes before its name: command = "tclsh bench/ota/ota.tcl ac ota"}
