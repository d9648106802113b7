nookcell::diode diode_p pmos 1.0 0.5 1 1
nookcell::write diode_p

nookcell::diode diode_n nmos 1.0 1.0 1 1
nookcell::write diode_n

nookcell::antenna_diode antenna_diode
nookcell::write antenna_diode
