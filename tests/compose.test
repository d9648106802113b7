package require tcltest 2
namespace import ::tcltest::*

source layout/nookcell.tcl

proc rounded {interval} {
    lmap value $interval {format %.1f $value}
}

# KEEPOUTS
test keepout-far "a rectangle the distance away in y bars nothing" -body {
    nookcell::keepout {0 0 100 100} 38 -260 -60 60
} -result {}

test keepout-just-inside "a rectangle one step under the distance away bars its width and more" -body {
    rounded [nookcell::keepout {0 0 100 100} 38 -260 -59 60]
} -result {-48.9 148.9}

test keepout-overlap "a rectangle level with the shape bars the distance and the half width" -body {
    rounded [nookcell::keepout {0 0 100 100} 38 -50 50 60]
} -result {-98.0 198.0}

test keepout-plate "a MiM plate 200 steps below a pad is kept 268 steps away in a straight line" -body {
    rounded [nookcell::keepout {0 0 100 100} 38 -330 -200 268]
} -result {-216.4 316.4}

test barred-above "met4 that starts the metal space above the drop's top bars nothing" -body {
    nookcell::barred {{metal4 0 160 66 400}} 33 100
} -result {}

test barred-below "met4 that reaches below the drop's top bars the pitch about its middle and its edges" -body {
    lmap interval [nookcell::barred {{metal4 0 159 66 400}} 33 100] {rounded $interval}
} -result {{-107.0 173.0} {-43.9 109.9}}

test barred-unpitched "without the pitch only the edges count" -body {
    lmap interval [nookcell::barred {{metal4 0 0 66 400}} 33 100 {} 0] {rounded $interval}
} -result {{-93.0 159.0}}

test barred-no-pad "met3 and plates bar nothing for a join with no met3 pad" -body {
    nookcell::barred {{metal3 0 0 80 80} {mimcap 0 0 700 700}} 33 100
} -result {}

test barred-pad "met3 and plates bar a join's met3 pad" -body {
    lmap interval [nookcell::barred {{metal3 0 0 80 80} {mimcap 1000 0 1700 700}} 33 100 {-100 -20}] {
        rounded $interval
    }
} -result {{-94.6 174.6} {694.7 2005.3}}

# COLUMNS
test free_column-middle "a free middle is taken" -body {
    nookcell::free_column 0 400 {}
} -result 200

test free_column-left "a column taken right of the middle sends the next to the left" -body {
    nookcell::free_column 0 400 {{300 33}}
} -result 160

test free_column-right "a column taken left of the middle sends the next to the right" -body {
    nookcell::free_column 0 400 {{100 33}}
} -result 240

test free_column-pitch "a column exactly the pitch from a taken one is free, one step nearer is not" -body {
    list [nookcell::free_column 0 400 {{60 33}}] [nookcell::free_column 0 400 {{61 33}}]
} -result {200 210}

test free_column-via4 "a via4 column keeps its pad and the metal space from a drop" -body {
    nookcell::free_column 0 1000 {{500 33}} 118
} -result 280

test free_column-barred-edge "a barred interval is open at its ends" -body {
    nookcell::free_column 0 400 {} 33 {{150 200}}
} -result 200

test free_column-barred "a barred middle moves the column to the nearer free side" -body {
    list [nookcell::free_column 0 400 {} 33 {{150 220}}] [nookcell::free_column 0 400 {} 33 {{180 250}}]
} -result {220 180}

test centred-inside "the part of a pin centred on a target inside it" -body {
    list [nookcell::centred 0 1000 300] [nookcell::centred 0 1000 700] [nookcell::centred 0 1000 500]
} -result {{0 600} {400 1000} {0 1000}}

test centred-outside "no target, one outside the pin or on its end gives nothing" -body {
    list [nookcell::centred 0 1000 {}] [nookcell::centred 0 1000 1200] [nookcell::centred 0 1000 0]
} -result {{} {} {}}

test centred-column "a free column is taken at the target first, then beside it" -body {
    list [nookcell::free_column {*}[nookcell::centred 0 1000 300] {}] \
        [nookcell::free_column {*}[nookcell::centred 0 1000 300] {{300 33}}]
} -result {300 160}

test free_column-accept "a column that the accept command refuses is passed over" -body {
    proc refuse_middle {column} {expr {$column != 200}}
    nookcell::free_column 0 400 {} 33 {} 40 refuse_middle
} -result 190

test free_column-inset "the inset keeps the column off the ends" -body {
    nookcell::free_column 0 400 {{200 33}} 33 {} 160
} -returnCodes error -result "nookcell: no free met4 column between 0 and 400"

test free_column-full "a pin with no free column fails" -body {
    nookcell::free_column 0 100 {{50 33}}
} -returnCodes error -result "nookcell: no free met4 column between 0 and 100"

test free_column-mirrored "of two columns as near the middle a mirrored part takes the right one" -body {
    list [nookcell::free_column 0 400 {{200 33}}] [nookcell::free_column 0 400 {{200 33}} 33 {} 40 {} right]
} -result {60 340}

# CLEARANCE
test widened-clear "a plain net's column grows to the clearance a clear net asks" -body {
    nookcell::widened {{100 33 A} {300 33 B}} 33 A {A 400}
} -result {{100 33 A} {300 307 B}}

test widened-both-ways "a clear net's column grows as a plain net sees it" -body {
    nookcell::widened {{100 33 A} {300 33 B}} 33 B {A 400}
} -result {{100 307 A} {300 33 B}}

test widened-alike "two clear nets keep only the pitch from each other" -body {
    nookcell::widened {{100 33 A} {300 33 C}} 33 A {A 400 C 200}
} -result {{100 33 A} {300 33 C}}

test widened-larger "the larger of two clearances counts, whichever asks it" -body {
    list [nookcell::widened {{100 33 B}} 33 A {A 200 B 0}] [nookcell::widened {{100 33 A}} 33 B {A 200}]
} -result {{{100 107 B}} {{100 107 A}}}

test widened-limit "a limit cuts the clearance" -body {
    nookcell::widened {{100 33 A}} 33 B {A 400} 300
} -result {{100 207 A}}

test widened-small "a clearance under the pitch leaves the column as it was" -body {
    nookcell::widened {{100 33 A}} 33 B {A 100}
} -result {{100 33 A}}

test column_pools-steps "pools step down by 20 from the clearance while over the pitch, then the plain one" -body {
    nookcell::column_pools {{100 33 A}} 33 B {A 200}
} -result {{{100 107 A}} {{100 87 A}} {{100 67 A}} {{100 33 A}}}

test column_pools-just-over "a clearance one step over the pitch gives one pool before the plain one" -body {
    llength [nookcell::column_pools {{100 33 A}} 33 B {A 141}]
} -result 2

test column_pools-none "with no clearance the plain pool alone is tried" -body {
    nookcell::column_pools {{100 33 A}} 33 B {}
} -result {{{100 33 A}}}

test column_pools-garbled "a clearance that is no number fails" -body {
    nookcell::column_pools {{100 33 A}} 33 B {A wide}
} -returnCodes error -match glob -result *

# TRACKS
test track_spans-pinned "a track reaches 40 steps past its columns and is at least 160 long" -body {
    nookcell::track_spans {{A {100 300}} {B {500}}}
} -result {{60 340} {460 620}}

test track_spans-matched "a matched pair takes the union of both, the longer first or last" -body {
    list [nookcell::track_spans {{A {100 300} B} {B {200 600} A}}] \
        [nookcell::track_spans {{A {200 600} B} {B {100 300} A}}]
} -result {{{60 640} {60 640}} {{60 640} {60 640}}}

test track_spans-chain "spans of spans grow until none grows" -body {
    nookcell::track_spans {{A {100} B} {B {400} C} {C {900}}}
} -result {{60 1020} {360 1020} {860 1020}}

test track_spans-shield "a shield covers exactly the tracks it names" -body {
    nookcell::track_spans {{VSS {0 2000}} {A {100 300} B} {VSS {} {A}} {B {200 600} A}}
} -result {{-40 2040} {60 640} {60 640} {60 640}}

test track_spans-sides "a span names the tracks on its own side" -body {
    nookcell::track_spans {{A {100} B} {B {900}} {A {2000} B upper} {B {3000} {} upper}}
} -result {{60 1020} {860 1020} {1960 3120} {2960 3120}}

test track_spans-bare-shield "a second track with no pin and no span fails" -body {
    nookcell::track_spans {{VSS {0 2000}} {VSS {}}}
} -returnCodes error -result "nookcell: a second track of VSS joins no pin and covers no track"

test track_spans-unknown "a span naming a net with no track fails" -body {
    nookcell::track_spans {{A {100} B}}
} -returnCodes error -result "nookcell: a track of A reaches over B, which has no track on the lower side"

test track_spans-other-side "a span naming a track on the other side only fails" -body {
    nookcell::track_spans {{A {100} B} {B {900} {} upper}}
} -returnCodes error -result "nookcell: a track of A reaches over B, which has no track on the lower side"

test track_spans-twice "two tracks with pins of one net on one side fail" -body {
    nookcell::track_spans {{A {100}} {A {900}}}
} -returnCodes error -result "nookcell: A has two tracks with pins on the lower side"

test track_spans-orphan "a shield of a net with no track fails" -body {
    nookcell::track_spans {{A {100}} {VSS {} {A}}}
} -returnCodes error -result "nookcell: a shield of VSS has no track of its net to tie to"

# SHIELD TIES
test tie_column-free "a free start is taken" -body {
    nookcell::tie_column 1000 10 {}
} -result 1000

test tie_column-pitch "a column the pitch away is free, one step nearer is not" -body {
    list [nookcell::tie_column 1000 10 {{1140 33}}] [nookcell::tie_column 1000 10 {{1139 33}}]
} -result {1000 1280}

test tie_column-left "a negative step searches to the left" -body {
    nookcell::tie_column 1000 -10 {{1000 33}}
} -result 860

test tie_column-none "no free column within the reach fails" -body {
    nookcell::tie_column 1000 10 {{1000 33} {1140 33} {1280 33}} 33 300
} -returnCodes error -result "nookcell: no free met4 column within 300 steps of 1000"

test nearest_track-reaching "a track that reaches the column goes before a nearer one that does not" -body {
    nookcell::nearest_track {{VSS -200 0 5000} {VSS -840 2000 3000} {A -520 0 5000}} VSS -1000 1000
} -result {-200 0 5000}

test nearest_track-nearer "of two tracks that reach, the nearer is taken, listed first or last" -body {
    list [nookcell::nearest_track {{VSS -200 0 5000} {VSS -680 900 2000}} VSS -1000 1000] \
        [nookcell::nearest_track {{VSS -680 900 2000} {VSS -200 0 5000}} VSS -1000 1000]
} -result {{-680 900 2000} {-680 900 2000}}

test nearest_track-short "with no track reaching, the nearest is taken to be lengthened" -body {
    nookcell::nearest_track {{VSS -200 2000 5000} {VSS -680 3000 4000}} VSS -1000 100
} -result {-680 3000 4000}

test nearest_track-none "a net with no other track fails" -body {
    nookcell::nearest_track {{VSS -1000 0 5000} {A -200 0 5000}} VSS -1000 100
} -returnCodes error -result "nookcell: no other track of VSS to tie the shield at -1000"

# PLACING
test placed_box-shift "a part as drawn is shifted" -body {
    nookcell::placed_box {1136 303} {-136 -303 936 1843}
} -result {1000 0 2072 2146}

test placed_box-mirror "a mirrored part keeps its box where the drawn one would be" -body {
    nookcell::placed_box {1936 303 -1} {-136 -303 936 1843}
} -result {1000 0 2072 2146}

test placed_box-mirror-pin "a pin near a mirrored part's left edge ends near its right edge" -body {
    nookcell::placed_box {1936 303 -1} {-100 0 0 100}
} -result {1936 303 2036 403}

test placed_box-turned "a part turned upside down keeps its width and hangs from its line" -body {
    nookcell::placed_box {1136 -1303 1 -1} {-136 -303 936 1843}
} -result {1000 -3146 2072 -1000}

test placed_box-turned-mirror "a part turned and mirrored takes the same box" -body {
    nookcell::placed_box {1936 -1303 -1 -1} {-136 -303 936 1843}
} -result {1000 -3146 2072 -1000}

test placed_box-turned-pin "a pin at a turned part's drawn lower edge ends at its upper edge" -body {
    list [nookcell::placed_box {1136 -1303 1 -1} {0 -303 100 -203}] \
        [nookcell::placed_box {1936 -1303 -1 -1} {0 -303 100 -203}]
} -result {{1136 -1100 1236 -1000} {1836 -1100 1936 -1000}}

test track_levels-sides "tracks below step down from 1 um under the parts, those above up from 3 um over top" -body {
    nookcell::track_levels {lower lower upper lower upper} 1000
} -result {-200 -360 1600 -520 1760}

test join_height-short "a pin no taller than 1 um is reached at its middle, whatever the side" -body {
    list [nookcell::join_height metal2 0 200 0 0 upper] [nookcell::join_height metal2 0 200 1 0 lower] \
        [nookcell::join_height metal2 0 200 0 1 lower]
} -result {100 100 100}

test join_height-tall "a tall pin is reached inside its drawn upper end, or its lower end with end lower" -body {
    list [nookcell::join_height metal1 0 1000 0 0 upper] [nookcell::join_height metal1 0 1000 0 0 lower]
} -result {960 40}

test join_height-above "a track above the parts takes the upper end, whatever end asks" -body {
    nookcell::join_height metal1 0 1000 1 0 lower
} -result 960

test join_height-turned "a turned part is reached where it would be upright" -body {
    list [nookcell::join_height metal1 0 1000 0 1 upper] [nookcell::join_height metal1 0 1000 0 1 lower]
} -result {40 960}

test join_height-met5 "a met5 pin is reached beyond the edge that faces its track" -body {
    list [nookcell::join_height metal5 0 1000 0 0 upper] [nookcell::join_height metal5 0 1000 1 0 upper] \
        [nookcell::join_height metal5 0 1000 0 1 upper]
} -result {-118 1118 1118}

# LENGTHENING
test lengthening-just-clear "met2 the wide-metal space beyond the lengthened pin is clear" -body {
    nookcell::lengthening_clear {{metal2 279 0 400 60}} metal2 {0 0 100 60} 200
} -result 1

test lengthening-just-near "met2 one step nearer is not" -body {
    nookcell::lengthening_clear {{metal2 278 0 400 60}} metal2 {0 0 100 60} 200
} -result 0

test lengthening-touching "met2 that touches the pin is the pin's own" -body {
    nookcell::lengthening_clear {{metal2 100 60 400 200}} metal2 {0 0 100 60} 200
} -result 1

test lengthening-other-layer "shapes on other layers do not count" -body {
    nookcell::lengthening_clear {{metal1 150 0 400 60}} metal2 {0 0 100 60} 200
} -result 1

# SAVED PARTS
test transform_box-turn "a quarter turn and a shift" -body {
    nookcell::transform_box {0 -1 1000 1 0 0} {0 0 100 50}
} -result {950 0 1000 100}

test transform_box-mirror "a mirror in x" -body {
    nookcell::transform_box {-1 0 0 0 1 0} {10 20 30 40}
} -result {-30 20 -10 40}

test mag_shapes-part "met3, met4, via3 on both, and a turned subcell's plate and met1" -body {
    nookcell::mag_shapes tests/cases/compose_part.mag
} -result {{metal3 0 0 80 400} {metal4 200 -100 260 300} {metal3 198 268 262 332} {metal4 198 268 262 332} {mimcap 950 0 1000 100} {metal1 990 0 1000 10}}

test mag_shapes-garbled "a rect line that cannot be read fails" -body {
    nookcell::mag_shapes tests/cases/compose_garbled.mag
} -returnCodes error -result "nookcell: tests/cases/compose_garbled.mag: cannot read 'rect 200 -100 260'"

test mag_shapes-no-transform "a use with no transform fails" -body {
    nookcell::mag_shapes tests/cases/compose_no_transform.mag
} -returnCodes error -result "nookcell: tests/cases/compose_no_transform.mag: no transform for the use of compose_sub"

test mag_shapes-missing "a missing file fails" -body {
    nookcell::mag_shapes tests/cases/compose_none.mag
} -returnCodes error -result "nookcell: no part tests/cases/compose_none.mag"

# NETLIST JOINS
test read_subckts-top "ports and instances, a continued line joined" -body {
    nookcell::read_subckts tests/cases/joins/top.spice
} -result {top {ports {IN OUT VDD VSS} instances {{XA part {IN MID VDD VSS}} {XB part {MID OUT VDD VSS}}}}}

test read_subckts-devices "devices are read without their parameters" -body {
    dict get [nookcell::read_subckts tests/cases/joins/part.spice] part instances
} -result {{XN sky130_fd_pr__nfet_01v8 {B A VSS VSS}} {XP sky130_fd_pr__pfet_01v8 {B A VDD VDD}}}

test read_subckts-garbled "a line other than an instance fails" -body {
    nookcell::read_subckts tests/cases/joins/garbled.spice
} -returnCodes error -result "nookcell: tests/cases/joins/garbled.spice:4: not an instance"

test read_subckts-open "a subcircuit with no .ends fails" -body {
    nookcell::read_subckts tests/cases/joins/open.spice
} -returnCodes error -result "nookcell: tests/cases/joins/open.spice: subcircuit open has no .ends"

test read_subckts-missing "a missing netlist fails" -body {
    nookcell::read_subckts tests/cases/joins/none.spice
} -returnCodes error -result "nookcell: cannot read tests/cases/joins/none.spice: no such file"

test netlist_joins-top "parts, the nets asked for first, then the rest in order, and the ports' use" -body {
    nookcell::netlist_joins tests/cases/joins top {VSS OUT}
} -result {{{XA part} {XB part}} {{VSS {XA VSS XB VSS}} {OUT {XB B}} {IN {XA A}} {MID {XA B XB A}} {VDD {XA VDD XB VDD}}} {IN signal OUT signal VDD power VSS ground}}

test netlist_joins-short "an instance with fewer nets than its part has ports fails" -body {
    nookcell::netlist_joins tests/cases/joins short {}
} -returnCodes error -result "nookcell: XA has 3 nets and part 4 ports"

test netlist_joins-device "a device of the kit is not a part" -body {
    nookcell::netlist_joins tests/cases/joins device {}
} -returnCodes error -result "nookcell: XN is a device of the kit, not a part"

test netlist_joins-unused "a port that reaches no instance fails" -body {
    nookcell::netlist_joins tests/cases/joins unused {}
} -returnCodes error -result "nookcell: port EN of unused reaches no instance"

test netlist_joins-unknown "a net asked for first that the cell lacks fails" -body {
    nookcell::netlist_joins tests/cases/joins top {SUMP}
} -returnCodes error -result "nookcell: top has no net SUMP"

test netlist_joins-options "options go with their net's connection" -body {
    lindex [nookcell::netlist_joins tests/cases/joins top {{OUT {span IN}} VSS}] 1 0
} -result {OUT {XB B} {span IN}}

test netlist_joins-shield "a net asked for again with a span gets a shield with no pins" -body {
    lrange [lindex [nookcell::netlist_joins tests/cases/joins top {VSS OUT {VSS {span OUT}}}] 1] 0 2
} -result {{VSS {XA VSS XB VSS}} {OUT {XB B}} {VSS {} {span OUT}}}

test netlist_joins-moved "a net asked for again with parts takes their pins from its first track" -body {
    lrange [lindex [nookcell::netlist_joins tests/cases/joins top {MID {MID {parts XB side upper}}}] 1] 0 1
} -result {{MID {XA B}} {MID {XB A} {side upper}}}

test netlist_joins-moved-absent "parts without a pin on the net fail" -body {
    nookcell::netlist_joins tests/cases/joins top {OUT {OUT {parts XA}}}
} -returnCodes error -result "nookcell: XA has no pin on OUT"

test netlist_joins-twice "a net asked for again with neither span nor parts fails" -body {
    nookcell::netlist_joins tests/cases/joins top {VSS {VSS {clear 1.0}}}
} -returnCodes error -result "nookcell: VSS is asked for twice, and its second track covers no track"

test netlist_joins-no-cell "a file without the cell's subcircuit fails" -body {
    file copy -force tests/cases/joins/top.spice [file join [temporaryDirectory] other.spice]
    nookcell::netlist_joins [temporaryDirectory] other {}
} -cleanup {
    file delete [file join [temporaryDirectory] other.spice]
} -returnCodes error -match glob -result "nookcell: */other.spice has no subcircuit other"
