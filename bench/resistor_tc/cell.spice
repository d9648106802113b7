nookcell resistor_tc: the extracted xhigh_resistor cell

.include header.spice
.include cell_netlist.spice
.temp 27

icell 0 a 1u
xcell a 0 0 xhigh_resistor

.control
if $?run_temperature
  option temp=$run_temperature
end
op
let resistance_cell = v(a) / 1e-6
set numdgt=7
print resistance_cell
.endc
.end
