nookcell::load_part cgm_bias
namespace eval ota {}

proc ota::size {cell} {
    lassign [nookcell::cell_box $cell] x0 y0 x1 y1
    return [list [nookcell::to_um [expr {$x1 - $x0}]] [nookcell::to_um [expr {$y1 - $y0}]]]
}

# Room for a channel of count tracks between two rows, 1 um clear of each
proc ota::channel {count} {
    expr {2.0 + ($count - 1) * $nookcell::track_pitch}
}

# One folded-cascode OTA: the sink mirror's output ratios, the CMFB sinks'
# finger width, multiplier and pattern, the tail's finger width and
# multiplier, the pair's finger width and multiplier, and the source
# mirror's ratios. The sink mirror's last output feeds the PMOS cascodes'
# bias diode.
proc ota::build {cell sink cmfb_width cmfb_multiplier cmfb_pattern tail_width tail_multiplier
                pair_width pair_multiplier source} {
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
    set plan [nookcell::cascode_mirror ${cell}_source pmos 12.0 0.5 2 1 1 $source 0.5 {} 1 {1 2}]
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
    # the source and the cascode bias right of it, and the bias cell tops
    # the block.
    set half(1) [expr {$width(pair) / 2 + $gap + max($width(tail), $width(boost))}]
    set half(2) [expr {$width(sink) / 2}]
    set half(3) [expr {$width(source) / 2 + $gap + max($width(cmfb), $width(cascode))}]
    set half(4) [expr {$width(bias) / 2}]
    set axis [expr {max($half(1), $half(2), $half(3), $half(4)) + 3.0}]
    set first [expr {$axis - $width(pair) / 2}]
    set y(1) 0.0
    set y(2) [expr {max($height(tail), $height(pair), $height(boost)) + [ota::channel 5]}]
    set y(3) [expr {$y(2) + $height(sink) + [ota::channel 8]}]
    set y(4) [expr {$y(3) + max($height(source), $height(cmfb)) + [ota::channel 5]}]
    set at(pair) [list $first $y(1)]
    set at(tail) [list [expr {$first - $gap - $width(tail)}] $y(1)]
    set at(boost) [list [expr {$first + $width(pair) + $gap}] $y(1)]
    set at(sink) [list [expr {$axis - $width(sink) / 2}] $y(2)]
    set at(source) [list [expr {$axis - $width(source) / 2}] $y(3)]
    set at(cmfb) [list [expr {$axis - $width(source) / 2 - $gap - $width(cmfb)}] $y(3)]
    set at(cascode) [list [expr {$axis + $width(source) / 2 + $gap}] $y(3)]
    set at(bias) [list [expr {$axis - $width(bias) / 2}] $y(4)]
    foreach name [array names at] {
        set at($name) [lmap value $at($name) {format %.3f [expr {round($value / 0.005) * 0.005}]}]
    }
    set right(boost) [expr {$first + $width(pair) + $gap + $width(boost)}]
    set right(upper) [expr {$axis + max($half(2), $width(source) / 2 + $gap + $width(cascode))}]
    set left(upper) [expr {$axis - max($half(2), $width(source) / 2 + $gap + $width(cmfb))}]
    set left(tail) [lindex $at(tail) 0]

    # Links between channels. The outputs' run past the ends of the bottom
    # row, the supplies' and the bias lines' over their own parts.
    set link(OUTN) [expr {min($left(tail), $left(upper)) - 1.5}]
    set link(OUTP) [expr {max($right(boost), $right(upper)) + 1.5}]
    set link(OUTP_a) [expr {$link(OUTP) + 0.7}]
    set link(CMFB) [expr {[lindex $at(sink) 0] - 2.0}]
    set link(VSS_b) [expr {[lindex $at(sink) 0] - 4.0}]
    set link(VSS_c) [expr {$left(tail) + 2.0}]
    set link(VSS_a) [expr {[lindex $at(cmfb) 0] + 1.0}]
    set link(VDD) [expr {$right(boost) - 3.0}]
    set link(VBP) [expr {$right(boost) - 5.0}]
    set link(VCN) [expr {$right(upper) + 1.5}]
    foreach name [array names link] {
        set link($name) [format %.3f [expr {round($link($name) / 0.005) * 0.005}]]
    }

    set parts [list [list cgm_bias cgm_bias [list at $at(bias)]]]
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
    # ports under the bottom row, c over it, b between the sink and the
    # source, a under the bias cell
    set channels [list ports {at -1.0} \
                      c [list at [expr {$y(2) - 1.0}]] \
                      b [list at [expr {$y(3) - 1.0}]] \
                      a [list at [expr {$y(4) - 1.0}]]]
    nookcell::compose $cell $parts [list \
        [list VSS [list $tail S $tail VSS $pair VSS] {channel ports}] \
        [list INP [list $pair GA] {channel ports}] \
        [list INN [list $pair GB] {channel ports}] \
        [list OUTN {} [list channel ports link [list at $link(OUTN)]]] \
        [list OUTP {} [list channel ports link [list at $link(OUTP)] to c]] \
        [list CMFB {} [list channel ports link [list near $link(CMFB)]]] \
        [list SINKBIAS [list $tail GA $tail GB $boost DA $boost DB $sink IN] {channel ports}] \
        [list VBP [list $boost GA $boost GB] {channel ports}] \
        [list VDD [list $boost S $boost VDD] {channel ports}] \
        [list FA [list $pair DA $source XOUT1] {channel c straight 1}] \
        [list FB [list $pair DB $source XOUT2] {channel c straight 1}] \
        [list TAIL [list $tail DA $tail DB $pair S] {channel c}] \
        [list OUTP [list $sink OUT2] {channel c}] \
        [list VSS [list $sink VSS] [list channel c link [list near $link(VSS_c)] to ports]] \
        [list OUTN [list $sink OUT1 $source OUT1] {channel b straight 1}] \
        [list BP [list $sink OUT3 $source IN] {channel b}] \
        [list PCASCODE [list $sink OUT4 $cascode D $source VC] {channel b}] \
        [list NA [list $sink XOUT1 $cmfb DA] {channel b}] \
        [list NB [list $sink XOUT2 $cmfb DB] {channel b}] \
        [list CMFB [list $cmfb GA $cmfb GB] {channel b}] \
        [list VSS [list $cmfb S $cmfb VSS] [list channel b link [list near $link(VSS_b)] to c]] \
        [list VCN [list $sink VC] {channel b}] \
        [list OUTP [list $source OUT2] [list channel a link [list at $link(OUTP_a)] to c]] \
        [list VDD [list cgm_bias VDD $source VDD $cascode VDD] [list channel a link [list near $link(VDD)] to ports]] \
        [list VBP [list cgm_bias VBP] [list channel a link [list near $link(VBP)] to ports]] \
        [list VCN [list cgm_bias VCN] [list channel a link [list near $link(VCN)] to b]] \
        [list VSS [list cgm_bias VSS] [list channel a link [list near $link(VSS_a)] to b]] \
    ] {INP signal INN signal OUTP signal OUTN signal CMFB signal SINKBIAS signal VDD power VSS ground} \
        [list channels $channels]
    nookcell::write $cell
}

ota::build ota {7 7 2 1} 6.0 1 ABBA/BAAB 8.0 2 7.5 5 {9 9}
ota::build ota2 {3 3 2 1} 6.0 1 ABBA 7.0 1 5.0 2 {4 4}
