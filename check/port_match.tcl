namespace eval portmatch {}

# REPORT

proc portmatch::parse {report} {
    set circuits [list]
    set pins [list]
    set in_pins 0
    set final ""
    foreach line [split $report "\n"] {
        if {[regexp {^Circuit \S+ contains (\d+) device instances?\.} $line -> count]} {
            lappend circuits devices $count
        } elseif {[regexp {^Circuit contains (\d+) nets?, and (\d+) disconnected pins?\.} $line -> nets loose]} {
            lappend circuits nets [list $nets $loose]
        } elseif {[string match "Subcircuit pins:*" $line]} {
            set in_pins 1
        } elseif {$in_pins} {
            if {[string match "Circuit 1:*" $line] || [regexp {^-+$} $line]} {
                continue
            }
            if {[string first "|" $line] < 0} {
                set in_pins 0
                continue
            }
            lassign [split $line "|"] left right
            lappend pins [list [string trim $left] [string trim $right]]
        } elseif {[regexp {^Final result:\s*(.*)$} $line -> rest]} {
            set final [string trim $rest]
        }
    }
    return [dict create circuits $circuits pins $pins final $final]
}

# netgen prints "Cell pin lists are equivalent" for cells with no device
# even when a pin is renamed or missing, so we judge its pin table and
# circuit summaries and not its verdict. An empty list is a match.
proc portmatch::judge {report} {
    set parsed [parse $report]
    set faults [list]

    set devices [list]
    set nets [list]
    foreach {key value} [dict get $parsed circuits] {
        if {$key eq "devices"} {
            lappend devices $value
        } else {
            lappend nets $value
        }
    }
    if {[llength $devices] != 2 || [llength $nets] != 2} {
        return [list "netgen report has no summary of both circuits"]
    }
    if {[lindex $devices 0] != 0 || [lindex $devices 1] != 0} {
        lappend faults "devices found ([join $devices { and }]): use signoff's lvs"
    }
    if {[lindex $nets 0] ne [lindex $nets 1]} {
        lappend faults "nets and disconnected pins differ: [lindex $nets 0] against [lindex $nets 1]"
    }

    set pins [dict get $parsed pins]
    if {[llength $pins] == 0} {
        lappend faults "netgen report has no pin table"
    }
    foreach row $pins {
        lassign $row layout schematic
        if {$layout ne $schematic || [string match "(*" $layout]} {
            lappend faults "pin '$layout' in the layout against '$schematic' in the schematic"
        }
    }

    set final [dict get $parsed final]
    if {$final eq ""} {
        lappend faults "netgen report has no final result"
    } elseif {![string match "*Circuits match uniquely*" $final]
              && ![string match "*has no elements and/or nodes*" $final]} {
        lappend faults "netgen: $final"
    }
    return $faults
}

# RUN

proc portmatch::run {cell layout schematic folder} {
    foreach file [list $layout $schematic] {
        if {![file readable $file]} {
            error "cannot read $file"
        }
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set tech [file join $::env(PDK_ROOT) sky130A libs.tech]
    file delete -force $folder
    file mkdir $folder
    file copy $layout [file join $folder $cell.mag]
    set schematic [file normalize $schematic]

    set script [open [file join $folder extract.tcl] w]
    puts $script "load $cell\nselect top cell\nextract all\next2spice lvs"
    puts $script "ext2spice -o layout.spice\nquit -noprompt"
    close $script
    set here [pwd]
    cd $folder
    try {
        exec magic -dnull -noconsole -rcfile [file join $tech magic sky130A.magicrc] \
            extract.tcl > extract.log 2>@1
        if {![file exists layout.spice]} {
            error "Magic wrote no extracted netlist (see $folder/extract.log)"
        }
        exec netgen -batch lvs "layout.spice $cell" "$schematic $cell" \
            [file join $tech netgen sky130A_setup.tcl] report.out > netgen.log 2>@1
        if {![file exists report.out]} {
            error "netgen wrote no report (see $folder/netgen.log)"
        }
        # The circuit summaries go to the log, the pin table to the report.
        set report ""
        foreach file {netgen.log report.out} {
            set channel [open $file]
            append report [read $channel]
            close $channel
        }
    } finally {
        cd $here
    }
    return [judge $report]
}

proc portmatch::main {arguments} {
    if {[llength $arguments] ni {3 4}} {
        puts stderr "usage: tclsh check/port_match.tcl CELL LAYOUT.mag SCHEMATIC.spice \[RUN_FOLDER\]"
        return 2
    }
    lassign $arguments cell layout schematic folder
    if {$folder eq ""} {
        set folder [file join build port_match $cell]
    }
    if {[catch {run $cell $layout $schematic $folder} faults]} {
        puts "FAIL $cell: $faults"
        return 1
    }
    if {[llength $faults] > 0} {
        foreach fault $faults {
            puts "FAIL $cell: $fault"
        }
        return 1
    }
    puts "PASS $cell: ports match, no device on either side"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [portmatch::main $::argv]
}
