nookcell resistor_tc: one res_xhigh_po segment, w 0.69 um, l 4.76 um

.include header.spice
.temp 27

* SEGMENT
* r1 and sub are grounded, and 1 uA keeps the voltage term of the body
* under 1 ppm, so each reading is the small-signal resistance.
igeneric 0 generic 1u
xgeneric generic 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=4.76 mult=1
ifixed 0 fixed 1u
xfixed fixed 0 0 sky130_fd_pr__res_xhigh_po_0p69
+ l=4.76 mult=1

* make sets run_temperature with ngspice -D, and a run by hand stays at 27 C
.control
if $?run_temperature
  option temp=$run_temperature
end
op
let resistance_generic = v(generic) / 1e-6
let resistance_fixed = v(fixed) / 1e-6
set numdgt=7
print resistance_generic resistance_fixed
.endc
.end
