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

# COLUMNS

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

# The x intervals barred to a column of half width half from y0 to y1 by
# the shapes of parts it passes over: met4 and MiM top plates that it
# would come within the metal space of. A met3 pad from pad_y0 to pad_y1,
# when the column has one, keeps the metal space from met3 and plate_clear
# from MiM top plates, as in barred.
proc nookcell::crossing_bars {shapes half y0 y1 {pad {}}} {
    set space [steps metal_space]
    set intervals [list]
    foreach item $shapes {
        lassign $item layer sx0 sy0 sx1 sy1
        set rectangle [list $sx0 $sy0 $sx1 $sy1]
        if {$layer in {metal4 mimcap}} {
            lappend intervals [keepout $rectangle $half $y0 $y1 $space]
        }
        if {[llength $pad] > 0 && $layer eq "metal3"} {
            lappend intervals [keepout $rectangle 38 {*}$pad $space]
        }
        if {[llength $pad] > 0 && $layer eq "mimcap"} {
            lappend intervals [keepout $rectangle 38 {*}$pad [steps plate_clear]]
        }
    }
    return [lsearch -all -inline -not -exact $intervals {}]
}

# A free met4 column inside x0..x1, at least inset from both ends and
# nearest the middle, that keeps the pitch and the metal space from the
# columns in used ({x half} each), lies in no barred interval and, when
# accept is given, is one that the command prefix accept takes. Of two
# columns as near the middle, the left one is taken, or the right one with
# side set to right, as for a mirrored part. With heights, the new
# column's {y0 y1}, a column of used that gives its own heights as
# {x half net y0 y1} counts only where the two come within the metal space
# in y.
proc nookcell::free_column {x0 x1 used {half 33} {barred {}} {inset 40} {accept {}} {side left}
                            {heights {}}} {
    set pitch [steps column_pitch]
    set space [steps metal_space]
    set middle [expr {($x0 + $x1) / 2}]
    set reach [expr {max(0, ($x1 - $x0) / 2 - $inset)}]
    set sign [expr {$side eq "right" ? -1 : 1}]
    lassign $heights bottom top
    for {set offset 0} {$offset <= $reach} {incr offset 10} {
        foreach column [list [expr {$middle - $sign * $offset}] [expr {$middle + $sign * $offset}]] {
            set clear 1
            foreach other $used {
                lassign $other x other_half - other_bottom other_top
                if {abs($column - $x) < max($pitch, $half + $other_half + $space)
                    && ($bottom eq "" || $other_bottom eq ""
                        || ($bottom < $other_top + $space && $other_bottom < $top + $space))} {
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
        lappend pool [lreplace $other 1 1 $other_half]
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

# SAVED PARTS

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
# coordinates and 0.005 um units: a list of {layer x0 y0 x1 y1}. Magic
# saves a cell in 0.01 um units, without a magscale line, when all of it
# lies on that grid.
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
    set scale 2
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[string match "magscale *" $line]} {
            if {![regexp {^magscale ([12]) 2$} $line -> scale]} {
                error "nookcell: $path: cannot read '$line'"
            }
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
            lset transform 2 [expr {[lindex $transform 2] * $scale}]
            lset transform 5 [expr {[lindex $transform 5] * $scale}]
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
                lappend shapes [list $name {*}[lmap value [list $x0 $y0 $x1 $y1] {expr {$value * $scale}}]]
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

# TRACKS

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
# for a met4 tie of half width half. Gives up after reach steps. heights
# counts as in free_column.
proc nookcell::tie_column {start step used {half 33} {reach 2000} {heights {}}} {
    set pitch [steps column_pitch]
    set space [steps metal_space]
    lassign $heights bottom top
    for {set column $start} {abs($column - $start) <= $reach} {incr column $step} {
        set clear 1
        foreach other $used {
            lassign $other x other_half - other_bottom other_top
            if {abs($column - $x) < max($pitch, $half + $other_half + $space)
                && ($bottom eq "" || $other_bottom eq ""
                    || ($bottom < $other_top + $space && $other_bottom < $top + $space))} {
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

# PLACING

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
# over top up, both at the track pitch. A side named in channels, a dict
# from each channel to {level direction}, starts at its level in steps and
# steps down the pitch from track to track, or up with direction up. With
# direction none every track of the channel lies at its level, and tracks
# of two nets that meet there are refused later as any two are.
proc nookcell::track_levels {sides top {channels {}}} {
    set pitch [steps track_pitch]
    set levels [list]
    set next [dict create lower -200 upper [expr {$top + [steps upper_gap]}]]
    set steps [dict create lower -$pitch upper $pitch]
    dict for {name channel} $channels {
        lassign $channel level direction
        dict set next $name $level
        dict set steps $name [dict get [dict create up $pitch down -$pitch none 0] $direction]
    }
    foreach side $sides {
        if {![dict exists $next $side]} {
            error "nookcell: no channel $side"
        }
        lappend levels [dict get $next $side]
        dict incr next $side [dict get $steps $side]
    }
    return $levels
}

# The height at which a join reaches a pin from y0 to y1 on layer. A met5
# pin is reached beyond its edge that faces the track, the upper one when
# rising is 1 and the lower one when it is 0. Without rising, the track is
# taken to lie above the pin for a track above the parts or a part turned
# upside down.
# A pin taller than 1 um is reached 0.2 um inside the end that was its
# upper end as the part was drawn, or its lower end with end lower, which
# does not apply to a track above the parts.
proc nookcell::join_height {layer y0 y1 upper turned end {rising ""}} {
    if {$rising eq ""} {
        set rising [expr {$upper || $turned}]
    }
    if {$layer eq "metal5"} {
        return [expr {$rising ? $y1 + 118 : $y0 - 118}]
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

# Places one part of compose. A part in a row has its left edge at x and
# its lower edge on y, or its upper edge there for a part placed below. A
# part whose placing has a point stands with its box's lower-left corner
# there. taken holds the names placed so far. Returns the part's record, a
# dict of its name, master, offset and box, and the x at which the next
# part of its row starts.
proc nookcell::place_part {cell part x y {taken {}}} {
    lassign $part name master placing
    if {$master eq ""} {
        set master $name
    }
    if {$name in $taken} {
        error "nookcell: part $name is placed twice"
    }
    set mirror 0
    set below 0
    set flip 0
    set point {}
    dict for {key value} $placing {
        ::switch -- $key {
            mirror - below - flip {
                if {$value ni {0 1}} {
                    error "nookcell: $key of part $name must be 0 or 1, got '$value'"
                }
                set $key $value
            }
            space {
                set x [expr {$x + [units $value "space before $name"]}]
            }
            at {
                if {[llength $value] != 2} {
                    error "nookcell: the point of part $name must be {x y} in um, got '$value'"
                }
                set point [list [units [lindex $value 0] "x of $name"] [units [lindex $value 1] "y of $name"]]
            }
            default {error "nookcell: part $name has an unknown placing $key"}
        }
    }
    if {[llength $point] > 0 && ([dict exists $placing space] || $below)} {
        error "nookcell: part $name stands at a point and takes neither space nor below"
    }
    if {$below && $flip} {
        error "nookcell: part $name placed below is turned already and takes no flip"
    }
    load $master
    select top cell
    lassign [box values] bx0 by0 bx1 by1
    load $cell
    set turn [expr {$below || $flip}]
    set low [expr {$below ? $y - ($by1 - $by0) : $y}]
    if {[llength $point] > 0} {
        lassign $point x low
    }
    box values $x $low $x $low
    set dx [expr {$mirror ? $x + $bx1 : $x - $bx0}]
    set dy [expr {$turn ? $low + $by1 : $low - $by0}]
    set orientation [lindex {{} h v 180} [expr {$mirror + 2 * $turn}]]
    getcell $master {*}$orientation
    if {$turn} {
        set offset [list $dx $dy [expr {$mirror ? -1 : 1}] -1]
    } elseif {$mirror} {
        set offset [list $dx $dy -1]
    } else {
        set offset [list $dx $dy]
    }
    set box [list $x $low [expr {$x + $bx1 - $bx0}] [expr {$low + $by1 - $by0}]]
    return [dict create name $name master $master offset $offset box $box \
                next [expr {$x + $bx1 - $bx0 + [steps part_gap]}]]
}

# The plan with a placed part's record in its offsets, cells and placed.
proc nookcell::keep_part {plan record} {
    set name [dict get $record name]
    dict set plan offsets $name [dict get $record offset]
    dict set plan cells $name [dict get $record master]
    dict set plan placed $name [dict get $record box]
    return $plan
}

# REFUSALS

# The first two parts, in the order of placed (part to box), whose boxes
# overlap, or nothing. Boxes that only touch do not overlap.
proc nookcell::part_overlap {placed} {
    set names [dict keys $placed]
    foreach name $names {
        lassign [dict get $placed $name] x0 y0 x1 y1
        foreach other [lrange $names [lsearch -exact $names $name]+1 end] {
            lassign [dict get $placed $other] ox0 oy0 ox1 oy1
            if {$x0 < $ox1 && $ox0 < $x1 && $y0 < $oy1 && $oy0 < $y1} {
                return [list $name $other]
            }
        }
    }
    return {}
}

# The first shape of a part, from outlines (part to {box shapes}), that a
# met3 box comes too near: met3 within the metal space or a MiM top plate
# within plate_clear. Returns {part layer}, or nothing.
proc nookcell::track_clash {box outlines} {
    lassign $box x0 y0 x1 y1
    set distances [dict create metal3 [steps metal_space] mimcap [steps plate_clear]]
    set most [steps plate_clear]
    dict for {part outline} $outlines {
        lassign $outline part_box shapes
        lassign $part_box px0 py0 px1 py1
        if {$px0 >= $x1 + $most || $x0 >= $px1 + $most || $py0 >= $y1 + $most || $y0 >= $py1 + $most} {
            continue
        }
        foreach item $shapes {
            lassign $item layer sx0 sy0 sx1 sy1
            if {![dict exists $distances $layer]} {
                continue
            }
            set gap_x [expr {max($sx0 - $x1, $x0 - $sx1, 0)}]
            set gap_y [expr {max($sy0 - $y1, $y0 - $sy1, 0)}]
            if {hypot($gap_x, $gap_y) < [dict get $distances $layer]} {
                return [list $part $layer]
            }
        }
    }
    return {}
}

# The first two met3 lines of different nets, from lines ({net x0 y0 x1
# y1} each), that come within the metal space of each other, or nothing.
proc nookcell::track_overlap {lines} {
    set space [steps metal_space]
    set count [llength $lines]
    for {set first 0} {$first < $count} {incr first} {
        lassign [lindex $lines $first] net x0 y0 x1 y1
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            lassign [lindex $lines $second] other ox0 oy0 ox1 oy1
            if {$other eq $net} {
                continue
            }
            set gap_x [expr {max($ox0 - $x1, $x0 - $ox1, 0)}]
            set gap_y [expr {max($oy0 - $y1, $y0 - $oy1, 0)}]
            if {hypot($gap_x, $gap_y) < $space} {
                return [list [lindex $lines $first] [lindex $lines $second]]
            }
        }
    }
    return {}
}

# Refuses a met3 line of net that comes too near a part, as track_clash
# finds.
proc nookcell::refuse_clash {plan net box} {
    set clash [track_clash $box [dict get $plan outlines]]
    if {[llength $clash] == 0} {
        return
    }
    lassign $clash part layer
    set level [to_um [expr {([lindex $box 1] + [lindex $box 3]) / 2}]]
    if {$layer eq "mimcap"} {
        error "nookcell: the track of $net at $level um comes within [to_um [steps plate_clear]] um\
               of a MiM plate of $part"
    }
    error "nookcell: the track of $net at $level um comes within [to_um [steps metal_space]] um of met3 of $part"
}

# STAGES

# Places parts and joins their pins. A part is a cell, or {instance cell}
# where one cell is placed more than once, or {instance cell placing},
# where the dict placing may hold:
#   at     {x y}, um from the cell's origin to the lower-left corner of the
#          part's box, for a part placed at that point instead of in the row
#   mirror 1 to mirror the part left to right
#   flip   1 to turn the part upside down
#   space  um left free before the part, over the part gap, in its row
#   below  1 for a part in a second row under the tracks below the row,
#          turned upside down so that the edge it was drawn with at the
#          bottom faces them. mirror and space count along its own row.
# Parts with no point stand left to right in one row, the part gap apart,
# their lower edges on y = 0. Each net of connections, {net {part pin
# ...}}, gets a met3 track, under the row unless its options say where,
# the tracks of one channel in the order given, and each pin joins its
# track in met4 through a via stack at a column of its own, dropping to a
# track below the pin and rising to one above it. A pin on met5 is joined
# by a via4 beyond its edge that faces the track. ports maps the nets to
# export to their use, the port lying on the net's first track that is not
# above the parts. settings may declare channels, a dict from each name to
# a dict of at, the um of its first track, and stack, down (the default)
# or up, the way its later tracks go, or none to lay every track at that
# height. With exact 1 in settings a column's height is counted from the
# met4 of its vias, 0.165 um past a track or a pin below met5, instead of
# the 0.325 um of a met3 pad, so that a join from above and a join from
# below of two nets on neighbouring tracks may share an x.
#
# A column keeps clear of the met4 and MiM top plates of every part it
# passes over, and of other columns. In a cell with no part at a point and
# no channel, every column counts over its whole height, which keeps the
# columns of the row cells as they were signed. Otherwise two columns
# count only where their heights come within the metal space.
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
#          riser meet in one line over a track no longer than it must be.
#          The narrowest pin looks first about the middle of the x range
#          that all the net's pins share.
#   share  1 to let a join take the column of another join of its net
#          that lies along its pin, so that two facing pins of the net meet
#          in one line
#   twin   a net, the other side of a pair, whose pins on each part this
#          net's drops reach as far as its own where they lie farther
#          from the track, so that the drops of the two sides are as long
#   end    lower to reach the net's tall pins at their lower end, nearest
#          the channel, instead of their upper end
#   depth  a net whose track the drops reach, past their own, so that the
#          drops of two sides are as long
#   side   upper to lay the track above the parts and join its pins from
#          their upper ends
#   channel
#          a channel of settings to lay the track in
#   link   {part before} or {part after}, for a track above the parts,
#          where a met4 riser beside that part joins it to the net's track
#          below the parts; or {at x}, um, {near x} or auto, for a met4
#          link at that column, at the free one nearest it or at a free
#          one that the engine finds, to the net's nearest track with pins
#          on another side or channel. A connection with no pins and a
#          link at or near x is a feed, a track that carries only its link
#          and can hold the net's port where no pin of the net lies.
#   to     the side or channel whose track of the net the link joins,
#          in place of the nearest
#   reach  um from the cell's origin in x that the track reaches to, past
#          its columns, so that a port on it can be joined beyond them
#
# Refused: a part placed over another, a track within the metal space of
# a part's met3 or within plate_clear of a MiM top plate, two nets' tracks
# within the metal space of each other, and a join or a link that finds no
# free column. The stages below pass one plan, a dict that starts with the
# arguments and gains the results of each stage. Returns the offsets of
# the parts.
proc nookcell::compose {cell parts connections ports {settings {}}} {
    open_cell $cell
    set plan [dict create cell $cell parts $parts connections $connections ports $ports settings $settings]
    foreach stage {options placement joins columns links tracks shields} {
        set plan [compose_$stage $plan]
    }
    paint_shapes

    dict for {net use} $ports {
        if {![dict exists $plan tracks $net]} {
            error "nookcell: port $net has no track to lie on"
        }
        pin_steps $net metal3 {*}[dict get $plan tracks $net] $use
    }
    return [dict get $plan offsets]
}

# Channels of the settings, as {level direction} in steps
proc nookcell::compose_channels {settings} {
    foreach key [dict keys $settings] {
        if {$key ni {channels exact}} {
            error "nookcell: compose has no setting $key"
        }
    }
    if {[dict exists $settings exact] && [dict get $settings exact] ni {0 1}} {
        error "nookcell: exact must be 0 or 1, got '[dict get $settings exact]'"
    }
    set channels [dict create]
    if {![dict exists $settings channels]} {
        return $channels
    }
    dict for {name channel} [dict get $settings channels] {
        if {$name in {lower upper}} {
            error "nookcell: a channel cannot be named $name"
        }
        foreach key [dict keys $channel] {
            if {$key ni {at stack}} {
                error "nookcell: channel $name has an unknown setting $key"
            }
        }
        if {![dict exists $channel at]} {
            error "nookcell: channel $name has no height"
        }
        set direction [expr {[dict exists $channel stack] ? [dict get $channel stack] : "down"}]
        if {$direction ni {down up none}} {
            error "nookcell: channel $name stacks down, up or none, not '$direction'"
        }
        dict set channels $name [list [units [dict get $channel at] "height of channel $name"] $direction]
    }
    return $channels
}

# Options of each connection
proc nookcell::compose_options {plan} {
    set channels [compose_channels [dict get $plan settings]]
    set sides [list]
    set clears [dict create]
    set ends [dict create]
    set straights [list]
    set shares [list]
    set ats [dict create]
    set twins [dict create]
    set index 0
    foreach connection [dict get $plan connections] {
        lassign $connection net members options
        foreach key [dict keys $options] {
            if {$key ni {span clear at straight share twin end depth side channel link to reach}} {
                error "nookcell: the track of $net has an unknown option $key"
            }
        }
        set side [expr {[dict exists $options side] ? [dict get $options side] : "lower"}]
        if {$side ni {lower upper}} {
            error "nookcell: the track of $net lies on the lower or upper side, not '$side'"
        }
        if {[dict exists $options channel]} {
            if {[dict exists $options side]} {
                error "nookcell: the track of $net takes a side or a channel, not both"
            }
            set side [dict get $options channel]
            if {![dict exists $channels $side]} {
                error "nookcell: the track of $net lies in no channel '$side' of the settings"
            }
        }
        if {[dict exists $options link]} {
            set link [dict get $options link]
            if {[lindex $link 0] in {at near} || $link eq "auto"} {
                if {[llength $members] == 0 && $link eq "auto"} {
                    error "nookcell: a feed of $net links at a chosen x, not auto"
                }
                if {[lindex $link 0] in {at near}} {
                    units [lindex $link 1] "link of $net"
                }
            } elseif {$side ne "upper"} {
                error "nookcell: only a track above the parts links to its net's track below them"
            }
        }
        if {[dict exists $options to] && ([dict exists $options link] ? [lindex [dict get $options link] 0] ni {at near auto} : 1)} {
            error "nookcell: the track of $net names a track to link to but has no link at, near or auto"
        }
        if {[llength $members] == 0 && $side eq "upper"} {
            error "nookcell: a shield of $net cannot lie above the parts"
        }
        lappend sides $side
        if {[dict exists $options clear]} {
            dict set clears $net [units [dict get $options clear] "clear of $net"]
        }
        if {[dict exists $options at]} {
            dict set ats $index [units [dict get $options at] "x of $net"]
        }
        if {[dict exists $options reach]} {
            units [dict get $options reach] "reach of $net"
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
        if {[dict exists $options share]} {
            if {[dict get $options share] ni {0 1}} {
                error "nookcell: share of $net must be 0 or 1, got '[dict get $options share]'"
            }
            if {[dict get $options share]} {
                lappend shares $net
            }
        }
        if {[dict exists $options end]} {
            if {[dict get $options end] ni {lower upper}} {
                error "nookcell: the end of $net's pins must be lower or upper, got '[dict get $options end]'"
            }
            dict set ends $net [dict get $options end]
        }
        incr index
    }
    return [dict merge $plan [dict create channels $channels sides $sides clears $clears ends $ends \
                                  straights $straights shares $shares ats $ats twins $twins]]
}

# Parts in the row and at their points, then the second row once the
# depth of the tracks is known
proc nookcell::compose_placement {plan} {
    set cell [dict get $plan cell]
    foreach key {offsets cells placed before after} {
        dict set plan $key [dict create]
    }
    set top 0
    set lowered [list]
    set row [expr {[dict size [dict get $plan channels]] == 0}]
    set x 0
    set previous ""
    foreach part [dict get $plan parts] {
        lassign $part name master placing
        if {[dict exists $placing below] && [dict get $placing below] eq "1"} {
            lappend lowered $part
            continue
        }
        set record [place_part $cell $part $x 0 [dict keys [dict get $plan offsets]]]
        set plan [keep_part $plan $record]
        set top [expr {max($top, [lindex [dict get $record box] 3])}]
        if {[dict exists $placing at]} {
            set row 0
            continue
        }
        set x [dict get $record next]
        dict set plan before $name $previous
        if {$previous ne ""} {
            dict set plan after $previous $name
        }
        set previous $name
    }
    set track_levels [track_levels [dict get $plan sides] $top [dict get $plan channels]]
    set floor -40
    foreach level $track_levels side [dict get $plan sides] {
        if {$side eq "lower"} {
            set floor [expr {min($floor, $level)}]
        }
    }
    set floor [expr {$floor - 200}]
    set x 0
    foreach part $lowered {
        set record [place_part $cell $part $x $floor [dict keys [dict get $plan offsets]]]
        set plan [keep_part $plan $record]
        set x [dict get $record next]
    }
    select clear
    set overlap [part_overlap [dict get $plan placed]]
    if {[llength $overlap] > 0} {
        error "nookcell: part [lindex $overlap 1] is placed over part [lindex $overlap 0]"
    }

    # The level of each net's track with pins on each side, which depth
    # names
    set depths [dict create]
    foreach connection [dict get $plan connections] side [dict get $plan sides] level $track_levels {
        if {[llength [lindex $connection 1]] > 0} {
            dict set depths [list [lindex $connection 0] $side] $level
        }
    }
    return [dict merge $plan [dict create top $top row $row track_levels $track_levels depths $depths \
                                  lowered [lmap part $lowered {lindex $part 0}]]]
}

# The shapes of a part, as load_part read them or from its .mag in
# build/mag
proc nookcell::part_outline {master} {
    variable blocks
    variable build
    if {[dict exists $blocks $master]} {
        return [dict get $blocks $master]
    }
    set path [file join $build mag $master.mag]
    if {![file isfile $path]} {
        error "nookcell: part $master is not saved in [file join $build mag], so its joins cannot keep clear of it"
    }
    return [mag_shapes $path]
}

# Pins in the cell's coordinates, and the shapes of each part: those of
# parts read by load_part, which a join on the part keeps clear of, and
# those of every part, which columns passing over it and tracks keep
# clear of
proc nookcell::compose_joins {plan} {
    variable pins
    variable blocks
    set cells [dict get $plan cells]
    set offsets [dict get $plan offsets]
    set joins [list]
    set index 0
    foreach connection [dict get $plan connections] {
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
    set outlines [dict create]
    set masters [dict create]
    dict for {part master} $cells {
        if {![dict exists $masters $master]} {
            dict set masters $master [part_outline $master]
        }
        set offset [dict get $offsets $part]
        set moved [list]
        foreach item [dict get $masters $master] {
            lappend moved [list [lindex $item 0] {*}[placed_box $offset [lrange $item 1 4]]]
        }
        dict set shapes $part [expr {[dict exists $blocks $master] ? $moved : {}}]
        dict set outlines $part [list [dict get $plan placed $part] $moved]
    }
    return [dict merge $plan [dict create joins $joins part_shapes $shapes outlines $outlines]]
}

# The shapes of the parts other than part that lie near a column from x0
# to x1 and from y0 to y1
proc nookcell::crossed_shapes {plan part x0 x1 y0 y1} {
    set near 1000
    set shapes [list]
    dict for {other outline} [dict get $plan outlines] {
        lassign $outline box items
        lassign $box bx0 by0 bx1 by1
        if {$other eq $part || $bx1 <= $x0 - $near || $bx0 >= $x1 + $near || $by1 <= $y0 - $near
            || $by0 >= $y1 + $near} {
            continue
        }
        foreach item $items {
            lassign $item - sx0 sy0 sx1 sy1
            if {$sx1 > $x0 - $near && $sx0 < $x1 + $near && $sy1 > $y0 - $near && $sy0 < $y1 + $near} {
                lappend shapes $item
            }
        }
    }
    return $shapes
}

# The level a join's column reaches to: its track's, or with depth that of
# another net's track on the same side
proc nookcell::track_reach {plan index} {
    lassign [lindex [dict get $plan connections] $index] net - options
    set side [lindex [dict get $plan sides] $index]
    if {![dict exists $options depth]} {
        return [lindex [dict get $plan track_levels] $index]
    }
    set deep [dict get $options depth]
    if {![dict exists $plan depths [list $deep $side]]} {
        error "nookcell: the drops of $net reach to $deep, which has no track on the $side side"
    }
    return [dict get $plan depths [list $deep $side]]
}

# A column for every join, the narrowest pins first
proc nookcell::compose_columns {plan} {
    foreach key {columns pin_levels fars rises} {
        dict set plan $key [dict create]
    }
    dict set plan used [list]
    foreach join [lsort -command nookcell::narrower [dict get $plan joins]] {
        lassign $join net part name - - - - - index
        lassign [join_column $plan $join] column y far half rising low high
        dict set plan columns $index/$part/$name $column
        dict set plan pin_levels $index/$part/$name $y
        dict set plan fars $index/$part/$name $far
        dict set plan rises $index/$part/$name $rising
        dict lappend plan used [list $column $half $net $low $high]
    }
    return $plan
}

# The height at which a join reaches its pin, and how far its column
# reaches past it: as far as its twin's pin on the same part lies from the
# track.
proc nookcell::join_reach {plan join upper turned rising} {
    lassign $join net part - layer - y0 - y1
    set ends [dict get $plan ends]
    set end [expr {[dict exists $ends $net] ? [dict get $ends $net] : "upper"}]
    set y [join_height $layer $y0 $y1 $upper $turned $end $rising]
    set far $y
    if {[dict exists $plan twins $net]} {
        set twin [dict get $plan twins $net]
        set twin_end [expr {[dict exists $ends $twin] ? [dict get $ends $twin] : "upper"}]
        foreach other [dict get $plan joins] {
            lassign $other other_net other_part - other_layer - other_y0 - other_y1
            if {$other_net eq $twin && $other_part eq $part} {
                set beyond [join_height $other_layer $other_y0 $other_y1 $upper $turned $twin_end $rising]
                set far [expr {$rising ? min($y, $beyond) : max($y, $beyond)}]
                break
            }
        }
    }
    return [list $y $far]
}

# The shapes of a part near a join's pin, as {nearby own}, seen upside
# down for a riser, which is a drop seen that way. met4 that ends on a met3
# pin from the side away from its track is the part's own drop to it, and
# a column there continues it towards the track.
proc nookcell::join_surroundings {shapes join rising upper} {
    lassign $join - - - layer x0 y0 x1 y1
    set nearby [list]
    set own [list]
    set pin_y [expr {$rising ? [list [expr {-$y1}] [expr {-$y0}]] : [list $y0 $y1]}]
    foreach item $shapes {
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
    return [list $nearby $own]
}

# The column of one join, from the pools of column_pools in turn. A join
# rises when its track lies above the middle of its pin, and is reached
# as on an upright part under a track above the parts when it rises on a
# part that is not turned. Returns {column y far half rising low high},
# low and high being the heights of the column with its pads.
proc nookcell::join_column {plan join} {
    lassign $join net part name layer x0 y0 x1 y1 index
    set level [lindex [dict get $plan track_levels] $index]
    lassign [dict get $plan offsets $part] - - flip turn
    set turned [expr {$turn eq "-1"}]
    if {[lindex [dict get $plan sides] $index] eq "upper"} {
        if {$part in [dict get $plan lowered]} {
            error "nookcell: $part lies below the tracks and cannot join the track of $net above the parts"
        }
        set rising 1
    } else {
        set rising [expr {2 * $level > $y0 + $y1}]
    }
    set upper [expr {$rising && !$turned}]
    lassign [join_reach $plan $join $upper $turned $rising] y far
    set reach [track_reach $plan $index]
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
    set margin [expr {max($half, [dict exists $plan settings exact] && [dict get $plan settings exact] ? 33 : 65)}]
    set low [expr {min($y, $far, $level, $reach) - $margin}]
    set high [expr {max($y, $far, $level, $reach) + $margin}]
    set crossed [crossing_bars [crossed_shapes $plan $part $x0 $x1 $low $high] $half $low $high $pad]
    set prefer [expr {$flip eq "-1" ? "right" : "left"}]
    lassign [join_surroundings [dict get $plan part_shapes $part] $join $rising $upper] nearby own
    set reach_y [expr {$rising ? -$y : $y}]
    set reach_top [expr {($rising ? -$far : $far) + $half}]
    if {[llength $pad] > 0} {
        set pad [list [expr {$reach_y - 65}] [expr {$reach_y + 65}]]
    }
    set search [dict create join $join half $half inset $inset prefer $prefer nearby $nearby own $own \
                    barred [concat [barred $nearby $half $reach_top $pad 0] $crossed] \
                    owned [concat [barred [concat $nearby $own] $half $reach_top $pad] $crossed] target "" \
                    heights [expr {[dict get $plan row] ? {} : [list $low $high]}] \
                    shared [expr {[dict exists $plan shares] && $net in [dict get $plan shares]}]]
    if {[dict exists $plan ats $index]} {
        dict set search target [dict get $plan ats $index]
    } elseif {$net in [dict get $plan straights]} {
        set taken [dict keys [dict get $plan columns] $index/*]
        if {[llength $taken] > 0} {
            dict set search target [dict get $plan columns [lindex $taken 0]]
        } else {
            dict set search target [shared_middle [dict get $plan joins] $index]
        }
    }
    foreach pool [column_pools [dict get $plan used] $half $net [dict get $plan clears]] {
        if {![catch {pool_column $search $pool} column]} {
            return [list $column $y $far $half $rising $low $high]
        }
    }
    error $column
}

# The middle of the x range that every pin of the track index reaches
# over, or nothing when they share none.
proc nookcell::shared_middle {joins index} {
    set low -1e9
    set high 1e9
    foreach join $joins {
        lassign $join - - - - x0 - x1 - join_index
        if {$join_index == $index} {
            set low [expr {max($low, $x0)}]
            set high [expr {min($high, $x1)}]
        }
    }
    if {$low >= $high} {
        return {}
    }
    return [expr {($low + $high) / 2}]
}

# A column in one pool of columns. It is looked for first about the net's
# x, or about the column of a straight net's narrowest pin, which the
# net's other columns may share. A net that shares takes next the column
# of another join of its own where that lies along the pin.
proc nookcell::pool_column {search pool} {
    dict with search {}
    lassign $join net part name layer x0 y0 x1 y1
    set around [centred $x0 $x1 $target]
    if {[llength $around] > 0} {
        set others [lsearch -all -inline -not -exact -index 2 $pool $net]
        if {![catch {free_column {*}$around $others $half $owned $inset {} $prefer $heights} column]} {
            return $column
        }
    }
    if {$shared} {
        set others [lsearch -all -inline -not -exact -index 2 $pool $net]
        foreach item $pool {
            lassign $item x - other
            if {$other ne $net || $x < $x0 + $inset || $x > $x1 - $inset} {
                continue
            }
            # On the part's own drop the column continues it
            set bars $owned
            foreach shape $own {
                lassign $shape - sx0 - sx1
                if {2 * $x == $sx0 + $sx1} {
                    set bars $barred
                }
            }
            if {![catch {free_column $x $x $others $half $bars 0 {} $prefer $heights} column]} {
                return $column
            }
        }
    }
    if {![catch {free_column $x0 $x1 $pool $half $owned $inset {} $prefer $heights} column]} {
        return $column
    }
    set message $column
    foreach item $own {
        lassign $item - sx0 - sx1
        if {$sx1 - $sx0 >= 60 && ![catch {
            free_column $sx0 $sx1 $pool $half $barred [expr {($sx1 - $sx0) / 2}] {} $prefer $heights
        } column]} {
            return $column
        }
    }
    # A short met1 or met2 pin, such as a bus of one line or the gate bus
    # of two fingers, may be lengthened at its own height
    set reach [steps pin_reach]
    if {$layer ni {metal1 metal2} || [catch {
        free_column [expr {$x0 - $reach}] [expr {$x1 + $reach}] $pool $half $barred $inset \
            [list nookcell::lengthening_clear $nearby $layer [list $x0 $y0 $x1 $y1]] $prefer $heights
    } column]} {
        error "$message, for $net at $part/$name"
    }
    return $column
}

# Links between tracks of one net. A link {part before} or {part after}
# stands in the space beside its part, as near it as the pitch allows, and
# joins a track above the parts to the net's track below them.
proc nookcell::compose_links {plan} {
    set connections [dict get $plan connections]
    set sides [dict get $plan sides]
    set placed [dict get $plan placed]
    dict set plan links [dict create]
    set index 0
    foreach connection $connections {
        lassign $connection net members options
        if {![dict exists $options link]} {
            incr index
            continue
        }
        set link [dict get $options link]
        if {[lindex $link 0] in {at near} || $link eq "auto"} {
            set plan [free_link $plan $index]
            incr index
            continue
        }
        lassign $link part where
        if {$where eq ""} {
            set where before
        }
        if {![dict exists $placed $part]} {
            error "nookcell: the link of $net names $part, which is not placed"
        }
        if {![dict exists $plan before $part]} {
            error "nookcell: the link of $net names $part, which stands in no row above the tracks"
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
        set used [dict get $plan used]
        lassign [dict get $placed $part] part_x0 - part_x1
        if {$where eq "before"} {
            set neighbour [dict get $plan before $part]
            set limit [expr {$neighbour eq "" ? -1e9 : [lindex [dict get $placed $neighbour] 2] + 150}]
            set column [tie_column [expr {$part_x0 - 150}] -10 $used]
            set room [expr {$column >= $limit}]
        } else {
            set neighbour [expr {[dict exists $plan after $part] ? [dict get $plan after $part] : ""}]
            set limit [expr {$neighbour eq "" ? 1e9 : [lindex [dict get $placed $neighbour] 0] - 150}]
            set column [tie_column [expr {$part_x1 + 150}] 10 $used]
            set room [expr {$column <= $limit}]
        }
        if {!$room} {
            error "nookcell: no room for the link of $net $where $part"
        }
        dict set plan links $index [list $column $lower]
        dict lappend plan used [list $column 33 $net]
        incr index
    }
    return $plan
}

# A link {at x}, {near x} or auto from the track of a connection to its
# net's nearest track with pins on another side or channel, or to its
# track in the channel that the option to names. near takes the
# free column nearest x, and auto the one nearest the middle of the overlap
# of the two tracks' columns, or of the gap between them, both within
# 20 um.
proc nookcell::free_link {plan index} {
    lassign [lindex [dict get $plan connections] $index] net - options
    set sides [dict get $plan sides]
    set levels [dict get $plan track_levels]
    set level [lindex $levels $index]
    set to [expr {[dict exists $options to] ? [dict get $options to] : ""}]
    set other ""
    set other_index 0
    foreach connection [dict get $plan connections] side $sides other_level $levels {
        if {[lindex $connection 0] eq $net && $side ne [lindex $sides $index] && [llength [lindex $connection 1]] > 0
            && ($to eq "" || $side eq $to)
            && ($other eq "" || abs($other_level - $level) < abs([lindex $levels $other] - $level))} {
            set other $other_index
        }
        incr other_index
    }
    if {$other eq "" && $to ne ""} {
        error "nookcell: the link of $net finds no track of it with pins in $to"
    }
    if {$other eq ""} {
        error "nookcell: the link of $net finds no track of it on another side"
    }
    set low [expr {min($level, [lindex $levels $other]) - 38}]
    set high [expr {max($level, [lindex $levels $other]) + 38}]
    set link [dict get $options link]
    if {$link eq "auto"} {
        set ranges [list]
        foreach track [list $index $other] {
            set xs [dict values [dict filter [dict get $plan columns] key $track/*]]
            lappend ranges [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
        lassign $ranges first second
        set target [expr {(max([lindex $first 0], [lindex $second 0]) + min([lindex $first 1], [lindex $second 1])) / 2}]
        set x0 [expr {$target - 4000}]
        set x1 [expr {$target + 4000}]
    } elseif {[lindex $link 0] eq "near"} {
        set target [units [lindex $link 1] "link of $net"]
        set x0 [expr {$target - 4000}]
        set x1 [expr {$target + 4000}]
    } else {
        set x0 [units [lindex $link 1] "link of $net"]
        set x1 $x0
    }
    set barred [crossing_bars [crossed_shapes $plan "" $x0 $x1 $low $high] 33 $low $high]
    set heights [expr {[dict get $plan row] ? {} : [list $low $high]}]
    if {[catch {free_column $x0 $x1 [dict get $plan used] 33 $barred 0 {} left $heights} column]} {
        if {$x0 == $x1} {
            error "nookcell: the link of $net at [to_um $x0] um comes too near another column or a part's met4\
                   or MiM plate"
        }
        error "nookcell: no free column for the link of $net within 20 um of [to_um $target] um"
    }
    dict set plan links $index [list $column $other]
    dict lappend plan used [list $column 33 $net $low $high]
    return $plan
}

# Tracks, each with its level and extent, and the joins and links that
# reach them
proc nookcell::compose_tracks {plan} {
    set columns [dict get $plan columns]
    set sides [dict get $plan sides]
    set entries [list]
    set index 0
    foreach connection [dict get $plan connections] side $sides {
        lassign $connection net members options
        set xs [list]
        foreach join [dict get $plan joins] {
            if {[lindex $join 8] == $index} {
                lappend xs [dict get $columns $index/[lindex $join 1]/[lindex $join 2]]
            }
        }
        dict for {link link_plan} [dict get $plan links] {
            lassign $link_plan column other
            if {$link == $index || $other == $index} {
                lappend xs $column
            }
        }
        if {[llength $xs] > 0 && [dict exists $options reach]} {
            lappend xs [units [dict get $options reach] "reach of $net"]
        }
        set span [expr {[dict exists $options span] ? [dict get $options span] : {}}]
        lappend entries [list $net $xs $span $side]
        incr index
    }
    set spans [track_spans $entries]

    set tracks [dict create]
    set laid [list]
    set lines [list]
    set index 0
    foreach entry $entries level [dict get $plan track_levels] {
        lassign $entry net xs - side
        set reach [track_reach $plan $index]
        foreach join [dict get $plan joins] {
            if {[lindex $join 8] == $index} {
                draw_join $plan $join $level $reach
            }
        }
        if {[dict exists $plan links $index]} {
            lassign [dict get $plan links $index] column other
            set other [lindex [dict get $plan track_levels] $other]
            shape metal4 [expr {$column - 30}] [expr {min($other, $level) - 33}] \
                [expr {$column + 30}] [expr {max($other, $level) + 33}]
            via3_shape $column $level
            via3_shape $column $other
        }
        if {[llength $xs] > 0} {
            # a track of one pin still keeps met3.6
            lassign [lindex $spans $index] x0 x1
            set box [list $x0 [expr {$level - 40}] $x1 [expr {$level + 40}]]
            refuse_clash $plan $net $box
            shape metal3 {*}$box
            lappend lines [list $net {*}$box]
            if {$side ne "upper"} {
                if {![dict exists $tracks $net]} {
                    dict set tracks $net $box
                }
                lappend laid [list $net $level $x0 $x1]
            }
        }
        incr index
    }
    return [dict merge $plan [dict create entries $entries spans $spans tracks $tracks laid $laid lines $lines]]
}

# The shapes of one join: its via stack on the pin, and its met4 column to
# the track at level, reaching on to reach
proc nookcell::draw_join {plan join level reach} {
    lassign $join net part name layer x0 y0 x1 y1 index
    set column [dict get $plan columns $index/$part/$name]
    set y [dict get $plan pin_levels $index/$part/$name]
    set far [dict get $plan fars $index/$part/$name]
    set rising [dict get $plan rises $index/$part/$name]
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
            # The via4 sits beyond the pin's edge, its met4 edge at the
            # pin's, in a met5 tab 1.6 um wide (met5.1)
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

# Shields, each tied at both ends to the nearest track of its net, then
# the refusal of tracks of two nets that come too near each other
proc nookcell::compose_shields {plan} {
    set spans [dict get $plan spans]
    set used [dict get $plan used]
    set laid [dict get $plan laid]
    set lines [dict get $plan lines]
    set index 0
    foreach entry [dict get $plan entries] level [dict get $plan track_levels] {
        lassign $entry net xs
        if {[llength $xs] == 0} {
            lassign [lindex $spans $index] x0 x1
            # A tie keeps the clearances of other nets' drops, so that it
            # shields no drop of a clear net on one side only
            set gap [steps tie_gap]
            set pool [lindex [column_pools $used 33 $net [dict get $plan clears]] 0]
            set left [tie_column [expr {$x0 - $gap}] -10 $pool]
            set right [tie_column [expr {$x1 + $gap}] 10 $pool]
            set reach [steps shield_reach]
            set x0 [expr {min($x0 - $reach, $left - 40)}]
            set x1 [expr {max($x1 + $reach, $right + 40)}]
            set box [list $x0 [expr {$level - 40}] $x1 [expr {$level + 40}]]
            refuse_clash $plan $net $box
            shape metal3 {*}$box
            lappend lines [list $net {*}$box]
            lappend laid [list $net $level $x0 $x1]
            foreach column [list $left $right] {
                lassign [nearest_track $laid $net $level $column] other other0 other1
                if {$column - 40 < $other0 || $column + 40 > $other1} {
                    set box [list [expr {min($other0, $column - 40)}] [expr {$other - 40}] \
                                 [expr {max($other1, $column + 40)}] [expr {$other + 40}]]
                    refuse_clash $plan $net $box
                    shape metal3 {*}$box
                    lappend lines [list $net {*}$box]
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
    set overlap [track_overlap $lines]
    if {[llength $overlap] > 0} {
        lassign $overlap first second
        error "nookcell: the tracks of [lindex $first 0] and [lindex $second 0] overlap at\
               [to_um [expr {([lindex $second 2] + [lindex $second 4]) / 2}]] um"
    }
    return [dict merge $plan [dict create used $used laid $laid lines $lines]]
}

# NETLISTS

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
