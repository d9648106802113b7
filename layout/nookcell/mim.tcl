# MIM UNIT ARRAY

namespace eval nookcell {
    variable mim_plate 0.15      ;# met3 beyond the MiM top plate, capm.3 asks 0.14
    variable mim_gap_y 1.50      ;# plate to the next top plate is 1.35, capm.11 asks 1.34
    variable mim_gap_x 2.30      ;# the same past a dummy's longer tab
    variable mim_line_pitch 0.50 ;# bottom-plate lines in a channel
    variable mim_stripe_space 1.60 ;# met5.2
    variable mim_stripe_least 1.60 ;# met5.1, over a via4 and met5.3's 0.12 um around it
    variable mim_spine 2.00      ;# met5 spine joining one top plate's stripes
    variable mim_bus_drop 1.00   ;# buses lowered for composition, see clear
    variable mim_wide_space 0.40 ;# met4.5b, beside the plates' met4
}

# x of a group's line in the channel left of the unit column at x0. The
# order turns by one place from column to column, so that each group
# takes each place equally often when the columns allow.
proc nookcell::mim_line {x0 index column count} {
    set place [expr {$column < 0 ? $index : ($index + $column) % $count}]
    return [expr {$x0 - 230 - [steps mim_line_pitch] * $place}]
}

# Draws a MiM unit array in sky130_fd_pr__cap_mim_m3_1. groups is a list
# of rows, top row first, holding the group of each active unit. Each
# unit's top plate rises through met4 and one via4 to a met5 plane over
# the whole array, the TOP port. Each unit's bottom plate leaves through a
# met3 tab on its left, a via stack in a hole of the met2 shield (VSS) and
# an li jumper to its group's met1 line in the channel, so that every
# active unit sees the same wiring above the shield and the lines see none.
# The lines join a met2 bus per group under the array. Dummy units short
# their plates to each other and to the shield. A channel carries the lines
# of the groups in the column to its right only, unless right turns the
# tabs of the column on its left into it.
#
# tops, when given, names the top plate of each active row, top row first,
# with two names at most. Each active row then has its own met5 stripe, and
# the stripes of the first name join a spine left of the array, those of the
# second a spine right of it, so that both combs stay on met5.
#
# With clear set, the buses lie 1 um lower, so that a via stack up to met3
# anywhere on them keeps the 1.2 um of capm.2b_a from the bottom plates, the
# VSS port is the foot of a met2 leg that runs down from the shield left of
# the array, where a composing cell can reach it from below, and a single
# top plane reaches 0.4 um below the plates' met4.
#
# options is a dict, empty for the signed cells:
#   sides  two lists of groups. Lines of the two sides never run side by
#          side: a channel holding both carries a VSS line between them,
#          the side nearer the units taking turns from column to column,
#          and a VSS bus lies between the two sides' buses. Each jumper
#          reaches its own line only.
#   right  a list with one item for each column, the groups whose units
#          in that column turn their tab to the right, into the channel
#          of the next column, so that a channel can serve one side of
#          two columns. Each channel is then as wide as its lines need.
#   ends   1 stops each line at the last unit it serves.
#   open   1 opens the shield under the active bottom plates.
#   stripe height of each row's met5 stripe in um, with two top plates.
proc nookcell::mim_array {cell groups {width 4.0} {length 4.0} {rings 1} {tops {}} {clear 0} {options {}}} {
    if {![string is integer -strict $rings] || $rings < 0} {
        error "nookcell: dummy rings must be a whole number of at least 0, got '$rings'"
    }
    if {$clear ni {0 1}} {
        error "nookcell: clear must be 0 or 1, got '$clear'"
    }
    foreach {value name} [list $width W $length L] {
        units $value $name
        if {$value < 2.0} {
            error "nookcell: unit $name = $value um is under 2.0 um, which a via4 needs"
        }
    }
    set rows [llength $groups]
    if {$rows == 0} {
        error "nookcell: the group map holds no row"
    }
    set columns [llength [lindex $groups 0]]
    set names [list]
    foreach row $groups {
        if {[llength $row] != $columns || $columns == 0} {
            error "nookcell: every row of the group map must hold $columns groups, got '$row'"
        }
        foreach name $row {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name] || $name in [concat TOP VSS $tops]} {
                error "nookcell: '$name' cannot name a group"
            }
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    set names [lsort $names]
    set plates [mim_plates $tops $rows]
    set settings [mim_options $options $names]
    dict with settings {}
    if {[llength $right] > 0} {
        if {[llength $right] != $columns} {
            error "nookcell: right must name the groups of each of the $columns columns, got '$right'"
        }
        if {$rings == 0} {
            error "nookcell: right needs a ring of dummies for the channel right of the array"
        }
        foreach item $right {
            foreach name $item {
                if {$name ni $names} {
                    error "nookcell: right names '$name', which is not a group"
                }
            }
        }
    }
    if {$stripe ne "" && [llength $plates] != 2} {
        error "nookcell: stripe needs two top plates"
    }

    # Facing of each active unit, and the rows each channel serves by
    # group. Channel k lies left of column k.
    set turned [dict create]
    set served [lrepeat [expr {$columns + 1}] {}]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set group [lindex $groups $row $column]
            set turn [expr {$group in [lindex $right $column]}]
            dict set turned $row $column $turn
            set channel [expr {$column + $turn}]
            set rows_of [lindex $served $channel]
            dict lappend rows_of $group $row
            lset served $channel $rows_of
        }
    }

    # Lines of each channel, nearest the units left of the channel first
    set channels [list]
    set most 0
    foreach rows_of $served {
        set channel [mim_channel [lsort [dict keys $rows_of]] [llength $channels] $sides]
        lappend channels $channel
        set most [expr {max($most, [llength $channel])}]
    }

    # Buses from the array down, a VSS bus between the sides
    if {[llength $sides] == 0} {
        set levels $names
    } else {
        set levels [concat [lsort [lindex $sides 0]] VSS [lsort [lindex $sides 1]]]
    }

    set wide [units $width W]
    set long [units $length L]
    set plate [steps mim_plate]
    set line_pitch [steps mim_line_pitch]
    set gap_y [steps mim_gap_y]
    set gap_x [expr {max([steps mim_gap_x], 300 + $line_pitch * $most)}]
    set pitch_y [expr {$long + $gap_y}]
    set all_rows [expr {$rows + 2 * $rings}]
    set all_columns [expr {$columns + 2 * $rings}]

    set column_x [mim_columns $channels $right $rings $wide $gap_x]
    set height ""
    if {$stripe ne ""} {
        set height [units $stripe stripe]
        set most_height [expr {$pitch_y - [steps mim_stripe_space]}]
        if {$height < [steps mim_stripe_least] || $height > $most_height} {
            error "nookcell: stripe = $stripe um must lie between $::nookcell::mim_stripe_least um\
                (met5.1) and [expr {$most_height * $::nookcell::grid}] um (met5.2)"
        }
    }
    open_cell $cell

    # Array box, met2 shield and met5 plane
    set x_left [expr {-190 - 40}]
    set x_right [expr {[lindex $column_x end] + $wide + $plate + 40}]
    set y_bottom [expr {-$plate - 40}]
    set y_top [expr {($all_rows - 1) * $pitch_y + $long + $plate + 40}]
    set bus_top [expr {$y_bottom - 100 - ($clear ? [steps mim_bus_drop] : 0)}]
    area metal2 $x_left $y_bottom $x_right $y_top
    # A via4 that a composing cell joins under the plane keeps met4.5b's
    # 0.4 um from the plates' met4, which is wide metal
    set plane_bottom [expr {$clear ? -[steps mim_wide_space] : $y_bottom}]
    if {[llength $plates] == 1} {
        shape metal5 $x_left $plane_bottom $x_right $y_top
    } else {
        set spines [mim_stripes $plates $tops $rings $long $pitch_y $all_rows $x_left $x_right $height]
    }

    for {set row 0} {$row < $all_rows} {incr row} {
        for {set column 0} {$column < $all_columns} {incr column} {
            set x0 [lindex $column_x $column]
            set y0 [expr {($all_rows - 1 - $row) * $pitch_y}]
            set x1 [expr {$x0 + $wide}]
            set y1 [expr {$y0 + $long}]
            set middle [expr {$y0 + $long / 2}]
            set active_row [expr {$row - $rings}]
            set active_column [expr {$column - $rings}]
            set dummy [expr {$active_row < 0 || $active_row >= $rows
                             || $active_column < 0 || $active_column >= $columns}]
            set tab [expr {$dummy ? 190 : 110}]

            # Plates, the tab on the left or, turned, on the right
            set turn [expr {!$dummy && [dict get $turned $active_row $active_column]}]
            set sense [expr {$turn ? -1 : 1}]
            set edge [expr {$turn ? $x1 : $x0}]
            shape metal3 [expr {$x0 - $plate}] [expr {$y0 - $plate}] [expr {$x1 + $plate}] [expr {$y1 + $plate}]
            shape metal3 [expr {$edge - $sense * $tab}] [expr {$middle - 35}] \
                [expr {$edge - $sense * $plate}] [expr {$middle + 35}]
            shape mimcap $x0 $y0 $x1 $y1
            shape mimcc [expr {$x0 + 16}] [expr {$y0 + 16}] [expr {$x1 - 16}] [expr {$y1 - 16}]
            shape metal4 $x0 $y0 $x1 $y1
            via2_shape [expr {$edge - $sense * 75}] $middle
            if {$dummy} {
                shape metal4 [expr {$x0 - $tab}] [expr {$middle - 35}] $x0 [expr {$middle + 35}]
                shape via3 [expr {$x0 - 182}] [expr {$middle - 32}] [expr {$x0 - 118}] [expr {$middle + 32}]
                continue
            }
            set center_x [expr {$x0 + $wide / 2}]
            set center_y [expr {$y0 + $long / 2}]
            shape via4 [expr {$center_x - 118}] [expr {$center_y - 118}] \
                [expr {$center_x + 118}] [expr {$center_y + 118}]

            # Bottom plate through the shield to the group's line
            set group [lindex $groups $active_row $active_column]
            set index [expr {$active_column + $turn}]
            set channel [lindex $channels $index]
            set channel_x [lindex $column_x [expr {$index + $rings}]]
            # The shield is wide metal, so the hole keeps met2.3b's 0.28 um
            box values [expr {min($edge - $sense * 172, $edge + $sense * 22)}] [expr {$middle - 97}] \
                [expr {max($edge - $sense * 172, $edge + $sense * 22)}] [expr {$middle + 97}]
            erase metal2
            if {$open} {
                box values [expr {$x0 - $plate}] [expr {$y0 - $plate}] [expr {$x1 + $plate}] [expr {$y1 + $plate}]
                erase metal2
            }
            via1_shape [expr {$edge - $sense * 75}] $middle
            set line_x [mim_line $channel_x [lsearch -exact $channel $group] -1 0]
            if {[llength $sides] == 0} {
                set jumper_x [mim_line $channel_x [expr {[llength $channel] - 1}] -1 0]
            } else {
                set jumper_x $line_x
            }
            set jumper [list [expr {$jumper_x - $sense * 40}] [expr {$edge - $sense * 58}]]
            shape locali [tcl::mathfunc::min {*}$jumper] [expr {$middle - 23}] \
                [tcl::mathfunc::max {*}$jumper] [expr {$middle + 23}]
            shape viali [expr {min($edge - $sense * 92, $edge - $sense * 58)}] [expr {$middle - 17}] \
                [expr {max($edge - $sense * 92, $edge - $sense * 58)}] [expr {$middle + 17}]
            shape viali [expr {$line_x - 17}] [expr {$middle - 17}] [expr {$line_x + 17}] [expr {$middle + 17}]
        }
    }

    # Group lines down to one met2 bus each under the array
    set buses [dict create]
    set index 0
    foreach channel $channels rows_of $served {
        set x0 [lindex $column_x [expr {$index + $rings}]]
        incr index
        set tops_y [dict create]
        dict for {name served_rows} $rows_of {
            set top [expr {$y_top - 40}]
            if {$ends} {
                set row [tcl::mathfunc::min {*}$served_rows]
                set top [expr {($all_rows - 1 - $row - $rings) * $pitch_y + $long / 2 + 32}]
            }
            dict set tops_y $name $top
        }
        set place 0
        foreach name $channel {
            set line_x [mim_line $x0 $place -1 0]
            set level [expr {$bus_top - 120 * [lsearch -exact $levels $name]}]
            if {$name eq "VSS"} {
                # Up to the longer line beside it, and into the shield
                set top [tcl::mathfunc::max {*}[dict values $tops_y]]
                via1_shape $line_x [expr {$top - 32}]
            } else {
                set top [dict get $tops_y $name]
            }
            shape metal1 [expr {$line_x - 30}] [expr {$level - 32}] [expr {$line_x + 30}] $top
            via1_shape $line_x $level
            dict lappend buses $name $line_x
            incr place
        }
    }
    set bus_boxes [dict create]
    set index 0
    foreach name $levels {
        set level [expr {$bus_top - 120 * $index}]
        incr index
        if {$name eq "VSS"} {
            # From the leg on the left to the end of the longest bus
            set xs [concat {*}[dict values $buses]]
            shape metal2 $x_left [expr {$level - 30}] [expr {[tcl::mathfunc::max {*}$xs] + 32}] \
                [expr {$level + 30}]
            continue
        }
        set xs [dict get $buses $name]
        set box [list [expr {[tcl::mathfunc::min {*}$xs] - 32}] [expr {$level - 30}] \
                     [expr {[tcl::mathfunc::max {*}$xs] + 32}] [expr {$level + 30}]]
        shape metal2 {*}$box
        dict set bus_boxes $name $box
    }
    set foot [expr {$bus_top - 120 * ([llength $levels] - 1) - 30}]
    if {$clear || [llength $sides] > 0} {
        shape metal2 [expr {$x_left - 120}] $foot $x_left [expr {$y_bottom + 120}]
    }
    paint_shapes

    # Ports
    if {[llength $plates] == 1} {
        pin_steps [lindex $plates 0] metal5 $x_left $plane_bottom $x_right $y_top signal
    } else {
        dict for {name box} $spines {
            pin_steps $name metal5 {*}$box signal
        }
    }
    foreach name $names {
        pin_steps $name metal2 {*}[dict get $bus_boxes $name] signal
    }
    if {$clear} {
        pin_steps VSS metal2 [expr {$x_left - 120}] $foot $x_left [expr {$foot + 120}] ground
    } else {
        pin_steps VSS metal2 $x_left [expr {$y_top - 100}] $x_right $y_top ground
    }
    return $names
}

# Reads the options of mim_array into a dict of sides, right, ends, open
# and stripe.
proc nookcell::mim_options {options names} {
    if {[catch {dict size $options}]} {
        error "nookcell: options must be a dict, got '$options'"
    }
    set settings [dict create sides {} right {} ends 0 open 0 stripe {}]
    dict for {key value} $options {
        ::switch -- $key {
            sides {
                if {[llength $value] != 2 || [lsort [concat {*}$value]] ne $names
                    || [llength [lindex $value 0]] == 0 || [llength [lindex $value 1]] == 0} {
                    error "nookcell: sides must split the groups '$names' in two, got '$value'"
                }
            }
            right {}
            ends - open {
                if {$value ni {0 1}} {
                    error "nookcell: $key must be 0 or 1, got '$value'"
                }
            }
            stripe {
                units $value stripe
            }
            default {
                error "nookcell: unknown option '$key'"
            }
        }
        dict set settings $key $value
    }
    return $settings
}

# Left edge of each column, dummies included, in steps. Columns stand gap
# apart unless right is given. Then each channel is as wide as its lines
# need, with room for a second hole where the column on its left turns
# tabs into it.
proc nookcell::mim_columns {channels right rings wide gap} {
    set columns [expr {[llength $channels] - 1}]
    set pitch [steps mim_line_pitch]
    set least [steps mim_gap_x]
    set column_x [list 0]
    for {set column 1} {$column < $columns + 2 * $rings} {incr column} {
        if {[llength $right] > 0} {
            set index [expr {$column - $rings}]
            set count [llength [lindex $channels $index]]
            set gap $least
            if {$index > 0 && $index <= $columns && [llength [lindex $right [expr {$index - 1}]]] > 0} {
                set gap [expr {max($least, 460 + $pitch * ($count - 1))}]
            } elseif {$index >= 0 && $index <= $columns} {
                set gap [expr {max($least, 300 + $pitch * $count)}]
            }
        }
        lappend column_x [expr {[lindex $column_x end] + $wide + $gap}]
    }
    return $column_x
}

# The lines of one channel, nearest the column on its right first, for
# the groups it serves. Without sides the order turns by one place
# from column to column. With sides each side's lines turn among
# themselves, the near side alternates and a VSS line parts the two.
proc nookcell::mim_channel {present column sides} {
    if {[llength $sides] == 0} {
        set count [llength $present]
        set channel [lrepeat $count {}]
        for {set index 0} {$index < $count} {incr index} {
            lset channel [expr {($index + $column) % $count}] [lindex $present $index]
        }
        return $channel
    }
    set parts [list]
    foreach side $sides {
        set own [lmap name $present {expr {$name in $side ? $name : [continue]}}]
        if {[llength $own] > 0} {
            lappend parts [mim_channel $own $column {}]
        }
    }
    if {[llength $parts] < 2} {
        return [lindex $parts 0]
    }
    if {$column % 2} {
        set parts [lreverse $parts]
    }
    return [concat [lindex $parts 0] VSS [lindex $parts 1]]
}

# The distinct top-plate names, TOP alone when tops is empty.
proc nookcell::mim_plates {tops rows} {
    if {[llength $tops] == 0} {
        return TOP
    }
    if {[llength $tops] != $rows} {
        error "nookcell: tops must name the top plate of each of the $rows active rows, got '$tops'"
    }
    set plates [list]
    foreach name $tops {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name] || $name eq "VSS"} {
            error "nookcell: '$name' cannot name a top plate"
        }
        if {$name ni $plates} {
            lappend plates $name
        }
    }
    if {[llength $plates] > 2} {
        error "nookcell: at most two top plates, got '$plates'"
    }
    return $plates
}

# Draws the met5 stripe of each active row, height steps tall about the
# unit's middle when given, and the spines of the two plates, the first on
# the left. Returns a dict from plate to its spine.
proc nookcell::mim_stripes {plates tops rings long pitch_y all_rows x_left x_right {height ""}} {
    set space [steps mim_stripe_space]
    set spine [steps mim_spine]
    set ends [dict create]
    set spines [dict create]
    foreach name $plates side {left right} {
        if {$side eq "left"} {
            dict set ends $name [list [expr {$x_left - $space - $spine}] $x_right]
            set spine_x [list [expr {$x_left - $space - $spine}] [expr {$x_left - $space}]]
        } else {
            dict set ends $name [list $x_left [expr {$x_right + $space + $spine}]]
            set spine_x [list [expr {$x_right + $space}] [expr {$x_right + $space + $spine}]]
        }
        dict set spines $name [list $spine_x {} {}]
    }
    set row $rings
    foreach name $tops {
        set y0 [expr {($all_rows - 1 - $row) * $pitch_y - ($pitch_y - $long - $space) / 2}]
        set y1 [expr {$y0 + $pitch_y - $space}]
        if {$height ne ""} {
            set y0 [expr {($all_rows - 1 - $row) * $pitch_y + ($long - $height) / 2}]
            set y1 [expr {$y0 + $height}]
        }
        lassign [dict get $ends $name] x0 x1
        shape metal5 $x0 $y0 $x1 $y1
        lassign [dict get $spines $name] spine_x low high
        if {$low eq "" || $y0 < $low} {
            set low $y0
        }
        if {$high eq "" || $y1 > $high} {
            set high $y1
        }
        dict set spines $name [list $spine_x $low $high]
        incr row
    }
    set boxes [dict create]
    dict for {name plan} $spines {
        lassign $plan spine_x low high
        lassign $spine_x x0 x1
        shape metal5 $x0 $low $x1 $high
        dict set boxes $name [list $x0 $low $x1 $high]
    }
    return $boxes
}
