#!/usr/bin/env tclsh
# usage: tclsh bench/crossings.tcl FOLDER CONFIG BUILD POINT...

source [file join [file dirname [info script]] common.tcl]

namespace eval crossings {
    # One table a bench: its title and its figures, each as name, heading
    # and unit.
    variable benches {
        bias_startup {"Bias start-up (cgm_bias)" {
            {settled_us "settled" us}
        }}
        ota_ac {"First OTA, ac (ota)" {
            {gain_db "gain" dB} {gm_ms "gm" mS} {phase_margin_deg "phase margin" deg} {pole2_mhz "second pole" MHz}
            {cm_offset_mv "common mode" mV} {supply_ma "current" mA}
        }}
        ota_step {"First OTA, step (ota)" {
            {step_ns "step" ns}
        }}
        ota2_ac {"Second OTA, ac (ota2)" {
            {gain_db "gain" dB} {gm_ms "gm" mS} {phase_margin_deg "phase margin" deg} {pole2_mhz "second pole" MHz}
            {cm_offset_mv "common mode" mV} {supply_ma "current" mA}
        }}
        ota2_step {"Second OTA, step (ota2)" {
            {step_ns "step" ns}
        }}
        integrator1_transfer {"First integrator, transfer (integrator1)" {
            {gain_error_pct "gain error" %} {pole_error_ppm "pole error" ppm} {cm_mv "common mode" mV}
        }}
        integrator2_transfer {"Second integrator, transfer (integrator2)" {
            {gain_error_pct "gain error" %} {pole_error_ppm "pole error" ppm} {cm_mv "common mode" mV}
        }}
        settle {"First stage, settle (stage1)" {
            {x1_ns "x1" ns} {x2_ns "x2" ns} {x1_cs2_ns "x1 on Cs2" ns} {x1_tau_ns "x1 tail τ" ns}
            {x1_cm_mv "x1 common mode" mV} {x2_cm_mv "x2 common mode" mV}
        }}
        supply {"First stage, supply (stage1)" {
            {idd_ma "VDD" mA} {refp_ua "REFP" uA} {refn_ua "REFN" uA} {vcm_ua "VCM" uA} {vcmi_ua "VCMI" uA}
        }}
    }
}

# LIMITS

# The specification rows of a signoff configuration and of the file it
# includes, as a dict of figure (BENCH.NAME) to a list of rows, each a dict
# with name and min, max or both.
proc crossings::read_limits {path} {
    set rows [dict create]
    set files [list $path]
    while {[llength $files] > 0} {
        set files [lassign $files file]
        set table ""
        set row {}
        set number 0
        foreach line [split [bench::read_text $file "no configuration $file"] \n] {
            incr number
            set line [string trim $line]
            if {$line eq "" || [string match #* $line]} {
                continue
            }
            if {[string match {\[*} $line]} {
                if {$table eq "spec"} {
                    set rows [add_row $rows $row $file]
                }
                set table [expr {$line eq {[[spec]]} ? "spec" : "other"}]
                set row [dict create line $number]
                continue
            }
            if {$table eq "" && [regexp {^include\s*=\s*"([^"]+)"$} $line -> included]} {
                lappend files $included
                continue
            }
            if {$table ne "spec"} {
                continue
            }
            if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
                bench::fail "$file:$number: cannot read '$line'"
            }
            switch -- $key {
                name - figure {
                    if {![regexp {^"([^"]+)"$} $value -> text]} {
                        bench::fail "$file:$number: $key is not a string: $value"
                    }
                    dict set row $key $text
                }
                min - max {
                    if {![bench::decimal $value]} {
                        bench::fail "$file:$number: $key is not a number: $value"
                    }
                    dict set row $key [expr {double($value)}]
                }
            }
        }
        if {$table eq "spec"} {
            set rows [add_row $rows $row $file]
        }
    }
    return $rows
}

# The command of each [[bench]] of a configuration, by its name.
proc crossings::read_commands {path} {
    set commands [dict create]
    set name ""
    set table ""
    foreach line [split [bench::read_text $path "no configuration $path"] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set table $line
            set name ""
            continue
        }
        if {$table ne {[[bench]]}} {
            continue
        }
        if {[regexp {^name\s*=\s*"([^"]+)"$} $line -> name]} {
            continue
        }
        if {[regexp {^command\s*=\s*"(.+)"$} $line -> command]} {
            if {$name eq ""} {
                bench::fail "$path: a bench's command comes before its name: $line"
            }
            dict set commands $name $command
        }
    }
    return $commands
}

proc crossings::add_row {rows row file} {
    set line [dict get $row line]
    foreach key {name figure} {
        if {![dict exists $row $key]} {
            bench::fail "$file: the row at line $line has no $key"
        }
    }
    if {![dict exists $row min] && ![dict exists $row max]} {
        bench::fail "$file: row [dict get $row name] has neither min nor max"
    }
    dict lappend rows [dict get $row figure] [dict remove $row line figure]
    return $rows
}

# How far a value lies inside the limits of a row, negative past them.
proc crossings::margin {row value} {
    set margins [list]
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# The point of least margin against a row, from a dict of point to value.
# The first of equal points wins.
proc crossings::worst {row values} {
    set best ""
    dict for {point value} $values {
        set margin [margin $row $value]
        if {$best eq "" || $margin < $least} {
            set best $point
            set least $margin
        }
    }
    return $best
}

proc crossings::greatest {values} {
    return [worst {name greatest max 0.0} $values]
}

proc crossings::limit_text {row unit} {
    set name [dict get $row name]
    if {[dict exists $row min] && [dict exists $row max]} {
        return "$name, [number [dict get $row min]] to [number [dict get $row max]] $unit"
    }
    if {[dict exists $row min]} {
        return "$name, at least [number [dict get $row min]] $unit"
    }
    return "$name, at most [number [dict get $row max]] $unit"
}

proc crossings::number {value} {
    return [expr {$value == round($value) ? [format %.0f $value] : [format %g $value]}]
}

# LOGS

# The figures of one bench's log, every one of them present and a decimal
# number.
proc crossings::read_log {path names} {
    set text [bench::read_text $path "no log $path"]
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [bench::decimal $value]} {
            dict set found $name $value
        }
    }
    set values [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            bench::fail "$path holds no $name: [string trim [lindex [split [string trim $text] \n] end]]"
        }
        dict set values $name [dict get $found $name]
    }
    return $values
}

# ss_low_125_1.98 reads as ss, res and cap low, 125 C, 1.98 V.
proc crossings::point_text {point} {
    set parts [split $point _]
    if {[llength $parts] != 4} {
        bench::fail "point '$point' is not PROCESS_RES_TEMP_VDD"
    }
    lassign $parts process res temp vdd
    return "$process, res and cap $res, $temp C, $vdd V"
}

# REPORT

# One table of a bench over the points. Returns {lines misses failures},
# the misses as text and the failures as {point message}.
proc crossings::table {folder bench points limits} {
    variable benches
    lassign [dict get $benches $bench] title figures
    set names [lmap figure $figures {lindex $figure 0}]
    set values [dict create]
    set failures [list]
    foreach point $points {
        try {
            dict set values $point [read_log [file join $folder $bench $point command.log] $names]
        } trap {BENCH REFUSED} {message} {
            lappend failures [list $point $message]
        }
    }

    set marks [dict create]
    set misses [list]
    set heading [list point]
    set limit_line [list row]
    foreach figure $figures {
        lassign $figure name label unit
        lappend heading "$label ($unit)"
        if {![dict exists $limits $bench.$name]} {
            lappend limit_line "none"
            continue
        }
        set texts [list]
        foreach row [dict get $limits $bench.$name] {
            lappend texts [limit_text $row $unit]
            set column [dict create]
            dict for {point figures_at} $values {
                dict set column $point [dict get $figures_at $name]
            }
            if {[dict size $column] == 0} {
                continue
            }
            set point [worst $row $column]
            dict set marks $point $name worst
            foreach {other value} $column {
                if {[margin $row $value] < 0} {
                    dict set marks $other $name miss
                    lappend misses "$bench.$name at [point_text $other]: $value $unit against [limit_text $row $unit]"
                }
            }
        }
        lappend limit_line [join $texts "; "]
    }

    set lines [list "## $title" "" "| [join $heading { | }] |" "|[string repeat ---| [llength $heading]]" \
        "| [join $limit_line { | }] |"]
    foreach point $points {
        set cells [list [point_text $point]]
        foreach name $names {
            if {![dict exists $values $point]} {
                lappend cells failed
                continue
            }
            set value [dict get $values $point $name]
            set mark [expr {[dict exists $marks $point $name] ? [dict get $marks $point $name] : ""}]
            lappend cells [switch -- $mark {
                worst {string cat "**$value**"}
                miss {string cat "**$value** (miss)"}
                default {set value}
            }]
        }
        lappend lines "| [join $cells { | }] |"
    }
    foreach failure $failures {
        lassign $failure point message
        lappend lines "" "The bench gave no figures at [point_text $point]: $message"
    }
    return [list $lines $misses $failures]
}

proc crossings::report {folder config build points} {
    variable benches
    set limits [read_limits $config]
    set lines [list \
        "Generated by `make crossings` (bench/crossings.tcl) from the runs under $folder, on the build of $build. Edit the script, not this file." \
        "" \
        "# Crossings" \
        "" \
        "Each bench runs once at each crossing of the specification's ranges, where transistors and passives go opposite ways, on the extracted cell (`tclsh bench/point.tcl` with the bench's command of $config, one ngspice thread, seed 1). Each figure stands against its row's limit. The worst point of each row is in bold, and a figure past its limit is marked miss." \
        ""]
    set misses [list]
    set failures 0
    dict for {bench description} $benches {
        lassign [table $folder $bench $points $limits] table_lines table_misses table_failures
        lappend lines {*}$table_lines ""
        lappend misses {*}$table_misses
        incr failures [llength $table_failures]
    }

    set currents [dict create]
    foreach point $points {
        if {![catch {read_log [file join $folder supply $point command.log] idd_ma} figures]} {
            dict set currents $point [dict get $figures idd_ma]
        }
    }
    lappend lines "## Results" ""
    if {[dict size $currents] > 0} {
        set highest [greatest $currents]
        lappend lines "The highest supply current is [dict get $currents $highest] mA, at [point_text $highest]." ""
    }
    if {[llength $misses] == 0 && $failures == 0} {
        lappend lines "Every figure holds its row at every crossing."
    } else {
        foreach miss $misses {
            lappend lines "- miss: $miss"
        }
        if {$failures > 0} {
            lappend lines "- $failures runs gave no figures"
        }
    }
    return [list [join $lines \n] $failures]
}

proc crossings::main {arguments} {
    if {[llength $arguments] < 4} {
        bench::usage "usage: tclsh bench/crossings.tcl FOLDER CONFIG BUILD POINT..."
    }
    set points [lrange $arguments 3 end]
    lassign [report {*}[lrange $arguments 0 2] $points] text failures
    puts $text
    if {$failures > 0} {
        puts stderr "crossings: $failures runs gave no figures"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    bench::run crossings {crossings::main $::argv}
}
