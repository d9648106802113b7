package require tcltest 2
namespace import ::tcltest::*

source layout/nookcell.tcl

# ARGUMENTS
foreach {name arguments message} {
    narrow          {0.415 0.15 8 2 1} "W = 0.415 um is under the kit minimum of 0.42 um"
    short           {2.0 0.145 8 2 1} "L = 0.145 um is under the kit minimum of 0.15 um"
    pmos-narrow     {0.83 0.15 8 0.5 1} "PMOS W = 0.415 um is under the kit minimum of 0.42 um"
    pmos-off-grid   {0.42 0.15 8 1.01 1} "PMOS W = 0.4242 um is off the 0.005 um grid"
    no-ratio        {2.0 0.15 8 0 1} "ratio must be a positive number, got '0'"
    negative-ratio  {2.0 0.15 8 -2 1} "ratio must be a positive number, got '-2'"
    word-ratio      {2.0 0.15 8 wide 1} "ratio must be a positive number, got 'wide'"
    odd-fingers     {2.0 0.15 7 2 1} "fingers must be even and at least 2, got 7"
    fraction        {2.0 0.15 8.5 2 1} "fingers must be a whole number, got '8.5'"
    no-dummies      {2.0 0.15 8 2 0} "dummies must be at least 1, got 0"
    thin-ring       {2.0 0.15 8 2 1 0.285} "ring width = 0.285 um is under the contacted tap minimum of 0.29 um"
    off-grid        {2.0013 0.15 8 2 1} "W = 2.0013 um is off the 0.005 um grid"
} {
    test inverter-$name "the inverter refuses $name" -body [list \
        nookcell::inverter inverter {*}$arguments] -returnCodes error -result "nookcell: $message"
}

test inverter-minimum "the kit minima of the standard devices are accepted, in grid steps" -body {
    nookcell::switch_arguments 0.42 0.15 2 1 1 0.5 0.15 {nmos pmos}
} -result {84 30 84 30}

test inverter-sizes "the signed inverter's sizes, the PMOS as long as the NMOS" -body {
    nookcell::switch_arguments 2.0 0.15 8 2 1 0.5 0.15 {nmos pmos}
} -result {400 30 800 30}

test inverter-devices "the inverter takes the standard devices, with no channel layer" -body {
    lmap type {nmos pmos} {
        list [nookcell::device $type model] [nookcell::device $type channel]
    }
} -result {{sky130_fd_pr__nfet_01v8 {}} {sky130_fd_pr__pfet_01v8 {}}}
