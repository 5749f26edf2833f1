* capacitor from a net to itself
.subckt self A B VSS
Cw0 A VSS 1e-15
Cw1 B B 2e-16
.ends self
