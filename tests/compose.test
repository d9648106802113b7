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
} -returnCodes error -result "nookcell: tests/cases/joins/garbled.spice: line 4: not an instance: 'R1 IN OUT 10k'"

test read_subckts-open "a subcircuit with no .ends fails" -body {
    nookcell::read_subckts tests/cases/joins/open.spice
} -returnCodes error -result "nookcell: tests/cases/joins/open.spice: open has no .ends"

test read_subckts-missing "a missing netlist fails" -body {
    nookcell::read_subckts tests/cases/joins/none.spice
} -returnCodes error -result "nookcell: no netlist tests/cases/joins/none.spice"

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

test netlist_joins-no-cell "a file without the cell's subcircuit fails" -body {
    file copy -force tests/cases/joins/top.spice [file join [temporaryDirectory] other.spice]
    nookcell::netlist_joins [temporaryDirectory] other {}
} -cleanup {
    file delete [file join [temporaryDirectory] other.spice]
} -returnCodes error -match glob -result "nookcell: */other.spice has no subcircuit other"
