nookcell::inverter inverter 2.0 0.15 8 2 1
nookcell::write inverter
