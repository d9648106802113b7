* no subcircuit
XINT1 INP INN X1P X1N integrator1
.end
