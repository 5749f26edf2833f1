* negative capacitance
.subckt negative A B VSS
Cw0 A VSS 1e-15
Cw1 A B -2e-16
.ends negative
