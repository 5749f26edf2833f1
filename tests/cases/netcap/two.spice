* two subcircuits in one file
.subckt one A VSS
Cw0 A VSS 1e-15
.ends one
.subckt two A VSS
Cw0 A VSS 1e-15
.ends two
