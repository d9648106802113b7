namespace eval cgm_bias {}

proc cgm_bias::size {cell} {
    lassign [nookcell::cell_box $cell] x0 y0 x1 y1
    return [list [nookcell::to_um [expr {$x1 - $x0}]] [nookcell::to_um [expr {$y1 - $y0}]]]
}

# PARTS
set plan [nookcell::nd_resistor cgm_bias_rn 0.42 13.7 4 1]
nookcell::enclose cgm_bias_rn $plan
set plan [nookcell::xhigh_resistor cgm_bias_rx 0.69 2.2 2 1]
nookcell::enclose cgm_bias_rx $plan
set plan [nookcell::cascode_mirror cgm_bias_core nmos 4.0 1.0 2 1 1 4 0.5 {1}]
nookcell::enclose cgm_bias_core $plan
set plan [nookcell::centroid_pair cgm_bias_mirror pmos 0.42 1.0 2 1 1 ABBA]
nookcell::enclose cgm_bias_mirror $plan
set plan [nookcell::centroid_pair cgm_bias_branch pmos 0.42 1.0 2 1 1 ABBA]
nookcell::enclose cgm_bias_branch $plan
set plan [nookcell::cascode_mirror cgm_bias_vbn nmos 2.0 1.0 2 1 1 {2 4}]
nookcell::enclose cgm_bias_vbn $plan
set plan [nookcell::centroid_pair cgm_bias_kick nmos 0.42 8.0 2 1 1 ABBA]
nookcell::enclose cgm_bias_kick $plan
set plan [nookcell::centroid_pair cgm_bias_pull pmos 0.42 6.0 2 1 1 ABBA]
nookcell::enclose cgm_bias_pull $plan
set names {rn rx core mirror branch vbn kick pull}
foreach name $names {
    nookcell::write cgm_bias_$name mag
    lassign [cgm_bias::size cgm_bias_$name] width($name) height($name)
}

# PLACEMENT
# Three rows over the ports' channel: the resistor, the core, the PMOS
# branches and the VBN mirror at the bottom, the PMOS mirror and the
# pull-up above them, and the kick on top.
set gap 1.5
set y(bottom) 0.0
set y(middle) [expr {$height(rn) + 4.4}]
set y(top) [expr {$y(middle) + $height(pull) + 4.0}]
set rows {bottom {rn rx core branch vbn} middle {mirror pull} top {kick}}
set parts [list]
foreach {row members} $rows {
    set x 0.0
    foreach name $members {
        lappend parts [list cgm_bias_$name cgm_bias_$name [list at [list $x $y($row)]]]
        set x [expr {$x + $width($name) + $gap}]
    }
}

# NETS
# The ports' channel under the bottom row, channel a between the bottom and
# the middle rows and channel b under the kick
set ports [expr {-1.2}]
set a [expr {$y(middle) - 1.2}]
set b [expr {$y(top) - 1.2}]
nookcell::compose cgm_bias $parts {
    {VSS {cgm_bias_rn VSS cgm_bias_rn B cgm_bias_rx VSS cgm_bias_core VSS cgm_bias_vbn VSS} {channel ports}}
    {VDD {cgm_bias_branch VDD cgm_bias_branch S} {channel ports}}
    {VBN {cgm_bias_branch DA cgm_bias_vbn IN} {channel ports}}
    {VCN {cgm_bias_core VC cgm_bias_branch DB cgm_bias_vbn VC} {channel ports}}
    {VBP {cgm_bias_branch GA cgm_bias_branch GB} {channel ports}}
    {VCP {cgm_bias_vbn OUT1} {channel ports}}
    {RMIDDLE {cgm_bias_rn A cgm_bias_rx B} {channel ports}}
    {SR {cgm_bias_rx A cgm_bias_core SOUT} {channel ports}}
    {VBP {cgm_bias_core OUT cgm_bias_mirror DA cgm_bias_mirror GA cgm_bias_mirror GB} {channel a link auto to ports}}
    {VGN {cgm_bias_core IN cgm_bias_mirror DB} {channel a}}
    {VCP {cgm_bias_pull DA cgm_bias_pull GA} {channel a link auto to ports}}
    {SENSE {cgm_bias_vbn OUT2 cgm_bias_pull DB} {channel a}}
    {VCN {cgm_bias_pull GB} {channel a link auto to ports}}
    {VDD {cgm_bias_mirror VDD cgm_bias_mirror S cgm_bias_pull VDD cgm_bias_pull S} {channel a link auto to ports}}
    {VSS {cgm_bias_kick VSS cgm_bias_kick S} {channel b link auto to ports}}
    {VCN {cgm_bias_kick DA cgm_bias_kick GA} {channel b link auto to a}}
    {VBP {cgm_bias_kick DB} {channel b link auto to a}}
    {SENSE {cgm_bias_kick GB} {channel b link auto}}
} {VDD power VSS ground VBN signal VCN signal VBP signal VCP signal} \
    [list channels [list ports [list at $ports] a [list at $a] b [list at $b]]]
nookcell::write cgm_bias
