nookcell::load_part cgm_bias
namespace eval ota {}

proc ota::size {cell} {
    lassign [nookcell::cell_box $cell] x0 y0 x1 y1
    return [list [nookcell::to_um [expr {$x1 - $x0}]] [nookcell::to_um [expr {$y1 - $y0}]]]
}

# Room for a channel of count levels between two rows, 1 um clear of each
proc ota::channel {count} {
    expr {2.0 + ($count - 1) * $nookcell::track_pitch}
}

# Channels name1, name2 and on, one for each level from top down, every
# track of a level at its height
proc ota::levels {name top count} {
    set channels [list]
    for {set level 1} {$level <= $count} {incr level} {
        set y [expr {$top - ($level - 1) * $nookcell::track_pitch}]
        lappend channels $name$level [list at [format %.3f $y] stack none]
    }
    return $channels
}

# The middle of a pin in um from its cell's left edge
proc ota::pin_x {cell pin} {
    lassign [nookcell::cell_box $cell] x0
    lassign [nookcell::pin_box $cell $pin] px0 - px1
    nookcell::to_um [expr {($px0 + $px1) / 2 - $x0}]
}

# The left end of a pin in um from its cell's left edge
proc ota::pin_left {cell pin} {
    lassign [nookcell::cell_box $cell] x0
    nookcell::to_um [expr {[lindex [nookcell::pin_box $cell $pin] 0] - $x0}]
}

# um on the grid
proc ota::grid {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

# One folded-cascode OTA: the sink mirror's output ratios, the CMFB sinks'
# finger width, multiplier and pattern, the tail's finger width and
# multiplier, the pair's finger width and multiplier, and the source
# mirror's finger width and ratios. The sink mirror's third output feeds
# the source mirror and its last the PMOS cascodes' bias diode.
proc ota::build {cell sink cmfb_width cmfb_multiplier cmfb_pattern tail_width tail_multiplier
                pair_width pair_multiplier source_width source} {
    set plan [nookcell::centroid_pair ${cell}_boost pmos 0.42 1.0 2 2 1 ABBA/BAAB]
    nookcell::enclose ${cell}_boost $plan
    set plan [nookcell::cascode_mirror ${cell}_sink nmos 8.0 1.0 2 1 1 $sink 0.5 {} 1 {1 2}]
    nookcell::enclose ${cell}_sink $plan
    set plan [nookcell::centroid_pair ${cell}_cmfb nmos $cmfb_width 1.0 2 $cmfb_multiplier 1 $cmfb_pattern]
    nookcell::enclose ${cell}_cmfb $plan
    set plan [nookcell::centroid_pair ${cell}_tail nmos $tail_width 1.0 2 $tail_multiplier 1 ABBA/BAAB]
    nookcell::enclose ${cell}_tail $plan
    set plan [nookcell::centroid_pair ${cell}_pair nmos $pair_width 0.15 2 $pair_multiplier 1 ABBA/BAAB 0.5 A]
    nookcell::enclose ${cell}_pair $plan
    set plan [nookcell::cascode_mirror ${cell}_source pmos $source_width 0.5 2 1 1 $source 0.5 {} 1 {1 2}]
    nookcell::enclose ${cell}_source $plan
    nookcell::diode ${cell}_cascode pmos 1.3 0.5 1 1
    foreach name {boost sink cmfb tail pair source cascode} {
        nookcell::write ${cell}_$name mag
        lassign [ota::size ${cell}_$name] width($name) height($name)
    }
    lassign [ota::size cgm_bias] width(bias) height(bias)
    set gap $nookcell::part_gap

    # FLOORPLAN
    # Every differential part stands on the block's axis. The pair sits
    # over the ports' channel between the tail and the boost pair, the sink
    # mirror above it, and the source mirror turned upside down above the
    # sink, so that the sink's OUT1 bus faces the source's and the folding
    # nodes leave the pair upwards into the source. OUTP leaves the top of
    # the source and runs round the right end. The CMFB sinks stand left of
    # the sink where the block's width leaves room, else left of the source,
    # and the cascode bias right of the source. The bias cell, turned left
    # to right so that its VDD, VBP and VCN ports come to the right, tops
    # the block.
    set half(1) [expr {$width(pair) / 2 + $gap + max($width(tail), $width(boost))}]
    set half(4) [expr {$width(bias) / 2}]
    set beside [expr {$width(sink) / 2 + $gap + $width(cmfb) <= max($half(1), $half(4))}]
    set half(2) [expr {$width(sink) / 2 + ($beside ? $gap + $width(cmfb) : 0)}]
    set half(3) [expr {$width(source) / 2 + $gap + max($beside ? 0 : $width(cmfb), $width(cascode))}]
    set axis [expr {max($half(1), $half(2), $half(3), $half(4))}]
    set first [expr {$axis - $width(pair) / 2}]
    set y(1) 0.0
    set y(2) [expr {max($height(tail), $height(pair), $height(boost)) + [ota::channel 2]}]
    set y(3) [expr {$y(2) + max($height(sink), $beside ? $height(cmfb) : 0) + [ota::channel 4]}]
    set y(4) [expr {$y(3) + max($height(source), $beside ? 0 : $height(cmfb)) + [ota::channel 4]}]
    set at(pair) [list $first $y(1)]
    set at(tail) [list [expr {$first - $gap - $width(tail)}] $y(1)]
    set at(boost) [list [expr {$first + $width(pair) + $gap}] $y(1)]
    set at(sink) [list [expr {$axis - $width(sink) / 2}] $y(2)]
    set at(source) [list [expr {$axis - $width(source) / 2}] $y(3)]
    if {$beside} {
        set at(cmfb) [list [expr {$axis - $width(sink) / 2 - $gap - $width(cmfb)}] $y(2)]
    } else {
        set at(cmfb) [list [expr {$axis - $width(source) / 2 - $gap - $width(cmfb)}] $y(3)]
    }
    # The cascode bias's drain drops to channel b, where the sink's VC
    # rises, so the two keep 1.5 um apart.
    set column(VC) [expr {$axis - $width(sink) / 2 + [ota::pin_x ${cell}_sink VC]}]
    set offset(D) [ota::pin_x ${cell}_cascode D]
    set x(cascode) [expr {$axis + $width(source) / 2 + $gap}]
    if {abs($x(cascode) + $offset(D) - $column(VC)) < 1.5} {
        set x(cascode) [expr {$column(VC) + 1.5 - $offset(D)}]
    }
    set at(cascode) [list $x(cascode) $y(3)]
    set at(bias) [list [expr {$axis - $width(bias) / 2}] $y(4)]
    foreach name [array names at] {
        set at($name) [lmap value $at($name) {ota::grid $value}]
    }
    set left(tail) [lindex $at(tail) 0]
    set right(boost) [expr {[lindex $at(boost) 0] + $width(boost)}]
    set right(upper) [expr {max($axis + $half(2), [lindex $at(cascode) 0] + $width(cascode))}]
    set left(sink) [lindex $at(sink) 0]
    set right(sink) [expr {$left(sink) + $width(sink)}]
    set right(source) [expr {$axis + $width(source) / 2}]

    # Links between channels and the columns that keep the tracks of one
    # level apart. The outputs' links run over the outer rings of the
    # bottom row, the supplies' and the bias lines' over their own parts or
    # beside the upper rows.
    set x(OUTN) [expr {$left(tail) + 0.25}]
    set x(OUTP) [expr {$right(boost) - 0.25}]
    set x(OUTP_a) [expr {max($right(sink), $right(upper)) + 3.0}]
    set x(OUTP_c) [expr {$right(sink) - 4.0}]
    set x(OUTP_top) [expr {$right(source) - 4.0}]
    set x(OUTN_b) [expr {[lindex $at(source) 0] + [ota::pin_left ${cell}_source OUT1] + 1.5}]
    set x(CMFB) [expr {$left(sink) - 2.0}]
    set x(VSS_c) [expr {$left(tail) + 3.5}]
    set x(VSS_sink) [expr {$left(sink) + 3.0}]
    set x(VSS_a) [expr {[lindex $at(cmfb) 0] + 2.0}]
    set x(NA) [expr {$left(sink) + [ota::pin_left ${cell}_sink XOUT1] + 1.0}]
    set x(NB) [expr {$left(sink) + [ota::pin_left ${cell}_sink XOUT2] + 1.0}]
    set x(BP) [expr {$left(sink) + [ota::pin_left ${cell}_sink OUT3] + 1.0}]
    set x(VDD) [expr {$right(boost) - 3.0}]
    set x(VBP) [expr {$right(boost) - 5.0}]
    set x(VCN) [expr {max($right(sink), $right(upper)) + 1.0}]
    foreach name [array names x] {
        set x($name) [ota::grid $x($name)]
    }

    set parts [list [list cgm_bias cgm_bias [list at $at(bias) mirror 1]]]
    foreach {name placing} {pair {} tail {mirror 1} boost {} sink {} source {flip 1} cmfb {mirror 1}
                            cascode {flip 1}} {
        lappend parts [list ${cell}_$name ${cell}_$name [concat [list at $at($name)] $placing]]
    }
    set boost ${cell}_boost
    set sink ${cell}_sink
    set cmfb ${cell}_cmfb
    set tail ${cell}_tail
    set pair ${cell}_pair
    set source ${cell}_source
    set cascode ${cell}_cascode

    # CHANNELS
    # p under the bottom row, c over it, b between the sink and the source
    # and a under the bias cell, each in levels from the top down. The
    # ports lie in p, where the integrators reach them from below.
    # Beside the sink mirror the CMFB sinks take their gates and VSS from
    # channel c under them, and over the source's row from channel b under
    # them and from the bias cell's VSS above.
    if {$beside} {
        set cmfb_joins [list \
            [list NA [list $sink XOUT1 $cmfb DA] [list channel b2 at $x(NA)]] \
            [list NB [list $sink XOUT2 $cmfb DB] [list channel b3 at $x(NB)]] \
            [list CMFB [list $cmfb GA $cmfb GB] {channel c2}] \
            [list VSS [list $sink VSS $cmfb S $cmfb VSS] \
                 [list channel c1 at $x(VSS_sink) link [list near $x(VSS_c)] to p3]] \
            [list VSS [list cgm_bias VSS] [list channel a2 link [list near $x(VSS_a)] to c1]] \
            [list BP [list $sink OUT3 $source IN] [list channel b4 at $x(BP)]]]
        set to(CMFB) c2
    } else {
        set cmfb_joins [list \
            [list NA [list $sink XOUT1 $cmfb DA] [list channel b2 at $x(NA)]] \
            [list NB [list $sink XOUT2 $cmfb DB] [list channel b3 at $x(NB)]] \
            [list CMFB [list $cmfb GA $cmfb GB] {channel b4}] \
            [list VSS [list $sink VSS] [list channel c1 at $x(VSS_sink) link [list near $x(VSS_c)] to p3]] \
            [list VSS [list cgm_bias VSS $cmfb S $cmfb VSS] [list channel a2 link [list near $x(VSS_a)] to c1]] \
            [list BP [list $sink OUT3 $source IN] [list channel b2 at $x(BP)]]]
        set to(CMFB) b4
    }
    set channels [concat [ota::levels p -1.0 4] [ota::levels c [expr {$y(2) - 1.0}] 2] \
                      [ota::levels b [expr {$y(3) - 1.0}] 4] [ota::levels a [expr {$y(4) - 1.0}] 4]]
    nookcell::compose $cell $parts [list \
        [list INP [list $pair GA] {channel p1}] \
        [list INN [list $pair GB] {channel p1}] \
        [list OUTN {} [list channel p1 link [list near $x(OUTN)]]] \
        [list OUTP {} [list channel p1 link [list near $x(OUTP)] to c1]] \
        [list CMFB {} [list channel p1 link [list near $x(CMFB)] to $to(CMFB)]] \
        [list SINKBIAS [list $tail GA $tail GB $boost DA $boost DB $sink IN] {channel p2}] \
        [list VSS [list $tail S $tail VSS $pair VSS] {channel p3}] \
        [list VBP [list $boost GA $boost GB] {channel p3}] \
        [list VDD [list $boost S $boost VDD] {channel p4}] \
        [list FA [list $pair DA $source XOUT1] {channel c1 straight 1}] \
        [list FB [list $pair DB $source XOUT2] {channel c1 straight 1}] \
        [list OUTP [list $sink OUT2] [list channel c1 at $x(OUTP_c)]] \
        [list TAIL [list $tail DA $tail DB $pair S] {channel c2}] \
        [list OUTN [list $sink OUT1 $source OUT1] [list channel b1 at $x(OUTN_b)]] \
        [list PCASCODE [list $sink OUT4 $cascode D $source VC] {channel b1}] \
        [list VCN [list $sink VC] {channel b2}] \
        {*}$cmfb_joins \
        [list VCN [list cgm_bias VCN] [list channel a1 link [list near $x(VCN)] to b2]] \
        [list VBP [list cgm_bias VBP] [list channel a2 link [list near $x(VBP)] to p3]] \
        [list VDD [list cgm_bias VDD $source VDD $cascode VDD] [list channel a3 link [list near $x(VDD)] to p4]] \
        [list OUTP [list $source OUT2] [list channel a4 at $x(OUTP_top) link [list near $x(OUTP_a)] to c1]] \
    ] {INP signal INN signal OUTP signal OUTN signal CMFB signal SINKBIAS signal VDD power VSS ground} \
        [list channels $channels]
    nookcell::write $cell
}

ota::build ota {8 8 2 1} 6.4 1 ABBA/BAAB 8.8 2 7.5 5 12.0 {10 10}
ota::build ota2 {3 3 1 1} 11.0 1 ABBA 7.7 1 5.0 2 6.0 {9 9}
