package require tcltest 2
namespace import ::tcltest::*

source layout/nookcell.tcl

test guard_ring-width-under "a ring width under the tap minimum is refused" -body {
    nookcell::guard_ring ring ptap 10.0 8.0 0.285
} -returnCodes error -result "nookcell: ring width = 0.285 um is under the contacted tap minimum of 0.29 um"

test guard_ring-width-at "the tap minimum itself is accepted" -body {
    nookcell::ring_arguments nwell 10.0 8.0 0.29 0 0
} -result ""

test guard_ring-negative-width "a negative inner width is refused" -body {
    nookcell::guard_ring ring ptap -1.0 8.0 0.5
} -returnCodes error -result "nookcell: inner width = -1.0 um is under the tap spacing of 0.27 um"

test guard_ring-negative-height "a negative inner height is refused" -body {
    nookcell::guard_ring ring nwell 10.0 -0.5 0.5
} -returnCodes error -result "nookcell: inner height = -0.5 um is under the tap spacing of 0.27 um"

test guard_ring-off-grid "a size off the grid is refused" -body {
    nookcell::guard_ring ring ptap 10.0 8.0 0.2923
} -returnCodes error -result "nookcell: ring width = 0.2923 um is off the 0.005 um grid"

test guard_ring-type "a ring type other than ptap, nwell or ntap is refused" -body {
    nookcell::guard_ring ring pwell 10.0 8.0 0.5
} -returnCodes error -result "nookcell: ring type must be ptap, nwell or ntap, got 'pwell'"

test guard_ring-not-number "a size that is not a number is refused" -body {
    nookcell::guard_ring ring ptap 10.0 wide 0.5
} -returnCodes error -result "nookcell: inner height must be a number in um, got 'wide'"
