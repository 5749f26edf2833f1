* capacitors with no subcircuit around them
Cw0 A VSS 1e-15
Cw1 A B 2e-16
