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
# side. integrator2's input feeds come under integrator1's outputs, the
# left one 15 um from where both outputs' tracks begin. Upside down, a
# point x y of integrator2 comes to its left edge plus x less its own left
# edge, and its top plus its bottom less y.
lassign [nookcell::cell_box $first] x0 y0 x1 y1
lassign [nookcell::cell_box $second] u0 v0 u1 v1
set outputs [expr {max([lindex [nookcell::pin_box $first X1P] 0], [lindex [nookcell::pin_box $first X1N] 0]) - $x0 \
                       + [nookcell::units 15.0 offset]}]
set inputs [expr {min([stage1::pin_middle $second X1P], [stage1::pin_middle $second X1N]) - $u0}]
set shift [expr {$outputs - $inputs}]
set lead [expr {max(0, -$shift)}]
set shift [expr {max(0, $shift)}]

# TRACKS
# From integrator1 down, x1 between VSS tracks, then the phases and the
# levels. Each side of x1 runs in one line from integrator1's port to its
# input feed in integrator2.
set channel [list {VSS {span {X1N X1P}}} \
    {X1N {clear 2.0 straight 1 twin X1P}} {VSS {span {X1N X1P}}} {X1P {clear 2.0 straight 1}} \
    {VSS {span {X1N X1P}}} \
    RST P1 P1B P2 P2B P1D P1DB P2D P2DB VCMI VCM VDD INP INN REFP REFN D0 D1 D2 D3 D4]
set count [llength $channel]
set pitch [nookcell::steps track_pitch]
set top [expr {-200 - ($count - 1) * $pitch - 200 - 40}]

# x2 leaves integrator2 at the outer ends of its tracks, beyond its lanes,
# where a track of stage1 joins each at the free level that integrator2
# keeps over them.
set turned_y [list apply {{top v0 y} {expr {$top + $v0 - $y}}} $top $v0]
set turned_x [list apply {{left u0 x} {expr {$left + $x - $u0}}} [expr {$lead + $shift}] $u0]
foreach net {X2N X2P} end {0 2} inward {80 -80} {
    set box [nookcell::pin_box $second $net]
    set level($net) [nookcell::to_um [{*}$turned_y [expr {([lindex $box 1] + [lindex $box 3]) / 2 + $pitch}]]]
    set outer($net) [nookcell::to_um [{*}$turned_x [expr {[lindex $box $end] + $inward}]]]
}
lappend channel [list X2N [list channel x2n at $outer(X2N)]] [list X2P [list channel x2p at $outer(X2P)]]

lassign [nookcell::netlist_joins netlist stage1 $channel] parts connections ports
if {[lsort $parts] ne [list [list XINT1 $first] [list XINT2 $second]]} {
    error "stage1 must hold $first as XINT1 and $second as XINT2 alone"
}
set placed [list [list XINT1 $first [list at [list [nookcell::to_um [expr {$lead}]] [nookcell::to_um [expr {-$y0}]]]]] \
                 [list XINT2 $second [list at [list [nookcell::to_um [expr {$lead + $shift}]] \
                                                    [nookcell::to_um [expr {$top - ($v1 - $v0)}]]] \
                                          flip 1]]]
nookcell::compose stage1 $placed $connections $ports \
    [list channels [list x2n [list at $level(X2N) stack none] x2p [list at $level(X2P) stack none]]]
nookcell::write stage1
