package require tcltest 2
namespace import ::tcltest::*

source layout/nookcell.tcl

# ARGUMENTS
foreach {name arguments message} {
    narrow          {pmos 0.415 0.5 1 1} "W = 0.415 um is under the kit minimum of 0.42 um"
    short           {pmos 1.0 0.145 1 1} "L = 0.145 um is under the kit minimum of 0.15 um"
    no-fingers      {pmos 1.0 0.5 0 1} "fingers must be at least 1, got 0"
    fraction        {pmos 1.0 0.5 1.5 1} "fingers must be a whole number, got '1.5'"
    no-dummies      {pmos 1.0 0.5 1 0} "dummies must be at least 1, got 0"
    fraction-dummies {pmos 1.0 0.5 1 0.5} "dummies must be a whole number, got '0.5'"
    thin-ring       {pmos 1.0 0.5 1 1 0.285} "ring width = 0.285 um is under the contacted tap minimum of 0.29 um"
    off-grid        {pmos 1.0013 0.5 1 1} "W = 1.0013 um is off the 0.005 um grid"
    off-grid-ring   {pmos 1.0 0.5 1 1 0.502} "ring width = 0.502 um is off the 0.005 um grid"
    type            {nokit 1.0 0.5 1 1} "diode type must be nmos or pmos, got 'nokit'"
    lvt             {nmoslvt 1.0 0.5 1 1} "diode type must be nmos or pmos, got 'nmoslvt'"
} {
    test diode-$name "the diode refuses $name" -body [list \
        nookcell::diode diode {*}$arguments] -returnCodes error -result "nookcell: $message"
}

test diode-minimum "the kit minima and one finger are accepted, in grid steps" -body {
    list [nookcell::diode_arguments nmos 0.42 0.15 1 1 0.29] \
        [nookcell::diode_arguments pmos 0.42 0.15 1 1 0.29]
} -result {{84 30} {84 30}}

test diode-odd-fingers "odd and even fingers are both taken" -body {
    lmap fingers {1 2 3} {nookcell::diode_arguments pmos 1.0 0.5 $fingers 1 0.5}
} -result {{200 100} {200 100} {200 100}}

test diode-sizes "the signed diodes' sizes" -body {
    list [nookcell::diode_arguments pmos 1.0 0.5 1 1 0.5] \
        [nookcell::diode_arguments nmos 1.0 1.0 1 1 0.5]
} -result {{200 100} {200 200}}

test diode-pair-even "the pair still asks for even fingers" -body {
    nookcell::centroid_pair pair nmos 5.0 0.5 1 1 1 ABBA
} -returnCodes error -result "nookcell: fingers must be even and at least 2, got 1"

# ROW OF ONE FINGER
# Source, gate, drain between the dummies: the drain shares its region with
# the right-hand dummy, so it never lies at the end of the diffusion.
test diode-one-finger-row "one finger's drain lies between two gates" -body {
    lassign [nookcell::row_plan {{{D 1} {S 1} {D 1}}} 80 100] gates regions
    list [lmap gate $gates {lindex $gate 1}] [lmap region $regions {lrange $region 1 2}]
} -result {{D S D} {{D source} {S source} {S drain} {D drain}}}

# SIGNED CELLS
proc diode_ports {cell} {
    set channel [open build/mag/$cell.mag]
    set lines [split [read $channel] \n]
    close $channel
    set ports [list]
    foreach line $lines next [lrange $lines 1 end] {
        if {[regexp {^[rf]label (\S+) .* (\S+)$} $line -> layer name] && [string match "port *" $next]} {
            lappend ports [list $name $layer]
        }
    }
    return [lsort $ports]
}

test diode-ports "D on met3 and the ring port on met1 in the built cells" -body {
    list [diode_ports diode_p] [diode_ports diode_n]
} -result {{{D metal3} {VDD metal1}} {{D metal3} {VSS metal1}}}

# ANTENNA DIODE
test antenna-diode-small "a side just under 0.45 um is refused" -body {
    nookcell::antenna_diode antenna 0.445
} -returnCodes error -result "nookcell: diode side must be at least 0.45 um, got '0.445'"

test antenna-diode-off-grid "a side off the grid is refused" -body {
    nookcell::antenna_diode antenna 0.8413
} -returnCodes error -result "nookcell: diode side = 0.8413 um is off the 0.005 um grid"

test antenna-diode-ports "the cathode and the ring port on met1 in the built cell" -body {
    diode_ports antenna_diode
} -result {{A metal1} {VSS metal1}}
