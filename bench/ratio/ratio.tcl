namespace eval ratio {}

# Largest error, in percent, of any ratio between two groups of the
# extracted sizes against the same ratio in the schematic. Both are dicts
# from group to size. Returns the error and the pair.
proc ratio::largest_error {schematic extracted} {
    dict for {key size} $extracted {
        if {![dict exists $schematic $key]} {
            bench::fail "the extracted netlist has devices '$key' that the schematic lacks"
        }
    }
    dict for {key size} $schematic {
        if {![dict exists $extracted $key]} {
            bench::fail "the schematic has devices '$key' that the extracted netlist lacks"
        }
    }
    set keys [dict keys $schematic]
    if {[llength $keys] < 2} {
        bench::fail "the schematic has one group of devices, so no ratio"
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
proc ratio::both {bench arguments} {
    if {[llength $arguments] == 1 && [info exists ::env(SIGNOFF_NETLIST)]} {
        lappend arguments $::env(SIGNOFF_NETLIST)
    }
    if {[llength $arguments] != 2} {
        bench::usage "usage: tclsh bench/ratio/$bench.tcl SCHEMATIC \[EXTRACTED\] (or SIGNOFF_NETLIST set)"
    }
    lassign $arguments schematic_path extracted_path
    set schematic [bench::subcircuit $schematic_path]
    set extracted [bench::subcircuit $extracted_path]
    set name [dict get $schematic name]
    if {$name ne [dict get $extracted name]} {
        bench::fail "the schematic holds $name and the extracted netlist [dict get $extracted name]"
    }
    return [list $schematic $extracted]
}
