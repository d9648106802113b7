v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
B 5 -2.5 -2.5 2.5 {name=INP dir=in}
L 4 0 0
