set resistor [nookcell::xhigh_resistor xhigh_resistor 0.69 2.2 2 1]
nookcell::enclose xhigh_resistor $resistor
nookcell::write xhigh_resistor

set resistor [nookcell::xhigh_resistor xhigh_resistor_narrow 0.35 1.0 3 2]
nookcell::enclose xhigh_resistor_narrow $resistor
nookcell::write xhigh_resistor_narrow
