namespace eval netlist {
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

proc netlist::refuse {message} {
    throw {NETLIST REFUSED} $message
}

proc netlist::number {text context} {
    variable suffixes
    set text [string tolower $text]
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    foreach {suffix scale} $suffixes {
        if {[regexp "^(\[-+0-9.eE\]+)${suffix}\[a-z\]*\$" $text -> mantissa]
            && [string is double -strict $mantissa]} {
            return [expr {$mantissa * $scale}]
        }
    }
    refuse "$context: '$text' is not a number"
}

# Reads the one subcircuit in path, in lower case. Returns a dict with
# name, ports, instances as {instance nodes model parameters where} and
# parasitics as {kind first second value}, C or R lines of an extraction.
proc netlist::read {path} {
    if {![file isfile $path]} {
        refuse "cannot read $path: no such file"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    # Continuation lines join the line before them
    set lines [list]
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {[string match +* $line]} {
            if {[llength $lines] == 0} {
                refuse "$path:$number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    set name ""
    set ports [list]
    set instances [list]
    set parasitics [list]
    set ended 0
    foreach item $lines {
        lassign $item number line
        set where "$path:$number"
        if {$line eq "" || [string match {[*$]*} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            if {$name ne ""} {
                refuse "$where: a second subcircuit; the bench reads one"
            }
            set name [lindex $words 1]
            set ports [lrange $words 2 end]
            if {$name eq ""} {
                refuse "$where: .subckt with no name"
            }
            continue
        }
        if {$first in {.ends .end}} {
            if {$name eq ""} {
                refuse "$where: $first before any .subckt"
            }
            set ended 1
            continue
        }
        if {$name eq "" || $ended} {
            refuse "$where: line outside the subcircuit: $line"
        }
        switch -regexp -- $first {
            {^[cr]} {
                if {[llength $words] != 4} {
                    refuse "$where: a parasitic needs two nets and a value: $line"
                }
                lassign $words element first_net second_net value
                lappend parasitics [list [string index $element 0] $first_net $second_net \
                                        [number $value "$where value"]]
                continue
            }
            {^x} {}
            default {
                refuse "$where: cannot read: $line"
            }
        }
        set positional [list]
        set parameters [dict create]
        foreach word $words {
            if {[regexp {^([a-z_]+)=(.+)$} $word -> key value]} {
                dict set parameters $key $value
            } elseif {[string first = $word] >= 0} {
                refuse "$where: garbled parameter '$word'"
            } elseif {[dict size $parameters] > 0} {
                refuse "$where: net or model after the parameters: $line"
            } else {
                lappend positional $word
            }
        }
        if {[llength $positional] < 3} {
            refuse "$where: an instance needs nets and a model: $line"
        }
        lappend instances [list [lindex $positional 0] [lrange $positional 1 end-1] \
                               [lindex $positional end] $parameters $where]
    }
    if {$name eq ""} {
        refuse "$path: no subcircuit"
    }
    if {!$ended} {
        refuse "$path: subcircuit $name has no .ends"
    }
    return [dict create name $name ports $ports instances $instances parasitics $parasitics]
}

# A positive number parameter of an instance, or the default when absent.
proc netlist::parameter {instance key {default ""}} {
    lassign $instance name nodes model parameters where
    if {![dict exists $parameters $key]} {
        if {$default eq ""} {
            refuse "$where: $name has no $key"
        }
        return $default
    }
    set value [number [dict get $parameters $key] "$where $key"]
    if {!($value > 0)} {
        refuse "$where: $name has $key = $value"
    }
    return $value
}

# Largest error, in percent, of any ratio between two groups of the
# extracted sizes against the same ratio in the schematic. Both are dicts
# from group to size. Returns the error and the pair.
proc netlist::largest_ratio_error {schematic extracted} {
    dict for {key size} $extracted {
        if {![dict exists $schematic $key]} {
            refuse "the extracted netlist has devices '$key' that the schematic lacks"
        }
    }
    dict for {key size} $schematic {
        if {![dict exists $extracted $key]} {
            refuse "the schematic has devices '$key' that the extracted netlist lacks"
        }
    }
    set keys [dict keys $schematic]
    if {[llength $keys] < 2} {
        refuse "the schematic has one group of devices, so no ratio"
    }
    set worst 0.0
    set worst_pair ""
    foreach first $keys {
        foreach second $keys {
            if {$first eq $second} {
                continue
            }
            set drawn [expr {[dict get $schematic $first] / [dict get $schematic $second]}]
            set built [expr {[dict get $extracted $first] / [dict get $extracted $second]}]
            set error [expr {abs($built / $drawn - 1.0) * 100.0}]
            if {$error > $worst || $worst_pair eq ""} {
                set worst $error
                set worst_pair [list $first $second]
            }
        }
    }
    return [list $worst $worst_pair]
}

# The schematic and the extracted netlist of a ratio bench, from its
# arguments or SIGNOFF_NETLIST, both holding the same subcircuit.
proc netlist::both {bench arguments} {
    if {[llength $arguments] == 1 && [info exists ::env(SIGNOFF_NETLIST)]} {
        lappend arguments $::env(SIGNOFF_NETLIST)
    }
    if {[llength $arguments] != 2} {
        throw {NETLIST USAGE} "usage: tclsh bench/ratio/$bench.tcl SCHEMATIC \[EXTRACTED\] (or SIGNOFF_NETLIST set)"
    }
    lassign $arguments schematic_path extracted_path
    set schematic [read $schematic_path]
    set extracted [read $extracted_path]
    set name [dict get $schematic name]
    if {$name ne [dict get $extracted name]} {
        refuse "the schematic holds $name and the extracted netlist [dict get $extracted name]"
    }
    return [list $schematic $extracted]
}

# Runs body, a bench's main, with its usual exits: 1 on a refused input,
# 2 on a usage error, 3 on an internal error.
proc netlist::run {bench body} {
    if {[catch {uplevel 1 $body} status options]} {
        set code [dict get $options -errorcode]
        if {[lrange $code 0 1] eq {NETLIST REFUSED}} {
            puts stderr "$bench: $status"
            exit 1
        }
        if {[lrange $code 0 1] eq {NETLIST USAGE}} {
            puts stderr $status
            exit 2
        }
        puts stderr "$bench: internal error: [dict get $options -errorinfo]"
        exit 3
    }
    exit $status
}
