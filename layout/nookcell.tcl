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
    variable paint_order {nwell ndiff pdiff ndiffres poly nmoslvt pmoslvt xpolyres locali
                          metal1 metal2 metal3 mimcap metal4 metal5 ndc pdc pc xpc viali
                          via1 via2 via3 mimcc via4}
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

# COMPOSITION

namespace eval nookcell {
    variable part_gap 1.50       ;# between placed parts, nwell.2a asks 1.27
    variable track_pitch 0.80    ;# met3 tracks under the parts
    variable column_pitch 0.70   ;# met4 drops from the pins, 0.3 um apart at their met3 pads
}

proc nookcell::via3_shape {x y} {
    foreach {layer size} {metal3 38 metal4 33 via3 32} {
        shape $layer [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
    }
}

proc nookcell::narrower {first second} {
    expr {([lindex $first 6] - [lindex $first 4]) - ([lindex $second 6] - [lindex $second 4])}
}

# A free met4 column inside x0..x1, nearest the middle.
proc nookcell::free_column {x0 x1 used} {
    set pitch [steps column_pitch]
    set middle [expr {($x0 + $x1) / 2}]
    set reach [expr {max(0, ($x1 - $x0) / 2 - 40)}]
    for {set offset 0} {$offset <= $reach} {incr offset 10} {
        foreach column [list [expr {$middle - $offset}] [expr {$middle + $offset}]] {
            set clear 1
            foreach other $used {
                if {abs($column - $other) < $pitch} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                return $column
            }
        }
    }
    error "nookcell: no free met4 column between $x0 and $x1"
}

# Reads a cell that an earlier build saved into build/mag, and records its
# ports from the file for compose.
proc nookcell::load_part {cell} {
    variable build
    variable pins
    set path [file join $build mag $cell.mag]
    if {![file isfile $path]} {
        error "nookcell: no part $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    if {[lsearch -exact $lines "magscale 1 2"] < 0} {
        error "nookcell: $path is not in 0.005 um units"
    }
    dict set pins $cell {}
    set layer ""
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {$layer eq "metal4" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            dict lappend pins $cell [list "" metal4 $x0 $y0 $x1 $y1]
        }
    }
    foreach line $lines next [lrange $lines 1 end] {
        if {[regexp {^[rf]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer x0 y0 x1 y1 name]
            && [string match "port *" $next]} {
            dict lappend pins $cell [list $name $layer $x0 $y0 $x1 $y1]
        }
    }
    if {[llength [lsearch -all -exact -index 0 -not [dict get $pins $cell] ""]] == 0} {
        error "nookcell: $path has no port"
    }
    load [file normalize $path]
}

# Places parts left to right with their lower edges on one line and joins
# their pins. Each net of connections, {net {part pin ...}}, gets a met3
# track under the parts, in the order given, and each pin drops to it in
# met4 through a via stack at a column of its own. ports maps the nets to
# export to their use.
proc nookcell::compose {cell parts connections ports} {
    variable pins
    open_cell $cell
    set gap [steps part_gap]
    set x 0
    set offsets [dict create]
    foreach part $parts {
        load $part
        select top cell
        lassign [box values] bx0 by0 bx1 by1
        load $cell
        box values $x 0 $x 0
        getcell $part
        dict set offsets $part [list [expr {$x - $bx0}] [expr {-$by0}]]
        set x [expr {$x + $bx1 - $bx0 + $gap}]
    }
    select clear

    # Pins in the cell's coordinates; the narrowest choose their column first
    set joins [list]
    foreach connection $connections {
        lassign $connection net members
        foreach {part name} $members {
            set found [lsearch -all -inline -exact -index 0 [dict get $pins $part] $name]
            if {[llength $found] != 1} {
                error "nookcell: $part has [llength $found] pins named $name"
            }
            lassign [lindex $found 0] - layer x0 y0 x1 y1
            lassign [dict get $offsets $part] dx dy
            lappend joins [list $net $part $name $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] \
                               [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
        }
    }
    # met4 inside a part (a composed part's own drops) blocks its columns
    set columns [dict create]
    foreach part $parts {
        lassign [dict get $offsets $part] dx dy
        set index 0
        foreach item [dict get $pins $part] {
            lassign $item name layer x0 y0 x1 y1
            if {$name eq "" && $layer eq "metal4"} {
                dict set columns $part/metal4/[incr index] [expr {($x0 + $x1) / 2 + $dx}]
            }
        }
    }
    foreach join [lsort -command nookcell::narrower $joins] {
        lassign $join net part name layer x0 y0 x1 y1
        if {[catch {free_column $x0 $x1 [dict values $columns]} column]} {
            error "$column, for $part/$name"
        }
        dict set columns $part/$name $column
    }

    set tracks [dict create]
    set level -200
    foreach connection $connections {
        set net [lindex $connection 0]
        set xs [list]
        foreach join $joins {
            lassign $join join_net part name layer x0 y0 x1 y1
            if {$join_net ne $net} {
                continue
            }
            set column [dict get $columns $part/$name]
            lappend xs $column
            # A pad no taller than a met2 bus leaves no notch beside
            # the bus's own via1 pads
            set y [expr {$y1 - $y0 > 200 ? $y1 - 40 : ($y0 + $y1) / 2}]
            ::switch -- $layer {
                metal1 {via1_shape $column $y; via2_shape $column $y; via3_shape $column $y}
                metal2 {via2_shape $column $y [expr {$y1 - $y0}]; via3_shape $column $y}
                metal3 {via3_shape $column $y}
                default {error "nookcell: pin $part/$name on $layer cannot be joined"}
            }
            # met3.6 asks 0.24 um² of a lone pad
            if {$layer ne "metal3"} {
                shape metal3 [expr {$column - 38}] [expr {$y - 65}] [expr {$column + 38}] [expr {$y + 65}]
            }
            shape metal4 [expr {$column - 30}] [expr {$level - 33}] [expr {$column + 30}] [expr {$y + 33}]
            via3_shape $column $level
        }
        # a track of one pin still keeps met3.6
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 40}]
        set x1 [expr {max([tcl::mathfunc::max {*}$xs] + 40, $x0 + 160)}]
        set box [list $x0 [expr {$level - 40}] $x1 [expr {$level + 40}]]
        shape metal3 {*}$box
        dict set tracks $net $box
        set level [expr {$level - [steps track_pitch]}]
    }
    paint_shapes

    dict for {net use} $ports {
        pin_steps $net metal3 {*}[dict get $tracks $net] $use
    }
    return $offsets
}

# PRIMITIVE FAMILIES

apply {{folder} {
    foreach family {guard_ring mos resistor pnp mim switch} {
        uplevel #0 [list source [file join $folder $family.tcl]]
    }
}} [file join [file dirname [file normalize [info script]]] nookcell]
