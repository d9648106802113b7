#!/usr/bin/env tclsh
# usage: tclsh bench/ratio/pair_ratio.tcl SCHEMATIC [EXTRACTED]

namespace eval sizeratio {
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    variable mos_model {^sky130_fd_pr__[np]fet_}
}

proc sizeratio::refuse {message} {
    throw {SIZERATIO REFUSED} $message
}

proc sizeratio::number {text context} {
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

# READING

# Returns {name ports devices} of the one subcircuit in path, each device
# being {key size line}. key is the model, the gate, the drain and source
# in sorted order, and the bulk, all in lower case.
proc sizeratio::read_netlist {path} {
    variable mos_model
    if {![file isfile $path]} {
        refuse "cannot read $path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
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
    set devices [list]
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
            {^c} - {^r} {
                # wiring parasitics of the extraction
                if {[llength $words] < 4} {
                    refuse "$where: a parasitic needs two nets and a value: $line"
                }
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
        set model [lindex $positional end]
        if {![regexp $mos_model $model]} {
            refuse "$where: $model is not a MOS model of the kit"
        }
        if {[llength $positional] != 6} {
            refuse "$where: a MOS device needs drain, gate, source, bulk and model: $line"
        }
        lassign $positional instance drain gate source bulk
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                refuse "$where: $instance has no $key"
            }
        }
        set width [number [dict get $parameters w] "$where w"]
        set length [number [dict get $parameters l] "$where l"]
        set fingers 1.0
        set multiplier 1.0
        if {[dict exists $parameters nf]} {
            set fingers [number [dict get $parameters nf] "$where nf"]
        }
        if {[dict exists $parameters m]} {
            set multiplier [number [dict get $parameters m] "$where m"]
        }
        foreach {value label} [list $width w $length l $fingers nf $multiplier m] {
            if {!($value > 0)} {
                refuse "$where: $instance has $label = $value"
            }
        }
        set key [list $model $gate {*}[lsort [list $drain $source]] $bulk]
        lappend devices [list $key [expr {$width * $fingers * $multiplier / $length}] $line]
    }
    if {$name eq ""} {
        refuse "$path: no subcircuit"
    }
    if {!$ended} {
        refuse "$path: subcircuit $name has no .ends"
    }
    if {[llength $devices] == 0} {
        refuse "$path: subcircuit $name holds no MOS device"
    }
    return [list $name $ports $devices]
}

# Sums the sizes of the devices that share a key.
proc sizeratio::groups {devices} {
    set sums [dict create]
    foreach device $devices {
        lassign $device key size
        if {![dict exists $sums $key]} {
            dict set sums $key 0.0
        }
        dict set sums $key [expr {[dict get $sums $key] + $size}]
    }
    return $sums
}

# RATIOS

# Largest error, in percent, of any ratio between two groups of the
# extracted netlist against the same ratio in the schematic.
proc sizeratio::largest_error {schematic extracted} {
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

proc sizeratio::main {arguments} {
    if {[llength $arguments] == 1 && [info exists ::env(SIGNOFF_NETLIST)]} {
        lappend arguments $::env(SIGNOFF_NETLIST)
    }
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh bench/ratio/pair_ratio.tcl SCHEMATIC \[EXTRACTED\] (or SIGNOFF_NETLIST set)"
        return 2
    }
    lassign $arguments schematic_path extracted_path
    try {
        lassign [read_netlist $schematic_path] schematic_name schematic_ports schematic_devices
        lassign [read_netlist $extracted_path] extracted_name extracted_ports extracted_devices
        if {$schematic_name ne $extracted_name} {
            refuse "the schematic holds $schematic_name and the extracted netlist $extracted_name"
        }
        set schematic [groups $schematic_devices]
        set extracted [groups $extracted_devices]
        lassign [largest_error $schematic $extracted] worst pair
    } trap {SIZERATIO REFUSED} {message} {
        puts stderr "pair_ratio: $message"
        return 1
    }
    set keys [dict keys $schematic]
    if {[llength $keys] < 2} {
        puts stderr "pair_ratio: $schematic_name has one group of devices, so no ratio"
        return 1
    }
    dict for {key size} $schematic {
        puts [format "* %-60s schematic %.6g, extracted %.6g" $key $size [dict get $extracted $key]]
    }
    puts "* largest error: [lindex $pair 0] over [lindex $pair 1]"
    puts [format "error_pct = %.6g" $worst]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sizeratio::main $::argv} status options]} {
        puts stderr "pair_ratio: internal error: [dict get $options -errorinfo]"
        exit 3
    }
    exit $status
}
