nookcell::load_part cgm_bias
namespace eval ota {}

# One folded-cascode OTA: the sink mirror's output ratios, the CMFB sinks'
# finger width, multiplier and pattern, the tail's finger width and
# multiplier, the pair's finger width and multiplier, and the source
# mirror's ratios. The sink mirror's last output feeds the PMOS cascodes'
# bias diode.
proc ota::build {cell sink cmfb_width cmfb_multiplier cmfb_pattern tail_width tail_multiplier
                pair_width pair_multiplier source} {
    set plan [nookcell::centroid_pair ${cell}_boost pmos 0.42 1.0 2 4 1 ABBA]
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
    set parts [list cgm_bias ${cell}_boost ${cell}_sink ${cell}_cmfb ${cell}_tail ${cell}_pair ${cell}_source \
                   ${cell}_cascode]
    foreach part [lrange $parts 1 end] {
        nookcell::write $part mag
    }

    set boost ${cell}_boost
    set sink ${cell}_sink
    set cmfb ${cell}_cmfb
    set tail ${cell}_tail
    set pair ${cell}_pair
    set source ${cell}_source
    set cascode ${cell}_cascode
    nookcell::compose $cell $parts [list \
        [list VSS [list cgm_bias VSS $sink VSS $cmfb S $cmfb VSS $tail S $tail VSS $pair VSS]] \
        [list VDD [list cgm_bias VDD $boost S $boost VDD $source VDD $cascode VDD]] \
        [list VBP [list cgm_bias VBP $boost GA $boost GB]] \
        [list VCN [list cgm_bias VCN $sink VC]] \
        [list PCASCODE [list $sink OUT4 $cascode D $source VC]] \
        [list SINKBIAS [list $boost DA $boost DB $sink IN $tail GA $tail GB]] \
        [list BP [list $sink OUT3 $source IN]] \
        [list NA [list $sink XOUT1 $cmfb DA]] \
        [list NB [list $sink XOUT2 $cmfb DB]] \
        [list TAIL [list $tail DA $tail DB $pair S]] \
        [list FA [list $pair DA $source XOUT1]] \
        [list FB [list $pair DB $source XOUT2]] \
        [list OUTN [list $sink OUT1 $source OUT1]] \
        [list OUTP [list $sink OUT2 $source OUT2]] \
        [list INP [list $pair GA]] \
        [list INN [list $pair GB]] \
        [list CMFB [list $cmfb GA $cmfb GB]] \
    ] {INP signal INN signal OUTP signal OUTN signal CMFB signal SINKBIAS signal VDD power VSS ground}
    nookcell::write $cell
}

ota::build ota {7 7 2 1} 6.0 1 ABBA/BAAB 8.0 2 7.5 5 {9 9}
ota::build ota2 {3 3 2 1} 6.0 1 ABBA 7.0 1 5.0 2 {4 4}
