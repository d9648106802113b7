* .ends with no subcircuit open
.ends
