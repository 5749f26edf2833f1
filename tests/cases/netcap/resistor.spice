* wire resistor, which splits A into two nodes
.subckt resistor A B VSS
Cw0 A VSS 1e-15
R0 A A.1 12.5
Cw1 A.1 B 2e-16
.ends resistor
