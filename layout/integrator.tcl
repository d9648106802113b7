# Composes an integrator as its netlist reads, its parts placed in order
# and the tracks of the nets in first laid nearest the parts.
proc build_integrator {cell order first} {
    lassign [nookcell::netlist_joins netlist $cell $first] parts connections ports
    set masters [dict create {*}[concat {*}$parts]]
    if {[lsort $order] ne [lsort [dict keys $masters]]} {
        error "the placement of $cell does not hold each instance of its netlist once"
    }
    foreach master [lsort -unique [dict values $masters]] {
        nookcell::load_part $master
    }
    nookcell::compose $cell [lmap name $order {list $name [dict get $masters $name]}] $connections $ports
    nookcell::write $cell
}

# The placement keeps the virtual ground, top-plate and output nets short:
# the OTA, the series and reset switches either side of Ci, then the CMFB,
# and the top-plate switches next to Cs and the DAC. The tracks of side P
# lie above the VSS track and those of side N below it, so that no track of
# one side runs beside one of the other.
set critical {SUMP TOPP X1N X2N VSS X1P X2P TOPN SUMN CMFB SINKBIAS}
set front {XOTA XRXP XRSP XSERP XCI XSERN XRSN XRXN XINVR
           XCC XCM3P XCM4P XCM3N XCM4N XCR XCM1P XCM2P XCM1N XCM2N
           XTOPP XTOPN XCS XINP XINN XCOMP XCOMN}

# FIRST INTEGRATOR
# The DAC's switches follow it bit by bit, each bit after its inverter
set order [concat $front XDAC XRFP XFFP XRFN XFFN]
for {set bit 0} {$bit < 5} {incr bit} {
    lappend order XINV$bit
    foreach side {P N} {
        foreach switch {R F H L} {
            lappend order X$switch$bit$side
        }
    }
}
build_integrator integrator1 $order [lsearch -all -inline -not -regexp $critical {^X2}]

# SECOND INTEGRATOR
build_integrator integrator2 $front [lsearch -all -inline -not -regexp $critical {^X1}]
