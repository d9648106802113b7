package require tcltest 2
namespace import ::tcltest::*

source check/port_match.tcl

proc port_match {cell layout schematic} {
    set status [catch {exec tclsh check/port_match.tcl $cell $layout $schematic \
                           build/test/port_match/$cell} output]
    return [list $status $output]
}

# RING CELLS
foreach cell {guard_ring_p guard_ring_p_wide guard_ring_p_narrow
              guard_ring_n guard_ring_n_wide guard_ring_n_narrow} {
    test port_match-$cell "$cell matches its netlist" -body {
        port_match $cell build/mag/$cell.mag netlist/$cell.spice
    } -match glob -result "0 {PASS $cell: ports match*}"
}

# SCHEMATIC FAULTS
test port_match-renamed "a renamed port fails" -body {
    port_match guard_ring_n build/mag/guard_ring_n.mag tests/cases/port_renamed.spice
} -match glob -result "1 {FAIL guard_ring_n: pin * against 'VDDX'*}"

test port_match-missing-port "a schematic without the port fails" -body {
    lindex [port_match guard_ring_n build/mag/guard_ring_n.mag tests/cases/port_missing.spice] 0
} -result 1

test port_match-extra-port "a port the layout lacks fails" -body {
    port_match guard_ring_n build/mag/guard_ring_n.mag tests/cases/port_extra.spice
} -match glob -result "1 {*against 'VSS' in the schematic*}"

test port_match-garbled "a garbled netlist fails" -body {
    lindex [port_match guard_ring_n build/mag/guard_ring_n.mag tests/cases/port_garbled.spice] 0
} -result 1

test port_match-no-netlist "a missing netlist fails" -body {
    port_match guard_ring_n build/mag/guard_ring_n.mag tests/cases/absent.spice
} -match glob -result "1 {FAIL guard_ring_n: cannot read *}"

test port_match-no-layout "a missing layout fails" -body {
    port_match guard_ring_n build/mag/absent.mag netlist/guard_ring_n.spice
} -match glob -result "1 {FAIL guard_ring_n: cannot read *}"

test port_match-wrong-cell "a layout of another cell fails" -body {
    lindex [port_match guard_ring_n build/mag/guard_ring_p.mag netlist/guard_ring_n.spice] 0
} -result 1

# REPORT READING
test port_match-no-table "a report without its pin table fails" -body {
    set channel [open tests/cases/netgen_no_table.out]
    set report [read $channel]
    close $channel
    portmatch::judge $report
} -result {{netgen report has no pin table}}

test port_match-empty-report "an empty report fails" -body {
    portmatch::judge ""
} -result {{netgen report has no summary of both circuits}}
