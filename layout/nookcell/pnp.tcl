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
