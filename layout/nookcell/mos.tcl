# MOS ROWS

namespace eval nookcell {
    variable region 0.36         ;# diffusion between gates, one contact and licon.11 either side
    variable island_space 0.30   ;# diff/tap.3 between diffusion islands of one row
    variable poly_end 0.13       ;# poly.8
    variable strip 0.26          ;# met1 over a diffusion contact, as wide as a via1
    variable bus 0.23            ;# li and met1 of a gate bus
    variable metal2_bus 0.30
    variable metal3_strap 0.40
    variable ring_space 0.40     ;# ring to device diffusion
    variable ring_margin 0.40    ;# ring to metal1 and li inside it
    variable devices {
        nmos {diffusion ndiff contact ndc ring ptap model sky130_fd_pr__nfet_01v8 bulk VSS
              channel {} shortest 0.15}
        pmos {diffusion pdiff contact pdc ring nwell model sky130_fd_pr__pfet_01v8 bulk VDD
              channel {} shortest 0.15}
        nmoslvt {diffusion ndiff contact ndc ring ptap model sky130_fd_pr__nfet_01v8_lvt bulk VSS
                 channel nmoslvt shortest 0.15}
        pmoslvt {diffusion pdiff contact pdc ring nwell model sky130_fd_pr__pfet_01v8_lvt bulk VDD
                 channel pmoslvt shortest 0.35}
    }
}

proc nookcell::device {type key} {
    variable devices
    if {![dict exists $devices $type]} {
        error "nookcell: device type must be one of [join [dict keys $devices] {, }], got '$type'"
    }
    return [dict get $devices $type $key]
}

# Checks the sizes common to the pair and the mirror, and returns W, L
# and the ring width in grid steps. With even unset, any number of
# fingers from 1 up is taken.
proc nookcell::mos_arguments {type width length fingers multiplier dummies {ring_width 0.5} {even 1}} {
    device $type model
    set steps [list [units $width W] [units $length L] [units $ring_width "ring width"]]
    whole_numbers fingers $fingers multiplier $multiplier dummies $dummies
    if {$width < 0.42} {
        error "nookcell: W = $width um is under the kit minimum of 0.42 um"
    }
    set shortest [device $type shortest]
    if {$length < $shortest} {
        error "nookcell: L = $length um is under the kit minimum of $shortest um"
    }
    if {$even && ($fingers < 2 || $fingers % 2 != 0)} {
        error "nookcell: fingers must be even and at least 2, got $fingers"
    }
    if {$fingers < 1} {
        error "nookcell: fingers must be at least 1, got $fingers"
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
# A channel layer, when given, is painted over the gate on the diffusion,
# which is how Magic tells an LVT device from a standard one.
proc nookcell::gate {x length y_far y_edge level {channel ""}} {
    set end [steps poly_end]
    set side [expr {$level > $y_edge ? 1 : -1}]
    set contact_x [expr {$x + ($length - 34) / 2}]
    shape poly $x [expr {$y_far - $side * $end}] [expr {$x + $length}] [expr {$level + $side * 33}]
    if {$channel ne ""} {
        shape $channel $x $y_far [expr {$x + $length}] $y_edge
    }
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

# CENTROID PAIR

# Rows of gate labels for a pattern, each row one diffusion island.
proc nookcell::pair_rows {pattern multiplier} {
    ::switch -- $pattern {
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
# the far one, and half its drains on the near top or bottom bus. above,
# A or B, puts that gate's bus above every row and the other's below it
# (pair_apart).
proc nookcell::centroid_pair {cell type width length fingers multiplier dummies pattern {ring_width 0.5} {above ""}} {
    lassign [mos_arguments $type $width $length $fingers $multiplier $dummies $ring_width] \
        tall long ring
    if {$above ni {"" A B}} {
        error "nookcell: above must be A or B, got '$above'"
    }
    # Three met2 buses over each row, with the via2 pads of the risers
    if {$above ne "" && $tall < 268} {
        error "nookcell: W = $width um is under the 1.34 um that the buses over a row need"
    }
    set rows [pair_rows $pattern $multiplier]
    if {$above ne ""} {
        return [pair_apart $cell $type $tall $long $ring $ring_width $fingers $dummies $rows $above]
    }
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
            dict lappend row_contacts $label {*}[gate $x $long $outer $edge $level [device $type channel]]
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

# Draws the pair with its gate buses apart, and returns the plan of its
# guard ring. In every row the gate named by above has its bus above the
# row and the other gate below it, and the drain and source buses run in
# met2 over the row: the upper gate's drain at the top, S in the middle
# and the other drain at the bottom. Two rows keep a bulk line between
# their buses in the channel. A met3 jumper joins the upper gate's buses
# at the left end and one the lower gate's at the right end, DA rises to
# the other row at the left end only, DB at the right end only and S at
# both.
proc nookcell::pair_apart {cell type tall long ring ring_width fingers dummies rows above} {
    set below [expr {$above eq "A" ? "B" : "A"}]
    set space [steps ring_space]
    set margin [steps ring_margin]
    open_cell $cell

    # Rows with their gate and bus levels; dummies pad on the channel side
    set row_count [llength $rows]
    set shield -180
    set second_top -360
    set layouts [list]
    foreach row $rows index [lrange {0 1} 0 [expr {$row_count - 1}]] {
        set units [list [list D $dummies]]
        foreach label $row {
            lappend units [list $label $fingers]
        }
        lappend units [list D $dummies]
        lassign [row_plan [list $units] $space $long] gates regions x_end
        if {$index == 0} {
            set y1 $tall
        } else {
            set y1 $second_top
        }
        set y0 [expr {$y1 - $tall}]
        set levels [dict create $above [expr {$y1 + 90}] $below [expr {$y0 - 90}]]
        dict set levels D [dict get $levels [expr {$index == 0 ? $below : $above}]]
        lappend layouts [dict create gates $gates regions $regions y0 $y0 y1 $y1 levels $levels \
                             buses [dict create D$above [expr {$y1 - 32}] S [expr {($y0 + $y1) / 2}] \
                                        D$below [expr {$y0 + 32}]]]
    }
    set x_inner_right [expr {$x_end + $space}]
    set y_inner_top [expr {[dict get [lindex $layouts 0] levels $above] + 33 + $margin}]
    set y_inner_bottom [expr {[dict get [lindex $layouts end] levels $below] - 33 - $margin}]

    # Risers of two rows, outside the ring
    set risers [dict create]
    if {$row_count == 2} {
        set left [expr {-$ring - 50}]
        set right [expr {$x_inner_right + $ring + 50}]
        dict set risers DA [list [expr {$left - 140}]]
        dict set risers S [list $left $right]
        dict set risers DB [list [expr {$right + 140}]]
    }

    # Regions and gates
    set vias [dict create]
    set contacts [list]
    set index 0
    foreach layout $layouts {
        set y0 [dict get $layout y0]
        set y1 [dict get $layout y1]
        shape [device $type diffusion] $space $y0 $x_end $y1
        foreach region [dict get $layout regions] {
            lassign $region x label role
            set net [expr {$role eq "drain" && $label ne "D" ? "D$label" : "S"}]
            set center [region_stack $type $x $y0 $y1 [region_width $long]]
            via1_shape $center [dict get $layout buses $net]
            dict lappend vias $index/$net $center
        }
        set row_contacts [dict create A {} B {} D {}]
        foreach item [dict get $layout gates] {
            lassign $item x label
            set level [dict get $layout levels $label]
            if {$level > $y1} {
                set contact [gate $x $long $y0 $y1 $level [device $type channel]]
            } else {
                set contact [gate $x $long $y1 $y0 $level [device $type channel]]
            }
            dict lappend row_contacts $label {*}$contact
        }
        lappend contacts $row_contacts
        incr index
    }

    # Gate buses; in two rows the upper ones are joined at the left end,
    # the lower ones at the right end, and a bulk line runs between the
    # channel's two buses to the ring
    set first [expr {[lindex [dict get [lindex $layouts 0] gates] 0 0] + $long / 2}]
    set last [expr {[lindex [dict get [lindex $layouts 0] gates] end 0] + $long / 2}]
    set boxes [dict create]
    foreach layout $layouts row_contacts $contacts {
        foreach label [list $above $below] {
            set level [dict get $layout levels $label]
            set xs [dict get $row_contacts $label]
            if {$row_count == 1} {
                gate_bus $level $xs
            } elseif {$label eq $above} {
                gate_bus $level $xs [expr {$first - 32}] ""
            } else {
                gate_bus $level $xs "" [expr {$last + 32}]
            }
            dict set boxes G$label [list [expr {[tcl::mathfunc::min {*}$xs] - 16}] [expr {$level - 23}] \
                                        [expr {[tcl::mathfunc::max {*}$xs] + 16}] [expr {$level + 23}]]
        }
        dummy_stubs [dict get $layout levels D] [dict get $row_contacts D] $x_inner_right
    }
    if {$row_count == 2} {
        shape locali 0 [expr {$shield - 23}] $x_inner_right [expr {$shield + 23}]
        shape metal1 0 [expr {$shield - 23}] $x_inner_right [expr {$shield + 23}]
        foreach label [list $above $below] x [list $first $last] {
            set upper [dict get [lindex $layouts 0] levels $label]
            set lower [dict get [lindex $layouts 1] levels $label]
            foreach level [list $upper $lower] {
                via1_shape $x $level
                via2_shape $x $level
            }
            dict set boxes G$label [list [expr {$x - 40}] [expr {$lower - 40}] [expr {$x + 40}] [expr {$upper + 40}]]
            shape metal3 {*}[dict get $boxes G$label]
        }
    }

    # Drain and source buses over the rows, joined by met3 risers in two rows
    set index 0
    foreach layout $layouts {
        dict for {net level} [dict get $layout buses] {
            set centers [dict get $vias $index/$net]
            set x0 [expr {[tcl::mathfunc::min {*}$centers] - 32}]
            set x1 [expr {[tcl::mathfunc::max {*}$centers] + 32}]
            if {$row_count == 2} {
                foreach x [dict get $risers $net] {
                    set x0 [expr {min($x0, $x - 37)}]
                    set x1 [expr {max($x1, $x + 37)}]
                    via2_shape $x $level
                }
                dict lappend riser_levels $net $level
            }
            shape metal2 $x0 [expr {$level - 30}] $x1 [expr {$level + 30}]
            dict set boxes $net [list $x0 [expr {$level - 30}] $x1 [expr {$level + 30}]]
        }
        incr index
    }
    if {$row_count == 2} {
        dict for {net xs} $risers {
            set low [expr {[tcl::mathfunc::min {*}[dict get $riser_levels $net]] - 37}]
            set high [expr {[tcl::mathfunc::max {*}[dict get $riser_levels $net]] + 37}]
            foreach x $xs {
                shape metal3 [expr {$x - 40}] $low [expr {$x + 40}] $high
            }
            dict set boxes $net [list [expr {[lindex $xs 0] - 40}] $low [expr {[lindex $xs 0] + 40}] $high]
        }
    }
    paint_shapes

    # Ports
    set layers [dict create DA metal2 DB metal2 GA metal1 GB metal1 S metal2]
    if {$row_count == 2} {
        set layers [dict create DA metal3 DB metal3 GA metal3 GB metal3 S metal3]
    }
    foreach net {DA DB GA GB S} {
        pin_steps $net [dict get $layers $net] {*}[dict get $boxes $net] signal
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

# The labels of the two outputs that sides names, counted from 1, or two
# empty labels without sides. The second side is drawn upside down.
proc nookcell::side_labels {sides outputs split_labels} {
    if {[llength $sides] == 0} {
        return {{} {}}
    }
    set count [llength $outputs]
    set valid [expr {[llength $sides] == 2}]
    foreach index $sides {
        if {![string is integer -strict $index] || $index < 1 || $index > $count} {
            set valid 0
        }
    }
    if {!$valid || [lindex $sides 0] == [lindex $sides 1]} {
        error "nookcell: sides must name two different outputs of 1 to $count, got '$sides'"
    }
    set upper [lindex $outputs [expr {[lindex $sides 0] - 1}]]
    set lower [lindex $outputs [expr {[lindex $sides 1] - 1}]]
    if {$lower in $split_labels} {
        error "nookcell: output [lindex $sides 1] has its cascodes in the bottom row and cannot have a split source"
    }
    return [list $upper $lower]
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
#
# sides names the two outputs of a differential mirror, counted from 1.
# The second side is drawn upside down, its lower devices in the top row
# and its cascodes in the bottom row, with its output bus under the bottom
# row, so that each side's drains face only the other side's supply
# sources across the islands and no bus of one side runs beside one of
# the other. The first side's join bus runs over the top row and the
# second side's over the bottom row, so that neither crosses the other
# side's jumpers. Each row carries a cascode gate bus at its own edge of
# the channel, and the lower gates of both rows share one bus in the
# middle.
proc nookcell::cascode_mirror {cell type width length fingers multiplier dummies ratio {ring_width 0.5} {split {}} {taps 0} {sides {}}} {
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
    lassign [side_labels $sides $outputs $split_labels] upper_side lower_side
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

    # Top row from 0 to W, the channel with one join level a device, bottom
    # row below it, and under that the second side's output bus and the
    # split-source buses
    set cascode_level -90
    set above [lsearch -all -inline -not -exact $devices $lower_side]
    set order $devices
    if {$lower_side ne ""} {
        set order [lsearch -all -inline -not -regexp $devices "^($upper_side|$lower_side)\$"]
    }
    set buses [dict create]
    set joins [dict create]
    set index 0
    foreach label $above {
        dict set buses $label [expr {$tall + 90 + 120 * $index}]
        incr index
    }
    set index 0
    foreach label $order {
        dict set joins $label [expr {$cascode_level - 160 * $index}]
        incr index
    }
    set last_join [dict get $joins [lindex $order end]]
    if {$lower_side eq ""} {
        set lower_level [expr {min(-250, $last_join)}]
        set lower_top [expr {$lower_level - 90}]
    } else {
        # Both rows' lower gates reach the middle, clear of the other
        # row's cascode gate pads by poly spacing
        set lower_top [expr {min(-400, $last_join - 90)}]
        set lower_level [expr {$lower_top / 2}]
    }
    set bottom_cascode_level [expr {$lower_top + 90}]
    set lower_bottom [expr {$lower_top - $tall}]
    if {$lower_side ne ""} {
        dict set joins $upper_side [expr {$tall / 2}]
        dict set joins $lower_side [expr {$lower_bottom + $tall / 2}]
    }
    set below_level [expr {$lower_bottom - 90}]
    set source_level [expr {$below_level - ($lower_side eq "" ? 0 : 120)}]
    if {$lower_side ne ""} {
        dict set buses $lower_side $below_level
    }
    set y_inner_top [expr {[dict get $buses [lindex $above end]] + 32 + $margin}]
    if {[llength $split_labels] > 0} {
        set y_inner_bottom [expr {$source_level - 120 * ([llength $split_labels] - 1) - 32 - $margin}]
    } elseif {$lower_side ne ""} {
        set y_inner_bottom [expr {$below_level - 32 - $margin}]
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

    # Regions: drains out of the rows, supply sources to the ring, joins
    # across the channel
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
        } elseif {$role eq "source" && $label eq $lower_side} {
            shape metal1 [expr {$center - 26}] $tall [expr {$center + 26}] $ring_top
            shape metal1 [expr {$center - 26}] [expr {$below_level - 32}] [expr {$center + 26}] $lower_bottom
            via1_shape $center $below_level
            dict lappend vias $label $center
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
            set level [dict get $joins $label]
            via1_shape $center 26
            via1_shape $center [expr {$lower_top - 26}]
            shape metal2 [expr {$center - 30}] [expr {$lower_top - 58}] [expr {$center + 30}] 58
            # A join over a row is reached at the via2 pad's width, which
            # leaves no notch beside the via1 pad of a narrow row
            if {$level > 0} {
                shape metal2 [expr {$center - 37}] 26 [expr {$center + 37}] $level
            } elseif {$level < $lower_top} {
                shape metal2 [expr {$center - 37}] $level [expr {$center + 37}] [expr {$lower_top - 26}]
            }
            via2_shape $center $level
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

    # Gates: cascodes on VC, lower devices on the gate bus that the input
    # strap runs down to from the IN bus
    set top_levels [dict create cascode $cascode_level lower $lower_level dummy $cascode_level]
    set bottom_levels [dict create cascode $bottom_cascode_level lower $lower_level \
                           dummy [expr {$lower_side eq "" ? $lower_level : $bottom_cascode_level}]]
    set top_contacts [dict create cascode {} lower {} dummy {}]
    set bottom_contacts [dict create cascode {} lower {} dummy {}]
    foreach item $gates {
        lassign $item x label
        if {$label eq "D"} {
            lassign {dummy dummy} top bottom
        } elseif {$label eq $lower_side} {
            lassign {lower cascode} top bottom
        } else {
            lassign {cascode lower} top bottom
        }
        dict lappend top_contacts $top {*}[gate $x $long $tall 0 [dict get $top_levels $top] \
                                              [device $type channel]]
        dict lappend bottom_contacts $bottom {*}[gate $x $long $lower_bottom $lower_top \
                                                    [dict get $bottom_levels $bottom] [device $type channel]]
    }
    set strap [expr {[lindex $gates 0 0] + $long / 2}]
    set pin_x [expr {[lindex $gates end 0] + $long / 2}]
    gate_bus $cascode_level [dict get $top_contacts cascode] "" [expr {$pin_x + 32}]
    gate_bus $lower_level [concat [dict get $top_contacts lower] [dict get $bottom_contacts lower]] \
        [expr {$strap - 32}] ""
    dummy_stubs $cascode_level [dict get $top_contacts dummy] $x_inner_right
    dummy_stubs [dict get $bottom_levels dummy] [dict get $bottom_contacts dummy] $x_inner_right
    set input_level [dict get $buses A]
    via1_shape $strap $lower_level
    via1_shape $strap $input_level
    shape metal2 [expr {$strap - 30}] [expr {$lower_level - 32}] [expr {$strap + 30}] [expr {$input_level + 32}]
    if {$lower_side ne ""} {
        gate_bus $bottom_cascode_level [dict get $bottom_contacts cascode] "" [expr {$pin_x + 32}]
        via1_shape $pin_x $cascode_level
        via1_shape $pin_x $bottom_cascode_level
        shape metal2 [expr {$pin_x - 30}] [expr {$bottom_cascode_level - 32}] \
            [expr {$pin_x + 30}] [expr {$cascode_level + 32}]
    }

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
