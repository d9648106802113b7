namespace eval integrator {}

# Composes an integrator as its netlist reads, its parts placed in order
# and the tracks asked for in channel laid first, nearest the parts. An
# instance of order may be {name placing}, as compose takes it.
proc integrator::build {cell order channel} {
    lassign [nookcell::netlist_joins netlist $cell $channel] parts connections ports
    set masters [dict create {*}[concat {*}$parts]]
    if {[lsort [lmap item $order {lindex $item 0}]] ne [lsort [dict keys $masters]]} {
        error "the placement of $cell does not hold each instance of its netlist once"
    }
    foreach master [lsort -unique [dict values $masters]] {
        nookcell::load_part $master
    }
    set placed [lmap item $order {
        lassign $item name placing
        list $name [dict get $masters $name] $placing
    }]
    nookcell::compose $cell $placed $connections $ports
    nookcell::write $cell
}

# The OTA's input pair and outputs lie near its right end. Right of it
# come the CMFB and the output resets, which keep the outputs short, then
# the input resets and Ci. The series and top-plate switches of side P
# follow, then Cs in integrator2, then those of side N, each switch the
# mirror image of its twin, so that each top plate sees the clocks of its
# own switches as the other does and no top plate track runs under the
# other side's switches. Cs stands with its side P spine on the left.
# The clocked switches keep 8 um, Magic's coupling reach, from the arrays,
# and the reset inverter, whose nets hold still after the reset, stands
# beyond the last array.
proc integrator::pairs {names} {
    set order [list]
    foreach name $names {
        lappend order $name [list [string replace $name end end N] {mirror 1}]
    }
    return $order
}
proc integrator::middle {{sampling {}}} {
    return [list XOTA {*}[pairs XRXP] XCC {*}[pairs {XCM3P XCM4P}] XCR {*}[pairs {XCM1P XCM2P}] \
                {*}[pairs XRSP] XCI {XSERP {space 8.0 mirror 1}} XTOPP {*}$sampling \
                {XTOPN {space 8.0 mirror 1}} XSERN]
}

# Tracks from the parts down. The top plates below the parts, the virtual
# grounds and the outputs each lie between VSS tracks, because a coupling
# between the two sides of a differential node weighs twice in its
# differential load. The two tracks of each are as long, their drops too,
# and other nets' met4 drops keep 2 um from those of the top plates and
# virtual grounds where their pins allow. The rest follow with the two
# sides of a net next to each other.
#
# In integrator1 the top plates run above the parts instead, from the
# top-plate and series switches to the DAC's spines. A top plate track
# under the DAC would be crossed by the drop of every bus and so add the
# same 0.05 fF to every bit, whatever its size. A link from the upper
# tracks down to tracks in the channel is avoided too, because the longer
# riser of TOPN ran beside a P1B drop of its switch and took 0.06 fF more
# of P1B than TOPP did.
proc integrator::channel {output above rest} {
    set quiet {clear 2.0 end lower}
    set xn ${output}N
    set xp ${output}P
    set plan [list VSS]
    if {!$above} {
        lappend plan [list TOPP [list depth TOPN {*}$quiet]] {VSS {span {TOPP TOPN}}} [list TOPN $quiet] \
            {VSS {span {TOPP TOPN SUMP SUMN}}}
    }
    lappend plan [list SUMP [list span SUMN depth SUMN {*}$quiet]] {VSS {span {SUMP SUMN}}} \
        [list SUMN [list span SUMP {*}$quiet]] \
        [list VSS [list span [list SUMP SUMN $xn $xp]]] \
        [list $xn [list span $xp depth $xp]] [list VSS [list span [list $xn $xp]]] [list $xp [list span $xn]] \
        [list VSS [list span [list $xn $xp]]] \
        CMFB SINKBIAS CRTP CRTN CRBP CRBN RST RSTB P1 P1B P2 P2B P1D P1DB P2D P2DB VCMI VCM VDD {*}$rest
    if {$above} {
        lappend plan {TOPP {side upper clear 2.0 span TOPN depth TOPN}} {TOPN {side upper clear 2.0 span TOPP}}
    }
    return $plan
}

# FIRST INTEGRATOR
# The DAC's switches follow the fixed unit's bit by bit, each bit after its
# inverter. The MSB group's input switch stands in place of a reset switch.
set order [concat [integrator::middle] {{XDAC {space 8.0}}} XINVR XRFP XFFP XRFN XFFN]
for {set bit 0} {$bit < 5} {incr bit} {
    lappend order XINV$bit
    foreach side {P N} {
        foreach switch {R F H L} {
            if {$bit == 4 && $switch eq "R"} {
                lappend order XIN$side
            } else {
                lappend order X$switch$bit$side
            }
        }
    }
}
set rest {INP INN}
foreach stem {B0 B1 B2 B3 B4 F M0 M1 M2 M3 M4} {
    lappend rest ${stem}P ${stem}N
}
integrator::build integrator1 $order \
    [integrator::channel X1 1 [concat $rest REFP REFN D0 D0B D1 D1B D2 D2B D3 D3B D4 D4B]]

# SECOND INTEGRATOR
# The bottom plates of Cs lie between VDD tracks
integrator::build integrator2 [concat [integrator::middle {{XCS {space 8.0}}}] XINVR [integrator::pairs {XINP XCOMP}]] \
    [integrator::channel X2 0 {BSP BSN {VDD {span {BSP BSN}}} X1N X1P}]
