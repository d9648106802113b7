# PARTS
namespace eval stage1 {}

proc stage1::pin_middle {cell net} {
    lassign [nookcell::pin_box $cell $net] x0 - x1
    return [expr {($x0 + $x1) / 2}]
}

set first integrator1
set second integrator2
foreach master [list $first $second] {
    nookcell::load_part $master
}

# PLACEMENT
# integrator1 stands above the tracks and integrator2 under them, upside
# down, so that the ports of both face the tracks and each side keeps its
# side. The two cells' axes line up. Upside down, a point x y of
# integrator2 comes to its left edge plus x less its own left edge, and its
# top plus its bottom less y.
lassign [nookcell::cell_box $first] x0 y0 x1 y1
lassign [nookcell::cell_box $second] u0 v0 u1 v1
set lead [expr {max(0, $x0 - $u0)}]
set left [expr {$lead - $x0 + $u0}]

# TRACKS
# From integrator1 down: the nets of integrator1 alone, a free level, then
# x1, a side each at one height, and the nets both cells share. The free
# level keeps the drops from integrator1 and the risers from integrator2
# of two nets from meeting at one height.
set pitch [nookcell::steps track_pitch]
set clear [nookcell::units 1.6 clearance]
set alone {INP INN REFP REFN D0 D1 D2 D3 D4}
set shared {RST P1 P1B P2 P2B P1D P1DB P2D P2DB VCMI VCM VDD VSS}
set level(alone) [expr {-$clear}]
set level(x1) [expr {$level(alone) - ([llength $alone] + 1) * $pitch}]
set level(shared) [expr {$level(x1) - $pitch}]
set top [expr {$level(shared) - ([llength $shared] - 1) * $pitch - $clear}]
set channel [list]
foreach net $alone {
    lappend channel [list $net {channel alone}]
}
lappend channel {X1N {channel x1 clear 2.0 share 1}} {X1P {channel x1 clear 2.0 share 1}}
foreach net $shared {
    lappend channel [list $net {channel shared share 1}]
}

# x2 leaves integrator2 at the outer ends of its tracks, beyond its lanes,
# where a track of stage1 joins each at the free level that integrator2
# keeps over them.
set turned_y [list apply {{top v0 y} {expr {$top + $v0 - $y}}} $top $v0]
set turned_x [list apply {{left u0 x} {expr {$left + $x - $u0}}} $left $u0]
foreach net {X2N X2P} end {0 2} inward {80 -80} {
    set box [nookcell::pin_box $second $net]
    set level($net) [{*}$turned_y [expr {([lindex $box 1] + [lindex $box 3]) / 2 + $pitch}]]
    set outer($net) [nookcell::to_um [{*}$turned_x [expr {[lindex $box $end] + $inward}]]]
}
lappend channel [list X2N [list channel x2n at $outer(X2N)]] [list X2P [list channel x2p at $outer(X2P)]]

lassign [nookcell::netlist_joins netlist stage1 $channel] parts connections ports
if {[lsort $parts] ne [list [list XINT1 $first] [list XINT2 $second]]} {
    error "stage1 must hold $first as XINT1 and $second as XINT2 alone"
}
set placed [list [list XINT1 $first [list at [list [nookcell::to_um $lead] 0]]] \
                 [list XINT2 $second [list at [list [nookcell::to_um $left] [nookcell::to_um [expr {$top - ($v1 - $v0)}]]] \
                                          flip 1]]]
set channels [list]
foreach name {alone x1 shared X2N X2P} stack {down none down none none} {
    lappend channels [string tolower $name] [list at [nookcell::to_um $level($name)] stack $stack]
}
nookcell::compose stage1 $placed $connections $ports [list channels $channels exact 1]
nookcell::write stage1
