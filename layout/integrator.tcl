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
proc integrator::row_channel {output above rest} {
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

# FLOORPLANS
namespace eval integrator {
    variable boxes [dict create]   ;# cell to its box
    variable parts [dict create]   ;# instance to {cell x y mirror flip}
    variable levels [dict create]  ;# level name to its height
    variable routes [dict create]  ;# instance to {pin channel ...}, default for the rest
    variable order [list]          ;# channels from the top down, each {name {level ...}}
}

proc integrator::reset {} {
    variable parts
    variable levels
    variable routes
    variable order
    set parts [dict create]
    set levels [dict create]
    set routes [dict create]
    set order [list]
}

proc integrator::box {cell} {
    variable boxes
    if {![dict exists $boxes $cell]} {
        if {![dict exists $nookcell::pins $cell]} {
            nookcell::load_part $cell
        }
        dict set boxes $cell [nookcell::cell_box $cell]
    }
    return [dict get $boxes $cell]
}

proc integrator::width {cell} {
    lassign [box $cell] x0 - x1
    expr {$x1 - $x0}
}

proc integrator::height {cell} {
    lassign [box $cell] - y0 - y1
    expr {$y1 - $y0}
}

# An instance with the lower-left corner of its box at x y
proc integrator::put {name cell x y {mirror 0} {flip 0}} {
    variable parts
    if {[dict exists $parts $name]} {
        error "integrator: $name is placed twice"
    }
    dict set parts $name [list $cell $x $y $mirror $flip]
}

proc integrator::placed {name} {
    variable parts
    lassign [dict get $parts $name] cell x y
    list $x $y [expr {$x + [width $cell]}] [expr {$y + [height $cell]}]
}

# A pin's box where its instance stands
proc integrator::pin {name pin} {
    variable parts
    lassign [dict get $parts $name] cell x y mirror flip
    lassign [box $cell] cx0 cy0 cx1 cy1
    lassign [nookcell::pin_box $cell $pin] px0 py0 px1 py1
    if {$mirror} {
        lassign [list [expr {$x + $cx1 - $px1}] [expr {$x + $cx1 - $px0}]] x0 x1
    } else {
        lassign [list [expr {$x + $px0 - $cx0}] [expr {$x + $px1 - $cx0}]] x0 x1
    }
    if {$flip} {
        lassign [list [expr {$y + $cy1 - $py1}] [expr {$y + $cy1 - $py0}]] y0 y1
    } else {
        lassign [list [expr {$y + $py0 - $cy0}] [expr {$y + $py1 - $cy0}]] y0 y1
    }
    list $x0 $y0 $x1 $y1
}

proc integrator::pin_middle {name pin} {
    lassign [pin $name $pin] x0 - x1
    expr {($x0 + $x1) / 2}
}

# A row of parts whose top lies at top: the centre part on the axis, and
# beside it the flank parts of side P from the centre leftwards, each side
# N part the mirror image of its side P twin. A flank part is {left right
# cell align}, align top or bottom; a part with no twin has an empty right.
# Returns the row's bottom and how far its parts reach from the axis.
proc integrator::row {top centre flanks} {
    set gap [nookcell::steps part_gap]
    lassign $centre name cell mirror flip
    set tallest [height $cell]
    foreach flank $flanks {
        set tallest [expr {max($tallest, [height [lindex $flank 2]])}]
    }
    set bottom [expr {$top - $tallest}]
    set half [expr {[width $cell] / 2}]
    put $name $cell [expr {-$half}] [expr {$top - [height $cell]}] $mirror $flip
    set reach [dict create top [expr {[width $cell] - $half}] bottom [expr {[width $cell] - $half}]]
    foreach flank $flanks {
        lassign $flank left right part align
        set edge [expr {[dict get $reach $align] + $gap}]
        set y [expr {$align eq "top" ? $top - [height $part] : $bottom}]
        put $left $part [expr {-$edge - [width $part]}] $y 0 0
        if {$right ne ""} {
            put $right $part $edge $y 1 0
        }
        dict set reach $align [expr {$edge + [width $part]}]
    }
    return [list $bottom [tcl::mathfunc::max {*}[dict values $reach]]]
}

# A channel under y: its levels from the top down, each a list of the nets
# that lie side by side at that height. Returns the height under the
# channel's last track that keeps the next row clear of it.
proc integrator::channel {name y nets} {
    variable levels
    variable order
    set clear [nookcell::units 1.6 clearance]
    set pitch [nookcell::steps track_pitch]
    set level [expr {$y - $clear}]
    set index 1
    foreach nets_at $nets {
        dict set levels $name$index $level
        incr index
        set level [expr {$level - $pitch}]
    }
    lappend order [list $name $nets]
    return [expr {$level + $pitch - $clear}]
}

# Which channel each pin of an instance joins, or channels where a pin
# such as a MiM spine carries its net between two of them
proc integrator::route {name args} {
    variable routes
    dict set routes $name $args
}

# Placings for compose, as {instance cell placing}
proc integrator::placings {} {
    variable parts
    set result [list]
    dict for {name item} $parts {
        lassign $item cell x y mirror flip
        lappend result [list $name $cell [list at [list [nookcell::to_um $x] [nookcell::to_um $y]] \
                                             mirror $mirror flip $flip]]
    }
    return $result
}

# Connections for compose from the members of each net, as
# netlist_joins gives them, each pin on its track in the channel that its
# route names. The first track of a net holds its port, and every later
# one links to the track before it, unless its options give an empty
# link, as where a MiM spine joins the two. options maps a net, or {net
# channel}, to options of its track. An empty level is left free, so that
# the joins from the row above and those from the row below meet in no
# level's margin. A feed {net level x to} is a track at a level of its
# own that links at x to the net's track in the channel level to, or its
# last track, and holds the net's port.
proc integrator::connections {members options {feeds {}}} {
    variable routes
    variable order
    variable levels
    set tracks [dict create]
    dict for {net pins} $members {
        foreach {part pin} $pins {
            if {![dict exists $routes $part]} {
                error "integrator: $part has no route"
            }
            set route [dict get $routes $part]
            foreach channel [expr {[dict exists $route $pin] ? [dict get $route $pin] : [dict get $route default]}] {
                dict lappend tracks [list $net $channel] $part $pin
            }
        }
    }
    set connections [list]
    set previous [dict create]
    set laid [dict create]
    foreach item $order {
        lassign $item channel nets
        set index 1
        foreach nets_at $nets {
            foreach net $nets_at {
                if {![dict exists $tracks [list $net $channel]]} {
                    error "integrator: no pin of $net joins channel $channel"
                }
                set settings [list channel $channel$index]
                foreach key [list $net [list $net $channel]] {
                    if {[dict exists $options $key]} {
                        lappend settings {*}[dict get $options $key]
                    }
                }
                if {[dict exists $previous $net] && ![dict exists $settings link]} {
                    lappend settings link auto
                }
                if {[dict exists $settings link] && [dict get $settings link] eq ""} {
                    set settings [dict remove $settings link]
                } elseif {[dict exists $previous $net]} {
                    lappend settings to [dict get $previous $net]
                }
                lappend connections [list $net [dict get $tracks [list $net $channel]] $settings]
                dict set previous $net $channel$index
                dict set laid [list $net $channel] 1
            }
            incr index
        }
    }
    foreach key [dict keys $tracks] {
        if {![dict exists $laid $key]} {
            error "integrator: [lindex $key 0] has pins in channel [lindex $key 1] but no level there"
        }
    }

    # Feeds come first, so that the ports lie on them
    set first [list]
    foreach feed $feeds {
        lassign $feed net level x to
        if {$to eq ""} {
            if {![dict exists $previous $net]} {
                error "integrator: the feed of $net finds no track of it"
            }
            set to [dict get $previous $net]
        }
        lappend first [list $net {} [list channel $level link [list near [nookcell::to_um $x]] to $to]]
    }
    return [concat $first $connections]
}

# Channels for compose's settings, each level at its height with every
# track of the level there
proc integrator::channels {} {
    variable levels
    set channels [list]
    dict for {name level} $levels {
        lappend channels $name [list at [nookcell::to_um $level] stack none]
    }
    return $channels
}

# SECOND INTEGRATOR
proc integrator::second {cell ota} {
    integrator::reset
    set gap [nookcell::steps part_gap]

    # OTA on the axis, its inputs either side of it
    lassign [integrator::box $ota] ox0 oy0
    set inputs [expr {([nookcell::pin_box $ota INP] ne "" ? 0 : 0)}]
    lassign [nookcell::pin_box $ota INP] ip0 - ip1
    lassign [nookcell::pin_box $ota INN] in0 - in1
    set middle [expr {($ip0 + $ip1 + $in0 + $in1) / 4 - $ox0}]
    integrator::put XOTA $ota [expr {-$middle}] 0

    set y [integrator::channel A 0 {{CMFB} {SINKBIAS} {} {X2N X2P} {VDD} {VSS} {SUMP SUMN} {} {VCMI} {VCM} {RST} {RSTB}}]
    lassign [integrator::row $y {XCI ci2 0 0} {
        {XRSP XRSN switch_reset top} {XRXP XRXN switch_reset top}
    }] y reach(1)
    set y [integrator::channel B $y {{X2N X2P} {SUMP SUMN} {} {VSS} {VDD} {P2} {P2B} {VCMI} {P1} {P1B} {CMFB}}]
    lassign [integrator::row $y {XCC cmfb_cc 1 1} {
        {XSERP XSERN switch_series2 top} {XTOPP XTOPN switch_top2 top} {XCM3N XCM3P switch_cmfb top}
    }] y reach(2)
    set y [integrator::channel C $y {{CRBN CRBP} {TOPP TOPN}}]
    lassign [integrator::row $y {XCS cs2 0 0} {
        {XCOMP XCOMN switch_common2 bottom} {XINP XINN switch_input2 bottom}
    }] y reach(3)
    set y [integrator::channel D $y {{BSP BSN} {X1N X1P} {VCM} {P1D} {P1DB} {P2D} {P2DB} {VDD} {VSS}}]
    lassign [integrator::row $y {XCR cmfb_cr 1 0} {
        {XCM4N XCM4P switch_cmfb bottom} {XCM2N XCM2P switch_cmfb bottom} {XCM1N XCM1P switch_cmfb bottom}
        {XINVR {} inverter bottom}
    }] y reach(4)
    set y [integrator::channel E $y {{CRBN CRBP} {CRTN CRTP} {CMFB} {SINKBIAS} {VCM} {P1} {P1B} {P2} {P2B} {RST}
        {RSTB} {VDD} {VSS}}]
    integrator::channel P [expr {$y + [nookcell::units 1.6 clearance]}] {{} {}}

    # ROUTES
    integrator::route XOTA default A
    integrator::route XCI default B TOP_P {A B} TOP_N {A B}
    foreach name {XRSP XRSN XRXP XRXN} {
        integrator::route $name default A
    }
    integrator::route XCC default B
    foreach name {XSERP XSERN} {
        integrator::route $name default B A C
    }
    foreach name {XTOPP XTOPN} {
        integrator::route $name default B B C
    }
    foreach name {XCM3N XCM3P} {
        integrator::route $name default B B C
    }
    integrator::route XCS default D TOP_P C TOP_N C
    foreach name {XCOMP XCOMN XINP XINN} {
        integrator::route $name default D
    }
    foreach name {XCR XCM4N XCM4P XCM2N XCM2P XCM1N XCM1P XINVR} {
        integrator::route $name default E
    }

    # LANES
    # Links between channels run beyond the flanks, one lane each, but x2's
    # from the OTA's outputs
    set outer [tcl::mathfunc::max $reach(1) $reach(2) $reach(3) $reach(4)]
    set pitch [nookcell::steps track_pitch]
    set index 0
    foreach name {SINKBIAS CMFB VSS VDD VCM VCMI RST RSTB P2 P2B P1 P1B CRB P1D P1DB P2D P2DB X1 X2} {
        set lane($name) [expr {$outer + $gap + $index * $pitch}]
        set left($name) [nookcell::to_um [expr {-$lane($name)}]]
        set right($name) [nookcell::to_um $lane($name)]
        incr index
    }
    set critical {clear 2.0}
    set options [dict create X2N $critical X2P $critical SUMP $critical SUMN $critical TOPP $critical \
                     TOPN $critical]
    foreach net {SINKBIAS CMFB VSS VCM RST RSTB P2 P2B P1 P1B VCMI} {
        dict set options $net [list link [list near $left($net)]]
    }
    dict set options VDD [list link [list near $right(VDD)]]
    dict set options CRBN [list link [list near $left(CRB)]]
    dict set options CRBP [list link [list near $right(CRB)]]
    # Cc's plate is reached from its upper edge, which keeps its via4 clear
    # of the units' met4
    lassign [integrator::pin XCC TOP] c0
    dict set options {CMFB B} [list link [list near $left(CMFB)] at [nookcell::to_um [expr {$c0 + 320}]]]
    dict set options {SUMP B} [list {*}$critical link {}]
    dict set options {SUMN B} [list {*}$critical link {}]

    # x2 meets Ci2's and Cc's bottom plates in one line a side, at the
    # ends of their buses that lie farthest apart, and links to the OTA's
    # outputs under them
    set x2n [expr {max([lindex [integrator::pin XCI CI_P] 0], [lindex [integrator::pin XCC CC_N] 0]) + 80}]
    set x2p [expr {min([lindex [integrator::pin XCI CI_N] 2], [lindex [integrator::pin XCC CC_P] 2]) - 80}]
    lassign [integrator::pin XOTA OUTN] n0 - n1
    lassign [integrator::pin XOTA OUTP] p0 - p1
    set outn [nookcell::to_um [expr {max($n0 + 80, min($n1 - 80, -$reach(1) - $gap))}]]
    set outp [nookcell::to_um [expr {min($p1 - 80, max($p0 + 80, $reach(1) + $gap))}]]
    dict set options {X2N A} [list {*}$critical at $outn reach [nookcell::to_um [expr {-$lane(X2)}]]]
    dict set options {X2P A} [list {*}$critical at $outp reach [nookcell::to_um $lane(X2)]]
    dict set options {X2N B} [list {*}$critical link [list near $outn] at [nookcell::to_um $x2n]]
    dict set options {X2P B} [list {*}$critical link [list near $outp] at [nookcell::to_um $x2p]]
    lassign [nookcell::netlist_joins netlist $cell {}] parts connections ports
    set members [dict create]
    foreach connection $connections {
        lassign $connection net pins
        dict set members $net $pins
    }

    # PORTS
    # Every port but x2 lies on a feed under the last row, the feeds of one
    # side taking the two levels in turn. x2's tracks under the OTA reach
    # beyond the lanes instead, where the free level over them is left for
    # the stage's joins.
    set feeds [list]
    set count [dict create left 0 right 0]
    foreach {net name side} {VSS VSS left VDD VDD right VCM VCM left VCMI VCMI left RST RST left P2 P2 left
                             P2B P2B left P1 P1 left P1B P1B left P1D P1D left P1DB P1DB left P2D P2D left
                             P2DB P2DB left X1N X1 left X1P X1 right} {
        set x [expr {$side eq "left" ? -$lane($name) : $lane($name)}]
        lappend feeds [list $net P[expr {[dict get $count $side] % 2 + 1}] $x {}]
        dict incr count $side
    }
    set placed [integrator::placings]
    set connections [integrator::connections $members $options $feeds]
    nookcell::compose $cell $placed $connections $ports [list channels [integrator::channels]]
    nookcell::write $cell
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
    [integrator::row_channel X1 1 [concat $rest REFP REFN D0 D0B D1 D1B D2 D2B D3 D3B D4 D4B]]

integrator::second integrator2 ota2
