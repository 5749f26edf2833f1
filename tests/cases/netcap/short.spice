* capacitor without a value
.subckt short A B VSS
Cw0 A VSS 1e-15
Cw1 A B
.ends short
