# MIM UNIT ARRAY

namespace eval nookcell {
    variable mim_plate 0.15      ;# met3 beyond the MiM top plate, capm.3 asks 0.14
    variable mim_gap_y 1.50      ;# plate to the next top plate is 1.35, capm.11 asks 1.34
    variable mim_gap_x 2.30      ;# the same past a dummy's longer tab
    variable mim_line_pitch 0.50 ;# bottom-plate lines in a channel
    variable mim_stripe_space 1.60 ;# met5.2
    variable mim_spine 2.00      ;# met5 spine joining one top plate's stripes
    variable mim_bus_drop 1.00   ;# buses lowered for composition, see clear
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
# of the groups in the column to its right only.
#
# tops, when given, names the top plate of each active row, top row first,
# with two names at most. Each active row then has its own met5 stripe, and
# the stripes of the first name join a spine left of the array, those of the
# second a spine right of it, so that both combs stay on met5.
#
# With clear set, the buses lie 1 um lower, so that a via stack up to met3
# anywhere on them keeps the 1.2 um of capm.2b_a from the bottom plates, and
# the VSS port is the foot of a met2 leg that runs down from the shield
# left of the array, where a composing cell can reach it from below.
proc nookcell::mim_array {cell groups {width 4.0} {length 4.0} {rings 1} {tops {}} {clear 0}} {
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

    # Groups of each active column, in name order
    set column_groups [list]
    set most 0
    for {set column 0} {$column < $columns} {incr column} {
        set present [list]
        foreach row $groups {
            lappend present [lindex $row $column]
        }
        set present [lsort -unique $present]
        lappend column_groups $present
        set most [expr {max($most, [llength $present])}]
    }
    open_cell $cell

    set wide [units $width W]
    set long [units $length L]
    set plate [steps mim_plate]
    set line_pitch [steps mim_line_pitch]
    set gap_y [steps mim_gap_y]
    set gap_x [expr {max([steps mim_gap_x], 300 + $line_pitch * $most)}]
    set pitch_x [expr {$wide + $gap_x}]
    set pitch_y [expr {$long + $gap_y}]
    set all_rows [expr {$rows + 2 * $rings}]
    set all_columns [expr {$columns + 2 * $rings}]

    # Array box, met2 shield and met5 plane
    set x_left [expr {-190 - 40}]
    set x_right [expr {($all_columns - 1) * $pitch_x + $wide + $plate + 40}]
    set y_bottom [expr {-$plate - 40}]
    set y_top [expr {($all_rows - 1) * $pitch_y + $long + $plate + 40}]
    set bus_top [expr {$y_bottom - 100 - ($clear ? [steps mim_bus_drop] : 0)}]
    area metal2 $x_left $y_bottom $x_right $y_top
    if {[llength $plates] == 1} {
        shape metal5 $x_left $y_bottom $x_right $y_top
    } else {
        set spines [mim_stripes $plates $tops $rings $long $pitch_y $all_rows $x_left $x_right]
    }

    for {set row 0} {$row < $all_rows} {incr row} {
        for {set column 0} {$column < $all_columns} {incr column} {
            set x0 [expr {$column * $pitch_x}]
            set y0 [expr {($all_rows - 1 - $row) * $pitch_y}]
            set x1 [expr {$x0 + $wide}]
            set y1 [expr {$y0 + $long}]
            set middle [expr {$y0 + $long / 2}]
            set active_row [expr {$row - $rings}]
            set active_column [expr {$column - $rings}]
            set dummy [expr {$active_row < 0 || $active_row >= $rows
                             || $active_column < 0 || $active_column >= $columns}]
            set tab [expr {$dummy ? 190 : 110}]

            # Plates
            shape metal3 [expr {$x0 - $plate}] [expr {$y0 - $plate}] [expr {$x1 + $plate}] [expr {$y1 + $plate}]
            shape metal3 [expr {$x0 - $tab}] [expr {$middle - 35}] [expr {$x0 - $plate}] [expr {$middle + 35}]
            shape mimcap $x0 $y0 $x1 $y1
            shape mimcc [expr {$x0 + 16}] [expr {$y0 + 16}] [expr {$x1 - 16}] [expr {$y1 - 16}]
            shape metal4 $x0 $y0 $x1 $y1
            via2_shape [expr {$x0 - 75}] $middle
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
            set present [lindex $column_groups $active_column]
            set index [lsearch -exact $present $group]
            # The shield is wide metal, so the hole keeps met2.3b's 0.28 um
            box values [expr {$x0 - 172}] [expr {$middle - 97}] [expr {$x0 + 22}] [expr {$middle + 97}]
            erase metal2
            via1_shape [expr {$x0 - 75}] $middle
            set line_x [mim_line $x0 $index $active_column [llength $present]]
            set far_x [mim_line $x0 [llength $present] -1 [llength $present]]
            shape locali [expr {$far_x + $line_pitch - 40}] [expr {$middle - 23}] \
                [expr {$x0 - 58}] [expr {$middle + 23}]
            shape viali [expr {$x0 - 92}] [expr {$middle - 17}] [expr {$x0 - 58}] [expr {$middle + 17}]
            shape viali [expr {$line_x - 17}] [expr {$middle - 17}] [expr {$line_x + 17}] [expr {$middle + 17}]
        }
    }

    # Group lines down to one met2 bus each under the array
    set buses [dict create]
    set bus_x0 ""
    set bus_x1 ""
    for {set column $rings} {$column < $rings + $columns} {incr column} {
        set x0 [expr {$column * $pitch_x}]
        set present [lindex $column_groups [expr {$column - $rings}]]
        set index 0
        foreach name $present {
            set line_x [mim_line $x0 $index [expr {$column - $rings}] [llength $present]]
            set level [expr {$bus_top - 120 * [lsearch -exact $names $name]}]
            shape metal1 [expr {$line_x - 30}] [expr {$level - 32}] [expr {$line_x + 30}] \
                [expr {$y_top - 40}]
            via1_shape $line_x $level
            dict lappend buses $name $line_x
            incr index
        }
    }
    set bus_boxes [dict create]
    set index 0
    foreach name $names {
        set level [expr {$bus_top - 120 * $index}]
        incr index
        set xs [dict get $buses $name]
        set box [list [expr {[tcl::mathfunc::min {*}$xs] - 32}] [expr {$level - 30}] \
                     [expr {[tcl::mathfunc::max {*}$xs] + 32}] [expr {$level + 30}]]
        shape metal2 {*}$box
        dict set bus_boxes $name $box
    }
    paint_shapes

    # Ports
    if {[llength $plates] == 1} {
        pin_steps [lindex $plates 0] metal5 $x_left $y_bottom $x_right $y_top signal
    } else {
        dict for {name box} $spines {
            pin_steps $name metal5 {*}$box signal
        }
    }
    foreach name $names {
        pin_steps $name metal2 {*}[dict get $bus_boxes $name] signal
    }
    if {$clear} {
        set foot [expr {$bus_top - 120 * ([llength $names] - 1) - 30}]
        area metal2 [expr {$x_left - 120}] $foot $x_left [expr {$y_bottom + 120}]
        pin_steps VSS metal2 [expr {$x_left - 120}] $foot $x_left [expr {$foot + 120}] ground
    } else {
        pin_steps VSS metal2 $x_left [expr {$y_top - 100}] $x_right $y_top ground
    }
    return $names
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

# Draws the met5 stripe of each active row and the spines of the two
# plates, the first on the left. Returns a dict from plate to its spine.
proc nookcell::mim_stripes {plates tops rings long pitch_y all_rows x_left x_right} {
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
