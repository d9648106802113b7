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

# MOS ROWS

namespace eval nookcell {
    variable region 0.36         ;# diffusion between gates, one contact and licon.11 either side
    variable island_space 0.30   ;# diff/tap.3 between diffusion islands of one row
    variable poly_end 0.13       ;# poly.8
    variable strip 0.26          ;# met1 over a diffusion contact, as wide as a via1
    variable bus 0.23            ;# li and met1 of a gate bus
    variable metal2_bus 0.30
    variable metal3_strap 0.40
    variable via1 0.26           ;# Magic draws via1 with its 0.055 enclosure
    variable via2 0.28
    variable ring_space 0.40     ;# ring to device diffusion
    variable ring_margin 0.40    ;# ring to metal1 and li inside it
    variable devices {
        nmos {diffusion ndiff contact ndc ring ptap model sky130_fd_pr__nfet_01v8 bulk VSS}
        pmos {diffusion pdiff contact pdc ring nwell model sky130_fd_pr__pfet_01v8 bulk VDD}
    }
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

proc nookcell::device {type key} {
    variable devices
    if {![dict exists $devices $type]} {
        error "nookcell: device type must be nmos or pmos, got '$type'"
    }
    return [dict get $devices $type $key]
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

# Checks the sizes common to the pair and the mirror, and returns W, L
# and the ring width in grid steps.
proc nookcell::mos_arguments {type width length fingers multiplier dummies {ring_width 0.5}} {
    device $type model
    set steps [list [units $width W] [units $length L] [units $ring_width "ring width"]]
    whole_numbers fingers $fingers multiplier $multiplier dummies $dummies
    if {$width < 0.42} {
        error "nookcell: W = $width um is under the kit minimum of 0.42 um"
    }
    if {$length < 0.15} {
        error "nookcell: L = $length um is under the kit minimum of 0.15 um"
    }
    if {$fingers < 2 || $fingers % 2 != 0} {
        error "nookcell: fingers must be even and at least 2, got $fingers"
    }
    if {$multiplier < 1} {
        error "nookcell: multiplier must be at least 1, got $multiplier"
    }
    if {$dummies < 1} {
        error "nookcell: dummies must be at least 1, got $dummies"
    }
    return $steps
}

# Gates and regions of one row. islands is a list of diffusion islands,
# each a list of units {label fingers}. A unit has its sources on the
# even regions and its drain on the odd ones, so neighbouring units share
# a source, and a region shared with a dummy (label D) takes the active
# unit's role. Returns the gates as {x label}, the regions as
# {x label role} with x the left edge in grid steps, the right end, and
# the left and right edge of each island.
# Diffusion between gates. Short gates get wider regions, so that the
# NPC around neighbouring gate contacts keeps npc.2's 0.27 um.
proc nookcell::region_width {length} {
    expr {max([steps region], 128 - $length)}
}

proc nookcell::row_plan {islands x length} {
    set region [region_width $length]
    set space [steps island_space]
    set pitch [expr {$region + $length}]
    set gates [list]
    set regions [list]
    set extents [list]
    foreach island $islands {
        set labels [list]
        set roles [list]
        foreach unit $island {
            lassign $unit label count
            for {set finger 0} {$finger <= $count} {incr finger} {
                set role [list $label [expr {$finger % 2 ? "drain" : "source"}]]
                if {$finger == 0 && [llength $roles] > 0} {
                    if {$label ne "D"} {
                        lset roles end $role
                    }
                } else {
                    lappend roles $role
                }
            }
            lappend labels {*}[lrepeat $count $label]
        }
        set index 0
        foreach label $labels {
            lappend gates [list [expr {$x + $region + $index * $pitch}] $label]
            incr index
        }
        set index 0
        foreach role $roles {
            lappend regions [list [expr {$x + $index * $pitch}] {*}$role]
            incr index
        }
        set x_end [expr {$x + [llength $labels] * $pitch + $region}]
        lappend extents [list $x $x_end]
        set x [expr {$x_end + $space}]
    }
    return [list $gates $regions [expr {$x - $space}] $extents]
}

# Shapes are gathered first and painted layer by layer, so that no wire
# is painted over a contact after it.
namespace eval nookcell {
    variable shapes [list]
    variable paint_order {nwell ndiff pdiff ndiffres poly xpolyres locali metal1 metal2 metal3
                          mimcap metal4 metal5 ndc pdc pc xpc viali via1 via2 via3
                          mimcc via4}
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

# Contact, li, mcon and met1 over one region of a row whose diffusion runs
# from y0 to y1.
proc nookcell::region_stack {type x y0 y1 {region 72}} {
    set center [expr {$x + $region / 2}]
    set half_strip [expr {[steps strip] / 2}]
    shape locali [expr {$center - 17}] [expr {$y0 - 4}] [expr {$center + 17}] [expr {$y1 + 4}]
    shape [device $type contact] [expr {$center - 17}] [expr {$y0 + 12}] [expr {$center + 17}] [expr {$y1 - 12}]
    shape viali [expr {$center - 17}] [expr {$y0 + 12}] [expr {$center + 17}] [expr {$y1 - 12}]
    shape metal1 [expr {$center - $half_strip}] $y0 [expr {$center + $half_strip}] $y1
    return $center
}

# A gate from the diffusion edge at y_edge to its pad at level, on the side
# of the channel; the other end overhangs the diffusion at y_far by poly.8.
proc nookcell::gate {x length y_far y_edge level} {
    set end [steps poly_end]
    set side [expr {$level > $y_edge ? 1 : -1}]
    set contact_x [expr {$x + ($length - 34) / 2}]
    shape poly $x [expr {$y_far - $side * $end}] [expr {$x + $length}] [expr {$level + $side * 33}]
    shape poly [expr {min($x, $contact_x - 10)}] [expr {$level - 33}] \
        [expr {max($x + $length, $contact_x + 44)}] [expr {$level + 33}]
    shape pc $contact_x [expr {$level - 17}] [expr {$contact_x + 34}] [expr {$level + 17}]
    return [list $contact_x [expr {$contact_x + 34}]]
}

# li, mcon and met1 along a row of gate contacts; the met1 may run on to
# x_from and x_to.
proc nookcell::gate_bus {level contacts {x_from ""} {x_to ""}} {
    set x0 [tcl::mathfunc::min {*}$contacts]
    set x1 [tcl::mathfunc::max {*}$contacts]
    if {$x_from eq ""} {set x_from [expr {$x0 - 16}]}
    if {$x_to eq ""} {set x_to [expr {$x1 + 16}]}
    shape locali [expr {$x0 - 16}] [expr {$level - 23}] [expr {$x1 + 16}] [expr {$level + 23}]
    shape viali $x0 [expr {$level - 17}] $x1 [expr {$level + 17}]
    shape metal1 [expr {min($x_from, $x0 - 16)}] [expr {$level - 23}] \
        [expr {max($x_to, $x1 + 16)}] [expr {$level + 23}]
}

# li from the dummy gate contacts of each end to the ring, whose interior
# runs from 0 to x_right. contacts holds the x0 x1 of every dummy contact,
# left end first.
proc nookcell::dummy_stubs {level contacts x_right} {
    set half [expr {[llength $contacts] / 2}]
    shape locali 0 [expr {$level - 23}] [expr {[lindex $contacts $half-1] + 16}] [expr {$level + 23}]
    shape locali [expr {[lindex $contacts $half] - 16}] [expr {$level - 23}] \
        $x_right [expr {$level + 23}]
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

# CENTROID PAIR

# Rows of gate labels for a pattern, each row one diffusion island.
proc nookcell::pair_rows {pattern multiplier} {
    switch -- $pattern {
        ABBA {set rows {{A B B A}}}
        ABBA/BAAB {set rows {{A B B A} {B A A B}}}
        default {error "nookcell: pattern must be ABBA or ABBA/BAAB, got '$pattern'"}
    }
    return [lmap row $rows {concat {*}[lrepeat $multiplier $row]}]
}

# Draws a matched pair and returns the plan of its guard ring, which
# enclose draws. Each unit of a row is one device's
# fingers with its drain inside and its sources outside. In two rows the
# second row is mirrored and its device labels swapped, so that each
# device has half its gates on the near bus of the channel and half on
# the far one, and half its drains on the near top or bottom bus.
proc nookcell::centroid_pair {cell type width length fingers multiplier dummies pattern {ring_width 0.5}} {
    lassign [mos_arguments $type $width $length $fingers $multiplier $dummies $ring_width] \
        tall long ring
    set rows [pair_rows $pattern $multiplier]
    set space [steps ring_space]
    set margin [steps ring_margin]
    open_cell $cell

    # Rows, channel levels and outer bus levels
    set row_count [llength $rows]
    set second_top -500
    set layouts [list]
    foreach row $rows index [lrange {0 1} 0 [expr {$row_count - 1}]] {
        set units [list [list D $dummies]]
        foreach label $row {
            lappend units [list $label $fingers]
        }
        lappend units [list D $dummies]
        lassign [row_plan [list $units] $space $long] gates regions x_end
        set diffusion_end $x_end
        if {$index == 0} {
            set edge 0
            set outer $tall
            set side -1
            set near A
            set nets {DA DB S}
        } else {
            set edge $second_top
            set outer [expr {$second_top - $tall}]
            set side 1
            set near B
            set nets {DB DA S}
        }
        set levels [dict create]
        foreach label {A B} {
            dict set levels $label [expr {$edge + $side * ($label eq $near ? 90 : 190)}]
        }
        dict set levels D [dict get $levels $near]
        set buses [dict create]
        foreach net $nets k {0 1 2} {
            dict set buses $net [expr {$outer - $side * (90 + 120 * $k)}]
        }
        lappend layouts [dict create gates $gates regions $regions edge $edge outer $outer \
                             levels $levels buses $buses]
    }
    set x_inner_right [expr {$x_end + $space}]
    set top [dict get [lindex $layouts 0] buses S]
    if {$row_count == 2} {
        set bottom [dict get [lindex $layouts 1] buses S]
        set y_inner_bottom [expr {$bottom - 32 - $margin}]
    } else {
        set y_inner_bottom [expr {[dict get [lindex $layouts 0] levels B] - 33 - $margin}]
    }
    set y_inner_top [expr {$top + 32 + $margin}]

    # Risers of two rows, outside the ring so that the gate jumpers and
    # the risers can each be reached from above in a column of their own
    set risers [dict create]
    if {$row_count == 2} {
        foreach net {DA DB S} k {0 1 2} {
            dict lappend risers $net [expr {-$ring - 50 - 140 * (2 - $k)}]
        }
        foreach net {DB DA S} k {0 1 2} {
            dict lappend risers $net [expr {$x_inner_right + $ring + 50 + 140 * (2 - $k)}]
        }
    }

    # Regions, gates and their buses
    set contacts [dict create]
    set vias [dict create]
    foreach layout $layouts {
        set edge [dict get $layout edge]
        set outer [dict get $layout outer]
        set y0 [expr {min($edge, $outer)}]
        set y1 [expr {max($edge, $outer)}]
        set side [expr {$edge < $outer ? -1 : 1}]
        shape [device $type diffusion] $space $y0 $diffusion_end $y1
        foreach region [dict get $layout regions] {
            lassign $region x label role
            set net [expr {$role eq "drain" && $label ne "D" ? "D$label" : "S"}]
            set center [region_stack $type $x $y0 $y1 [region_width $long]]
            set level [dict get $layout buses $net]
            shape metal1 [expr {$center - 26}] $outer [expr {$center + 26}] [expr {$level - $side * 32}]
            via1_shape $center $level
            dict lappend vias $level $center
        }
        set row_contacts [dict create A {} B {} D {}]
        foreach item [dict get $layout gates] {
            lassign $item x label
            set level [dict get $layout levels $label]
            dict lappend row_contacts $label {*}[gate $x $long $outer $edge $level]
        }
        lappend contacts $row_contacts
    }

    # Gate buses; two rows join A and B through a met2 jumper at each end
    set first_gate [lindex [dict get [lindex $layouts 0] gates] 0 0]
    set last_gate [lindex [dict get [lindex $layouts 0] gates] end 0]
    set left_jumper [expr {$first_gate + $long / 2}]
    set right_jumper [expr {$last_gate + $long / 2}]
    foreach layout $layouts row_contacts $contacts {
        foreach label {A B} {
            set level [dict get $layout levels $label]
            if {$row_count == 2 && $label eq "A"} {
                gate_bus $level [dict get $row_contacts A] [expr {$left_jumper - 32}] ""
            } elseif {$row_count == 2} {
                gate_bus $level [dict get $row_contacts B] "" [expr {$right_jumper + 32}]
            } else {
                gate_bus $level [dict get $row_contacts $label]
            }
        }
        dummy_stubs [dict get $layout levels D] [dict get $row_contacts D] $x_inner_right
    }
    if {$row_count == 2} {
        set first [lindex $layouts 0]
        set second [lindex $layouts 1]
        foreach {label x} [list A $left_jumper B $right_jumper] {
            set upper [dict get $first levels $label]
            set lower [dict get $second levels $label]
            via1_shape $x $upper
            via1_shape $x $lower
            shape metal2 [expr {$x - 26}] [expr {$upper + 32}] [expr {$x + 26}] [expr {$lower - 32}]
        }
    }

    # Drain and source buses in met2, joined by met3 risers in two rows
    foreach layout $layouts {
        dict for {net level} [dict get $layout buses] {
            set centers [dict get $vias $level]
            set x0 [expr {[tcl::mathfunc::min {*}$centers] - 32}]
            set x1 [expr {[tcl::mathfunc::max {*}$centers] + 32}]
            if {$row_count == 2} {
                set x0 [expr {min($x0, [lindex [dict get $risers $net] 0] - 37)}]
                set x1 [expr {max($x1, [lindex [dict get $risers $net] 1] + 37)}]
                foreach x [dict get $risers $net] {
                    via2_shape $x $level
                }
            }
            shape metal2 $x0 [expr {$level - 30}] $x1 [expr {$level + 30}]
            dict set layout bus_box $net [list $x0 [expr {$level - 30}] $x1 [expr {$level + 30}]]
        }
        lappend boxes $layout
    }
    if {$row_count == 2} {
        dict for {net xs} $risers {
            foreach x $xs {
                shape metal3 [expr {$x - 40}] [expr {$bottom - 37}] [expr {$x + 40}] [expr {$top + 37}]
            }
        }
    }
    paint_shapes

    # Ports
    if {$row_count == 2} {
        foreach net {DA DB} {
            set x [lindex [dict get $risers $net] 0]
            pin_steps $net metal3 [expr {$x - 40}] [expr {$bottom - 37}] [expr {$x + 40}] [expr {$top + 37}] signal
        }
        foreach {net x} [list GA $left_jumper GB $right_jumper] {
            set label [string index $net 1]
            pin_steps $net metal2 [expr {$x - 26}] [expr {[dict get $first levels $label] - 26}] \
                [expr {$x + 26}] [expr {[dict get $second levels $label] + 26}] signal
        }
        set x [lindex [dict get $risers S] 0]
        pin_steps S metal3 [expr {$x - 40}] [expr {$bottom - 37}] [expr {$x + 40}] [expr {$top + 37}] signal
    } else {
        set layout [lindex $boxes 0]
        foreach net {DA DB} {
            pin_steps $net metal2 {*}[dict get $layout bus_box $net] signal
        }
        foreach net {GA GB} {
            set level [dict get $layout levels [string index $net 1]]
            set xs [dict get [lindex $contacts 0] [string index $net 1]]
            pin_steps $net metal1 [expr {[tcl::mathfunc::min {*}$xs] - 16}] [expr {$level - 23}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 16}] [expr {$level + 23}] signal
        }
        pin_steps S metal2 {*}[dict get $layout bus_box S] signal
    }
    return [ring_plan [device $type ring] [device $type bulk] $ring_width 0 $y_inner_bottom $x_inner_right $y_inner_top]
}

# CASCODE MIRROR

# Units of one row: the input (A) and one device for each output ratio
# (B, C, E and on; D marks dummies). The input units are spread evenly and symmetric about
# the middle where the counts allow, and the outputs share the rest, each
# taking the next free place while it is furthest behind its share.
proc nookcell::mirror_pattern {ratios multiplier} {
    foreach ratio $ratios {
        if {![string is integer -strict $ratio] || $ratio < 1} {
            error "nookcell: ratio must be a whole number of at least 1, got '$ratio'"
        }
    }
    if {[llength $ratios] == 0} {
        error "nookcell: a mirror needs at least one output ratio"
    }
    set count [expr {$multiplier * (1 + [tcl::mathop::+ {*}$ratios])}]
    set labels [lrepeat $count ""]
    for {set unit 0} {$unit < $multiplier} {incr unit} {
        lset labels [expr {int(($unit + 0.5) * $count / $multiplier)}] A
    }
    set outputs [lrange {B C E F G H J} 0 [llength $ratios]-1]
    set placed [dict create]
    foreach label $outputs {
        dict set placed $label 0
    }
    set free [expr {$count - $multiplier}]
    set step 0
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $labels $index] ne ""} {
            continue
        }
        incr step
        set best ""
        foreach label $outputs ratio $ratios {
            set behind [expr {double($ratio * $multiplier) * $step / $free
                              - [dict get $placed $label]}]
            if {$best eq "" || $behind > $most + 1e-9} {
                set best $label
                set most $behind
            }
        }
        lset labels $index $best
        dict incr placed $best
    }
    return $labels
}

# Draws a cascoded mirror and returns the plan of its guard ring, which
# enclose draws. The lower devices sit in the bottom row and their
# cascodes in the top row right above them. Every unit is an island of
# its own, so that the cascodes of different devices keep their sources
# apart. Each lower unit's drain and its cascode's source are joined by a
# met2 jumper, and the jumpers of one device by a met3 bus in the channel.
# IN drives the lower gates, which makes a wide-swing mirror when VC is
# biased one saturation voltage above a gate-source voltage. ratio is one
# output ratio (port OUT) or a list of them (OUT1, OUT2 and on). The
# outputs listed in split, counted from 1, have their lower sources on a
# port of their own (SOUT or SOUT1 and on) instead of the ring. With taps
# set, each device's join bus is a port too (XIN, XOUT or XOUT1 and on),
# for a folded cascode whose folding node is the join.
proc nookcell::cascode_mirror {cell type width length fingers multiplier dummies ratio {ring_width 0.5} {split {}} {taps 0}} {
    lassign [mos_arguments $type $width $length $fingers $multiplier $dummies $ring_width] \
        tall long ring
    set labels [mirror_pattern $ratio $multiplier]
    set outputs [lrange {B C E F G H J} 0 [llength $ratio]-1]
    set devices [concat A $outputs]
    set names [dict create A IN]
    set index 0
    foreach label $outputs {
        incr index
        dict set names $label [expr {[llength $outputs] == 1 ? "OUT" : "OUT$index"}]
    }
    set split_labels [list]
    foreach index $split {
        if {![string is integer -strict $index] || $index < 1 || $index > [llength $outputs]} {
            error "nookcell: split must name outputs 1 to [llength $outputs], got '$index'"
        }
        lappend split_labels [lindex $outputs $index-1]
    }
    set space [steps ring_space]
    set margin [steps ring_margin]
    open_cell $cell

    set islands [list [list [list D $dummies]]]
    foreach label $labels {
        lappend islands [list [list $label $fingers]]
    }
    lappend islands [list [list D $dummies]]
    lassign [row_plan $islands $space $long] gates regions x_end extents
    set x_inner_right [expr {$x_end + $space}]

    # Top row (cascodes) from 0 to W, the channel with one join level a
    # device, bottom row below it and a split-source bus under that
    set cascode_level -90
    set buses [dict create]
    set joins [dict create]
    set index 0
    foreach label $devices {
        dict set buses $label [expr {$tall + 90 + 120 * $index}]
        dict set joins $label [expr {$cascode_level - 160 * $index}]
        incr index
    }
    set lower_level [expr {min(-250, [dict get $joins [lindex $devices end]])}]
    set lower_top [expr {$lower_level - 90}]
    set lower_bottom [expr {$lower_top - $tall}]
    set source_level [expr {$lower_bottom - 90}]
    set y_inner_top [expr {[dict get $buses [lindex $devices end]] + 32 + $margin}]
    if {[llength $split_labels] > 0} {
        set y_inner_bottom [expr {$source_level - 120 * ([llength $split_labels] - 1) - 32 - $margin}]
    } else {
        set y_inner_bottom [expr {$lower_bottom - $space}]
    }
    set ring_top [expr {$y_inner_top + $ring / 2}]
    set ring_bottom [expr {$y_inner_bottom - $ring / 2}]

    foreach extent $extents {
        lassign $extent x0 x1
        shape [device $type diffusion] $x0 0 $x1 $tall
        shape [device $type diffusion] $x0 $lower_bottom $x1 $lower_top
    }

    # Regions: drains up, lower sources down, joins across the channel
    set vias [dict create]
    set jumpers [dict create]
    set sources [dict create]
    foreach region $regions {
        lassign $region x label role
        set top_center [region_stack $type $x 0 $tall [region_width $long]]
        set center [region_stack $type $x $lower_bottom $lower_top [region_width $long]]
        if {$label eq "D"} {
            shape metal1 [expr {$center - 26}] $tall [expr {$center + 26}] $ring_top
            shape metal1 [expr {$center - 26}] $ring_bottom [expr {$center + 26}] $lower_bottom
        } elseif {$role eq "source"} {
            set level [dict get $buses $label]
            shape metal1 [expr {$center - 26}] $tall [expr {$center + 26}] [expr {$level + 32}]
            via1_shape $center $level
            dict lappend vias $label $center
            set split_index [lsearch -exact $split_labels $label]
            if {$split_index < 0} {
                shape metal1 [expr {$center - 26}] $ring_bottom [expr {$center + 26}] $lower_bottom
            } else {
                set level [expr {$source_level - 120 * $split_index}]
                shape metal1 [expr {$center - 26}] [expr {$level - 32}] [expr {$center + 26}] $lower_bottom
                via1_shape $center $level
                dict lappend sources $label $center
            }
        } else {
            via1_shape $center 26
            via1_shape $center [expr {$lower_top - 26}]
            shape metal2 [expr {$center - 30}] [expr {$lower_top - 58}] [expr {$center + 30}] 58
            via2_shape $center [dict get $joins $label]
            dict lappend jumpers $label $center
        }
    }
    # A lone jumper still gets a bus long enough for met3.6
    set join_boxes [dict create]
    foreach label $devices {
        set xs [dict get $jumpers $label]
        set level [dict get $joins $label]
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 33}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 33}]
        set short [expr {max(0, 130 - ($x1 - $x0))}]
        set box [list [expr {$x0 - $short / 2}] [expr {$level - 40}] \
                     [expr {$x1 + $short - $short / 2}] [expr {$level + 40}]]
        shape metal3 {*}$box
        dict set join_boxes $label $box
    }

    # Gates; the input strap runs from the IN bus down to the lower gate bus
    set cascode_contacts [dict create active {} dummy {}]
    set lower_contacts [dict create active {} dummy {}]
    foreach item $gates {
        lassign $item x label
        set kind [expr {$label eq "D" ? "dummy" : "active"}]
        dict lappend cascode_contacts $kind {*}[gate $x $long $tall 0 $cascode_level]
        dict lappend lower_contacts $kind {*}[gate $x $long $lower_bottom $lower_top $lower_level]
    }
    set strap [expr {[lindex $gates 0 0] + $long / 2}]
    set pin_x [expr {[lindex $gates end 0] + $long / 2}]
    gate_bus $cascode_level [dict get $cascode_contacts active] "" [expr {$pin_x + 32}]
    gate_bus $lower_level [dict get $lower_contacts active] [expr {$strap - 32}] ""
    dummy_stubs $cascode_level [dict get $cascode_contacts dummy] $x_inner_right
    dummy_stubs $lower_level [dict get $lower_contacts dummy] $x_inner_right
    set input_level [dict get $buses A]
    via1_shape $strap $lower_level
    via1_shape $strap $input_level
    shape metal2 [expr {$strap - 30}] [expr {$lower_level - 32}] [expr {$strap + 30}] [expr {$input_level + 32}]

    # Drain and split-source buses
    dict lappend vias A $strap
    set boxes [dict create]
    foreach label $devices {
        set xs [dict get $vias $label]
        set level [dict get $buses $label]
        set box [list [expr {[tcl::mathfunc::min {*}$xs] - 32}] [expr {$level - 30}] \
                     [expr {[tcl::mathfunc::max {*}$xs] + 32}] [expr {$level + 30}]]
        shape metal2 {*}$box
        dict set boxes $label $box
    }
    set index -1
    foreach label $split_labels {
        incr index
        set xs [dict get $sources $label]
        set level [expr {$source_level - 120 * $index}]
        set box [list [expr {[tcl::mathfunc::min {*}$xs] - 32}] [expr {$level - 30}] \
                     [expr {[tcl::mathfunc::max {*}$xs] + 32}] [expr {$level + 30}]]
        shape metal2 {*}$box
        dict set boxes S$label $box
    }
    paint_shapes

    # Ports
    pin_steps IN metal2 [expr {$strap - 30}] [expr {$lower_level - 32}] \
        [expr {$strap + 30}] [expr {$input_level + 32}] signal
    foreach label $outputs {
        pin_steps [dict get $names $label] metal2 {*}[dict get $boxes $label] signal
    }
    pin_steps VC metal1 [expr {$pin_x - 32}] [expr {$cascode_level - 23}] \
        [expr {$pin_x + 32}] [expr {$cascode_level + 23}] signal
    foreach label $split_labels {
        pin_steps S[dict get $names $label] metal2 {*}[dict get $boxes S$label] signal
    }
    if {$taps} {
        foreach label $devices {
            pin_steps X[dict get $names $label] metal3 {*}[dict get $join_boxes $label] signal
        }
    }
    return [ring_plan [device $type ring] [device $type bulk] $ring_width 0 $y_inner_bottom $x_inner_right $y_inner_top]
}

# RESISTORS

namespace eval nookcell {
    variable resistor_widths {0.35 0.69 1.41 2.85 5.73}
    variable resistor_contact 2.16   ;# xpc beyond the body, licon.1c with li.5
    variable resistor_gap 0.50       ;# between segments, poly.2 asks 0.21 and diff/tap.3 0.27
    variable resistor_space 0.60     ;# ring to body and contacts, poly.9 asks 0.48
    variable diffusion_end 0.36      ;# n-diffusion beyond the body, one contact
}

proc nookcell::resistor_arguments {width length segments dummies minimum} {
    whole_numbers segments $segments dummies $dummies
    units $width W
    units $length L
    if {$length < $minimum} {
        error "nookcell: L = $length um is under the kit minimum of $minimum um"
    }
    if {$segments < 1} {
        error "nookcell: segments must be at least 1, got $segments"
    }
    if {$dummies < 0} {
        error "nookcell: dummies must not be negative, got $dummies"
    }
}

# Draws resistor segments side by side, joined in series by met1 at
# alternate ends from A to B, with dummy segments at both sides whose ends
# are tied to the ring. kind is xhigh_po or ndiff. Returns the plan of the
# ptap ring.
proc nookcell::resistor_segments {kind wide long segments dummies ring_width space} {
    set ring [units $ring_width "ring width"]
    set gap [steps resistor_gap]
    if {$kind eq "xhigh_po"} {
        set end [steps resistor_contact]
    } else {
        set end [steps diffusion_end]
    }
    set count [expr {$segments + 2 * $dummies}]
    set pitch [expr {$wide + $gap}]
    set x_right [expr {2 * $space + $count * $pitch - $gap}]
    set y_bottom [expr {-$end - $space}]
    set y_top [expr {$long + $end + $space}]
    set ends [dict create bottom [list [expr {-$end}] 0] top [list $long [expr {$long + $end}]]]

    # Bodies and ends, with the met1 pad of each end
    set pads [dict create]
    for {set index 0} {$index < $count} {incr index} {
        set x0 [expr {$space + $index * $pitch}]
        set x1 [expr {$x0 + $wide}]
        set middle [expr {$x0 + $wide / 2}]
        dict for {side span} $ends {
            lassign $span y0 y1
            if {$kind eq "xhigh_po"} {
                shape xpolyres $x0 0 $x1 $long
                shape locali $x0 $y0 $x1 $y1
                shape xpc $x0 $y0 $x1 $y1
                shape viali [expr {$middle - 17}] [expr {$y0 + 30}] [expr {$middle + 17}] [expr {$y1 - 30}]
                set pad [list $x0 [expr {$y0 + 100}] $x1 [expr {$y1 - 100}]]
                shape metal1 $x0 $y0 $x1 $y1
            } else {
                shape ndiffres $x0 0 $x1 $long
                shape ndiff $x0 $y0 $x1 $y1
                set outer [expr {$side eq "bottom" ? $y0 : $y1}]
                set inward [expr {$side eq "bottom" ? 1 : -1}]
                set contact [list [expr {$middle - 17}] [expr {$outer + $inward * 14}] \
                                 [expr {$middle + 17}] [expr {$outer + $inward * 48}]]
                lassign $contact cx0 cy0 cx1 cy1
                shape locali $cx0 [expr {$cy0 - $inward * 16}] $cx1 [expr {$cy1 + $inward * 16}]
                shape ndc {*}$contact
                shape viali {*}$contact
                set pad [list [expr {$middle - 29}] [expr {$cy0 - $inward * 12}] \
                             [expr {$middle + 29}] [expr {$cy1 + $inward * 12}]]
                shape metal1 {*}$pad
            }
            dict set pads $index $side $pad
        }
    }

    # Series joins at alternate ends, and dummies to the ring
    for {set segment 0} {$segment < $segments - 1} {incr segment} {
        set side [expr {$segment % 2 ? "bottom" : "top"}]
        lassign [dict get $pads [expr {$dummies + $segment}] $side] x0 y0
        lassign [dict get $pads [expr {$dummies + $segment + 1}] $side] - - x1 y1
        shape metal1 $x0 [expr {min($y0, $y1)}] $x1 [expr {max($y0, $y1)}]
    }
    if {$dummies > 0} {
        foreach side {bottom top} {
            lassign [dict get $pads [expr {$dummies - 1}] $side] - y0 x1 y1
            shape metal1 [expr {-$ring / 2}] $y0 $x1 $y1
            lassign [dict get $pads [expr {$count - $dummies}] $side] x0 y0 - y1
            shape metal1 $x0 $y0 [expr {$x_right + $ring / 2}] $y1
        }
    }
    paint_shapes

    # Ports on the free ends
    pin_steps A metal1 {*}[dict get $pads $dummies bottom] signal
    set last_side [expr {$segments % 2 ? "top" : "bottom"}]
    pin_steps B metal1 {*}[dict get $pads [expr {$dummies + $segments - 1}] $last_side] signal
    return [ring_plan ptap VSS $ring_width 0 $y_bottom $x_right $y_top]
}

# res_xhigh_po segments of a kit width. Magic extracts each segment with
# l = L + 0.16.
proc nookcell::xhigh_resistor {cell width length segments dummies {ring_width 0.5}} {
    variable resistor_widths
    if {$width ni $resistor_widths} {
        error "nookcell: W must be a kit width ([join $resistor_widths {, }] um), got '$width'"
    }
    resistor_arguments $width $length $segments $dummies 0.5
    open_cell $cell
    return [resistor_segments xhigh_po [units $width W] [units $length L] $segments $dummies \
                $ring_width [steps resistor_space]]
}

# res_generic_nd segments: the body is Magic's ndiffres, each end an
# n-diffusion with one contact.
proc nookcell::nd_resistor {cell width length segments dummies {ring_width 0.5}} {
    resistor_arguments $width $length $segments $dummies 1.0
    if {$width < 0.42} {
        error "nookcell: W = $width um is under 0.42 um, which the end contact needs"
    }
    open_cell $cell
    return [resistor_segments ndiff [units $width W] [units $length L] $segments $dummies \
                $ring_width [steps ring_space]]
}

# RINGED PNP

namespace eval nookcell {
    variable pnp_models {3.40 sky130_fd_pr__pnp_05v5_W3p40L3p40 0.68 sky130_fd_pr__pnp_05v5_W0p68L0p68}
    variable base_space 0.45       ;# emitter to base contact ring
    variable collector_space 0.40  ;# base well to collector ring
    variable guard_space 1.40      ;# base well to guard well, nwell.2a asks 1.27
}

# Draws a vertical pnp from its layers: a square emitter, the base well
# (Magic's pnp type) with its n-tap contact ring, the p-tap collector ring
# on the substrate, and an outer n-well guard ring. The emitter's lower
# left corner is at the origin.
proc nookcell::ringed_pnp {cell {emitter 3.40} {ring_width 0.5}} {
    variable pnp_models
    variable nwell_enclosure
    variable base_space
    variable collector_space
    variable guard_space
    if {![dict exists $pnp_models $emitter]} {
        error "nookcell: emitter must be 3.40 or 0.68 um, got '$emitter'"
    }
    units $ring_width "ring width"
    ring_arguments ptap 1.0 1.0 $ring_width 0 0
    open_cell $cell

    # Emitter
    set side [units $emitter emitter]
    shape pdiff 0 0 $side $side
    shape locali -4 -4 [expr {$side + 4}] [expr {$side + 4}]
    shape metal1 0 0 $side $side
    shape pdc 12 12 [expr {$side - 12}] [expr {$side - 12}]
    shape viali 12 12 [expr {$side - 12}] [expr {$side - 12}]
    paint_shapes

    # Base ring and well
    set inner [expr {-$base_space}]
    set span [expr {$emitter + 2 * $base_space}]
    set base [draw_ring nwell $span $span $ring_width $inner $inner]
    set well [expr {$inner - $ring_width - $nwell_enclosure}]
    rect pnp $well $well [expr {$emitter - $well}] [expr {$emitter - $well}]

    # Collector and guard rings
    set inner [expr {$well - $collector_space}]
    set span [expr {$emitter - 2 * $inner}]
    set collector [draw_ring ptap $span $span $ring_width $inner $inner]
    set inner [expr {$well - $guard_space - $nwell_enclosure}]
    set span [expr {$emitter - 2 * $inner}]
    set guard [draw_ring ntap $span $span $ring_width $inner $inner]

    # Ports
    pin E metal1 0 0 $emitter $emitter signal
    foreach {name ring use} [list B $base signal VSS $collector ground VDD $guard power] {
        lassign [dict get $ring outer] x0 y0 x1 y1
        pin $name metal1 $x0 $y0 $x1 [expr {$y0 + $ring_width}] $use
    }
    return [dict get $pnp_models $emitter]
}

# MIM UNIT ARRAY

namespace eval nookcell {
    variable mim_plate 0.15      ;# met3 beyond the MiM top plate, capm.3 asks 0.14
    variable mim_gap_y 1.50      ;# plate to the next top plate is 1.35, capm.11 asks 1.34
    variable mim_gap_x 2.30      ;# the same past a dummy's longer tab
    variable mim_line_pitch 0.50 ;# bottom-plate lines in a channel
    variable mim_stripe_space 1.60 ;# met5.2
    variable mim_spine 2.00      ;# met5 spine joining one top plate's stripes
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
proc nookcell::mim_array {cell groups {width 4.0} {length 4.0} {rings 1} {tops {}}} {
    if {![string is integer -strict $rings] || $rings < 0} {
        error "nookcell: dummy rings must be a whole number of at least 0, got '$rings'"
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
            set level [expr {$y_bottom - 100 - 120 * [lsearch -exact $names $name]}]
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
        set level [expr {$y_bottom - 100 - 120 * $index}]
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
    pin_steps VSS metal2 $x_left [expr {$y_top - 100}] $x_right $y_top ground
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
            switch -- $layer {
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
