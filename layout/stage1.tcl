# PARTS
namespace eval stage1 {
    variable shift 0  ;# integrator2's left edge in stage1, grid steps
    variable right 0  ;# integrator2's right edge as drawn
}

proc stage1::pin_middle {cell net} {
    lassign [nookcell::pin_box $cell $net] x0 - x1
    return [expr {($x0 + $x1) / 2.0}]
}

# An x of integrator2 in um of stage1
proc stage1::turned {x} {
    variable shift
    variable right
    return [nookcell::to_um [expr {round($shift + $right - $x)}]]
}

set first integrator1
set second integrator2
foreach master [list $first $second] {
    nookcell::load_part $master
}

# PLACEMENT
# integrator1 stands above the tracks and integrator2 below them, turned by
# 180 degrees, so that the two channels face each other and x1 runs only
# from integrator1's output tracks straight down to integrator2's input
# switches; in a row it would run about 500 um. Turned, an x of integrator2
# lies at its left edge plus its drawn right edge less x. Its input
# switches come under integrator1's output tracks 15 um from their end at
# the OTA, where no drop of integrator1 runs below those tracks.
lassign [nookcell::cell_box $first] x0
lassign [nookcell::cell_box $second] - - stage1::right
set outputs [lindex [nookcell::pin_box $first X1P] 0]
set outputs [expr {$outputs - $x0 + [nookcell::units 15.0 offset]}]
set inputs [expr {([stage1::pin_middle $second X1P] + [stage1::pin_middle $second X1N]) / 2}]
set stage1::shift [expr {round($outputs + $inputs - $stage1::right)}]

# Where integrator2 would reach past integrator1's left edge, integrator1
# moves right instead.
set lead 0
if {$stage1::shift < 0} {
    set lead [expr {-$stage1::shift}]
    set stage1::shift 0
}
set space [nookcell::to_um $stage1::shift]
set lead [nookcell::to_um $lead]

# x2 leaves its tracks 15 and 25 um from their end at the second OTA. The
# risers of P1D and P1DB stand a half pitch either side of the middle of
# their tracks in integrator2, which is the middle between its two input
# switches.
set end [lindex [nookcell::pin_box $second X2P] 0]
set x2n [expr {[stage1::turned $end] - 15.0}]
set x2p [expr {[stage1::turned $end] - 25.0}]
set p1d [expr {[stage1::turned [stage1::pin_middle $second P1D]] + 0.35}]
set p1db [expr {[stage1::turned [stage1::pin_middle $second P1DB]] - 0.35}]

# TRACKS
# From integrator1 down, x1 and x2 each between VSS tracks, then the phases
# and the levels. Each side of x1 runs in one line from integrator1's track
# to its input switch in integrator2, clear of other nets' risers and
# reaching as far into each integrator as its twin. The two sides of x2
# rise 10 um apart, beyond Magic's coupling reach. The delayed phases of
# integrator2's input switches rise between the two sides of x1, so their
# tracks lie nearest integrator2, where those risers are shortest, P1D's
# under P1DB's so that both risers are as long. They reach over both sides
# of x1 and as far left as P2D and P2DB, so that each side of x1 crosses
# each of them away from its ends.
set delayed {span {X1P X1N P2D P2DB}}
set channel [list {VSS {span {X1N X1P X2N X2P}}} \
    {X1N {clear 2.0 straight 1 twin X1P}} {VSS {span {X1N X1P}}} {X1P {clear 2.0 straight 1}} \
    {VSS {span {X1N X1P X2N X2P}}} \
    [list X2N [list clear 2.0 at $x2n twin X2P]] {VSS {span {X2N X2P}}} [list X2P [list clear 2.0 at $x2p]] \
    {VSS {span {X2N X2P}}} \
    RST P1 P1B P2 P2B VCMI VCM VDD INP INN REFP REFN D0 D1 D2 D3 D4 \
    [list P2D {span {X1P X1N}}] [list P2DB {span {X1P X1N}}] [list P1DB [list {*}$delayed at $p1db]] \
    [list P1D [list {*}$delayed at $p1d]]]
lassign [nookcell::netlist_joins netlist stage1 $channel] parts connections ports
if {[lsort $parts] ne [list [list XINT1 $first] [list XINT2 $second]]} {
    error "stage1 must hold $first as XINT1 and $second as XINT2 alone"
}

nookcell::compose stage1 [list [list XINT1 $first [list space $lead]] \
                                [list XINT2 $second [list below 1 mirror 1 space $space]]] \
    $connections $ports
nookcell::write stage1
