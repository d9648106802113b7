#!/usr/bin/env tclsh
# usage: tclsh check/symbol.tcl SYMBOL NETLIST LEF FOLDER

source [file join [file dirname [info script]] .. views symbol.tcl]

namespace eval symbolcheck {
    variable script [file normalize [file join [file dirname [info script]] symbol_xschem.tcl]]
    variable grid 10
    variable lef_directions {in INPUT out OUTPUT inout INOUT}
}

proc symbolcheck::fail {message} {
    throw {SYMBOL REFUSED} $message
}

proc symbolcheck::read_file {path} {
    if {![file isfile $path]} {
        fail "cannot read $path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# LEF

# Each pin of the macro in its order, with its direction and use.
proc symbolcheck::lef_pins {path cell} {
    set text [read_file $path]
    if {![regexp -line "^MACRO $cell\\s*\$" $text]} {
        fail "$path holds no MACRO $cell"
    }
    set pins [list]
    set name ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^PIN (\S+)$} $line -> pin]} {
            if {$name ne ""} {
                fail "$path: PIN $pin inside PIN $name"
            }
            set name $pin
            set direction ""
            set use ""
        } elseif {$name ne "" && [regexp {^DIRECTION (\S+)( TRISTATE)? ;$} $line -> value]} {
            set direction $value
        } elseif {$name ne "" && [regexp {^USE (\S+) ;$} $line -> value]} {
            set use $value
        } elseif {$name ne "" && [regexp {^END (\S+)$} $line -> ending] && $ending eq $name} {
            if {$direction ni {INPUT OUTPUT INOUT FEEDTHRU}} {
                fail "$path: PIN $name has no DIRECTION"
            }
            if {$use ni {SIGNAL POWER GROUND ANALOG CLOCK}} {
                fail "$path: PIN $name has no USE"
            }
            lappend pins $name $direction $use
            set name ""
        }
    }
    if {$name ne ""} {
        fail "$path: PIN $name has no END"
    }
    if {[llength $pins] == 0} {
        fail "$path holds no PIN"
    }
    return $pins
}

# XSCHEM

# Runs xschem in batch mode on the symbol. Returns a dict of the symbol's
# property, its pins {name direction ...} in the file's order, the places
# of an instance's pins and the line that xschem netlists for it.
proc symbolcheck::xschem_read {symbol folder} {
    variable script
    if {[auto_execok xschem] eq ""} {
        fail "xschem is not on PATH"
    }
    if {![file isfile $symbol]} {
        fail "cannot read $symbol: no such file"
    }
    set folder [file normalize $folder]
    file delete -force $folder
    file mkdir [file join $folder home .xschem]

    # Runs started together share ~/.xschem and its undo files, so each
    # gets its own home and keeps undo in memory.
    set setup [list set undo_type memory]
    append setup "; [list set symbolcheck_symbol [file normalize $symbol]]"
    append setup "; [list set symbolcheck_folder $folder]"
    set status [catch {exec env HOME=[file join $folder home] xschem -x -q -r --tcl $setup \
                           --script $script 2>@1} output]
    set result [dict create property "" pins {} places {} netlist ""]
    set done 0
    foreach line [split $output \n] {
        if {![string match "symbolcheck *" $line]} {
            continue
        }
        if {[catch {lrange $line 1 end} item]} {
            fail "unreadable line from xschem: $line"
        }
        switch -- [lindex $item 0] {
            property {dict set result property [join [lrange $item 1 end] \n]}
            pin {dict lappend result pins {*}[lrange $item 1 2]}
            place {dict lappend result places [lindex $item 1] [lrange $item 2 3]}
            netlist {dict set result netlist [lindex $item 1]}
            error {fail "xschem: [lindex $item 1]"}
            done {set done 1}
        }
    }
    if {!$done || $status != 0} {
        fail "xschem did not finish its run on $symbol: [string range $output 0 400]"
    }
    set path [dict get $result netlist]
    if {$path eq ""} {
        fail "xschem wrote no netlist"
    }
    set line ""
    foreach text [split [string map [list "\n+" " "] [read_file $path]] \n] {
        if {[string match "x1 *" $text]} {
            set line $text
        }
    }
    if {$line eq ""} {
        fail "the netlist of $path holds no line of the instance x1"
    }
    dict set result netlist $line
    return $result
}

# JUDGE

# The value of key in a symbol property, quotes removed.
proc symbolcheck::property_value {property key} {
    if {[regexp "(?:^|\\s)$key=\"((?:\[^\"\\\\\]|\\\\.)*)\"" $property -> value]} {
        return $value
    }
    if {[regexp "(?:^|\\s)$key=(\\S+)" $property -> value]} {
        return $value
    }
    return ""
}

# A list of faults, empty when the symbol matches the netlist's ports (in
# order, name and the port table's direction) and the LEF's pins.
proc symbolcheck::judge {cell read ports lef} {
    variable grid
    variable lef_directions
    set faults [list]

    set property [dict get $read property]
    foreach {key expected} [list type subcircuit format "@name @pinlist @symname"] {
        set value [property_value $property $key]
        if {$value ne $expected} {
            lappend faults "the symbol's $key is '$value', not '$expected'"
        }
    }
    if {![string match "name=*" [property_value $property template]]} {
        lappend faults "the symbol's template gives no name"
    }

    set pins [dict get $read pins]
    set names [dict keys $pins]
    if {[llength $names] * 2 != [llength $pins]} {
        lappend faults "the symbol holds a pin name twice"
    }
    foreach port $ports {
        if {$port ni $names} {
            lappend faults "port $port of the netlist has no pin in the symbol"
        }
    }
    foreach name $names {
        if {$name ni $ports} {
            lappend faults "pin $name of the symbol is not a port of the netlist"
        }
        if {![dict exists $lef $name]} {
            lappend faults "pin $name of the symbol is not a pin of the LEF"
        }
    }
    foreach name [dict keys $lef] {
        if {$name ni $names} {
            lappend faults "pin $name of the LEF has no pin in the symbol"
        }
    }
    if {$names ne $ports && [lsort $names] eq [lsort $ports]} {
        lappend faults "the symbol's pins run [join $names { }], not in the netlist's order"
    }

    set table [dict create]
    foreach {name direction group} $symbol::ports {
        dict set table $name [list $direction $group]
    }
    dict for {name direction} $pins {
        if {![dict exists $table $name]} {
            continue
        }
        lassign [dict get $table $name] expected group
        if {$direction ne $expected} {
            lappend faults "pin $name is '$direction' in the symbol and '$expected' in the port table"
        }
        if {![dict exists $lef $name]} {
            continue
        }
        lassign [dict get $lef $name] lef_direction use
        # The library's layouts declare every pin inout, so an INOUT in
        # the LEF stands for any direction and the use is held instead.
        if {$lef_direction ne "INOUT" && $lef_direction ne [dict get $lef_directions $direction]} {
            lappend faults "pin $name is '$direction' in the symbol and $lef_direction in the LEF"
        }
        if {$group eq "supply" && $use ni {POWER GROUND}} {
            lappend faults "supply pin $name has USE $use in the LEF"
        }
        if {$group ne "supply" && $use in {POWER GROUND}} {
            lappend faults "signal pin $name has USE $use in the LEF"
        }
    }

    dict for {name place} [dict get $read places] {
        lassign $place x y
        if {![string is double -strict $x] || ![string is double -strict $y]
            || fmod($x, $grid) != 0 || fmod($y, $grid) != 0} {
            lappend faults "pin $name stands at $x $y, off the $grid grid"
        }
    }

    set line [regexp -all -inline {\S+} [dict get $read netlist]]
    if {[lrange $line 1 end-1] ne $ports || [lindex $line end] ne $cell} {
        lappend faults "xschem netlists the instance as '[join $line { }]'"
    }
    return $faults
}

proc symbolcheck::run {symbol netlist lef folder} {
    lassign [symbol::subcircuit $netlist] cell ports
    set lef_table [dict create]
    foreach {name direction use} [lef_pins $lef $cell] {
        dict set lef_table $name [list $direction $use]
    }
    set read [xschem_read $symbol $folder]
    return [list $cell [judge $cell $read $ports $lef_table]]
}

proc symbolcheck::main {arguments} {
    if {[llength $arguments] != 4} {
        puts stderr "usage: tclsh check/symbol.tcl SYMBOL NETLIST LEF FOLDER"
        return 2
    }
    lassign $arguments symbol netlist lef folder
    try {
        lassign [run $symbol $netlist $lef $folder] cell faults
    } trap {SYMBOL REFUSED} {message} {
        puts "FAIL $symbol: $message"
        return 1
    }
    if {[llength $faults] > 0} {
        foreach fault $faults {
            puts "FAIL $symbol: $fault"
        }
        return 1
    }
    puts "PASS $symbol: the pins of $cell match $netlist and $lef"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [symbolcheck::main $::argv]
}
