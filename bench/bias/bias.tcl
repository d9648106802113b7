source [file join [file dirname [info script]] .. ratio netlist.tcl]
source [file join [file dirname [info script]] .. resistor_tc.tcl]

namespace eval biasbench {
    variable sheet {high 2300 low 1700 typ 2000 nom 2000 "" 2000}  ;# res_xhigh_po rs, ohm/sq
    variable band 0.01             ;# settled within 1% of the final current
    variable ramp 1e-6             ;# VDD ramp, s
    variable stop 10e-6            ;# end of the start-up run, s
    variable quiet 1e-6            ;# a run that leaves the band this close to its end never settled
    variable least 1e-9            ;# A, a final current under this is the zero-current state
}

proc biasbench::fail {message} {
    throw {NETLIST REFUSED} $message
}

proc biasbench::sheet_resistance {res} {
    variable sheet
    if {![dict exists $sheet $res]} {
        fail "no res_xhigh_po sheet resistance for the res corner '$res'"
    }
    return [dict get $sheet $res]
}

# Instances of the MOS devices whose gate is gate and whose drain and
# source are the two nets of pair, in either order.
proc biasbench::core_devices {path gate pair} {
    set netlist [netlist::read $path]
    set pair [lsort [string tolower $pair]]
    set found [list]
    foreach instance [dict get $netlist instances] {
        lassign $instance name nodes model
        if {![regexp {^sky130_fd_pr__[np]fet_} $model] || [llength $nodes] != 4} {
            continue
        }
        lassign $nodes drain device_gate source
        if {$device_gate eq [string tolower $gate] && [lsort [list $drain $source]] eq $pair} {
            lappend found $name
        }
    }
    if {[llength $found] == 0} {
        fail "$path holds no device with gate $gate between [join $pair { and }]"
    }
    return $found
}

# Reads ngspice wrdata output of one vector: time and value a line.
proc biasbench::read_wrdata {path} {
    if {![file isfile $path]} {
        fail "no simulation output $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set times [list]
    set values [list]
    set number 0
    foreach line [split [string trim $text] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]]
            || ![string is double -strict [lindex $fields 1]]} {
            fail "$path:$number: cannot read '$line'"
        }
        lappend times [lindex $fields 0]
        lappend values [lindex $fields 1]
    }
    if {[llength $times] < 10} {
        fail "$path holds [llength $times] samples"
    }
    return [list $times $values]
}

# Rows of a wrdata file of several vectors, each written as time and
# value, as lists of time and the values.
proc biasbench::read_columns {path count} {
    if {![file isfile $path]} {
        fail "no simulation output $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows [list]
    set number 0
    foreach line [split [string trim $text] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 * $count} {
            fail "$path:$number: cannot read '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                fail "$path:$number: cannot read '$line'"
            }
        }
        lappend rows [concat [lindex $fields 0] [lmap {time value} $fields {set value}]]
    }
    if {[llength $rows] < 10} {
        fail "$path holds [llength $rows] samples"
    }
    return $rows
}

# Time in us from the end of the VDD ramp until the current stays within
# the band of its final value, the value at the end of the run.
proc biasbench::settled {times values} {
    variable band
    variable ramp
    variable quiet
    variable least
    set end [lindex $times end]
    set final [lindex $values end]
    if {abs($final) < $least} {
        fail "the current ends at [format %.3g $final] A, the zero-current state"
    }
    set last_out $ramp
    foreach time $times value $values {
        if {abs($value - $final) > $band * abs($final)} {
            set last_out [expr {max($last_out, $time)}]
        }
    }
    if {$last_out > $end - $quiet} {
        fail "the current never settles: it leaves the 1% band at [format %.3f [expr {$last_out * 1e6}]] us of a [format %.1f [expr {$end * 1e6}]] us run"
    }
    return [expr {($last_out - $ramp) * 1e6}]
}

# Runs ngspice on deck in its folder; any error line fails the run, but
# for those that match a pattern of tolerated.
proc biasbench::ngspice {deck {tolerated {}}} {
    set folder [file dirname $deck]
    set log [file join $folder [file rootname [file tail $deck]].log]
    set here [pwd]
    cd $folder
    # stdout and stderr apart, because ngspice's notes on stderr can land
    # in the middle of a printed line
    set errors [file rootname $log].err
    set status [catch {exec ngspice -b [file tail $deck] > [file tail $log] 2> [file tail $errors] << ""} message]
    cd $here
    set channel [open $log]
    set text [read $channel]
    close $channel
    set channel [open $errors]
    set diagnostics [read $channel]
    close $channel
    foreach line [split "$text\n$diagnostics" \n] {
        set known 0
        foreach pattern $tolerated {
            if {[string match $pattern $line]} {
                set known 1
            }
        }
        if {$known} {
            continue
        }
        if {[regexp -nocase {^\s*error} $line] || [string match "*could not find*" $line]} {
            fail "ngspice: $deck: [string trim $line]"
        }
    }
    if {$status} {
        fail "ngspice: $deck ended with an error: $message"
    }
    return $text
}

proc biasbench::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# PARALLEL FINGERS

# An extracted netlist with every group of parallel MOS fingers of one
# model, W and L (drain and source in either order) as one instance with
# m fingers, and every group of MiM units between the same two nets as one
# with m units. The junction areas and perimeters of a group are averaged
# over its fingers, so their totals stay. Magic writes each finger as a
# device of its own, which made a period of the first integrator take
# about 20 s.
proc biasbench::merge_parallel {text} {
    set kept [list]
    set groups [dict create]
    set order [list]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[regexp {^[Xx]} $line] && [llength $fields] == 12
            && [regexp {^sky130_fd_pr__[np]fet_} [lindex $fields 5]]} {
            lassign $fields name drain gate source bulk model
            set values [dict create]
            foreach field [lrange $fields 6 end] {
                if {![regexp {^(ad|pd|as|ps|w|l)=(\S+)$} $field -> key value]
                    || [catch {netlist::number $value $name} number]} {
                    fail "cannot read '$field' in '$line'"
                }
                dict set values $key [expr {$key in {w l} ? $value : $number}]
            }
            if {[dict size $values] != 6} {
                fail "cannot read '$line'"
            }
            # the group's own order of drain and source
            if {[string compare $drain $source] > 0} {
                lassign [list $source $drain] drain source
                dict set values swapped [list [dict get $values as] [dict get $values ps] \
                                             [dict get $values ad] [dict get $values pd]]
                lassign [dict get $values swapped] ad pd as ps
                dict set values ad $ad
                dict set values pd $pd
                dict set values as $as
                dict set values ps $ps
            }
            set key [list mos $drain $gate $source $bulk $model [dict get $values w] [dict get $values l]]
        } elseif {[regexp {^[Xx]} $line] && [llength $fields] == 6
                  && [lindex $fields 3] eq "sky130_fd_pr__cap_mim_m3_1"
                  && [regexp {^l=(\S+)$} [lindex $fields 4] -> long]
                  && [regexp {^w=(\S+)$} [lindex $fields 5] -> wide]} {
            set key [list mim [lindex $fields 1] [lindex $fields 2] $wide $long]
            set values {}
        } else {
            lappend kept $line
            continue
        }
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [list]
        }
        dict lappend groups $key $values
    }

    set merged [list]
    set index 0
    foreach key $order {
        set members [dict get $groups $key]
        set count [llength $members]
        if {[lindex $key 0] eq "mim"} {
            lassign $key - top bottom wide long
            lappend merged "xmerged[incr index] $top $bottom sky130_fd_pr__cap_mim_m3_1 l=$long w=$wide m=$count"
            continue
        }
        lassign $key - drain gate source bulk model wide long
        set sums [dict create ad 0.0 pd 0.0 as 0.0 ps 0.0]
        foreach values $members {
            foreach name {ad pd as ps} {
                dict set sums $name [expr {[dict get $sums $name] + [dict get $values $name]}]
            }
        }
        set averages [lmap name {ad pd as ps} {format "%s=%.6g" $name [expr {[dict get $sums $name] / $count}]}]
        lappend merged "xmerged[incr index] $drain $gate $source $bulk $model [join $averages] w=$wide l=$long m=$count"
    }

    # the merged devices go in before the end of the subcircuit
    set end [lsearch -regexp $kept {^\.ends}]
    if {$end < 0} {
        fail "the netlist has no .ends"
    }
    return [join [concat [lrange $kept 0 $end-1] $merged [lrange $kept $end end]] \n]
}

# Checks the environment of a signoff command bench, writes the extracted
# netlist with its res_xhigh_po bodies scaled for the run's temperature
# and res corner as scaled.spice, its parallel fingers merged when merge
# is set, and returns the run's folder.
proc biasbench::prepare {{merge 0}} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_RES} {
        if {![info exists ::env($name)]} {
            fail "$name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set channel [open $::env(SIGNOFF_NETLIST)]
    set text [read $channel]
    close $channel
    set rs [sheet_resistance $::env(SIGNOFF_RES)]
    if {[catch {resistortc::scale $text $::env(SIGNOFF_TEMP) $rs} scaled]} {
        fail "$::env(SIGNOFF_NETLIST): $scaled"
    }
    if {$merge} {
        set scaled [merge_parallel $scaled]
    }
    write [file join $folder scaled.spice] $scaled
    write [file join $folder .spiceinit] "set ngbehavior=hsa\nset num_threads=1\n"
    return $folder
}
