package require tcltest 2
namespace import ::tcltest::*

source layout/nookcell.tcl

# ARGUMENTS
foreach {name arguments message} {
    narrow          {0.415 0.15 4 2 1} "W = 0.415 um is under the kit minimum of 0.42 um"
    short           {2.0 0.145 4 2 1} "L = 0.145 um is under the kit minimum of 0.15 um"
    pmos-short      {2.0 0.15 4 2 1 0.5 0.345} "PMOS L = 0.345 um is under the kit minimum of 0.35 um"
    pmos-narrow     {0.83 0.15 4 0.5 1} "PMOS W = 0.415 um is under the kit minimum of 0.42 um"
    pmos-off-grid   {0.42 0.15 4 1.01 1} "PMOS W = 0.4242 um is off the 0.005 um grid"
    no-ratio        {2.0 0.15 4 0 1} "ratio must be a positive number, got '0'"
    negative-ratio  {2.0 0.15 4 -2 1} "ratio must be a positive number, got '-2'"
    word-ratio      {2.0 0.15 4 wide 1} "ratio must be a positive number, got 'wide'"
    odd-fingers     {2.0 0.15 3 2 1} "fingers must be even and at least 2, got 3"
    no-dummies      {2.0 0.15 4 2 0} "dummies must be at least 1, got 0"
    thin-ring       {2.0 0.15 4 2 1 0.285} "ring width = 0.285 um is under the contacted tap minimum of 0.29 um"
} {
    test switch-$name "the switch refuses $name" -body [list \
        nookcell::switch switch {*}$arguments] -returnCodes error -result "nookcell: $message"
}

test switch-minimum "the kit minima are accepted, in grid steps" -body {
    nookcell::switch_arguments 0.42 0.15 2 1 1 0.5 0.35
} -result {84 30 84 70}

test switch-pmos-length "the PMOS takes 0.35 um, or L when that is longer" -body {
    list [nookcell::switch_arguments 2.0 0.15 4 2 1 0.5 ""] \
        [nookcell::switch_arguments 2.0 0.5 4 2 1 0.5 ""]
} -result {{400 30 800 70} {400 100 800 100}}

test switch-lvt-table "the LVT devices carry their model, channel layer and shortest L" -body {
    lmap type {nmoslvt pmoslvt} {
        list [nookcell::device $type model] [nookcell::device $type channel] \
            [nookcell::device $type shortest]
    }
} -result {{sky130_fd_pr__nfet_01v8_lvt nmoslvt 0.15} {sky130_fd_pr__pfet_01v8_lvt pmoslvt 0.35}}

test switch-pair-lvt "the pair takes the LVT PMOS minimum too" -body {
    nookcell::centroid_pair pair pmoslvt 2.0 0.3 2 1 1 ABBA
} -returnCodes error -result "nookcell: L = 0.3 um is under the kit minimum of 0.35 um"

test switch-tcl-switch "Tcl's switch still works in the namespace's own code" -body {
    nookcell::pair_rows ABBA 1
} -result {{A B B A}}
