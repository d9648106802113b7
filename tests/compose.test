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

# BLOCK SCRIPTS
test to_um-steps "grid steps in um to the nm, either sign" -body {
    list [nookcell::to_um 3] [nookcell::to_um -200] [nookcell::to_um 0]
} -result {0.015 -1.000 0.000}

test pin_box-found "a recorded pin's box in steps" -setup {
    dict set nookcell::pins compose_probe {{A metal3 0 0 80 400} {B metal2 100 0 200 60}}
} -body {
    nookcell::pin_box compose_probe B
} -cleanup {
    dict unset nookcell::pins compose_probe
} -result {100 0 200 60}

test pin_box-absent "a pin the cell lacks fails" -setup {
    dict set nookcell::pins compose_probe {{A metal3 0 0 80 400}}
} -body {
    nookcell::pin_box compose_probe B
} -cleanup {
    dict unset nookcell::pins compose_probe
} -returnCodes error -result "nookcell: compose_probe has 0 pins named B"

test pin_box-twice "a name on two pins fails" -setup {
    dict set nookcell::pins compose_probe {{A metal3 0 0 80 400} {A metal3 200 0 280 400}}
} -body {
    nookcell::pin_box compose_probe A
} -cleanup {
    dict unset nookcell::pins compose_probe
} -returnCodes error -result "nookcell: compose_probe has 2 pins named A"

test pin_box-no-cell "a cell with no recorded pins fails" -body {
    nookcell::pin_box compose_none A
} -returnCodes error -result "nookcell: no pins recorded for compose_none"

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

# CHANNELS
test compose_channels-read "channels in steps with the way they stack, down by default" -body {
    nookcell::compose_channels {channels {a {at 6.0} b {at -3.0 stack up}}}
} -result {a {1200 down} b {-600 up}}

test compose_channels-none "no settings declare no channel" -body {
    nookcell::compose_channels {}
} -result {}

test compose_channels-no-height "a channel with no height fails" -body {
    nookcell::compose_channels {channels {a {stack up}}}
} -returnCodes error -result "nookcell: channel a has no height"

test compose_channels-stack "a channel that stacks neither down nor up fails" -body {
    nookcell::compose_channels {channels {a {at 6.0 stack sideways}}}
} -returnCodes error -result "nookcell: channel a stacks down, up or none, not 'sideways'"

test compose_channels-name "a channel named as a side fails" -body {
    nookcell::compose_channels {channels {lower {at 6.0}}}
} -returnCodes error -result "nookcell: a channel cannot be named lower"

test compose_channels-unknown "an unknown channel setting or compose setting fails" -body {
    list [catch {nookcell::compose_channels {channels {a {at 6.0 width 2}}}} message] $message \
        [catch {nookcell::compose_channels {rows 2}} message] $message
} -result {1 {nookcell: channel a has an unknown setting width} 1 {nookcell: compose has no setting rows}}

test compose_channels-garbled "a height that is no number or off the grid fails" -body {
    list [catch {nookcell::compose_channels {channels {a {at six}}}} message] $message \
        [catch {nookcell::compose_channels {channels {a {at 6.0025}}}} message] $message
} -result {1 {nookcell: height of channel a must be a number in um, got 'six'} 1 {nookcell: height of channel a = 6.0025 um is off the 0.005 um grid}}

test track_levels-channels "a channel starts at its level and steps the pitch its own way" -body {
    nookcell::track_levels {lower a a upper b a} 1000 {a {4000 down} b {-3000 up}}
} -result {-200 4000 3840 1600 -3000 3680}

test track_levels-none "a channel that stacks none lays every track at its level" -body {
    nookcell::track_levels {a b a b} 1000 {a {4000 none} b {3000 down}}
} -result {4000 3000 4000 2840}

test track_levels-unknown "a side that names no channel fails" -body {
    nookcell::track_levels {lower c} 1000 {}
} -returnCodes error -result "nookcell: no channel c"

proc options_plan {connections} {
    dict create settings {channels {a {at 6.0}}} connections $connections
}

test compose_options-channel "a track in a channel takes its name as its side" -body {
    dict get [nookcell::compose_options [options_plan {{N {P A} {channel a}} {M {P B}}}]] sides
} -result {a lower}

test compose_options-no-channel "a channel the settings do not declare fails" -body {
    nookcell::compose_options [options_plan {{N {P A} {channel b}}}]
} -returnCodes error -result "nookcell: the track of N lies in no channel 'b' of the settings"

test compose_options-side-and-channel "a side and a channel together fail" -body {
    nookcell::compose_options [options_plan {{N {P A} {channel a side upper}}}]
} -returnCodes error -result "nookcell: the track of N takes a side or a channel, not both"

test compose_options-link-garbled "a link at no number fails" -body {
    nookcell::compose_options [options_plan {{N {P A} {channel a link {at x}}}}]
} -returnCodes error -result "nookcell: link of N must be a number in um, got 'x'"

test compose_options-near-garbled "a link near no number fails" -body {
    nookcell::compose_options [options_plan {{N {P A} {channel a link {near 1.0025}}}}]
} -returnCodes error -result "nookcell: link of N = 1.0025 um is off the 0.005 um grid"

test compose_options-at-each-track "each track of a net keeps its own at" -body {
    dict get [nookcell::compose_options [options_plan {{N {P A} {channel a at 2.0}} {M {P B}} {N {P C} {at 4.0}}}]] ats
} -result {0 400 2 800}

test compose_options-feed-auto "a track with no pins links at a chosen x, not auto" -body {
    nookcell::compose_options [options_plan {{N {} {channel a link auto}}}]
} -returnCodes error -result "nookcell: a feed of N links at a chosen x, not auto"

test compose_options-feed "a track with no pins that links at a chosen x is a feed in its channel" -body {
    dict get [nookcell::compose_options [options_plan {{N {P A} {channel a}} {N {} {channel a link {at 2.0}}}}]] sides
} -result {a a}

test compose_options-row-link "a link beside a part only joins a track above the parts" -body {
    nookcell::compose_options [options_plan {{N {P A} {channel a link {P before}}}}]
} -returnCodes error -result "nookcell: only a track above the parts links to its net's track below them"

test join_height-rising "a met5 pin is reached beyond the edge that faces its track, as rising says" -body {
    list [nookcell::join_height metal5 0 1000 0 1 upper 0] [nookcell::join_height metal5 0 1000 0 0 upper 1] \
        [nookcell::join_height metal5 0 1000 0 1 upper]
} -result {-118 1118 1118}

test place_part-point-garbled "a point that is not two numbers on the grid fails" -body {
    list [catch {nookcell::place_part top {P probe {at {1.0}}} 0 0} message] $message \
        [catch {nookcell::place_part top {P probe {at {1.0 2.0001}}} 0 0} message] $message
} -result {1 {nookcell: the point of part P must be {x y} in um, got '1.0'} 1 {nookcell: y of P = 2.0001 um is off the 0.005 um grid}}

test place_part-point-row "a part at a point takes neither space nor below" -body {
    list [catch {nookcell::place_part top {P probe {at {1.0 2.0} space 1.0}} 0 0} message] $message \
        [catch {nookcell::place_part top {P probe {at {1.0 2.0} below 1}} 0 0} message] $message
} -result {1 {nookcell: part P stands at a point and takes neither space nor below} 1 {nookcell: part P stands at a point and takes neither space nor below}}

test place_part-flip "flip is 0 or 1, and a part placed below takes none" -body {
    list [catch {nookcell::place_part top {P probe {flip 2}} 0 0} message] $message \
        [catch {nookcell::place_part top {P probe {below 1 flip 1}} 0 0} message] $message
} -result {1 {nookcell: flip of part P must be 0 or 1, got '2'} 1 {nookcell: part P placed below is turned already and takes no flip}}

test place_part-twice "a part placed twice fails" -body {
    nookcell::place_part top {P probe {at {1.0 2.0}}} 0 0 {Q P}
} -returnCodes error -result "nookcell: part P is placed twice"

# CROSSING PARTS
test crossing_bars-space "met4 the metal space away in y bars nothing" -body {
    nookcell::crossing_bars {{metal4 0 0 100 100}} 33 160 400
} -result {}

test crossing_bars-just-near "met4 one step nearer bars the column" -body {
    lmap interval [nookcell::crossing_bars {{metal4 0 0 100 100}} 33 159 400] {rounded $interval}
} -result {{-43.9 143.9}}

test crossing_bars-plate "a MiM plate under the column bars it, met3 does not" -body {
    lmap interval [nookcell::crossing_bars {{mimcap 0 0 100 100} {metal3 1000 0 1100 100}} 33 -200 400] {
        rounded $interval
    }
} -result {{-93.0 193.0}}

test crossing_bars-pad "a pad keeps the metal space from met3 and plate_clear from plates" -body {
    lmap interval [nookcell::crossing_bars {{metal3 0 0 100 100} {mimcap 1000 0 1100 100}} 33 -100 -20 {-100 -20}] {
        rounded $interval
    }
} -result {{-94.6 194.6} {910.4 1189.6} {694.7 1405.3}}

test free_column-heights-clear "a column the metal space below another in y shares its x" -body {
    nookcell::free_column 0 400 {{200 33 A 500 900}} 33 {} 40 {} left {0 440}
} -result 200

test free_column-heights-near "one step nearer in y it keeps the pitch" -body {
    nookcell::free_column 0 400 {{200 33 A 500 900}} 33 {} 40 {} left {0 441}
} -result 60

test free_column-heights-whole "a column without heights counts over its whole height, either way" -body {
    list [nookcell::free_column 0 400 {{200 33 A}} 33 {} 40 {} left {0 100}] \
        [nookcell::free_column 0 400 {{200 33 A 500 900}} 33 {} 40 {} left]
} -result {60 60}

test tie_column-heights "a tie counts other columns only where their heights meet" -body {
    list [nookcell::tie_column 200 10 {{200 33 A 500 900}} 33 2000 {0 440}] \
        [nookcell::tie_column 200 10 {{200 33 A 500 900}} 33 2000 {0 441}]
} -result {200 340}

# A join on P1's met3 pin A, 0 to 400 wide at 2000 to 2100 or 2800, to a
# track at level, past part P2 from 1000 to 1500 with shapes
proc column_plan {level shapes {used {}} {row 0} {top 2100}} {
    dict create connections {{N {P1 A}}} sides {a} track_levels [list $level] depths {} \
        offsets {P1 {0 2000} P2 {0 1000}} lowered {} ends {} twins {} ats {} straights {} clears {} \
        columns {} row $row used $used part_shapes {P1 {}} \
        joins [list [list N P1 A metal3 0 2000 400 $top 0]] \
        outlines [list P1 {{0 2000 400 2800} {}} P2 [list {0 1000 400 1500} $shapes]]
}

test join_column-passing "a drop keeps clear of met4 of a part it passes over" -body {
    list [lindex [nookcell::join_column [column_plan 0 {}] {N P1 A metal3 0 2000 400 2100 0}] 0] \
        [lindex [nookcell::join_column [column_plan 0 {{metal4 0 1200 150 1300}}] {N P1 A metal3 0 2000 400 2100 0}] 0]
} -result {200 250}

test join_column-passing-plate "a drop keeps clear of a MiM plate it passes over" -body {
    lindex [nookcell::join_column [column_plan 0 {{mimcap 250 1200 400 1300}}] {N P1 A metal3 0 2000 400 2100 0}] 0
} -result 150

test join_column-beside "a part beside the column's heights bars nothing" -body {
    lindex [nookcell::join_column [column_plan 1800 {{metal4 0 1200 400 1300}}] {N P1 A metal3 0 2000 400 2100 0}] 0
} -result 200

test join_column-blocked "a column that finds no room names the net, the part and the pin" -body {
    nookcell::join_column [column_plan 0 {{metal4 0 1200 400 1300}}] {N P1 A metal3 0 2000 400 2100 0}
} -returnCodes error -result "nookcell: no free met4 column between 0 and 400, for N at P1/A"

test join_column-heights "in two dimensions a column clear of another in y shares its x, in a row it does not" -body {
    list [lindex [nookcell::join_column [column_plan 0 {} {{200 33 M 2300 2600}} 0] {N P1 A metal3 0 2000 400 2100 0}] 0] \
        [lindex [nookcell::join_column [column_plan 0 {} {{200 33 M 2300 2600}} 1] {N P1 A metal3 0 2000 400 2100 0}] 0]
} -result {200 60}

test join_column-rising "a track above an upright part's tall pin is reached at its upper end" -body {
    lrange [nookcell::join_column [column_plan 3000 {} {} 0 2800] {N P1 A metal3 0 2000 400 2800 0}] 0 6
} -result {200 2760 2760 33 1 2695 3065}

test join_column-falling "a track below it is reached at the upper end too, unless end lower asks" -body {
    set plan [column_plan 0 {} {} 0 2800]
    set upper [lrange [nookcell::join_column $plan {N P1 A metal3 0 2000 400 2800 0}] 1 4]
    dict set plan ends N lower
    list $upper [lrange [nookcell::join_column $plan {N P1 A metal3 0 2000 400 2800 0}] 1 4]
} -result {{2760 2760 33 0} {2040 2040 33 0}}

test shared_middle-overlap "the middle of what every pin of the track reaches over" -body {
    set joins {{N P1 A metal2 0 0 800 60 0} {N P2 B metal2 300 0 1200 60 0} {M P3 C metal2 5000 0 6000 60 1}}
    list [nookcell::shared_middle $joins 0] [nookcell::shared_middle $joins 1]
} -result {550 5500}

test shared_middle-disjoint "pins that share no x give nothing" -body {
    nookcell::shared_middle {{N P1 A metal2 0 0 300 60 0} {N P2 B metal2 300 0 1200 60 0}} 0
} -result {}

# LINKS
proc link_plan {link} {
    dict create connections [list {N {P1 A} {channel a}} [list N {P2 B} [list channel b link $link]]] \
        sides {a b} track_levels {1600 -200} columns {0/P1/A 400 1/P2/B 600} \
        used {{400 33 N 1500 2200} {600 33 N -300 200}} row 0 outlines {} links {}
}

test free_link-auto "the engine's link takes the free column nearest the middle between the tracks" -body {
    dict get [nookcell::free_link [link_plan auto] 1] links
} -result {1 {260 0}}

test free_link-at "a link at a free x stands there" -body {
    dict get [nookcell::free_link [link_plan {at 5.0}] 1] links
} -result {1 {1000 0}}

test free_link-near "a link near an x that other columns hold takes the free column nearest it, the left one of two" -body {
    list [dict get [nookcell::free_link [link_plan {near 3.5}] 1] links] \
        [dict get [nookcell::free_link [link_plan {near 2.5}] 1] links]
} -result {{1 {740 0}} {1 {260 0}}}

test free_link-at-taken "a link at an x another column holds fails" -body {
    nookcell::free_link [link_plan {at 2.5}] 1
} -returnCodes error -result "nookcell: the link of N at 2.500 um comes too near another column or a part's met4 or MiM plate"

test free_link-feed "a feed links at its x to its net's track with pins" -body {
    set plan [link_plan {at 5.0}]
    dict set plan connections [list {N {P1 A} {channel a}} {N {} {channel b link {at 5.0}}}]
    dict get [nookcell::free_link $plan 1] links
} -result {1 {1000 0}}

test free_link-feed-alone "a feed whose net has no track with pins fails" -body {
    set plan [link_plan {at 5.0}]
    dict set plan connections [list {M {P1 A} {channel a}} {N {} {channel b link {at 5.0}}}]
    nookcell::free_link $plan 1
} -returnCodes error -result "nookcell: the link of N finds no track of it on another side"

proc link_three {to} {
    set plan [link_plan {at 5.0}]
    dict set plan connections [list {N {P1 A} {channel a}} [list N {P2 B} [list channel b link {at 5.0} {*}$to]] \
                                   {N {P3 A} {channel c}}]
    dict set plan sides {a b c}
    dict set plan track_levels {1600 -200 -1000}
    return $plan
}

test free_link-to "a link joins the track that to names, or else the nearest, in either order of levels" -body {
    set near [dict get [nookcell::free_link [link_three {}] 1] links]
    set named [dict get [nookcell::free_link [link_three {to a}] 1] links]
    set plan [link_three {}]
    dict set plan track_levels {1600 1000 -1000}
    list $near $named [dict get [nookcell::free_link $plan 1] links]
} -result {{1 {1000 2}} {1 {1000 0}} {1 {1000 0}}}

test free_link-to-missing "a link to a channel where its net has no track with pins fails" -body {
    nookcell::free_link [link_three {to d}] 1
} -returnCodes error -result "nookcell: the link of N finds no track of it with pins in d"

test compose_options-to-alone "a track that names a track to link to without a link fails" -body {
    nookcell::compose_options [options_plan {{N {P A} {channel a to b}}}]
} -returnCodes error -result "nookcell: the track of N names a track to link to but has no link at, near or auto"

test free_link-lone "a link with no other track of its net fails" -body {
    set plan [link_plan auto]
    dict set plan connections {{M {P1 A} {channel a}} {N {P2 B} {channel b link auto}}}
    nookcell::free_link $plan 1
} -returnCodes error -result "nookcell: the link of N finds no track of it on another side"

# REFUSALS
test part_overlap-touching "parts that touch do not overlap" -body {
    list [nookcell::part_overlap {A {0 0 100 100} B {100 0 200 100}}] \
        [nookcell::part_overlap {A {0 0 100 100} B {0 100 100 200}}]
} -result {{} {}}

test part_overlap-one-step "a step of overlap is found, in the order given" -body {
    list [nookcell::part_overlap {A {0 0 100 100} B {99 0 200 100}}] \
        [nookcell::part_overlap {B {99 0 200 100} A {0 0 100 100}}]
} -result {{A B} {B A}}

test track_clash-space "met3 the metal space from a track is clear, one step nearer is not" -body {
    set outlines {P {{0 0 1000 1000} {{metal3 0 0 100 100}}}}
    list [nookcell::track_clash {0 160 200 240} $outlines] [nookcell::track_clash {0 159 200 239} $outlines]
} -result {{} {P metal3}}

test track_clash-plate "a MiM plate keeps plate_clear from a track" -body {
    set outlines {P {{0 0 1000 1000} {{mimcap 0 0 100 100}}}}
    list [nookcell::track_clash {0 368 200 448} $outlines] [nookcell::track_clash {0 367 200 447} $outlines]
} -result {{} {P mimcap}}

test track_clash-corner "a corner is measured in a straight line" -body {
    set outlines {P {{0 0 1000 1000} {{metal3 0 0 100 100}}}}
    list [nookcell::track_clash {160 140 300 220} $outlines] [nookcell::track_clash {140 140 300 220} $outlines]
} -result {{} {P metal3}}

test track_clash-other-layers "met4 and met2 under a track are no clash" -body {
    nookcell::track_clash {0 0 200 80} {P {{0 0 1000 1000} {{metal4 0 0 100 100} {metal2 0 0 100 100}}}}
} -result {}

test track_overlap-space "tracks of two nets the metal space apart are clear, one step nearer not" -body {
    list [nookcell::track_overlap {{A 0 0 100 80} {B 0 140 100 220}}] \
        [nookcell::track_overlap {{A 0 0 100 80} {B 0 139 100 219}}]
} -result {{} {{A 0 0 100 80} {B 0 139 100 219}}}

test track_overlap-one-net "tracks of one net may touch" -body {
    nookcell::track_overlap {{A 0 0 100 80} {A 0 40 100 120}}
} -result {}

test mag_shapes-unscaled "a cell saved in 0.01 um units is read in 0.005 um units" -body {
    nookcell::mag_shapes tests/cases/compose_unscaled.mag
} -result {{metal3 0 0 160 800} {metal4 400 -200 520 600} {mimcap 1950 0 2000 100} {metal1 1990 0 2000 10}}

test mag_shapes-scale-garbled "a magscale that is not 1 2 fails" -body {
    nookcell::mag_shapes tests/cases/compose_scale_garbled.mag
} -returnCodes error -result "nookcell: tests/cases/compose_scale_garbled.mag: cannot read 'magscale 1 4'"

test part_outline-unsaved "a part with no saved .mag fails" -body {
    nookcell::part_outline compose_nothing
} -returnCodes error -result "nookcell: part compose_nothing is not saved in build/mag, so its joins cannot keep clear of it"

# CELLS BUILT IN MAGIC
# tests/cases/compose_cells.tcl composes its small cells in one run of
# Magic, and each case below reads its line.
proc composed {name} {
    global composed_cells
    if {![info exists composed_cells]} {
        set folder [file normalize build/test/compose_cells]
        file delete -force $folder
        set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
        set output [exec env NOOKCELL_BUILD=$folder magic -dnull -noconsole -rcfile $rc tests/cases/compose_cells.tcl 2>@1]
        set composed_cells [dict create]
        foreach line [split $output \n] {
            if {[string match "RESULT *" $line]} {
                dict set composed_cells [lindex $line 1] [lrange $line 2 3]
            }
        }
    }
    if {![dict exists $composed_cells $name]} {
        error "compose_cells.tcl gave no result for $name"
    }
    return [dict get $composed_cells $name]
}

test cells-points "parts at their points, one turned upside down, in their boxes" -body {
    lassign [composed points] status plan
    list $status [dict get $plan placed] [dict get $plan offsets]
} -result {ok {P1 {0 2000 800 2800} P2 {0 0 800 800}} {P1 {0 2000} P2 {0 800 1 -1}}}

test cells-straight "facing pins joined straight across the channel on a track of 0.8 um" -body {
    lassign [composed points] status plan
    list [dict get $plan track_levels] [dict get $plan columns] [lsearch -inline -index 0 [dict get $plan ports] N1]
} -result {{1400 1240} {0/P1/B 400 0/P2/B 400 1/P1/A 260 1/P2/A 540} {N1 metal3 360 1360 520 1440}}

test cells-mirrored "mirrored at a point, mirrored and turned, and one in the row" -body {
    lassign [composed mirrored] status plan
    list $status [dict get $plan offsets] [dict get $plan columns]
} -result {ok {P1 {2800 2000 -1} P2 {2800 800 -1 -1} P3 {0 0}} {0/P1/B 2400 0/P2/B 2540 0/P3/A 400}}

test cells-link "a net on two channels linked by the engine and at a chosen x" -body {
    lassign [composed link] status plan
    list $status [dict get $plan track_levels] [dict get $plan links] [dict get $plan ports]
} -result {ok {1600 -200 1440 -40} {1 {540 0} 3 {100 2}} {{N1 metal3 360 1560 580 1640} {N2 metal3 60 1400 300 1480}}}

test cells-feed "a feed under the parts holds the port of a net whose pins lie above it" -body {
    lassign [composed feed] status plan
    list $status [dict get $plan track_levels] [dict get $plan links] [dict get $plan ports]
} -result {ok {-200 1600} {0 {1000 1}} {{N1 metal3 960 -240 1120 -160}}}

test cells-level "two nets' tracks at one height side by side, and refused where they meet" -body {
    lassign [composed level] status plan
    list $status [dict get $plan track_levels] [composed level_meet]
} -result {ok {1600 1600} {error {nookcell: the tracks of N1 and N2 overlap at 8.000 um}}}

test cells-reach "a track reaches past its column to the x asked for, and its port with it" -body {
    lassign [composed reach] status plan
    list $status [dict get $plan columns] [dict get $plan ports]
} -result {ok {0/P1/B 400} {{N1 metal3 -640 1560 440 1640}}}

test cells-reach-garbled "a reach that is not a number fails" -body {
    composed reach_garbled
} -result {error {nookcell: reach of N1 must be a number in um, got 'far'}}

test cells-share "facing straps of one net share one column across the channel" -body {
    lassign [composed share] status plan
    list $status [dict get $plan columns]
} -result {ok {0/P1/S 400 0/P2/S 400 1/P1/T 100}}

test cells-share-own "a shared column continues the part's own drop to the pin" -body {
    lassign [composed share_own] status plan
    list $status [dict get $plan columns]
} -result {ok {0/P1/S 400 0/P2/S 400}}

test cells-share-off "without share the second strap finds no column" -body {
    composed share_off
} -result {error {nookcell: no free met4 column between 360 and 440, for N1 at P2/S}}

test cells-share-garbled "a share that is neither 0 nor 1 fails" -body {
    composed share_garbled
} -result {error {nookcell: share of N1 must be 0 or 1, got 'yes'}}

test cells-exact "a drop and a riser to neighbouring tracks share an x with heights from the vias' met4" -body {
    lassign [composed exact] status plan
    list $status [dict get $plan track_levels] [dict get $plan columns]
} -result {ok {1400 1240} {0/P1/S 400 1/P2/S 400}}

test cells-exact-off "with the met3 pads' heights the riser finds no column" -body {
    composed exact_off
} -result {error {nookcell: no free met4 column between 360 and 440, for N2 at P2/S}}

test cells-exact-garbled "an exact that is neither 0 nor 1 fails" -body {
    composed exact_garbled
} -result {error {nookcell: exact must be 0 or 1, got 'yes'}}

test cells-overlap "a part placed one step over another fails, one that touches it does not" -body {
    list [composed overlap] [lindex [composed touching] 0]
} -result {{error {nookcell: part P2 is placed over part P1}} ok}

test cells-track-met3 "a track over a part's met3 fails" -body {
    composed track_met3
} -result {error {nookcell: the track of N1 at 11.400 um comes within 0.300 um of met3 of P1}}

test cells-track-plate "a track inside a MiM plate's keep-out fails" -body {
    composed track_plate
} -result {error {nookcell: the track of N1 at 9.500 um comes within 1.340 um of a MiM plate of P1}}

test cells-tracks-overlap "two nets' tracks at one height fail" -body {
    composed tracks_overlap
} -result {error {nookcell: the tracks of N1 and N2 overlap at 7.400 um}}

test cells-column-blocked "a drop over another part's met4 with no room fails" -body {
    composed column_blocked
} -result {error {nookcell: no free met4 column between 0 and 800, for N1 at P1/B}}
