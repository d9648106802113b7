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
    variable metal_space 0.30    ;# met3.2 and met4.2
    variable wide_space 0.28     ;# met1.3b and met2.3b, beside wide metal
    variable pin_reach 1.00      ;# how far a met1 or met2 pin may be lengthened to a free column
    variable shield_reach 1.50   ;# a shield track past the tracks it covers, at least
    variable tie_gap 0.40        ;# a shield's tie column clear of the tracks it covers
    variable upper_gap 3.00      ;# the first track above the parts over the tallest, clear of MiM plates
    variable plate_clear 1.34    ;# capm.2b_a keeps other met3 1.2 um from a MiM top plate grown by 0.14
    variable blocks [dict create] ;# cell to {layer x0 y0 x1 y1} in grid steps, what a join keeps clear of
    # Layers of a .mag and the metals they carry, with MiM top plates
    variable block_layers {
        metal1 metal1 viali metal1 metal2 metal2 via1 {metal1 metal2} via2 {metal2 metal3}
        metal3 metal3 via3 {metal3 metal4} metal4 metal4 mimcapcontact metal4 via4 metal4
        mimcap mimcap
    }
}

proc nookcell::via3_shape {x y} {
    foreach {layer size} {metal3 38 metal4 33 via3 32} {
        shape $layer [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
    }
}

proc nookcell::narrower {first second} {
    expr {([lindex $first 6] - [lindex $first 4]) - ([lindex $second 6] - [lindex $second 4])}
}

# The open x interval in which a shape x0..x1 with half width half, from
# y0 to y1, would come closer than distance to a rectangle; empty when the
# rectangle is that far away in y alone.
proc nookcell::keepout {rectangle half y0 y1 distance} {
    lassign $rectangle rx0 ry0 rx1 ry1
    set gap [expr {max($ry0 - $y1, $y0 - $ry1, 0)}]
    if {$gap >= $distance} {
        return {}
    }
    set reach [expr {sqrt(double($distance) * $distance - double($gap) * $gap) + $half}]
    return [list [expr {$rx0 - $reach}] [expr {$rx1 + $reach}]]
}

# The x intervals barred to a join's column by the shapes of its part. A
# met4 drop with pads of half width half runs from below the part up to
# top, and keeps the metal space from the edges of met4. With pitched set
# it also keeps the column pitch from the middle of every met4 shape, as
# from a drop. A met3 pad of half width 38 from pad_y0 to pad_y1, when the
# join has one, keeps the metal space from met3 and plate_clear from MiM
# top plates.
proc nookcell::barred {shapes half top {pad {}} {pitched 1}} {
    set pitch [steps column_pitch]
    set space [steps metal_space]
    set intervals [list]
    foreach item $shapes {
        lassign $item layer x0 y0 x1 y1
        set rectangle [list $x0 $y0 $x1 $y1]
        ::switch -- $layer {
            metal4 {
                if {$y0 < $top + $space} {
                    if {$pitched} {
                        set middle [expr {($x0 + $x1) / 2}]
                        lappend intervals [list [expr {$middle - $pitch}] [expr {$middle + $pitch}]]
                    }
                    lappend intervals [keepout $rectangle $half -1e9 $top $space]
                }
            }
            metal3 {
                if {[llength $pad] > 0} {
                    lappend intervals [keepout $rectangle 38 {*}$pad $space]
                }
            }
            mimcap {
                if {[llength $pad] > 0} {
                    lappend intervals [keepout $rectangle 38 {*}$pad [steps plate_clear]]
                }
            }
        }
    }
    return [lsearch -all -inline -not -exact $intervals {}]
}

# A free met4 column inside x0..x1, at least inset from both ends and
# nearest the middle, that keeps the pitch and the metal space from the
# columns in used ({x half} each), lies in no barred interval and, when
# accept is given, is one that the command prefix accept takes. Of two
# columns as near the middle, the left one is taken, or the right one with
# side set to right, as for a mirrored part.
proc nookcell::free_column {x0 x1 used {half 33} {barred {}} {inset 40} {accept {}} {side left}} {
    set pitch [steps column_pitch]
    set space [steps metal_space]
    set middle [expr {($x0 + $x1) / 2}]
    set reach [expr {max(0, ($x1 - $x0) / 2 - $inset)}]
    set sign [expr {$side eq "right" ? -1 : 1}]
    for {set offset 0} {$offset <= $reach} {incr offset 10} {
        foreach column [list [expr {$middle - $sign * $offset}] [expr {$middle + $sign * $offset}]] {
            set clear 1
            foreach other $used {
                lassign $other x other_half
                if {abs($column - $x) < max($pitch, $half + $other_half + $space)} {
                    set clear 0
                    break
                }
            }
            foreach interval $barred {
                lassign $interval low high
                if {$column > $low && $column < $high} {
                    set clear 0
                    break
                }
            }
            if {$clear && ($accept eq "" || [{*}$accept $column])} {
                return $column
            }
        }
    }
    error "nookcell: no free met4 column between $x0 and $x1"
}

# The columns in used ({x half net} each) as a new column of net with half
# width half must see them, so that it keeps the clearance in clears (net
# to steps) between a net that has one and a net that has none. The larger
# clearance counts, but no more than limit steps, and the met4 space is
# kept in any case.
proc nookcell::widened {used half net clears {limit ""}} {
    set space [steps metal_space]
    set own [expr {[dict exists $clears $net] ? [dict get $clears $net] : 0}]
    set pool [list]
    foreach other $used {
        lassign $other x other_half other_net
        set theirs [expr {[dict exists $clears $other_net] ? [dict get $clears $other_net] : 0}]
        if {($own > 0) != ($theirs > 0)} {
            set clearance [expr {max($own, $theirs)}]
            if {$limit ne ""} {
                set clearance [expr {min($clearance, $limit)}]
            }
            set other_half [expr {max($other_half, $clearance - $half - $space)}]
        }
        lappend pool [list $x $other_half $other_net]
    }
    return $pool
}

# The pools of columns that a new column tries in turn: the clearances of
# widened cut by 20 steps at a time down to the column pitch, then used
# itself.
proc nookcell::column_pools {used half net clears} {
    set pitch [steps column_pitch]
    set most 0
    dict for {name clearance} $clears {
        set most [expr {max($most, $clearance)}]
    }
    set pools [list]
    for {set limit $most} {$limit > $pitch} {incr limit -20} {
        set pool [widened $used $half $net $clears $limit]
        if {$pool ne $used && $pool ni $pools} {
            lappend pools $pool
        }
    }
    lappend pools $used
    return $pools
}

# The part of x0..x1 centred on target, in which free_column looks about
# target first, or nothing when there is no target or it lies outside.
proc nookcell::centred {x0 x1 target} {
    if {$target eq "" || $target <= $x0 || $target >= $x1} {
        return {}
    }
    set reach [expr {min($target - $x0, $x1 - $target)}]
    return [list [expr {$target - $reach}] [expr {$target + $reach}]]
}

# Whether lengthening the pin x0 y0 x1 y1 on its layer out to a via pad at
# column keeps the wide-metal space from every shape on that layer that
# does not touch the pin.
proc nookcell::lengthening_clear {shapes layer pin column} {
    lassign $pin x0 y0 x1 y1
    set box [list [expr {min($x0, $column - 23)}] $y0 [expr {max($x1, $column + 23)}] $y1]
    set space [steps wide_space]
    foreach item $shapes {
        lassign $item shape_layer sx0 sy0 sx1 sy1
        if {$shape_layer ne $layer || ($sx0 <= $x1 && $sx1 >= $x0 && $sy0 <= $y1 && $sy1 >= $y0)} {
            continue
        }
        set gap_x [expr {max($sx0 - [lindex $box 2], [lindex $box 0] - $sx1, 0)}]
        set gap_y [expr {max($sy0 - $y1, $y0 - $sy1, 0)}]
        if {hypot($gap_x, $gap_y) < $space} {
            return 0
        }
    }
    return 1
}

# Applies a Magic transform {a b c d e f} to a box.
proc nookcell::transform_box {transform box} {
    lassign $transform a b c d e f
    lassign $box x0 y0 x1 y1
    set xs [list [expr {$a * $x0 + $b * $y0 + $c}] [expr {$a * $x1 + $b * $y1 + $c}]]
    set ys [list [expr {$d * $x0 + $e * $y0 + $f}] [expr {$d * $x1 + $e * $y1 + $f}]]
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# The shapes of a saved cell on the layers in block_layers, with those of
# its subcells, which are read from the same folder, in the cell's own
# coordinates: a list of {layer x0 y0 x1 y1}.
proc nookcell::mag_shapes {path} {
    variable block_layers
    if {![file isfile $path]} {
        error "nookcell: no part $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set shapes [list]
    set layer ""
    set use ""
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[regexp {^use (\S+)} $line -> use]} {
            continue
        }
        if {$use ne "" && [string match "transform *" $line]} {
            set transform [lrange $line 1 end]
            if {[llength $transform] != 6 || ![string is list $transform]
                || [lsearch -not -regexp $transform {^-?\d+$}] >= 0} {
                error "nookcell: $path: cannot read '$line'"
            }
            foreach item [mag_shapes [file join [file dirname $path] $use.mag]] {
                lassign $item name x0 y0 x1 y1
                lappend shapes [list $name {*}[transform_box $transform [list $x0 $y0 $x1 $y1]]]
            }
            set use ""
            continue
        }
        if {[dict exists $block_layers $layer] && [string match "rect *" $line]} {
            if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
                error "nookcell: $path: cannot read '$line'"
            }
            foreach name [dict get $block_layers $layer] {
                lappend shapes [list $name $x0 $y0 $x1 $y1]
            }
        }
    }
    if {$use ne ""} {
        error "nookcell: $path: no transform for the use of $use"
    }
    return $shapes
}

# Reads a cell that an earlier build saved into build/mag, and records its
# ports from the file and the shapes that its joins keep clear of.
proc nookcell::load_part {cell} {
    variable build
    variable pins
    variable blocks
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
    foreach line $lines next [lrange $lines 1 end] {
        if {[regexp {^[rf]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer x0 y0 x1 y1 name]
            && [string match "port *" $next]} {
            dict lappend pins $cell [list $name $layer $x0 $y0 $x1 $y1]
        }
    }
    if {[llength [dict get $pins $cell]] == 0} {
        error "nookcell: $path has no port"
    }
    dict set blocks $cell [mag_shapes $path]
    load [file normalize $path]
}

# The x extent of each track, from a list of {net columns span side}, one
# for each track in order, side being lower (the default) or upper. A track
# with columns reaches 40 steps past its outermost columns and is at least
# 160 steps long. A track with a span, a list of nets, reaches over the
# tracks with columns of those nets on its side as well, so that the tracks
# of a matched pair can be made alike. A track without columns is a shield,
# which reaches over exactly the tracks of its span.
proc nookcell::track_spans {entries} {
    set items [list]
    foreach entry $entries {
        lassign $entry net xs span side
        lappend items [list $net $xs $span [expr {$side eq "" ? "lower" : $side}]]
    }
    set boxes [list]
    set pinned [dict create]
    set index 0
    foreach item $items {
        lassign $item net xs span side
        if {[llength $xs] > 0} {
            if {[dict exists $pinned [list $net $side]]} {
                error "nookcell: $net has two tracks with pins on the $side side"
            }
            dict set pinned [list $net $side] $index
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - 40}]
            lappend boxes [list $x0 [expr {max([tcl::mathfunc::max {*}$xs] + 40, $x0 + 160)}]]
        } elseif {[llength $span] == 0} {
            error "nookcell: a second track of $net joins no pin and covers no track"
        } else {
            lappend boxes {}
        }
        incr index
    }
    foreach item $items {
        lassign $item net xs span side
        foreach name $span {
            if {![dict exists $pinned [list $name $side]]} {
                error "nookcell: a track of $net reaches over $name, which has no track on the $side side"
            }
        }
        if {[llength $xs] == 0 && ![dict exists $pinned [list $net $side]]} {
            error "nookcell: a shield of $net has no track of its net to tie to"
        }
    }

    # Spans of spans, until none grows
    set grown 1
    while {$grown} {
        set grown 0
        set index 0
        foreach item $items box $boxes {
            lassign $item net xs span side
            if {[llength $xs] > 0} {
                lassign $box x0 x1
                foreach name $span {
                    lassign [lindex $boxes [dict get $pinned [list $name $side]]] other0 other1
                    set x0 [expr {min($x0, $other0)}]
                    set x1 [expr {max($x1, $other1)}]
                }
                if {[list $x0 $x1] ne $box} {
                    lset boxes $index [list $x0 $x1]
                    set grown 1
                }
            }
            incr index
        }
    }

    set index 0
    foreach item $items {
        lassign $item net xs span side
        if {[llength $xs] == 0} {
            set covered [lmap name $span {lindex $boxes [dict get $pinned [list $name $side]]}]
            lset boxes $index [list [tcl::mathfunc::min {*}[lmap box $covered {lindex $box 0}]] \
                                   [tcl::mathfunc::max {*}[lmap box $covered {lindex $box 1}]]]
        }
        incr index
    }
    return $boxes
}

# The first column from start onwards in steps of step (negative to go
# left) that keeps the pitch and the metal space from the columns in used,
# for a met4 tie of half width half. Gives up after reach steps.
proc nookcell::tie_column {start step used {half 33} {reach 2000}} {
    set pitch [steps column_pitch]
    set space [steps metal_space]
    for {set column $start} {abs($column - $start) <= $reach} {incr column $step} {
        set clear 1
        foreach other $used {
            lassign $other x other_half
            if {abs($column - $x) < max($pitch, $half + $other_half + $space)} {
                set clear 0
                break
            }
        }
        if {$clear} {
            return $column
        }
    }
    error "nookcell: no free met4 column within $reach steps of $start"
}

# The nearest track of a net to a shield at level, as {level x0 x1}, from
# tracks, a list of {net level x0 x1}. A track that reaches column is taken
# before one that does not, which the tie then lengthens.
proc nookcell::nearest_track {tracks net level column} {
    set best ""
    foreach track $tracks {
        lassign $track name other x0 x1
        if {$name ne $net || $other == $level} {
            continue
        }
        set reaches [expr {$column - 38 >= $x0 && $column + 38 <= $x1}]
        set key [list [expr {!$reaches}] [expr {abs($other - $level)}]]
        if {$best eq "" || [lindex $key 0] < [lindex $best_key 0]
            || ([lindex $key 0] == [lindex $best_key 0] && [lindex $key 1] < [lindex $best_key 1])} {
            set best [list $other $x0 $x1]
            set best_key $key
        }
    }
    if {$best eq ""} {
        error "nookcell: no other track of $net to tie the shield at $level"
    }
    return $best
}

# A part's box x0 y0 x1 y1 where the part is placed with offset {dx dy},
# or {dx dy -1} where it is mirrored left to right before the shift, or
# {dx dy flip -1} where it is also turned upside down, flip being 1 or -1.
proc nookcell::placed_box {offset box} {
    lassign $offset dx dy flip turn
    lassign $box x0 y0 x1 y1
    if {$flip eq "-1"} {
        lassign [list [expr {-$x1}] [expr {-$x0}]] x0 x1
    }
    if {$turn eq "-1"} {
        lassign [list [expr {-$y1}] [expr {-$y0}]] y0 y1
    }
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# The level of each track from the sides of the tracks in order: below the
# parts from 1 um under their lower edge down, above them from upper_gap
# over top up, both at the track pitch.
proc nookcell::track_levels {sides top} {
    set pitch [steps track_pitch]
    set levels [list]
    set below -200
    set above [expr {$top + [steps upper_gap]}]
    foreach side $sides {
        if {$side eq "upper"} {
            lappend levels $above
            incr above $pitch
        } else {
            lappend levels $below
            incr below -$pitch
        }
    }
    return $levels
}

# The height at which a join reaches a pin from y0 to y1 on layer. A met5
# pin is reached beyond its edge that faces the track, the lower edge or,
# for a track above the parts or a part turned upside down, the upper one.
# A pin taller than 1 um is reached 0.2 um inside the end that was its
# upper end as the part was drawn, or its lower end with end lower, which
# does not apply to a track above the parts.
proc nookcell::join_height {layer y0 y1 upper turned end} {
    if {$layer eq "metal5"} {
        return [expr {$upper || $turned ? $y1 + 118 : $y0 - 118}]
    }
    # A pad no taller than a met2 bus leaves no notch beside the bus's own
    # via1 pads
    if {$y1 - $y0 <= 200} {
        return [expr {($y0 + $y1) / 2}]
    }
    set lower [expr {$end eq "lower" && !$upper}]
    if {$turned} {
        return [expr {$lower ? $y1 - 40 : $y0 + 40}]
    }
    return [expr {$lower ? $y0 + 40 : $y1 - 40}]
}

# Places one part of compose with its left edge at x, and its lower edge
# on y, or its upper edge there for a part placed below. Records its offset,
# master and box in the caller's offsets, cells and placed, and returns the
# x at which the next part of its row starts and its box.
proc nookcell::place_part {cell part x y} {
    upvar offsets offsets cells cells placed placed
    lassign $part name master placing
    if {$master eq ""} {
        set master $name
    }
    if {[dict exists $offsets $name]} {
        error "nookcell: part $name is placed twice"
    }
    set mirror 0
    set below 0
    dict for {key value} $placing {
        ::switch -- $key {
            mirror - below {
                if {$value ni {0 1}} {
                    error "nookcell: $key of part $name must be 0 or 1, got '$value'"
                }
                set $key $value
            }
            space {
                set x [expr {$x + [units $value "space before $name"]}]
            }
            default {error "nookcell: part $name has an unknown placing $key"}
        }
    }
    load $master
    select top cell
    lassign [box values] bx0 by0 bx1 by1
    load $cell
    set height [expr {$by1 - $by0}]
    set low [expr {$below ? $y - $height : $y}]
    box values $x $low $x $low
    set dx [expr {$mirror ? $x + $bx1 : $x - $bx0}]
    if {$below} {
        getcell $master [expr {$mirror ? "180" : "v"}]
        dict set offsets $name [list $dx [expr {$y + $by0}] [expr {$mirror ? -1 : 1}] -1]
    } elseif {$mirror} {
        getcell $master h
        dict set offsets $name [list $dx [expr {$y - $by0}] -1]
    } else {
        getcell $master
        dict set offsets $name [list $dx [expr {$y - $by0}]]
    }
    dict set cells $name $master
    set box [list $x $low [expr {$x + $bx1 - $bx0}] [expr {$low + $height}]]
    dict set placed $name $box
    return [list [expr {$x + $bx1 - $bx0 + [steps part_gap]}] $box]
}

# Places parts left to right with their lower edges on one line and joins
# their pins. A part is a cell, or {instance cell} where one cell is placed
# more than once, or {instance cell placing}, where the dict placing may
# set mirror to 1 for a part mirrored left to right, space to the um left
# free before it over the part gap, and below to 1 for a part in a second
# row under the tracks, turned upside down so that the edge it was drawn
# with at the bottom faces them. Its pins rise to the tracks in met4, and
# mirror and space count along its own row. Each net of connections,
# {net {part pin ...}}, gets a met3 track under the parts, in the order
# given, and each pin drops to it in met4 through a via stack at a column
# of its own. A pin on met5 is joined by a via4 under its lower edge. ports
# maps the nets to export to their use.
#
# A connection may carry a third element, a dict of options:
#   span   nets whose tracks this one reaches over as well, so that the
#          tracks of two sides can be laid alike. A connection of a net
#          laid already, with no pins, is a shield track of that net over
#          exactly those tracks, tied at both ends to its net's nearest
#          track.
#   clear  um that other nets' drops keep from this net's drops where their
#          pins allow, by steps of 0.1 um down to the column pitch
#   at     um from the cell's origin in x nearest which the net's columns
#          are taken, in place of the middle of each pin that reaches over
#          it
#   straight
#          1 to take the columns of the net's wider pins at the column of
#          its narrowest, or as near it as they can, so that a drop and a
#          riser meet in one line over a track no longer than it must be
#   twin   a net, the other side of a pair, whose pins on each part this
#          net's drops reach as far as its own where they lie farther
#          from the track, so that the drops of the two sides are as long
#   end    lower to reach the net's tall pins at their lower end, nearest
#          the channel, instead of their upper end
#   depth  a net whose track the drops reach, past their own, so that the
#          drops of two sides are as long
#   side   upper to lay the track above the parts and join its pins from
#          their upper ends
#   link   {part before} or {part after}, for a track above the parts,
#          where a met4 riser beside that part joins it to the net's track
#          below the parts
proc nookcell::compose {cell parts connections ports} {
    variable pins
    variable blocks
    open_cell $cell

    # Options of each connection
    set sides [list]
    set clears [dict create]
    set ends [dict create]
    set straights [list]
    set ats [dict create]
    set twins [dict create]
    foreach connection $connections {
        lassign $connection net members options
        foreach key [dict keys $options] {
            if {$key ni {span clear at straight twin end depth side link}} {
                error "nookcell: the track of $net has an unknown option $key"
            }
        }
        set side [expr {[dict exists $options side] ? [dict get $options side] : "lower"}]
        if {$side ni {lower upper}} {
            error "nookcell: the track of $net lies on the lower or upper side, not '$side'"
        }
        if {[dict exists $options link] && $side ne "upper"} {
            error "nookcell: only a track above the parts links to its net's track below them"
        }
        if {[llength $members] == 0 && $side eq "upper"} {
            error "nookcell: a shield of $net cannot lie above the parts"
        }
        lappend sides $side
        if {[dict exists $options clear]} {
            dict set clears $net [units [dict get $options clear] "clear of $net"]
        }
        if {[dict exists $options at]} {
            dict set ats $net [units [dict get $options at] "x of $net"]
        }
        if {[dict exists $options twin]} {
            dict set twins $net [dict get $options twin]
            dict set twins [dict get $options twin] $net
        }
        if {[dict exists $options straight]} {
            if {[dict get $options straight] ni {0 1}} {
                error "nookcell: straight of $net must be 0 or 1, got '[dict get $options straight]'"
            }
            if {[dict get $options straight]} {
                lappend straights $net
            }
        }
        if {[dict exists $options end]} {
            if {[dict get $options end] ni {lower upper}} {
                error "nookcell: the end of $net's pins must be lower or upper, got '[dict get $options end]'"
            }
            dict set ends $net [dict get $options end]
        }
    }

    # Parts, the second row once the depth of the tracks is known
    set offsets [dict create]
    set cells [dict create]
    set placed [dict create]
    set before [dict create]
    set after [dict create]
    set top 0
    set lowered [list]
    set x 0
    set previous ""
    foreach part $parts {
        lassign $part name master placing
        if {[dict exists $placing below] && [dict get $placing below] eq "1"} {
            lappend lowered $part
            continue
        }
        lassign [place_part $cell $part $x 0] x box
        lassign $box - - - top_y
        set top [expr {max($top, $top_y)}]
        dict set before $name $previous
        if {$previous ne ""} {
            dict set after $previous $name
        }
        set previous $name
    }
    set track_levels [track_levels $sides $top]
    set floor -40
    foreach level $track_levels side $sides {
        if {$side eq "lower"} {
            set floor [expr {min($floor, $level)}]
        }
    }
    set floor [expr {$floor - 200}]
    set x 0
    foreach part $lowered {
        lassign [place_part $cell $part $x $floor] x
    }
    select clear

    # Pins in the cell's coordinates; the narrowest choose their column first
    set joins [list]
    set index 0
    foreach connection $connections {
        lassign $connection net members options
        foreach {part name} $members {
            if {![dict exists $cells $part]} {
                error "nookcell: $net names $part, which is not placed"
            }
            set found [lsearch -all -inline -exact -index 0 [dict get $pins [dict get $cells $part]] $name]
            if {[llength $found] != 1} {
                error "nookcell: $part has [llength $found] pins named $name"
            }
            lassign [lindex $found 0] - layer x0 y0 x1 y1
            lappend joins [list $net $part $name $layer \
                               {*}[placed_box [dict get $offsets $part] [list $x0 $y0 $x1 $y1]] $index]
        }
        incr index
    }
    set shapes [dict create]
    dict for {part master} $cells {
        set offset [dict get $offsets $part]
        set moved [list]
        if {[dict exists $blocks $master]} {
            foreach item [dict get $blocks $master] {
                lappend moved [list [lindex $item 0] {*}[placed_box $offset [lrange $item 1 4]]]
            }
        }
        dict set shapes $part $moved
    }
    set columns [dict create]
    set levels [dict create]
    set fars [dict create]
    set used [list]
    foreach join [lsort -command nookcell::narrower $joins] {
        lassign $join net part name layer x0 y0 x1 y1 index
        set upper [expr {[lindex $sides $index] eq "upper"}]
        lassign [dict get $offsets $part] - - flip turn
        set turned [expr {$turn eq "-1"}]
        if {$upper && $turned} {
            error "nookcell: $part lies below the tracks and cannot join the track of $net above the parts"
        }
        set rising [expr {$upper || $turned}]
        set end [expr {[dict exists $ends $net] ? [dict get $ends $net] : "upper"}]
        set y [join_height $layer $y0 $y1 $upper $turned $end]
        # A join reaches past its pin as far as its twin's pin on the same
        # part lies from the track
        set far $y
        if {[dict exists $twins $net]} {
            set twin [dict get $twins $net]
            set twin_end [expr {[dict exists $ends $twin] ? [dict get $ends $twin] : "upper"}]
            foreach other $joins {
                lassign $other other_net other_part - other_layer - other_y0 - other_y1
                if {$other_net eq $twin && $other_part eq $part} {
                    set beyond [join_height $other_layer $other_y0 $other_y1 $upper $turned $twin_end]
                    set far [expr {$rising ? min($y, $beyond) : max($y, $beyond)}]
                    break
                }
            }
        }
        set half 33
        set inset 40
        set pad [list [expr {$y - 65}] [expr {$y + 65}]]
        ::switch -- $layer {
            metal3 {set pad {}}
            metal5 {
                set half 118
                set inset 160
                set pad {}
            }
        }
        set prefer [expr {$flip eq "-1" ? "right" : "left"}]

        # A riser is a drop seen upside down. met4 that ends on a met3 pin
        # from the side away from its track is the part's own drop to it,
        # and a column there continues it towards the track.
        set nearby [list]
        set own [list]
        set pin_y [expr {$rising ? [list [expr {-$y1}] [expr {-$y0}]] : [list $y0 $y1]}]
        foreach item [dict get $shapes $part] {
            lassign $item shape_layer sx0 sy0 sx1 sy1
            if {$sx1 <= $x0 - 1000 || $sx0 >= $x1 + 1000} {
                continue
            }
            if {$rising} {
                lassign [list [expr {-$sy1}] [expr {-$sy0}]] sy0 sy1
            }
            set item [list $shape_layer $sx0 $sy0 $sx1 $sy1]
            if {!$upper && $layer eq "metal3" && $shape_layer eq "metal4" && $sx0 < $x1 && $sx1 > $x0
                && $sy0 >= [lindex $pin_y 0] && $sy0 <= [lindex $pin_y 1]} {
                lappend own $item
            } else {
                lappend nearby $item
            }
        }
        set reach_y [expr {$rising ? -$y : $y}]
        set reach_top [expr {($rising ? -$far : $far) + $half}]
        if {[llength $pad] > 0} {
            set pad [list [expr {$reach_y - 65}] [expr {$reach_y + 65}]]
        }
        set barred [barred $nearby $half $reach_top $pad 0]
        set owned [barred [concat $nearby $own] $half $reach_top $pad]
        set target ""
        if {[dict exists $ats $net]} {
            set target [dict get $ats $net]
        } elseif {$net in $straights} {
            set taken [dict keys $columns $index/*]
            if {[llength $taken] > 0} {
                set target [dict get $columns [lindex $taken 0]]
            }
        }
        foreach pool [column_pools $used $half $net $clears] {
            set failed [catch {
                # Columns are looked for first about the net's x, or about
                # the column of a straight net's narrowest pin, which the
                # net's other columns may share
                set column ""
                set around [centred $x0 $x1 $target]
                if {[llength $around] > 0} {
                    set others [lsearch -all -inline -not -exact -index 2 $pool $net]
                    if {[catch {free_column {*}$around $others $half $owned $inset {} $prefer} column]} {
                        set column ""
                    }
                }
                if {$column eq "" && [catch {free_column $x0 $x1 $pool $half $owned $inset {} $prefer} column]} {
                    set message $column
                    set column ""
                    foreach item $own {
                        lassign $item - sx0 - sx1
                        if {$sx1 - $sx0 >= 60 && ![catch {
                            free_column $sx0 $sx1 $pool $half $barred [expr {($sx1 - $sx0) / 2}] {} $prefer
                        } column]} {
                            break
                        }
                        set column ""
                    }
                    # A short met1 or met2 pin, such as a bus of one line or the
                    # gate bus of two fingers, may be lengthened at its own height
                    set reach [steps pin_reach]
                    if {$column eq "" && ($layer ni {metal1 metal2} || [catch {
                        free_column [expr {$x0 - $reach}] [expr {$x1 + $reach}] $pool $half $barred $inset \
                            [list nookcell::lengthening_clear $nearby $layer [list $x0 $y0 $x1 $y1]] $prefer
                    } column])} {
                        error "$message, for $part/$name"
                    }
                }
                set column
            } column]
            if {!$failed} {
                break
            }
        }
        if {$failed} {
            error $column
        }
        dict set columns $index/$part/$name $column
        dict set levels $index/$part/$name $y
        dict set fars $index/$part/$name $far
        lappend used [list $column $half $net]
    }

    # Links between a net's tracks above and below the parts, each in the
    # space before or after its part, as near that part as the pitch allows
    set links [dict create]
    set index 0
    foreach connection $connections {
        lassign $connection net members options
        if {[dict exists $options link]} {
            lassign [dict get $options link] part where
            if {$where eq ""} {
                set where before
            }
            if {![dict exists $placed $part]} {
                error "nookcell: the link of $net names $part, which is not placed"
            }
            if {![dict exists $before $part]} {
                error "nookcell: the link of $net names $part, which lies below the tracks"
            }
            if {$where ni {before after}} {
                error "nookcell: the link of $net stands before or after $part, not '$where'"
            }
            set lower ""
            set other_index 0
            foreach other $connections other_side $sides {
                if {[lindex $other 0] eq $net && $other_side eq "lower" && [llength [lindex $other 1]] > 0} {
                    set lower $other_index
                }
                incr other_index
            }
            if {$lower eq ""} {
                error "nookcell: the link of $net finds no track of it below the parts"
            }
            lassign [dict get $placed $part] part_x0 - part_x1
            if {$where eq "before"} {
                set neighbour [dict get $before $part]
                set limit [expr {$neighbour eq "" ? -1e9 : [lindex [dict get $placed $neighbour] 2] + 150}]
                set column [tie_column [expr {$part_x0 - 150}] -10 $used]
                set room [expr {$column >= $limit}]
            } else {
                set neighbour [expr {[dict exists $after $part] ? [dict get $after $part] : ""}]
                set limit [expr {$neighbour eq "" ? 1e9 : [lindex [dict get $placed $neighbour] 0] - 150}]
                set column [tie_column [expr {$part_x1 + 150}] 10 $used]
                set room [expr {$column <= $limit}]
            }
            if {!$room} {
                error "nookcell: no room for the link of $net $where $part"
            }
            dict set links $index [list $column $lower]
            lappend used [list $column 33 $net]
        }
        incr index
    }

    # Tracks, each with its level and extent
    set entries [list]
    set index 0
    foreach connection $connections side $sides {
        lassign $connection net members options
        set xs [list]
        foreach join $joins {
            if {[lindex $join 8] == $index} {
                lappend xs [dict get $columns $index/[lindex $join 1]/[lindex $join 2]]
            }
        }
        dict for {link plan} $links {
            lassign $plan column lower
            if {$link == $index || $lower == $index} {
                lappend xs $column
            }
        }
        set span [expr {[dict exists $options span] ? [dict get $options span] : {}}]
        lappend entries [list $net $xs $span $side]
        incr index
    }
    set spans [track_spans $entries]

    set depths [dict create]
    foreach entry $entries level $track_levels {
        lassign $entry net xs - side
        if {[llength $xs] > 0} {
            dict set depths [list $net $side] $level
        }
    }
    set tracks [dict create]
    set laid [list]
    set index 0
    foreach entry $entries connection $connections level $track_levels {
        lassign $entry net xs - side
        set upper [expr {$side eq "upper"}]
        set reach $level
        set options [lindex $connection 2]
        if {[dict exists $options depth]} {
            set deep [dict get $options depth]
            if {![dict exists $depths [list $deep $side]]} {
                error "nookcell: the drops of $net reach to $deep, which has no track on the $side side"
            }
            set reach [dict get $depths [list $deep $side]]
        }
        foreach join $joins {
            lassign $join join_net part name layer x0 y0 x1 y1 join_index
            if {$join_index != $index} {
                continue
            }
            set column [dict get $columns $index/$part/$name]
            set y [dict get $levels $index/$part/$name]
            set far [dict get $fars $index/$part/$name]
            set rising [expr {$upper || [lindex [dict get $offsets $part] 3] eq "-1"}]
            if {$layer in {metal1 metal2} && ($column - 23 < $x0 || $column + 23 > $x1)} {
                shape $layer [expr {min($x0, $column - 23)}] $y0 [expr {max($x1, $column + 23)}] $y1
            }
            ::switch -- $layer {
                metal1 {via1_shape $column $y; via2_shape $column $y; via3_shape $column $y}
                metal2 {
                    via2_shape $column $y [expr {$y1 - $y0}]
                    via3_shape $column $y
                }
                metal3 {via3_shape $column $y}
                metal5 {
                    # The via4 sits beyond the pin's edge, its met4 edge at
                    # the pin's, in a met5 tab 1.6 um wide (met5.1)
                    if {$rising} {
                        shape metal5 [expr {$column - 160}] $y1 [expr {$column + 160}] [expr {$y + 142}]
                    } else {
                        shape metal5 [expr {$column - 160}] [expr {$y - 142}] [expr {$column + 160}] $y0
                    }
                    shape via4 [expr {$column - 118}] [expr {$y - 118}] [expr {$column + 118}] [expr {$y + 118}]
                    shape metal4 [expr {$column - 118}] [expr {$y - 118}] [expr {$column + 118}] [expr {$y + 118}]
                }
                default {error "nookcell: pin $part/$name on $layer cannot be joined"}
            }
            # met3.6 asks 0.24 um² of a lone pad
            if {$layer in {metal1 metal2}} {
                shape metal3 [expr {$column - 38}] [expr {$y - 65}] [expr {$column + 38}] [expr {$y + 65}]
            }
            if {$rising} {
                shape metal4 [expr {$column - 30}] [expr {$far - 33}] \
                    [expr {$column + 30}] [expr {max($level, $reach) + 33}]
            } else {
                shape metal4 [expr {$column - 30}] [expr {min($level, $reach) - 33}] \
                    [expr {$column + 30}] [expr {$far + 33}]
            }
            via3_shape $column $level
        }
        if {[dict exists $links $index]} {
            lassign [dict get $links $index] column lower
            set other [lindex $track_levels $lower]
            shape metal4 [expr {$column - 30}] [expr {$other - 33}] [expr {$column + 30}] [expr {$level + 33}]
            via3_shape $column $level
            via3_shape $column $other
        }
        if {[llength $xs] > 0} {
            # a track of one pin still keeps met3.6
            lassign [lindex $spans $index] x0 x1
            set box [list $x0 [expr {$level - 40}] $x1 [expr {$level + 40}]]
            shape metal3 {*}$box
            if {!$upper} {
                dict set tracks $net $box
                lappend laid [list $net $level $x0 $x1]
            }
        }
        incr index
    }

    # Shields, each tied at both ends to the nearest track of its net
    set index 0
    foreach entry $entries level $track_levels {
        lassign $entry net xs
        if {[llength $xs] == 0} {
            lassign [lindex $spans $index] x0 x1
            # A tie keeps the clearances of other nets' drops, so that it
            # shields no drop of a clear net on one side only
            set gap [steps tie_gap]
            set pool [lindex [column_pools $used 33 $net $clears] 0]
            set left [tie_column [expr {$x0 - $gap}] -10 $pool]
            set right [tie_column [expr {$x1 + $gap}] 10 $pool]
            set reach [steps shield_reach]
            set x0 [expr {min($x0 - $reach, $left - 40)}]
            set x1 [expr {max($x1 + $reach, $right + 40)}]
            shape metal3 $x0 [expr {$level - 40}] $x1 [expr {$level + 40}]
            lappend laid [list $net $level $x0 $x1]
            foreach column [list $left $right] {
                lassign [nearest_track $laid $net $level $column] other other0 other1
                if {$column - 40 < $other0 || $column + 40 > $other1} {
                    shape metal3 [expr {min($other0, $column - 40)}] [expr {$other - 40}] \
                        [expr {max($other1, $column + 40)}] [expr {$other + 40}]
                }
                shape metal4 [expr {$column - 30}] [expr {min($level, $other) - 33}] \
                    [expr {$column + 30}] [expr {max($level, $other) + 33}]
                via3_shape $column $level
                via3_shape $column $other
                lappend used [list $column 33 $net]
            }
        }
        incr index
    }
    paint_shapes

    dict for {net use} $ports {
        pin_steps $net metal3 {*}[dict get $tracks $net] $use
    }
    return $offsets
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

# Joins for compose of a cell as its netlist in folder reads, each part
# named as its instance and its pins from the part's own netlist. Returns
# the parts as {instance master}, the connections with the nets in first
# ahead and the rest as they appear, and the ports with their use (VDD
# power, VSS ground). An item of first may be {net options}, where options
# go to compose with the net's track. A net named again in first gets a
# second track there: with parts in its options, a list of instances, the
# net's pins on those instances move to it, and without, it is a shield,
# which must have a span.
proc nookcell::netlist_joins {folder cell first} {
    set subckts [read_subckts [file join $folder $cell.spice]]
    if {![dict exists $subckts $cell]} {
        error "nookcell: [file join $folder $cell.spice] has no subcircuit $cell"
    }
    set parts [list]
    set members [dict create]
    set options [dict create]
    set order [list]
    foreach item $first {
        lassign $item net settings
        if {[dict exists $members $net]} {
            if {![dict exists $settings span] && ![dict exists $settings parts]} {
                error "nookcell: $net is asked for twice, and its second track covers no track"
            }
            lappend order [list $net {} $settings]
            continue
        }
        dict set members $net {}
        dict set options $net $settings
        lappend order $net
    }
    foreach instance [dict get $subckts $cell instances] {
        lassign $instance name master nets
        if {[string match sky130_* $master]} {
            error "nookcell: $name is a device of the kit, not a part"
        }
        set ports [dict get [read_subckts [file join $folder $master.spice]] $master ports]
        if {[llength $ports] != [llength $nets]} {
            error "nookcell: $name has [llength $nets] nets and $master [llength $ports] ports"
        }
        lappend parts [list $name $master]
        foreach net $nets port $ports {
            dict lappend members $net $name $port
        }
    }
    dict for {net pins} $members {
        if {[llength $pins] == 0} {
            error "nookcell: $cell has no net $net"
        }
        if {$net ni $order} {
            lappend order $net
        }
    }
    # Pins that a second track of a net takes from its first
    set moved [dict create]
    set position 0
    foreach item $order {
        if {[llength $item] == 3} {
            lassign $item net - settings
            set taken [list]
            if {[dict exists $settings parts]} {
                set kept [list]
                set found [list]
                foreach {part pin} [dict get $members $net] {
                    if {$part in [dict get $settings parts]} {
                        lappend taken $part $pin
                        lappend found $part
                    } else {
                        lappend kept $part $pin
                    }
                }
                foreach part [dict get $settings parts] {
                    if {$part ni $found} {
                        error "nookcell: $part has no pin on $net"
                    }
                }
                dict set members $net $kept
            }
            dict set moved $position $taken
        }
        incr position
    }
    set connections [list]
    set position 0
    foreach item $order {
        if {[llength $item] == 3} {
            lassign $item net - settings
            lappend connections [list $net [dict get $moved $position] [dict remove $settings parts]]
        } elseif {[dict exists $options $item] && [dict size [dict get $options $item]] > 0} {
            lappend connections [list $item [dict get $members $item] [dict get $options $item]]
        } else {
            lappend connections [list $item [dict get $members $item]]
        }
        incr position
    }
    set ports [dict create]
    foreach port [dict get $subckts $cell ports] {
        if {![dict exists $members $port]} {
            error "nookcell: port $port of $cell reaches no instance"
        }
        set uses {VDD power VSS ground}
        dict set ports $port [expr {[dict exists $uses $port] ? [dict get $uses $port] : "signal"}]
    }
    return [list $parts $connections $ports]
}

# PRIMITIVE FAMILIES

apply {{folder} {
    foreach family {guard_ring mos resistor pnp mim switch inverter diode} {
        uplevel #0 [list source [file join $folder $family.tcl]]
    }
}} [file join [file dirname [file normalize [info script]]] nookcell]
