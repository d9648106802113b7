# Lines for check/symbol.tcl, each a Tcl list after its tag
proc symbolcheck_report {args} {
    puts "symbolcheck [list {*}$args]"
}

if {[catch {
    xschem load $symbolcheck_symbol
    symbolcheck_report property {*}[split [xschem get schsymbolprop] \n]
    set count [xschem get rects 5]
    for {set index 0} {$index < $count} {incr index} {
        symbolcheck_report pin [xschem getprop rect 5 $index name] [xschem getprop rect 5 $index dir]
    }

    # INSTANCE AND NETLIST
    # Every pin of one instance gets a label of its own name, so the
    # netlisted line shows the order of @pinlist.
    xschem clear force
    xschem instance $symbolcheck_symbol 0 0 0 0 {name=x1}
    foreach pin [xschem instance_pins x1] {
        lassign [xschem instance_pin_coord x1 name $pin] - x y
        symbolcheck_report place $pin $x $y
        xschem instance lab_pin.sym $x $y 0 0 "name=label_$pin lab=$pin"
    }
    set netlist_dir $symbolcheck_folder
    xschem saveas [file join $symbolcheck_folder top.sch]
    xschem netlist
    symbolcheck_report netlist [file join $symbolcheck_folder top.spice]
} message]} {
    symbolcheck_report error $message
    exit 1
}
symbolcheck_report done

# xschem exits with 10 after netlisting any subcircuit, its own library's
# included, so the exit is explicit.
exit 0
