* capacitor with a model name after its value
.subckt fields A B VSS
Cw0 A VSS 1e-15
Cw1 A B 1e-15 cmim
.ends fields
