namespace eval nookcell {
    variable grid 0.005           ;# um per Magic internal unit after snap internal
    variable tap_width_min 0.29   ;# one cut across with 0.06 of li and met1 either side
    variable tap_space_min 0.27   ;# difftap.3, across the ring's interior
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

proc nookcell::open_cell {cell} {
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
        error "nookcell: cell $cell exists already"
    }
    snap internal
    cellname create $cell
    load $cell
    select clear
}

proc nookcell::pin {name layer x0 y0 x1 y1 use} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
    port class inout
    port use $use
}

# GUARD RING

proc nookcell::ring_arguments {type width height ring_width x y} {
    variable tap_width_min
    variable tap_space_min

    if {$type ni {ptap nwell}} {
        error "nookcell: ring type must be ptap or nwell, got '$type'"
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
    if {$port eq ""} {
        set port [expr {$type eq "nwell" ? "VDD" : "VSS"}]
    }
    set use [expr {$type eq "nwell" ? "power" : "ground"}]
    ring_arguments $type $width $height $ring_width 0 0
    open_cell $cell
    set ring [draw_ring $type $width $height $ring_width]
    lassign [dict get $ring outer] x0 y0 x1 y1
    pin $port metal1 $x0 $y0 $x1 [expr {$y0 + $ring_width}] $use
    return $ring
}

# OUTPUT

proc nookcell::write {cell} {
    variable build
    foreach folder {mag gds lef flat} {
        file mkdir [file join $build $folder]
    }
    load $cell
    select top cell
    cellname filepath $cell [file normalize [file join $build mag]]
    save
    gds write [file normalize [file join $build gds $cell.gds]]
    lef write [file normalize [file join $build lef $cell.lef]]

    # The ring check reads a flat copy under the cell's own name.
    flatten ${cell}_flat
    load ${cell}_flat
    save [file normalize [file join $build flat $cell]]
    load $cell
}
