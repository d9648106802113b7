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
# The PMOS branches, the VBN mirror, the core and the xhigh_po segment
# stand over the ports' channel, the pull-up and the PMOS mirror right over
# them and the kick on top, with one channel under the kick for both upper
# rows. The n-diffusion resistor, the tallest part, stands at the right end
# beside the middle row.
set gap 1.5
set y(bottom) 0.0
set y(middle) [expr {$height(core) + $gap}]
set y(top) [expr {$y(middle) + $height(pull) + 2.0 + 6 * 0.8}]
set parts [list]
foreach {row members} {bottom {branch vbn core rx} middle {pull mirror}} {
    set x 0.0
    foreach name $members {
        lappend parts [list cgm_bias_$name cgm_bias_$name [list at [list $x $y($row)]]]
        set x [expr {$x + $width($name) + $gap}]
    }
}
lappend parts [list cgm_bias_rn cgm_bias_rn [list at [list $x $y(bottom)]]]
lappend parts [list cgm_bias_kick cgm_bias_kick [list at [list 0.0 $y(top)]]]

# NETS
# The ports' channel under the bottom row, channel a under the kick. The
# bottom row's upper pins rise to channel a across the middle row.
nookcell::compose cgm_bias $parts {
    {VSS {cgm_bias_rn VSS cgm_bias_rn B cgm_bias_rx VSS cgm_bias_core VSS cgm_bias_vbn VSS} {channel ports}}
    {VDD {cgm_bias_branch VDD cgm_bias_branch S} {channel ports}}
    {VBN {cgm_bias_branch DA cgm_bias_vbn IN} {channel ports}}
    {VCN {cgm_bias_core VC cgm_bias_branch DB cgm_bias_vbn VC} {channel ports}}
    {VBP {cgm_bias_branch GA cgm_bias_branch GB} {channel ports}}
    {VCP {cgm_bias_vbn OUT1} {channel ports}}
    {RMIDDLE {cgm_bias_rn A cgm_bias_rx B} {channel ports}}
    {SR {cgm_bias_rx A cgm_bias_core SOUT} {channel ports}}
    {VSS {cgm_bias_kick VSS cgm_bias_kick S} {channel a link auto to ports}}
    {VBP {cgm_bias_core OUT cgm_bias_mirror DA cgm_bias_mirror GA cgm_bias_mirror GB cgm_bias_kick DB}
        {channel a link auto to ports}}
    {VGN {cgm_bias_core IN cgm_bias_mirror DB} {channel a}}
    {VCP {cgm_bias_pull DA cgm_bias_pull GA} {channel a link auto to ports}}
    {SENSE {cgm_bias_vbn OUT2 cgm_bias_pull DB cgm_bias_kick GB} {channel a}}
    {VCN {cgm_bias_pull GB cgm_bias_kick DA cgm_bias_kick GA} {channel a link auto to ports}}
    {VDD {cgm_bias_mirror VDD cgm_bias_mirror S cgm_bias_pull VDD cgm_bias_pull S} {channel a link auto to ports}}
} {VDD power VSS ground VBN signal VCN signal VBP signal VCP signal} \
    [list channels [list ports {at -1.0} a [list at [expr {$y(top) - 1.0}]]]]
nookcell::write cgm_bias
