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
