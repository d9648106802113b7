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
set parts {cgm_bias_rn cgm_bias_rx cgm_bias_core cgm_bias_mirror cgm_bias_branch
           cgm_bias_vbn cgm_bias_kick cgm_bias_pull}
foreach part $parts {
    nookcell::write $part mag
}

# NETS
nookcell::compose cgm_bias $parts {
    {VSS {cgm_bias_rn VSS cgm_bias_rn B cgm_bias_rx VSS cgm_bias_core VSS cgm_bias_vbn VSS
          cgm_bias_kick VSS cgm_bias_kick S}}
    {RMIDDLE {cgm_bias_rn A cgm_bias_rx B}}
    {SR {cgm_bias_rx A cgm_bias_core SOUT}}
    {VGN {cgm_bias_core IN cgm_bias_mirror DB}}
    {VBP {cgm_bias_core OUT cgm_bias_mirror DA cgm_bias_mirror GA cgm_bias_mirror GB
          cgm_bias_branch GA cgm_bias_branch GB cgm_bias_kick DB}}
    {VBN {cgm_bias_branch DA cgm_bias_vbn IN}}
    {VCN {cgm_bias_core VC cgm_bias_branch DB cgm_bias_vbn VC cgm_bias_kick DA cgm_bias_kick GA
          cgm_bias_pull GB}}
    {VCP {cgm_bias_vbn OUT1 cgm_bias_pull DA cgm_bias_pull GA}}
    {SENSE {cgm_bias_vbn OUT2 cgm_bias_kick GB cgm_bias_pull DB}}
    {VDD {cgm_bias_mirror S cgm_bias_mirror VDD cgm_bias_branch S cgm_bias_branch VDD
          cgm_bias_pull S cgm_bias_pull VDD}}
} {VDD power VSS ground VBN signal VCN signal VBP signal VCP signal}
nookcell::write cgm_bias
