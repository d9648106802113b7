package require tcltest 2
namespace import ::tcltest::*

namespace eval ringtest {}

# Exit status and merged output of one run of the ring check.
proc ringtest::run {args} {
    set status 0
    if {[catch {exec tclsh check/ring.tcl {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

proc ringtest::case {name} {
    return [file join tests cases $name.mag]
}

# Exit status, then one flag per pattern for whether the output matches it.
proc ringtest::verdict {patterns args} {
    lassign [run {*}$args] status output
    set result [list $status]
    foreach pattern $patterns {
        lappend result [string match $pattern $output]
    }
    return $result
}

# Exit status and the number of output lines that match the expression.
proc ringtest::count {expression args} {
    lassign [run {*}$args] status output
    return [list $status [regexp -all -line $expression $output]]
}

# NMOS RINGS

test ring-closed {closed ptap ring around an nmos passes} -body {
    ringtest::verdict {"*PASS ring_closed: 1 device enclosed*" "*1 cells checked, 0 failed*"} \
        [ringtest::case ring_closed]
} -result {0 1 1}

test ring-gap {a gap of one 0.005 um step opens the ring} -body {
    ringtest::verdict {"*FAIL ring_gap: nmos device at (0.00, 0.00) um: open ring*"} \
        [ringtest::case ring_gap]
} -result {1 1}

test ring-missing {nmos devices with no tap fail one by one} -body {
    ringtest::count {^FAIL ring_none: nmos device at .*: missing ring$} \
        [ringtest::case ring_none]
} -result {1 2}

test ring-wrong-kind {n-tap ring around an nmos fails} -body {
    ringtest::verdict {"*FAIL ring_wrong_kind: nmos device*: wrong ring kind*"} \
        [ringtest::case ring_wrong_kind]
} -result {1 1}

# RESISTOR RINGS

test ring-resistor {closed ptap ring around an xhigh_po body passes} -body {
    ringtest::verdict {"*PASS ring_resistor: 1 device enclosed*"} [ringtest::case ring_resistor]
} -result {0 1}

test ring-ndiff-resistor {an n-diffusion resistor outside any ring fails} -body {
    ringtest::verdict {"*FAIL ring_ndiff_resistor: ndiffres device at (0.00, 0.00) um: missing ring*"} \
        [ringtest::case ring_ndiff_resistor]
} -result {1 1}

test ring-ndiode {an n-diffusion diode outside any ring fails} -body {
    ringtest::verdict {"*FAIL ring_ndiode: ndiode device at (0.00, 0.00) um: missing ring*"} \
        [ringtest::case ring_ndiode]
} -result {1 1}

test ring-antenna-diode {the antenna diode cell, ndiode inside its ptap ring, passes} -body {
    ringtest::verdict {"*PASS antenna_diode: 1 device enclosed*"} build/flat/antenna_diode.mag
} -result {0 1}

test ring-resistor-ntap {n-tap ring around an xhigh_po body fails} -body {
    ringtest::verdict {"*FAIL ring_resistor_ntap: xpolyres device at (0.00, 0.00) um: wrong ring kind*"} \
        [ringtest::case ring_resistor_ntap]
} -result {1 1}

test ring-outside {only the nmos outside the closed ring fails} -body {
    ringtest::count {^FAIL ring_outside: nmos device at \(2\.00, 0\.00\) um: outside ring$} \
        [ringtest::case ring_outside]
} -result {1 1}

test ring-outside-once {the nmos inside the same ring is not reported} -body {
    ringtest::count {^FAIL} [ringtest::case ring_outside]
} -result {1 1}

# PMOS AND PNP

test ring-pmos {closed n-tap ring around a pmos passes} -body {
    ringtest::verdict {"*PASS ring_pmos: 1 device enclosed*"} [ringtest::case ring_pmos]
} -result {0 1}

test ring-pnp {a pnp emitter inside an n-tap ring passes} -body {
    ringtest::verdict {"*PASS ring_pnp: 1 device enclosed*"} [ringtest::case ring_pnp]
} -result {0 1}

test ring-pnp-marker {a pnp whose nbase covers its base ring passes on its emitter} -body {
    ringtest::verdict {"*PASS ring_pnp_marker: 1 device enclosed*"} [ringtest::case ring_pnp_marker]
} -result {0 1}

test ring-pnp-open {a pnp with an open base ring fails inside a closed collector ring} -body {
    ringtest::verdict {"*FAIL ring_pnp_open: pnp device at (1.00, 1.00) um:*"} [ringtest::case ring_pnp_open]
} -result {1 1}

# CORNER CONTACT

test ring-corner {tap pieces meeting only at corners do not close the ring} -body {
    ringtest::verdict {"*FAIL ring_corner: nmos device*: open ring*"} [ringtest::case ring_corner]
} -result {1 1}

# UNREADABLE FILES

test ring-garbled {an unparsed line fails with its line number} -body {
    ringtest::verdict {"*FAIL ring_garbled: unreadable: line 13:*"} [ringtest::case ring_garbled]
} -result {1 1}

test ring-absent {a missing file fails} -body {
    ringtest::verdict {"*FAIL ring_absent: unreadable*"} [ringtest::case ring_absent]
} -result {1 1}

test ring-hierarchy {a file with a use line fails} -body {
    ringtest::verdict {"*FAIL ring_hier: unreadable: line 6: not flattened*"} \
        [ringtest::case ring_hier]
} -result {1 1}

test ring-unknown-tech {tech nokit fails} -body {
    ringtest::verdict {"*FAIL ring_nokit: unreadable:*unknown technology nokit*"} \
        [ringtest::case ring_nokit]
} -result {1 1}

# EMPTY INPUT

test ring-no-device {a ring with no device inside fails} -body {
    ringtest::verdict {"*FAIL ring_empty: no device*"} [ringtest::case ring_empty]
} -result {1 1}

test ring-no-arguments {no arguments is a usage error} -body {
    ringtest::verdict {"*usage:*"}
} -result {2 1}

# SEVERAL FILES

test ring-pass-first {a failing file after a passing one fails the run} -body {
    ringtest::verdict {"*PASS ring_closed*" "*FAIL ring_none*" "*2 cells checked, 1 failed*"} \
        [ringtest::case ring_closed] [ringtest::case ring_none]
} -result {1 1 1 1}

test ring-fail-first {a passing file after a failing one does not clear the failure} -body {
    ringtest::verdict {"*PASS ring_closed*" "*FAIL ring_none*" "*2 cells checked, 1 failed*"} \
        [ringtest::case ring_none] [ringtest::case ring_closed]
} -result {1 1 1 1}
