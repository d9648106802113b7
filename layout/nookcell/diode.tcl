# DIODE-CONNECTED MOS

# Checks the sizes of a diode and returns W and L in grid steps.
proc nookcell::diode_arguments {type width length fingers dummies ring_width} {
    if {$type ni {nmos pmos}} {
        error "nookcell: diode type must be nmos or pmos, got '$type'"
    }
    lassign [mos_arguments $type $width $length $fingers 1 $dummies $ring_width 0] wide long
    ring_arguments ptap 1.0 1.0 $ring_width 0 0
    return [list $wide $long]
}

# Draws a diode-connected nfet_01v8 or pfet_01v8 in one row of the
# transmission gate's kind: FINGERS fingers of W x L and DUMMIES dummies at
# each end, in a ptap ring (VSS) for nmos or an n-well ring (VDD) for pmos.
# The sources and the dummies' diffusion run in met1 into the ring. Each
# drain runs down in met1 into the gate bus, and a met3 bus over the drains
# carries D. With an odd number of fingers the last drain is shared with
# the right-hand dummy, whose gate holds it off.
proc nookcell::diode {cell type width length fingers dummies {ring_width 0.5}} {
    lassign [diode_arguments $type $width $length $fingers $dummies $ring_width] wide long
    open_cell $cell
    set row [switch_row $type $wide $long $fingers $dummies $ring_width 0 1 1]

    # Drains into the gate bus
    set drains [dict get $row centers B]
    set first [tcl::mathfunc::min {*}$drains]
    set last [tcl::mathfunc::max {*}$drains]
    lassign [dict get $row gate] x0 y0 x1 y1
    shape metal1 [expr {min($x0, $first - 26)}] $y0 [expr {max($x1, $last + 26)}] $y1
    foreach x $drains {
        shape metal1 [expr {$x - 26}] $y0 [expr {$x + 26}] 0
    }

    # Drain bus; a lone drain still gets a met3 bus long enough for met3.6
    set level [dict get $row levels B]
    shape metal2 [expr {$first - 37}] [expr {$level - 37}] [expr {$last + 37}] [expr {$level + 37}]
    foreach x $drains {
        via2_shape $x $level
    }
    set x0 [expr {$first - 33}]
    set x1 [expr {$last + 33}]
    set short [expr {max(0, 130 - ($x1 - $x0))}]
    set box [list [expr {$x0 - $short / 2}] [expr {$level - 40}] \
                 [expr {$x1 + $short - $short / 2}] [expr {$level + 40}]]
    shape metal3 {*}$box
    paint_shapes

    enclose $cell [dict get $row plan]
    pin_steps D metal3 {*}$box signal
}

# ANTENNA DIODE

# Draws an n+ diffusion diode (diode_pw2nd_05v5) of SIDE x SIDE um in a
# ptap ring (VSS), its cathode on met1 as A. A net that reaches gates only
# through long upper metal takes one beside its gates, so that the charge
# the metal gathers in etching has a junction to leave by.
proc nookcell::antenna_diode {cell {side 0.84} {ring_width 0.5}} {
    variable base_space
    set size [units $side "diode side"]
    if {$size < [units 0.45 "diode side"]} {
        error "nookcell: diode side must be at least 0.45 um, got '$side'"
    }
    ring_arguments ptap 1.0 1.0 $ring_width 0 0
    open_cell $cell

    # Cathode
    shape ndiode 0 0 $size $size
    shape locali -4 -4 [expr {$size + 4}] [expr {$size + 4}]
    shape metal1 0 0 $size $size
    shape ndic 12 12 [expr {$size - 12}] [expr {$size - 12}]
    shape viali 12 12 [expr {$size - 12}] [expr {$size - 12}]
    paint_shapes

    # Ring and ports
    set inner [expr {-$base_space}]
    set span [expr {$side + 2 * $base_space}]
    set ring [draw_ring ptap $span $span $ring_width $inner $inner]
    pin A metal1 0 0 $side $side signal
    lassign [dict get $ring outer] x0 y0 x1 y1
    pin VSS metal1 $x0 $y0 $x1 [expr {$y0 + $ring_width}] ground
}
