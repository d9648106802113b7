# GUARD RING

proc nookcell::ring_arguments {type width height ring_width x y} {
    variable tap_width_min
    variable tap_space_min

    if {$type ni {ptap nwell ntap}} {
        error "nookcell: ring type must be ptap, nwell or ntap, got '$type'"
    }
    foreach {value name} [list $width "inner width" $height "inner height" \
                              $ring_width "ring width" $x x $y y] {
        units $value $name
    }
    foreach {value name} [list $width "inner width" $height "inner height"] {
        if {$value < $tap_space_min} {
            error "nookcell: $name = $value um is under the tap spacing of $tap_space_min um"
        }
    }
    if {$ring_width < $tap_width_min} {
        error "nookcell: ring width = $ring_width um is under the contacted tap minimum of $tap_width_min um"
    }
}

# Draws a contacted tap ring whose interior runs from (x, y) to
# (x + width, y + height). Returns the outer and inner boxes in um.
proc nookcell::draw_ring {type width height ring_width {x 0} {y 0}} {
    variable nwell_enclosure
    variable cut_margin
    variable cut_end
    variable cut_space

    ring_arguments $type $width $height $ring_width $x $y
    if {$type eq "ptap"} {
        set tap psubdiff
        set contact psubdiffcont
    } else {
        set tap nsubdiff
        set contact nsubdiffcont
    }

    set x0 [expr {$x - $ring_width}]
    set y0 [expr {$y - $ring_width}]
    set x1 [expr {$x + $width + $ring_width}]
    set y1 [expr {$y + $height + $ring_width}]

    if {$type eq "nwell"} {
        rect nwell [expr {$x0 - $nwell_enclosure}] [expr {$y0 - $nwell_enclosure}] \
            [expr {$x1 + $nwell_enclosure}] [expr {$y1 + $nwell_enclosure}]
    } elseif {$type eq "ntap"} {
        frame nwell [expr {$x0 - $nwell_enclosure}] [expr {$y0 - $nwell_enclosure}] \
            [expr {$x1 + $nwell_enclosure}] [expr {$y1 + $nwell_enclosure}] \
            [expr {$ring_width + 2 * $nwell_enclosure}]
    }
    frame $tap $x0 $y0 $x1 $y1 $ring_width
    frame locali $x0 $y0 $x1 $y1 $ring_width
    frame metal1 $x0 $y0 $x1 $y1 $ring_width

    # The horizontal strips hold the corners. Their cuts stop cut_end short
    # of the ends, and the side strips start one cut space past them.
    lassign [list [units $x0 x0] [units $y0 y0] [units $x1 x1] [units $y1 y1]] \
        gx0 gy0 gx1 gy1
    set gw [units $ring_width "ring width"]
    set margin [units $cut_margin margin]
    set end [units $cut_end end]
    set space [units $cut_space space]
    set across_bottom [cut_row [expr {$gy0 + $margin}] [expr {$gy0 + $gw - $margin}]]
    set across_top [cut_row [expr {$gy1 - $gw + $margin}] [expr {$gy1 - $margin}]]
    set across_left [cut_row [expr {$gx0 + $margin}] [expr {$gx0 + $gw - $margin}]]
    set across_right [cut_row [expr {$gx1 - $gw + $margin}] [expr {$gx1 - $margin}]]
    set along [cut_row [expr {$gx0 + $end}] [expr {$gx1 - $end}]]
    set side [cut_row [expr {$gy0 + $gw - $margin + $space}] [expr {$gy1 - $gw + $margin - $space}]]
    foreach {xs ys} [list $along $across_bottom $along $across_top \
                         $across_left $side $across_right $side] {
        cuts [list $contact viali] $xs $ys
    }

    return [dict create outer [list $x0 $y0 $x1 $y1] \
                inner [list $x $y [expr {$x + $width}] [expr {$y + $height}]]]
}

# A ring on its own, with its metal ring as the one port.
proc nookcell::guard_ring {cell type width height ring_width {port ""}} {
    ring_arguments $type $width $height $ring_width 0 0
    open_cell $cell
    return [ring_with_port $type $width $height $ring_width 0 0 $port]
}

proc nookcell::ring_with_port {type width height ring_width x y {port ""}} {
    if {$port eq ""} {
        set port [expr {$type eq "ptap" ? "VSS" : "VDD"}]
    }
    set use [expr {$type eq "ptap" ? "ground" : "power"}]
    set ring [draw_ring $type $width $height $ring_width $x $y]
    lassign [dict get $ring outer] x0 y0 x1 y1
    pin $port metal1 $x0 $y0 $x1 [expr {$y0 + $ring_width}] $use
    return $ring
}

# Draws the guard ring that a primitive's plan asks for, around its
# interior, with the bulk port on the ring.
proc nookcell::enclose {cell plan} {
    variable current
    load $cell
    set current $cell
    lassign [dict get $plan interior] x0 y0 x1 y1
    return [ring_with_port [dict get $plan ring] [expr {$x1 - $x0}] [expr {$y1 - $y0}] \
                [dict get $plan ring_width] $x0 $y0 [dict get $plan bulk]]
}

# The plan that a primitive returns for enclose; the box is in grid steps.
proc nookcell::ring_plan {ring bulk ring_width x0 y0 x1 y1} {
    variable grid
    set interior [lmap value [list $x0 $y0 $x1 $y1] {expr {$value * $grid}}]
    return [dict create ring $ring ring_width $ring_width bulk $bulk interior $interior]
}
