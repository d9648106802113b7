# TRANSMISSION GATE

namespace eval nookcell {
    variable switch_gap 0.80     ;# ptap ring to n-well ring, outer edges
    variable strap_pitch 0.80    ;# met3 straps joining the two rows
}

# Checks the sizes of a gate of two rows and returns the NMOS finger width
# and length and the PMOS finger width and length in grid steps.
proc nookcell::switch_arguments {width length fingers ratio dummies ring_width pmos_length {types {nmoslvt pmoslvt}}} {
    lassign $types nmos pmos
    lassign [mos_arguments $nmos $width $length $fingers 1 $dummies $ring_width] wide long
    ring_arguments ptap 1.0 1.0 $ring_width 0 0
    if {![string is double -strict $ratio] || $ratio <= 0} {
        error "nookcell: ratio must be a positive number, got '$ratio'"
    }
    if {$pmos_length eq ""} {
        set pmos_length [expr {max($length, [device $pmos shortest])}]
    }
    set pmos_width [format %.10g [expr {$ratio * $width}]]
    if {[catch {mos_arguments $pmos $pmos_width $pmos_length $fingers 1 $dummies $ring_width} steps]} {
        error [string map {"nookcell: " "nookcell: PMOS "} $steps]
    }
    lassign $steps pmos_wide pmos_long
    return [list $wide $long $pmos_wide $pmos_long]
}

# One row of the gate: dummies, the device's fingers, dummies. Sources
# (the even regions) are A and drains B. The dummies' diffusion is A and
# their gates run in li to the ring. The diffusion runs from y to y + wide.
# With side 1 the gate bus lies below the diffusion and the A and B buses
# above it, with side -1 the other way round. With tied set, A has no bus
# and its regions run in met1 on into the ring, as an inverter's sources
# do. Returns the ring plan, the region centres of A and B, the bus
# levels, the gate bus box, the centre of the first dummy gate contact and
# the interior's lower and upper edge.
proc nookcell::switch_row {type wide long fingers dummies ring_width y side {tied 0}} {
    set space [steps ring_space]
    set margin [steps ring_margin]
    set ring [units $ring_width "ring width"]
    set units [list [list D $dummies] [list S $fingers] [list D $dummies]]
    lassign [row_plan [list $units] $space $long] gates regions x_end
    set x_inner_right [expr {$x_end + $space}]
    if {$side > 0} {
        set edge $y
        set outer [expr {$y + $wide}]
    } else {
        set edge [expr {$y + $wide}]
        set outer $y
    }
    set gate_level [expr {$edge - $side * 90}]
    set levels [dict create A [expr {$outer + $side * 90}] B [expr {$outer + $side * 210}]]

    if {$side > 0} {
        set y0 [expr {$gate_level - 33 - $margin}]
        set y1 [expr {[dict get $levels B] + 32 + $margin}]
        set ring_middle [expr {$y1 + $ring / 2}]
    } else {
        set y0 [expr {[dict get $levels B] - 32 - $margin}]
        set y1 [expr {$gate_level + 33 + $margin}]
        set ring_middle [expr {$y0 - $ring / 2}]
    }

    # Regions up to their buses, or tied sources into the ring
    shape [device $type diffusion] $space $y $x_end [expr {$y + $wide}]
    set centers [dict create A {} B {}]
    foreach region $regions {
        lassign $region x label role
        set net [expr {$role eq "drain" && $label ne "D" ? "B" : "A"}]
        set center [region_stack $type $x $y [expr {$y + $wide}] [region_width $long]]
        dict lappend centers $net $center
        if {$tied && $net eq "A"} {
            shape metal1 [expr {$center - 26}] $outer [expr {$center + 26}] $ring_middle
            continue
        }
        set level [dict get $levels $net]
        shape metal1 [expr {$center - 26}] $outer [expr {$center + 26}] [expr {$level + $side * 32}]
        via1_shape $center $level
    }

    # Gates, the dummies tied to the ring
    set contacts [dict create S {} D {}]
    foreach item $gates {
        lassign $item x label
        dict lappend contacts $label {*}[gate $x $long $outer $edge $gate_level [device $type channel]]
    }
    set active [dict get $contacts S]
    gate_bus $gate_level $active
    dummy_stubs $gate_level [dict get $contacts D] $x_inner_right
    set gate_box [list [expr {[tcl::mathfunc::min {*}$active] - 16}] [expr {$gate_level - 23}] \
                      [expr {[tcl::mathfunc::max {*}$active] + 16}] [expr {$gate_level + 23}]]
    set first_dummy [expr {[lindex [dict get $contacts D] 0] + 17}]

    set plan [ring_plan [device $type ring] [device $type bulk] $ring_width 0 $y0 $x_inner_right $y1]
    return [dict create plan $plan centers $centers levels $levels gate $gate_box \
                first_dummy $first_dummy y0 $y0 y1 $y1]
}

# Two rows of a CMOS gate: the NMOS row of the first type in a ptap ring
# at the bottom, the PMOS row of the second turned over in an n-well ring
# above it, so that their buses face each other across the gap. met3
# straps across the gap join the buses of each net in nets, taking turns
# at a 0.8 um pitch where the two rows overlap. Returns both rows and the
# strap positions of each net.
proc nookcell::gate_rows {cell types wide long pmos_wide pmos_long fingers dummies ring_width nets tied} {
    lassign $types lower_type upper_type
    set ring [units $ring_width "ring width"]
    set margin [steps ring_margin]

    # Rows; the PMOS diffusion sits so that its ring keeps the gap, with
    # its B bus 210 steps below it as switch_row draws it
    set lower [switch_row $lower_type $wide $long $fingers $dummies $ring_width 0 1 $tied]
    set upper_bottom [expr {[dict get $lower y1] + 2 * $ring + [steps switch_gap]}]
    set upper [switch_row $upper_type $pmos_wide $pmos_long $fingers $dummies $ring_width \
                   [expr {$upper_bottom + 210 + 32 + $margin}] -1 $tied]

    # Straps, centred where the two rows overlap
    set ends [list]
    foreach row [list $lower $upper] {
        set xs [concat {*}[lmap net $nets {dict get $row centers $net}]]
        lappend ends [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set x0 [expr {max([lindex $ends 0 0], [lindex $ends 1 0])}]
    set x1 [expr {min([lindex $ends 0 1], [lindex $ends 1 1])}]
    set pitch [steps strap_pitch]
    set count [expr {max(2, ($x1 - $x0) / $pitch + 1)}]
    set start [expr {($x0 + $x1 - ($count - 1) * $pitch) / 2}]
    set straps [dict create]
    foreach net $nets {
        dict set straps $net {}
    }
    for {set index 0} {$index < $count} {incr index} {
        dict lappend straps [lindex $nets [expr {$index % [llength $nets]}]] [expr {$start + $index * $pitch}]
    }

    # Buses in met2 out to the straps, as tall as a via2 pad so that no pad
    # leaves a notch beside the next
    foreach net $nets {
        set low [dict get $lower levels $net]
        set high [dict get $upper levels $net]
        foreach row [list $lower $upper] level [list $low $high] {
            set xs [concat [dict get $row centers $net] [dict get $straps $net]]
            shape metal2 [expr {[tcl::mathfunc::min {*}$xs] - 37}] [expr {$level - 37}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 37}] [expr {$level + 37}]
        }
        foreach x [dict get $straps $net] {
            via2_shape $x $low
            via2_shape $x $high
            shape metal3 [expr {$x - 40}] [expr {$low - 33}] [expr {$x + 40}] [expr {$high + 33}]
        }
    }
    paint_shapes

    enclose $cell [dict get $lower plan]
    enclose $cell [dict get $upper plan]
    return [dict create lower $lower upper $upper straps $straps]
}

# The middle strap of a net, drawn as its port.
proc nookcell::strap_pin {rows net {name ""}} {
    if {$name eq ""} {
        set name $net
    }
    set xs [dict get $rows straps $net]
    set x [lindex $xs [expr {([llength $xs] - 1) / 2}]]
    pin_steps $name metal3 [expr {$x - 40}] [expr {[dict get $rows lower levels $net] - 33}] \
        [expr {$x + 40}] [expr {[dict get $rows upper levels $net] + 33}] signal
}

# Draws a CMOS transmission gate of nfet_01v8_lvt and pfet_01v8_lvt between
# A and B. The NMOS row sits in a ptap ring (VSS) with its gates on CK,
# and the PMOS row above it in an n-well ring (VDD) with its gates on CKB,
# turned over so that the buses of the two rows face each other. Both rows
# have FINGERS fingers, the NMOS W x L each and the PMOS RATIO W x
# PMOS_LENGTH. met3 straps across the gap join the A buses and the B buses,
# alternately, and the middle strap of each net carries its port.
#
# This procedure hides Tcl's switch command inside the namespace, so code
# in the namespace must call ::switch.
proc nookcell::switch {cell width length fingers ratio dummies {ring_width 0.5} {pmos_length ""}} {
    lassign [switch_arguments $width $length $fingers $ratio $dummies $ring_width $pmos_length] \
        wide long pmos_wide pmos_long
    open_cell $cell
    set rows [gate_rows $cell {nmoslvt pmoslvt} $wide $long $pmos_wide $pmos_long $fingers $dummies \
                  $ring_width {A B} 0]
    strap_pin $rows A
    strap_pin $rows B
    pin_steps CK metal1 {*}[dict get $rows lower gate] signal
    pin_steps CKB metal1 {*}[dict get $rows upper gate] signal
}
