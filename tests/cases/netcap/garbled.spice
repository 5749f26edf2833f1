* capacitor value with a letter in it
.subckt garbled A B VSS
Cw0 A VSS 1e-15
Cw1 A B 4.4O58e-16
Cw2 B VSS 1e-15
.ends garbled
