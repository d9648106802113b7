set resistor [nookcell::nd_resistor nd_resistor 0.42 13.7 4 1]
nookcell::enclose nd_resistor $resistor
nookcell::write nd_resistor

set resistor [nookcell::nd_resistor nd_resistor_wide 1.0 5.0 3 1]
nookcell::enclose nd_resistor_wide $resistor
nookcell::write nd_resistor_wide
