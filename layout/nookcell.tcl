namespace eval nookcell {
    variable grid 0.005           ;# um per Magic internal unit after snap internal
    variable tap_width_min 0.29   ;# one cut across with 0.06 of li and met1 either side
    variable tap_space_min 0.27   ;# diff/tap.3, across the ring's interior
    variable cut 0.17             ;# licon and mcon
    variable cut_space 0.19       ;# mcon.2, also used for licon
    variable cut_margin 0.06      ;# li.5 and met1 enclosure across a strip
    variable cut_end 0.12         ;# licon.7, tap beyond the last cut of a strip
    variable nwell_enclosure 0.18 ;# nwell.5a around the n-tap
    variable build build
    if {[info exists ::env(NOOKCELL_BUILD)]} {
        set build $::env(NOOKCELL_BUILD)
    }
}

# UNITS

proc nookcell::units {value name} {
    variable grid
    if {![string is double -strict $value]} {
        error "nookcell: $name must be a number in um, got '$value'"
    }
    set steps [expr {round($value / $grid)}]
    if {abs($steps * $grid - $value) > 1e-9} {
        error "nookcell: $name = $value um is off the $grid um grid"
    }
    return $steps
}

# Grid steps in um, to the nearest nm.
proc nookcell::to_um {steps} {
    variable grid
    return [format %.3f [expr {$steps * $grid}]]
}

proc nookcell::rect {layer x0 y0 x1 y1} {
    set box [list]
    foreach value [list $x0 $y0 $x1 $y1] {
        lappend box [units $value coordinate]
    }
    box values {*}$box
    paint $layer
}

# Four sides of a frame whose outer edge is x0 y0 x1 y1.
proc nookcell::frame {layer x0 y0 x1 y1 width} {
    rect $layer $x0 $y0 $x1 [expr {$y0 + $width}]
    rect $layer $x0 [expr {$y1 - $width}] $x1 $y1
    rect $layer $x0 $y0 [expr {$x0 + $width}] $y1
    rect $layer [expr {$x1 - $width}] $y0 $x1 $y1
}

# Lower edges, in grid steps, of as many cuts as fit between a and b,
# centred.
proc nookcell::cut_row {a b} {
    variable cut
    variable cut_space
    set size [units $cut cut]
    set pitch [units [expr {$cut + $cut_space}] pitch]
    set count [expr {($b - $a + $pitch - $size) / $pitch}]
    set start [expr {$a + ($b - $a - ($count - 1) * $pitch - $size) / 2}]
    set edges [list]
    for {set i 0} {$i < $count} {incr i} {
        lappend edges [expr {$start + $i * $pitch}]
    }
    return $edges
}

# Cut squares on every layer in layers, at each pair of the two edge lists.
proc nookcell::cuts {layers xs ys} {
    variable cut
    set size [units $cut cut]
    foreach x $xs {
        foreach y $ys {
            box values $x $y [expr {$x + $size}] [expr {$y + $size}]
            foreach layer $layers {
                paint $layer
            }
        }
    }
}

namespace eval nookcell {
    variable current ""
    variable pins [dict create]   ;# cell to {name layer x0 y0 x1 y1} in grid steps
}

proc nookcell::open_cell {cell} {
    variable current
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
        error "nookcell: cell $cell exists already"
    }
    snap internal
    cellname create $cell
    load $cell
    select clear
    set current $cell
}

proc nookcell::pin {name layer x0 y0 x1 y1 use} {
    pin_steps $name $layer {*}[lmap value [list $x0 $y0 $x1 $y1] {units $value coordinate}] $use
}

proc nookcell::record_pin {name layer x0 y0 x1 y1} {
    variable current
    variable pins
    dict lappend pins $current [list $name $layer $x0 $y0 $x1 $y1]
}

# The box of a cell's pin in grid steps, as recorded by its generator or
# read by load_part.
proc nookcell::pin_box {cell name} {
    variable pins
    if {![dict exists $pins $cell]} {
        error "nookcell: no pins recorded for $cell"
    }
    set found [lsearch -all -inline -exact -index 0 [dict get $pins $cell] $name]
    if {[llength $found] != 1} {
        error "nookcell: $cell has [llength $found] pins named $name"
    }
    return [lrange [lindex $found 0] 2 5]
}

# The bounding box of a cell in grid steps. The cell is loaded.
proc nookcell::cell_box {cell} {
    snap internal
    load $cell
    select top cell
    return [box values]
}

# SHAPES

namespace eval nookcell {
    variable via1 0.26           ;# Magic draws via1 with its 0.055 enclosure
    variable via2 0.28
}

# Paints a box given in grid steps, corners in any order.
proc nookcell::area {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

proc nookcell::steps {name} {
    variable $name
    return [units [set $name] $name]
}

proc nookcell::via1 {x y} {
    set half [expr {[steps via1] / 2}]
    area via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc nookcell::via2 {x y} {
    set half [expr {[steps via2] / 2}]
    area via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc nookcell::whole_numbers {args} {
    foreach {name value} $args {
        if {![string is integer -strict $value]} {
            error "nookcell: $name must be a whole number, got '$value'"
        }
    }
}

# Shapes are gathered first and painted layer by layer, so that no wire
# is painted over a contact after it.
namespace eval nookcell {
    variable shapes [list]
    variable paint_order {nwell ndiff pdiff ndiode ndiffres poly nmoslvt pmoslvt xpolyres locali
                          metal1 metal2 metal3 mimcap metal4 metal5 ndc pdc pc xpc viali
                          ndic via1 via2 via3 mimcc via4}
}

proc nookcell::shape {layer x0 y0 x1 y1} {
    variable shapes
    lappend shapes [list $layer $x0 $y0 $x1 $y1]
}

proc nookcell::paint_shapes {} {
    variable shapes
    variable paint_order
    foreach layer $paint_order {
        foreach item $shapes {
            if {[lindex $item 0] eq $layer} {
                area {*}$item
            }
        }
    }
    foreach item $shapes {
        if {[lindex $item 0] ni $paint_order} {
            error "nookcell: no paint order for layer [lindex $item 0]"
        }
    }
    set shapes [list]
}

proc nookcell::pin_steps {name layer x0 y0 x1 y1 use} {
    area $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
    port class inout
    port use $use
    record_pin $name $layer [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
}

# Vias with metal pads that hold the enclosure on every side (via.5a,
# met2.5, via2.4 and met3.4).
proc nookcell::via1_shape {x y} {
    set half [expr {[steps via1] / 2}]
    foreach {layer pad} [list metal1 6 metal2 6 via1 0] {
        set size [expr {$half + $pad}]
        shape $layer [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
    }
}

# With metal2_height, the met2 pad keeps via2.4a's enclosure across x only
# and is that many steps tall, no less than via2.4 allows.
proc nookcell::via2_shape {x y {metal2_height ""}} {
    set half [expr {[steps via2] / 2}]
    foreach {layer pad} [list metal2 9 metal3 5 via2 0] {
        set size [expr {$half + $pad}]
        set tall $size
        if {$layer eq "metal2" && $metal2_height ne ""} {
            set tall [expr {min($size, max($half + 1, $metal2_height / 2))}]
        }
        shape $layer [expr {$x - $size}] [expr {$y - $tall}] [expr {$x + $size}] [expr {$y + $tall}]
    }
}

proc nookcell::via3_shape {x y} {
    foreach {layer size} {metal3 38 metal4 33 via3 32} {
        shape $layer [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
    }
}

# OUTPUT

# Saves the cell into build/mag, and unless only the .mag is asked for (a
# part placed in a larger cell), its GDS, LEF and flat copy.
proc nookcell::write {cell {views all}} {
    variable build
    foreach folder {mag gds lef flat} {
        file mkdir [file join $build $folder]
    }
    load $cell
    select top cell
    cellname filepath $cell [file normalize [file join $build mag]]
    save
    if {$views eq "mag"} {
        return
    }
    gds write [file normalize [file join $build gds $cell.gds]]
    lef write [file normalize [file join $build lef $cell.lef]]

    # The ring check reads a flat copy under the cell's own name.
    flatten ${cell}_flat
    load ${cell}_flat
    save [file normalize [file join $build flat $cell]]
    load $cell
}

source [file join [file dirname [info script]] .. bench common.tcl]

# The subcircuits of a SPICE file: a dict from each name to {ports {port
# ...} instances {{name master {net ...}} ...}}, the parameters of an
# instance left out. A line inside a subcircuit other than an X line is
# refused.
proc nookcell::read_subckts {path} {
    try {
        set subckts [bench::read_spice $path]
    } trap {BENCH REFUSED} {message} {
        error "nookcell: $message"
    }
    set result [dict create]
    dict for {name subckt} $subckts {
        foreach parasitic [dict get $subckt parasitics] {
            error "nookcell: [lindex $parasitic 4]: not an instance"
        }
        set instances [lmap instance [dict get $subckt instances] {
            lassign $instance instance_name nodes master
            list $instance_name $master $nodes
        }]
        dict set result $name [dict create ports [dict get $subckt ports] instances $instances]
    }
    return $result
}

# PRIMITIVE FAMILIES

apply {{folder} {
    foreach family {guard_ring mos resistor pnp mim switch inverter diode compose} {
        uplevel #0 [list source [file join $folder $family.tcl]]
    }
}} [file join [file dirname [file normalize [info script]]] nookcell]
