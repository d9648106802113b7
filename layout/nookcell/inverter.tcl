# CMOS INVERTER

# Draws a CMOS inverter of nfet_01v8 and pfet_01v8 from IN to OUT. The
# rows are those of the transmission gate, the NMOS in a ptap ring (VSS)
# and the PMOS turned over in an n-well ring (VDD) above it, with the
# drains joined by met3 straps across the gap. The sources and the
# dummies' diffusion run in met1 into their own ring. A met3 riser over
# the left dummy gates joins the two gate buses and carries IN. Both rows
# have FINGERS fingers, the NMOS W x L each and the PMOS RATIO W x L.
proc nookcell::inverter {cell width length fingers ratio dummies {ring_width 0.5}} {
    lassign [switch_arguments $width $length $fingers $ratio $dummies $ring_width $length {nmos pmos}] \
        wide long pmos_wide pmos_long
    open_cell $cell
    set rows [gate_rows $cell {nmos pmos} $wide $long $pmos_wide $pmos_long $fingers $dummies \
                  $ring_width B 1]

    # Gate riser
    set lower [dict get $rows lower]
    set upper [dict get $rows upper]
    set x [expr {min([dict get $lower first_dummy], [dict get $upper first_dummy])}]
    set levels [list]
    foreach row [list $lower $upper] {
        set level [expr {([lindex [dict get $row gate] 1] + [lindex [dict get $row gate] 3]) / 2}]
        shape metal1 [expr {$x - 23}] [expr {$level - 23}] [lindex [dict get $row gate] 0] [expr {$level + 23}]
        via1_shape $x $level
        via2_shape $x $level
        lappend levels $level
    }
    lassign $levels low high
    shape metal3 [expr {$x - 40}] [expr {$low - 33}] [expr {$x + 40}] [expr {$high + 33}]
    paint_shapes

    pin_steps IN metal3 [expr {$x - 40}] [expr {$low - 33}] [expr {$x + 40}] [expr {$high + 33}] signal
    strap_pin $rows B OUT
}
