namespace eval integrator {}

# FLOORPLANS
# A floorplan is a list of rows and channels from the top down. Each row
# holds a part on the block's axis at x = 0 and flank parts beside it, and
# each channel between two rows holds tracks at levels of their own. Every
# size is read from the parts' boxes and pins, in grid steps.
namespace eval integrator {
    variable boxes [dict create]   ;# cell to its box
    variable plan [list]           ;# rows and channels from the top down
    variable routes [dict create]  ;# instance to {pin channel ...}, default for the rest
    variable parts [dict create]   ;# instance to {cell x y mirror flip}
    variable rows [dict create]    ;# instance to the index of its row in plan and its cell
    variable levels [dict create]  ;# level name to its height
    variable order [list]          ;# channels from the top down, each {name {level ...}}
    variable reaches [list]        ;# how far each row reaches from the axis
    variable members [dict create] ;# net to its pins {part pin ...}
    variable nets_of [dict create] ;# part:pin to its net
}

proc integrator::start {} {
    foreach name {plan order reaches} {
        variable $name
        set $name [list]
    }
    foreach name {routes parts rows levels} {
        variable $name
        set $name [dict create]
    }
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

# A row: its centre part {name cell mirror flip axis}, axis being the x of
# the part's own that stands on the block's axis (the middle of its box
# when empty), or nothing, and its flank parts, those of side P from the
# centre leftwards, each side N part the mirror image of its side P twin.
# A flank part is {left right cell align space turned}, align top or
# bottom, space the steps left free before it over the part gap, if any,
# and turned 1 where the side P part is the mirrored one. A part with no
# twin has an empty left or right.
proc integrator::row {centre flanks} {
    variable plan
    variable rows
    set index [llength $plan]
    foreach {name cell} [concat [lrange $centre 0 1] [concat {*}[lmap flank $flanks {
        list [lindex $flank 0] [lindex $flank 2] [lindex $flank 1] [lindex $flank 2]
    }]]] {
        if {$name ne ""} {
            dict set rows $name [list $index $cell]
        }
    }
    lappend plan [list row $centre $flanks]
}

# A channel under the last row: its levels from the top down, each a list
# of the nets that lie side by side at that height, put in bands unless
# banded is 0
proc integrator::channel {name nets {banded 1}} {
    variable plan
    lappend plan [list channel $name $nets $banded]
}

# Which channel each pin of an instance joins, or channels where a pin
# such as a MiM spine carries its net between two of them
proc integrator::route {name args} {
    variable routes
    dict set routes $name $args
}

# The nets of a cell as its netlist reads: the parts, the ports, each
# net's pins as {part pin ...} and the net of each part:pin
proc integrator::netlist {cell} {
    variable members
    variable nets_of
    lassign [nookcell::netlist_joins netlist $cell {}] parts connections ports
    set members [dict create]
    set nets_of [dict create]
    foreach connection $connections {
        lassign $connection net pins
        dict set members $net $pins
        foreach {part pin} $pins {
            dict set nets_of $part:$pin $net
        }
    }
    return [list $parts $ports]
}

# Which side of a channel each net's pins join it from: a dict of net to
# above, below or both
proc integrator::sides {index name} {
    variable routes
    variable rows
    variable parts
    set sides [dict create]
    dict for {part route} $routes {
        lassign [dict get $rows $part] row cell
        box $cell
        set side [expr {$row < $index ? "above" : "below"}]
        foreach {pin channels} [dict merge [dict create default {}] $route] {
            if {$name ni $channels} {
                continue
            }
            set pins [expr {$pin eq "default" ? [lmap item [dict get $nookcell::pins $cell] {lindex $item 0}] : $pin}]
            foreach item $pins {
                if {$pin eq "default" && [dict exists $route $item]} {
                    continue
                }
                dict lappend sides $part:$item $side
            }
        }
    }
    return $sides
}

# The levels of a channel in bands: the nets joined from above only, those
# joined from both sides, and those joined from below only, each band in
# the order given and a free level between two bands, so that no join from
# above and join from below of two nets come to one height. nets maps each
# net to its sides.
proc integrator::bands {given nets} {
    set bands [dict create above {} both {} below {}]
    foreach level $given {
        if {[llength $level] == 0} {
            continue
        }
        set sides [lsort -unique [concat {*}[lmap net $level {
            expr {[dict exists $nets $net] ? [dict get $nets $net] : {}}
        }]]]
        if {[llength $sides] == 0} {
            continue
        }
        set band [expr {[llength $sides] == 2 ? "both" : [lindex $sides 0]}]
        dict lappend bands $band $level
    }
    set result [list]
    foreach band {above both below} {
        if {[llength [dict get $bands $band]] > 0} {
            if {[llength $result] > 0} {
                lappend result {}
            }
            lappend result {*}[dict get $bands $band]
        }
    }
    return $result
}

# Places the rows of the plan from y = 0 down and lays each channel's
# levels under the row above it
proc integrator::lay {} {
    variable nets_of
    variable plan
    variable levels
    variable order
    variable reaches
    variable routes
    variable rows
    variable parts
    set gap [nookcell::steps part_gap]
    set clear [nookcell::units 1.6 clearance]
    set pitch [nookcell::steps track_pitch]
    set top 0
    set index 0
    foreach item $plan {
        lassign $item kind
        if {$kind eq "row"} {
            lassign $item - centre flanks
            lassign $centre name cell mirror flip axis
            set tallest 0
            foreach part [concat [list $cell] [lmap flank $flanks {lindex $flank 2}]] {
                if {$part ne ""} {
                    set tallest [expr {max($tallest, [height $part])}]
                }
            }
            set bottom [expr {$top - $tallest}]
            set reach [dict create top [expr {-$gap / 2}] bottom [expr {-$gap / 2}]]
            set far [expr {-$gap / 2}]
            if {$cell ne ""} {
                lassign [box $cell] cx0 - cx1
                if {$axis eq ""} {
                    set axis [expr {($cx0 + $cx1) / 2}]
                }
                set left [expr {$mirror ? $axis - $cx1 : $cx0 - $axis}]
                put $name $cell $left [expr {$top - [height $cell]}] $mirror $flip
                set half [expr {max(-$left, $left + [width $cell])}]
                set reach [dict create top $half bottom $half]
                set far $half
            }
            foreach flank $flanks {
                lassign $flank left right part align space turned
                set turned [expr {$turned eq "" ? 0 : $turned}]
                set edge [expr {[dict get $reach $align] + $gap + ($space eq "" ? 0 : $space)}]
                set y [expr {$align eq "top" ? $top - [height $part] : $bottom}]
                if {$left ne ""} {
                    put $left $part [expr {-$edge - [width $part]}] $y $turned 0
                }
                if {$right ne ""} {
                    put $right $part $edge $y [expr {!$turned}] 0
                }
                dict set reach $align [expr {$edge + [width $part]}]
                set far [expr {max($far, $edge + [width $part])}]
            }
            lappend reaches $far
            set top $bottom
        } else {
            lassign $item - name given banded
            set nets [dict create]
            dict for {key value} [sides $index $name] {
                if {[dict exists $nets_of $key]} {
                    dict lappend nets [dict get $nets_of $key] {*}$value
                }
            }
            if {$banded} {
                set given [bands $given $nets]
            }
            set level [expr {$top - $clear}]
            set count 1
            foreach nets_at $given {
                dict set levels $name$count $level
                incr count
                set level [expr {$level - $pitch}]
            }
            lappend order [list $name $given]
            set top [expr {$level + $pitch - $clear}]
        }
        incr index
    }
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

# The x of a new lane on side (-1 left, 1 right) for a link from height y0
# to y1 that passes rows reaching out to reach: the first free one beyond
# them at the track pitch, kept clear of the lanes taken ({x y0 y1} each).
proc integrator::lane {taken side reach y0 y1} {
    set gap [nookcell::steps part_gap]
    set pitch [nookcell::steps track_pitch]
    set low [expr {min($y0, $y1) - 200}]
    set high [expr {max($y0, $y1) + 200}]
    set x [expr {$side * ($reach + $gap)}]
    while 1 {
        set clear 1
        foreach item $taken {
            lassign $item other other_low other_high
            if {abs($other - $x) < $pitch && $low < $other_high && $other_low < $high} {
                set clear 0
                break
            }
        }
        if {$clear} {
            return $x
        }
        incr x [expr {$side * $pitch}]
    }
}

# How far the rows between two entries of the plan reach from the axis
proc integrator::passed {first second} {
    variable plan
    variable reaches
    set reach 0
    set row 0
    set index 0
    foreach item $plan {
        if {[lindex $item 0] eq "row"} {
            if {$index > min($first, $second) && $index < max($first, $second)} {
                set reach [expr {max($reach, [lindex $reaches $row])}]
            }
            incr row
        }
        incr index
    }
    return $reach
}

# Connections for compose from the members of each net, as
# netlist_joins gives them, each pin on its track in the channel that its
# route names. options maps a net, or {net channel}, to options of its
# track. The first track of a net holds its port, and every later one
# links to the track before it in a lane of its own beyond the rows that
# the link passes, on the side that sides gives for the net (left for
# those it leaves out), unless its options give a link; an empty link
# leaves it unlinked, as where a MiM spine joins the two. The ports of
# feeds, a list of nets, lie instead on feeds in the channel ports, the
# feeds of one side taking its two levels in turn. A track whose reach is
# outer reaches beyond every lane on its side.
proc integrator::connections {members options sides ports feeds} {
    variable routes
    variable order
    variable levels
    variable plan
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
    set place [dict create]
    set index 0
    foreach item $plan {
        if {[lindex $item 0] eq "channel"} {
            dict set place [lindex $item 1] $index
        }
        incr index
    }
    set connections [list]
    set previous [dict create]
    set laid [dict create]
    set taken [dict create -1 {} 1 {} ${ports}1 {} ${ports}2 {}]
    foreach item $order {
        lassign $item channel nets
        set index 1
        foreach nets_at $nets {
            foreach net $nets_at {
                if {![dict exists $tracks [list $net $channel]]} {
                    continue
                }
                set settings [list channel $channel$index]
                foreach key [list $net [list $net $channel]] {
                    if {[dict exists $options $key]} {
                        lappend settings {*}[dict get $options $key]
                    }
                }
                if {[dict exists $previous $net] && ![dict exists $settings link]} {
                    lassign [dict get $previous $net] before before_channel
                    set side [expr {[dict exists $sides $net] ? [dict get $sides $net] : -1}]
                    set reach [passed [dict get $place $before_channel] [dict get $place $channel]]
                    set y0 [dict get $levels $before]
                    set y1 [dict get $levels $channel$index]
                    set x [lane [dict get $taken $side] $side $reach $y0 $y1]
                    dict lappend taken $side [list $x [expr {min($y0, $y1) - 200}] [expr {max($y0, $y1) + 200}]]
                    lappend settings link [list near [nookcell::to_um $x]]
                }
                if {[dict exists $settings link] && [dict get $settings link] eq ""} {
                    set settings [dict remove $settings link]
                } elseif {[dict exists $previous $net]} {
                    lappend settings to [lindex [dict get $previous $net] 0]
                }
                lappend connections [list $net [dict get $tracks [list $net $channel]] $settings]
                dict set previous $net [list $channel$index $channel]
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
    set count [dict create -1 0 1 0]
    foreach net $feeds {
        if {![dict exists $previous $net]} {
            error "integrator: the feed of $net finds no track of it"
        }
        lassign [dict get $previous $net] to to_channel
        set side [expr {[dict exists $sides $net] ? [dict get $sides $net] : -1}]
        set level $ports[expr {[dict get $count $side] % 2 + 1}]
        dict incr count $side
        set reach [passed [dict get $place $to_channel] [dict get $place $ports]]
        set y0 [dict get $levels $to]
        set y1 [dict get $levels $level]

        # A feed is at least 0.8 um long, so two at one level keep 1.2 um
        # between their lanes
        set x [lane [dict get $taken $side] $side $reach $y0 $y1]
        while {[lsearch -exact [lmap other [dict get $taken $level] {
            expr {abs([lindex $other 0] - $x) < 240}
        }] 1] >= 0} {
            set x [lane [concat [dict get $taken $side] [list [list $x -1e9 1e9]]] $side \
                       [expr {abs($x) - [nookcell::steps part_gap]}] $y0 $y1]
        }
        dict lappend taken $side [list $x [expr {min($y0, $y1) - 200}] [expr {max($y0, $y1) + 200}]]
        dict lappend taken $level [list $x]
        lappend first [list $net {} [list channel $level link [list near [nookcell::to_um $x]] to $to]]
    }

    # Reaches beyond the lanes
    set result [list]
    foreach connection [concat $first $connections] {
        lassign $connection net pins settings
        if {[dict exists $settings reach] && [dict get $settings reach] eq "outer"} {
            set side [expr {[dict exists $sides $net] ? [dict get $sides $net] : -1}]
            set far 0
            foreach item [dict get $taken $side] {
                set far [expr {max($far, abs([lindex $item 0]))}]
            }
            dict set settings reach [nookcell::to_um [expr {$side * ($far + [nookcell::steps track_pitch])}]]
        }
        lappend result [list $net $pins $settings]
    }
    return $result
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

# The options of the OTA's outputs, the virtual grounds and the top plates,
# whose tracks keep 2 um from other nets' drops. The virtual grounds'
# tracks in channel B carry no link.
proc integrator::critical_options {output} {
    set critical {clear 2.0}
    set options [dict create ${output}N $critical ${output}P $critical SUMP $critical SUMN $critical \
                     TOPP $critical TOPN $critical]
    dict set options {SUMP B} [list {*}$critical link {}]
    dict set options {SUMN B} [list {*}$critical link {}]
    return $options
}

# Cc's plate is reached from its upper edge, which keeps its via4 clear of
# the units' met4. The output meets Ci's and Cc's bottom plates in one line
# a side, at the ends of their buses that lie farthest apart, and links to
# the OTA's outputs beside the first row. Its tracks under the OTA reach
# beyond the lanes, where the stage joins them.
proc integrator::output_options {options output reach gap} {
    set critical {clear 2.0}
    lassign [integrator::pin XCC TOP] c0
    dict set options {CMFB B} [list at [nookcell::to_um [expr {$c0 + 320}]]]
    set ends(N) [expr {max([lindex [integrator::pin XCI CI_P] 0], [lindex [integrator::pin XCC CC_N] 0]) + 80}]
    set ends(P) [expr {min([lindex [integrator::pin XCI CI_N] 2], [lindex [integrator::pin XCC CC_P] 2]) - 80}]
    lassign [integrator::pin XOTA OUTN] n0 - n1
    lassign [integrator::pin XOTA OUTP] p0 - p1
    set outs(N) [nookcell::to_um [expr {max($n0 + 80, min($n1 - 80, -[lindex $reach 0] - $gap))}]]
    set outs(P) [nookcell::to_um [expr {min($p1 - 80, max($p0 + 80, [lindex $reach 0] + $gap))}]]
    foreach side {N P} {
        dict set options [list $output$side A] [list {*}$critical at $outs($side) reach outer]
    }
    foreach side {N P} {
        dict set options [list $output$side B] \
            [list {*}$critical link [list near $outs($side)] at [nookcell::to_um $ends($side)]]
    }
    return $options
}

# SECOND INTEGRATOR
# Under the OTA stand Ci2, Cc turned upside down and Cs2 on the axis, then
# the CMFB's refresh capacitor. The input resets and output resets stand
# beside Ci2 under the OTA's channel, the series, top-plate and share
# switches beside Cc over the channel that Ci2 and Cc face, and the input
# and common switches beside Cs2 over its bottom plates' channel.
proc integrator::second {cell ota} {
    integrator::start
    lassign [integrator::netlist $cell] - ports
    set gap [nookcell::steps part_gap]
    integrator::box $ota
    lassign [nookcell::pin_box $ota INP] ip0 - ip1
    lassign [nookcell::pin_box $ota INN] in0 - in1

    # FLOORPLAN
    integrator::row [list XOTA $ota 0 0 [expr {($ip0 + $ip1 + $in0 + $in1) / 4}]] {}
    integrator::channel A {CMFB SINKBIAS {X2N X2P} VDD VSS {SUMP SUMN} VCMI VCM RST RSTB}
    integrator::row {XCI ci2 0 0} {
        {XRSP XRSN switch_reset top} {XRXP XRXN switch_reset top} {XINVR {} inverter top}
    }
    integrator::channel B {{X2N X2P} {SUMP SUMN} VSS CMFB VCMI VDD P2 P2B P1 P1B}
    integrator::row {XCC cmfb_cc 1 1} {
        {XSERP XSERN switch_series2 top} {XTOPP XTOPN switch_top2 top} {XCM3N XCM3P switch_cmfb top}
    }
    integrator::channel C {{CRBN CRBP} {TOPP TOPN}}
    integrator::row {XCS cs2 0 0} {
        {XCOMP XCOMN switch_common2 bottom} {XINP XINN switch_input2 bottom}
    }
    integrator::channel D {{BSP BSN} {X1N X1P} VSS VCM VDD P1D P1DB P2D P2DB}
    integrator::row {XCR cmfb_cr 1 0} {
        {XCM4N XCM4P switch_cmfb bottom} {XCM2N XCM2P switch_cmfb bottom} {XCM1N XCM1P switch_cmfb bottom}
    }
    integrator::channel E {{CRBN CRBP} {CRTN CRTP} CMFB SINKBIAS VCM VSS VDD P1 P1B P2 P2B}
    integrator::channel P {{} {}} 0

    # ROUTES
    integrator::route XOTA default A
    integrator::route XCI default B TOP_P {A B} TOP_N {A B}
    foreach name {XRSP XRSN XRXP XRXN XINVR} {
        integrator::route $name default A
    }
    integrator::route XCC default B
    foreach name {XSERP XSERN} {
        integrator::route $name default B A C
    }
    foreach name {XTOPP XTOPN XCM3N XCM3P} {
        integrator::route $name default B B C
    }
    integrator::route XCS default D TOP_P C TOP_N C
    foreach name {XCOMP XCOMN XINP XINN} {
        integrator::route $name default D
    }
    foreach name {XCR XCM4N XCM4P XCM2N XCM2P XCM1N XCM1P} {
        integrator::route $name default E
    }
    integrator::lay

    # LINKS
    # Links between channels and the feeds run in lanes beyond the rows
    # they pass, the clocks on the right and the levels, the CMFB and the
    # bias on the left. A clock's link beside the CMFB node's would kick it
    # at every edge and move the output common mode.
    set reach [lrange $integrator::reaches 1 end]
    set sides [dict create]
    foreach net {VDD P1 P1B P2 P2B P1D P1DB P2D P2DB RST RSTB CRBP CRTP X1P X2P} {
        dict set sides $net 1
    }
    set options [integrator::critical_options X2]

    set options [integrator::output_options $options X2 $reach $gap]

    # Every port but x2 lies on a feed under the last row
    set feeds {VSS VDD VCM VCMI RST P2 P2B P1 P1B P1D P1DB P2D P2DB X1N X1P}
    set connections [integrator::connections $integrator::members $options $sides P $feeds]
    nookcell::compose $cell [integrator::placings] $connections $ports [list channels [integrator::channels] exact 1]
    nookcell::write $cell
}

# The inner edges of flank parts stood side by side from the half width
# of the centre, as row places them
proc integrator::edges {half cells} {
    set gap [nookcell::steps part_gap]
    set edges [list]
    set reach $half
    foreach cell $cells {
        set edge [expr {$reach + $gap}]
        lappend edges $edge
        set reach [expr {$edge + [width $cell]}]
    }
    return $edges
}

# FIRST INTEGRATOR
# Under the OTA stand Ci1, Cc turned upside down and the DAC on the axis,
# as Ci2, Cc and Cs2 do in the second integrator. The DAC's phase
# switches of bits 0 to 3 stand beside its lower edge over the channel of
# its bit lines, and under that channel the row of the bit switches that
# take a reference in phase 2, the fixed unit's and the MSB group's input
# switch beside them. Each bit's code switches stand under its phase
# switch, those on the bit in one row and those on its complement in the
# next, and the CMFB's refresh capacitor and the inverters take the last
# row.
proc integrator::first {cell ota} {
    integrator::start
    lassign [integrator::netlist $cell] - ports
    set gap [nookcell::steps part_gap]
    integrator::box $ota
    lassign [nookcell::pin_box $ota INP] ip0 - ip1
    lassign [nookcell::pin_box $ota INN] in0 - in1

    # FLOORPLAN
    set sizes {switch_dac2 switch_dac4 switch_dac8 switch_dac16 switch_dac32}
    set resets {switch_dac switch_dac2 switch_dac4 switch_dac8}
    integrator::row [list XOTA $ota 0 0 [expr {($ip0 + $ip1 + $in0 + $in1) / 4}]] {}
    integrator::channel A {CMFB SINKBIAS {X1N X1P} VDD VSS {SUMP SUMN} VCMI VCM RST RSTB}
    integrator::row {XCI ci1 0 0} {
        {XRSP XRSN switch_reset top} {XRXP XRXN switch_reset top}
    }
    integrator::channel B {{X1N X1P} {SUMP SUMN} VSS VDD P2 P2B VCMI P1 P1B CMFB}
    integrator::row {XCC cmfb_cc 1 1} {
        {XSERP XSERN switch_series top} {XTOPP XTOPN switch_top top} {XCM3N XCM3P switch_cmfb top}
    }
    integrator::channel C {{CRBN CRBP} {TOPP TOPN}}
    # The phase switches of bits 0 to 3 stand beside the DAC, each over
    # its reference switch, and the fixed unit's, the MSB group's input
    # switch and the MSB's reference switch under the DAC
    lassign [integrator::box dac5] d0 - d1
    set half [expr {($d1 - $d0) / 2}]
    set inner {XRF switch_dac XFF switch_dac XIN switch_input XF4 switch_dac32}
    set outer {XF0 switch_dac2 XF1 switch_dac4 XF2 switch_dac8 XF3 switch_dac16}
    set edges [integrator::edges [expr {-$gap / 2}] [dict values $inner]]
    set last [lindex $edges end]
    set start [expr {max($last + [integrator::width switch_dac32] + $gap, $half + $gap)}]
    set space [expr {$start - $last - [integrator::width switch_dac32] - $gap}]
    set under [dict create]
    foreach name [dict keys $inner] edge $edges {
        dict set under $name $edge
    }
    foreach name [dict keys $outer] edge [integrator::edges [expr {$start - $gap}] [dict values $outer]] {
        dict set under $name $edge
    }
    set flank [list]
    set reach $half
    foreach bit {0 1 2 3} {
        set space_r [expr {[dict get $under XF$bit] - $reach - $gap}]
        lappend flank [list XR${bit}P XR${bit}N [lindex $resets $bit] bottom $space_r]
        set reach [expr {[dict get $under XF$bit] + [integrator::width [lindex $resets $bit]]}]
    }
    integrator::row {XDAC dac5 0 0} $flank
    integrator::channel D {VCM P1D P1DB VDD VSS B0P B0N {B1P B1N} {B2P B2N} {B3P B3N} {B4P B4N} FP FN
        {INN INP} REFN REFP P2D P2DB}
    set flank [lmap {name part} $inner {list ${name}P ${name}N $part top}]
    set first 1
    foreach {name part} $outer {
        lappend flank [list ${name}P ${name}N $part top [expr {$first ? $space : 0}]]
        set first 0
    }
    integrator::row {} $flank
    integrator::channel E {P2D P2DB P1D P1DB VCM REFN REFP {INN INP} VDD VSS {M0P M0N M1P M1N M2P M2N M3P M3N M4P M4N}}

    # The code switches of each bit under its phase switch, in two rows,
    # and the inverters between them
    foreach {stem inverters} {XH {XINV0 XINV1} XL {XINV2 XINV3}} {
        set flank [list]
        set reach [expr {-$gap / 2}]
        foreach {bit part} [list - - 4 [lindex $sizes 4] 0 [lindex $sizes 0] 1 [lindex $sizes 1] \
                                2 [lindex $sizes 2] 3 [lindex $sizes 3]] {
            if {$bit eq "-"} {
                foreach {one other} $inverters {
                    lappend flank [list $one $other inverter top]
                    set reach [expr {$reach + $gap + [integrator::width inverter]}]
                }
                continue
            }
            set space [expr {max(0, [dict get $under XF$bit] - $reach - $gap)}]
            lappend flank [list $stem$bit\P $stem$bit\N $part top $space [expr {$stem eq "XL"}]]
            set reach [expr {$reach + $gap + $space + [integrator::width $part]}]
        }
        integrator::row {} $flank
        if {$stem eq "XH"} {
            integrator::channel F {REFN REFP D0 D0B D1 D1B D2 D2B D3 D3B D4 D4B VDD VSS
                {M0P M0N M1P M1N M2P M2N M3P M3N M4P M4N}}
        }
    }
    integrator::channel G {REFN REFP}
    integrator::row {XCR cmfb_cr 1 0} {
        {XCM4N XCM4P switch_cmfb bottom} {XCM2N XCM2P switch_cmfb bottom} {XCM1N XCM1P switch_cmfb bottom}
        {XINV4 XINVR inverter bottom} {{} XANT antenna_diode bottom}
    }
    integrator::channel H {{CRBN CRBP} {CRTN CRTP} CMFB SINKBIAS VCM P1 P1B P2 P2B D4 D4B RST RSTB VDD VSS}
    integrator::channel P {{} {}} 0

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
    foreach name {XTOPP XTOPN XCM3N XCM3P} {
        integrator::route $name default B B C
    }
    integrator::route XDAC default D TOP_P C TOP_N C
    foreach bit {0 1 2 3} {
        integrator::route XR${bit}P default D
        integrator::route XR${bit}N default D
    }
    foreach side {P N} {
        foreach bit {0 1 2 3 4} {
            integrator::route XF$bit$side default E B D
            integrator::route XH$bit$side default F B E
            integrator::route XL$bit$side default F A G
        }
        foreach name {XFF XRF XIN} {
            integrator::route $name$side default E B D
        }
    }
    foreach name {XCR XCM4N XCM4P XCM2N XCM2P XCM1N XCM1P XINV4 XINVR XANT} {
        integrator::route $name default H
    }
    integrator::route XINV0 default F
    integrator::route XINV1 default F
    integrator::route XINV2 default F
    integrator::route XINV3 default F
    integrator::lay

    # LINKS
    # Links between channels and the feeds run in lanes beyond the rows
    # they pass, on the side given here or the left. x1's links rise from
    # the OTA's outputs beside the first row.
    set reach [lrange $integrator::reaches 1 end]
    set sides [dict create]
    foreach net {VDD VCMI P1 P1B P2D P2DB CRBP CRTP X1P INP REFP D1 D1B D3 D3B} {
        dict set sides $net 1
    }
    set options [integrator::critical_options X1]

    # Each bit line leaves the DAC at the end of its bus towards its side
    foreach stem {B0 B1 B2 B3 B4 FIXED} net {B0 B1 B2 B3 B4 F} {
        lassign [integrator::pin XDAC ${stem}_P] b0
        lassign [integrator::pin XDAC ${stem}_N] - - b1
        dict set options ${net}P [list at [nookcell::to_um [expr {$b0 + 40}]] share 1]
        dict set options ${net}N [list at [nookcell::to_um [expr {$b1 - 40}]] share 1]
    }
    foreach bit {0 1 2 3 4} {
        dict set options M${bit}P {share 1}
        dict set options M${bit}N {share 1}
        dict set options [list M${bit}P F] {share 1 link auto}
        dict set options [list M${bit}N F] {share 1 link auto}
    }

    set options [integrator::output_options $options X1 $reach $gap]

    # Every port but x1 lies on a feed under the last row
    set feeds {VSS VDD VCM VCMI RST P2 P2B P1 P1B P1D P1DB P2D P2DB INN INP REFN REFP D0 D1 D2 D3 D4}
    set connections [integrator::connections $integrator::members $options $sides P $feeds]
    nookcell::compose $cell [integrator::placings] $connections $ports [list channels [integrator::channels] exact 1]
    nookcell::write $cell
}

integrator::first integrator1 ota
integrator::second integrator2 ota2
