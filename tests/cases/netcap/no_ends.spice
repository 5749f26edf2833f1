* subcircuit cut off before its end
.subckt no_ends A B VSS
Cw0 A VSS 1e-15
Cw1 A B 2e-16
