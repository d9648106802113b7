#!/usr/bin/env tclsh

namespace eval antennacheck {
    variable magic_script [file join [file dirname [file normalize [info script]]] antenna_magic.tcl]
    variable timeout 1800                  ;# seconds a cell

    # Lambda of the sky130A technology in um
    variable lambda 0.01

    # Planes that antenna_magic.tcl checks with the layers above erased
    variable planes {locali metal1 metal2 metal3 metal4 metal5}

    # Magic's own lines from start-up to quit that carry no verdict
    variable chatter {
        {^$}
        {^Magic \d+\.\d+ revision \d+ - Compiled on .*$}
        {^Starting magic under Tcl interpreter$}
        {^Using the terminal as the console\.$}
        {^WARNING: RLIMIT_NOFILE is above \d+ and Tcl_Version<9 this may cause runtime issues \[rlim_cur=\d+\]$}
        {^Using NULL graphics device\.$}
        {^Processing system \.magicrc file$}
        {^Switching to \S+ tool\.$}
        {^Sourcing design \.magicrc for technology sky130A \.\.\.$}
        {^Input style sky130\(\): scaleFactor=\d+, multiplier=\d+$}
        {^The following types are not handled by extraction and will be treated as non-electrical types:$}
        {^    ubm $}
        {^Scaled tech values by \d+ / \d+ to match internal grid scaling$}
        {^Loading sky130A Device Generator Menu \.\.\.$}
        {^Loading "[^"]+" from command line\.$}
        {^Using technology "sky130A", version [\d.]+$}
        {^Scaled magic input cell \S+ geometry by factor of \d+$}
        {^\[Flushed Modifications were Discarded\]$}
        {^Adjusting size of label "[^"]+" in cell \S+\.$}
        {^Extracting \S+ into \S+\.ext:$}
        {^\S+: \d+ rects$}
        {^\S+: \d+ warnings?$}
        {^Total of \d+ warnings?\.$}
        {^Reading extract file\.$}
        {^Building flattened netlist\.$}
        {^   \d+ gates analyzed\.$}
    }
}

proc antennacheck::unreadable {message} {
    throw {ANTENNA UNREADABLE} $message
}

proc antennacheck::number {text} {
    return [expr {[string is double -strict $text] && ![regexp -nocase {inf|nan} $text]}]
}

# PARSING

# Reads the log of one run of antenna_magic.tcl and returns a dict with the
# cell, its device counts and its violations, each a dict of instance,
# plane, ratio, limit, gate {x0 y0 x1 y1} and net. Throws ANTENNA UNREADABLE
# on any line it does not know and on a run that did not finish.
proc antennacheck::parse {text} {
    variable chatter
    variable lambda
    variable planes

    set cell ""
    set read 0
    set devices ""
    set mos ""
    set section ""
    set sections [list]
    set running 0
    set finished_sections [list]
    set done 0
    set scale ""
    set violations [list]
    set nets [dict create]
    set block [list]
    set number 0

    foreach line [split [string trimright $text \n] \n] {
        incr number
        set line [string trimright $line \r]
        set where "line $number"

        # Violation block, five lines from Magic's debug output
        if {[llength $block] > 0} {
            switch -- [llength $block] {
                1 {
                    set ok [regexp {^Antenna violation detected at plane (\S+( contact)?)$} $line -> plane]
                }
                2 {
                    set ok [regexp {^Effective antenna ratio (\S+) > limit (\S+)$} $line -> ratio limit]
                    if {$ok && ![number $ratio] || $ok && ![number $limit]} {
                        unreadable "$where: ratio $ratio or limit $limit is not a number"
                    }
                    if {$ok && $ratio <= $limit} {
                        unreadable "$where: ratio $ratio is not above its limit $limit"
                    }
                }
                3 {
                    set ok [regexp {^Gate rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)$} $line -> x0 y0 x1 y1]
                    set gate [list $x0 $y0 $x1 $y1]
                }
                4 {
                    set ok [regexp {^Antenna rect \(-?\d+ -?\d+\) to \(-?\d+ -?\d+\)$} $line]
                }
            }
            if {!$ok} {
                unreadable "$where: cannot parse \"[clip $line]\" in a violation"
            }
            lappend block $line
            if {[llength $block] == 5} {
                lappend violations [dict create instance $instance plane $plane ratio $ratio \
                                        limit $limit gate $gate section $section]
                set block [list]
            }
            continue
        }

        if {[regexp {^Cell: (\S+)$} $line -> instance]} {
            if {!$running} {
                unreadable "$where: a violation outside the check"
            }
            set block [list $line]
        } elseif {[regexp {^antenna: up to (\S+)$} $line -> section]} {
            if {$running || $done} {
                unreadable "$where: a plane inside a check"
            }
            if {$section ni $planes} {
                unreadable "$where: unknown plane $section"
            }
            if {$section in $sections} {
                unreadable "$where: plane $section twice"
            }
            lappend sections $section
        } elseif {[regexp {^antenna: cell (\S+)$} $line -> name]} {
            if {$cell ne ""} {
                unreadable "$where: a second cell"
            }
            set cell $name
        } elseif {[regexp {^Cell (\S+) read from path \S+$} $line -> name]} {
            if {$name eq $cell} {
                set read 1
            }
        } elseif {[regexp {^Cell (\S+) couldn't be read$} $line -> name]} {
            unreadable "$where: cell $name was not read"
        } elseif {[regexp {^(\d+) Magic internal units = 1 Lambda$} $line -> units]} {
            set scale [expr {$lambda / $units}]
        } elseif {[regexp {^antenna: (\d+) MOS devices of (\d+)$} $line -> mos devices]} {
            if {$mos > $devices} {
                unreadable "$where: more MOS devices than devices"
            }
        } elseif {$line eq "antenna: no extraction"} {
            unreadable "$where: no extraction of $cell"
        } elseif {$line eq "Running antenna checks."} {
            if {!$read || $devices eq "" || $section eq ""} {
                unreadable "$where: the check ran before the cell was read and extracted"
            }
            if {$running || $section in $finished_sections} {
                unreadable "$where: a second check of plane $section"
            }
            set running 1
        } elseif {$line eq "antennacheck finished."} {
            if {!$running} {
                unreadable "$where: finished without running"
            }
            set running 0
            lappend finished_sections $section
        } elseif {[regexp {^antenna: magic says (.*)$} $line -> message]} {
            unreadable "$where: magic: $message"
        } elseif {[regexp {^antenna: gate (-?\d+ -?\d+ -?\d+ -?\d+) net (.*)$} $line -> rect name]} {
            if {$running} {
                unreadable "$where: a net named inside a check"
            }
            dict set nets $rect [string trim $name]
        } elseif {$line eq "antenna: done"} {
            set done 1
        } else {
            set known 0
            foreach pattern $chatter {
                if {[regexp $pattern $line]} {
                    set known 1
                    break
                }
            }
            if {!$known} {
                unreadable "$where: cannot parse \"[clip $line]\""
            }
        }
    }

    if {[llength $block] > 0} {
        unreadable "the output ends inside a violation"
    }
    if {$cell eq ""} {
        unreadable "no cell named"
    }
    if {!$read} {
        unreadable "cell $cell was not read"
    }
    if {$devices eq ""} {
        unreadable "no device count"
    }
    if {[llength $finished_sections] == 0 && !$running} {
        unreadable "the check did not run"
    }
    if {$running || !$done} {
        unreadable "the check did not finish"
    }
    foreach plane $planes {
        if {$plane ni $finished_sections} {
            unreadable "plane $plane was not checked"
        }
    }
    if {$scale eq ""} {
        unreadable "no internal unit"
    }

    set named [list]
    foreach violation $violations {
        if {![counts $violation]} {
            continue
        }
        set gate [dict get $violation gate]
        if {[dict exists $nets $gate] && [dict get $nets $gate] ne ""} {
            dict set violation net [dict get $nets $gate]
        } else {
            dict set violation net "(not named)"
        }
        lappend named $violation
    }
    return [dict create cell $cell devices $devices mos $mos scale $scale violations $named]
}

# A violation of a plane counts from the check with that plane on top, and
# one of its vias from the check with the plane above on top. Any other
# plane counts from the metal5 check.
proc antennacheck::counts {violation} {
    variable planes
    set plane [dict get $violation plane]
    set section [dict get $violation section]
    if {[regexp {^(\S+) contact$} $plane -> base]} {
        set index [lsearch -exact $planes $base]
        if {$index >= 0} {
            set above [lindex $planes [expr {min($index + 1, [llength $planes] - 1)}]]
            return [expr {$section eq $above}]
        }
        return [expr {$section eq [lindex $planes end]}]
    }
    if {$plane in $planes} {
        return [expr {$section eq $plane}]
    }
    return [expr {$section eq [lindex $planes end]}]
}

proc antennacheck::clip {line} {
    if {[string length $line] > 60} {
        return "[string range $line 0 59]..."
    }
    return $line
}

# REPORT

# Violations worst first, by ratio over limit
proc antennacheck::worst_first {violations} {
    return [lsort -decreasing -real -index 1 [lmap violation $violations {
        list $violation [expr {[dict get $violation ratio] / double([dict get $violation limit])}]
    }]]
}

proc antennacheck::um {value} {
    return [format %.2f $value]
}

# Prints the verdict on one parsed log and returns 1 when it passed.
proc antennacheck::report {name result} {
    set devices [dict get $result devices]
    set mos [dict get $result mos]
    if {$devices == 0} {
        puts "FAIL $name: no device extracted"
        return 0
    }
    set violations [dict get $result violations]
    if {[llength $violations] == 0 && $mos == 0} {
        puts "PASS $name: $devices devices, none of them MOS, so no gate to check"
        return 1
    }
    if {[llength $violations] == 0} {
        puts "PASS $name: $mos MOS [expr {$mos == 1 ? "device" : "devices"}], no antenna violation"
        return 1
    }

    set scale [dict get $result scale]
    set sorted [worst_first $violations]
    foreach entry $sorted {
        lassign $entry violation
        lassign [dict get $violation gate] x0 y0
        puts [format "FAIL %s: net %s, plane %s: ratio %s > limit %s, gate at (%s, %s) um" $name \
                  [dict get $violation net] [dict get $violation plane] [dict get $violation ratio] \
                  [dict get $violation limit] [um [expr {$x0 * $scale}]] [um [expr {$y0 * $scale}]]]
    }
    set worst [lindex $sorted 0 0]
    set count [llength $violations]
    puts [format "FAIL %s: %d %s, worst on net %s at ratio %s (limit %s)" $name $count \
              [expr {$count == 1 ? "violation" : "violations"}] [dict get $worst net] \
              [dict get $worst ratio] [dict get $worst limit]]
    return 0
}

# Reads a log, prints its verdict and returns 1 when it passed.
proc antennacheck::judge {name text} {
    try {
        set result [parse $text]
    } trap {ANTENNA UNREADABLE} {message} {
        puts "FAIL $name: unreadable: $message"
        return 0
    }
    if {[dict get $result cell] ne $name} {
        puts "FAIL $name: unreadable: the log is of cell [dict get $result cell]"
        return 0
    }
    return [report $name $result]
}

# RUNNING MAGIC

# Runs the check on a copy of the flat layout under work/CELL and returns
# 1 when it passed. Magic writes each .ext file next to the layout it
# reads, and a copy keeps stale files elsewhere out of the check.
proc antennacheck::check_cell {path work rcfile} {
    variable magic_script
    variable timeout

    set cell [file rootname [file tail $path]]
    if {![file isfile $path]} {
        puts "FAIL $cell: unreadable: no such file $path"
        return 0
    }
    set directory [file normalize [file join $work $cell]]
    file delete -force $directory
    file mkdir $directory
    file copy $path [file join $directory $cell.mag]
    set log [file join $directory $cell.log]

    # Line buffering keeps Magic's stdout and stderr lines whole and in order.
    set ::env(NOOKCELL_ANTENNA_CELL) [file join $directory $cell.mag]
    set ::env(NOOKCELL_ANTENNA_LOG) $log
    set command [list timeout $timeout stdbuf -oL -eL magic -dnull -noconsole -rcfile $rcfile $magic_script]
    set status 0
    if {[catch {exec {*}$command < /dev/null >& $log} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                set status [lindex $code 2]
            }
            CHILDKILLED {
                puts "FAIL $cell: magic was killed by [lindex $code 2]"
                return 0
            }
            default {
                puts "FAIL $cell: cannot run magic: $message"
                return 0
            }
        }
    }
    if {$status == 124} {
        puts "FAIL $cell: magic timed out after $timeout s"
        return 0
    }
    if {$status > 128} {
        puts "FAIL $cell: magic died on signal [expr {$status - 128}], see $log"
        return 0
    }
    if {$status != 0} {
        puts "FAIL $cell: magic exited with status $status, see $log"
        return 0
    }

    set channel [open $log]
    set text [read $channel]
    close $channel
    return [judge $cell $text]
}

proc antennacheck::usage {} {
    puts stderr "usage: tclsh check/antenna.tcl \[-work DIR\] FILE.mag ...\n\
                \       tclsh check/antenna.tcl -log CELL LOG"
    return 2
}

proc antennacheck::main {arguments} {
    set work build/antenna

    if {[lindex $arguments 0] eq "-log"} {
        if {[llength $arguments] != 3} {
            return [usage]
        }
        lassign $arguments - cell path
        if {[catch {open $path} channel]} {
            puts "FAIL $cell: unreadable: $channel"
            return 1
        }
        set text [read $channel]
        close $channel
        return [expr {![judge $cell $text]}]
    }
    if {[lindex $arguments 0] eq "-work"} {
        set work [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] == 0} {
        return [usage]
    }

    if {![info exists ::env(PDK_ROOT)]} {
        puts "antenna check: PDK_ROOT is not set"
        return 1
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file isfile $rcfile]} {
        puts "antenna check: no $rcfile"
        return 1
    }

    set failed 0
    foreach path $arguments {
        set start [clock milliseconds]
        if {![check_cell $path $work $rcfile]} {
            incr failed
        }
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        puts [format "  %s took %.1f s" [file rootname [file tail $path]] $seconds]
    }
    puts "antenna check: [llength $arguments] cells checked, $failed failed"
    return [expr {$failed > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {antennacheck::main $::argv} status options]} {
        puts stderr "antenna check: internal error: [dict get $options -errorinfo]"
        exit 3
    }
    exit $status
}
