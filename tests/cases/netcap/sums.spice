* hand-summed: A 1.375, B 1.75, C 1.0, VSS 0.875 fF, 2.5 fF in all; D has no capacitor
.subckt sums A B C D VSS
X0 A B VSS VSS sg13_lv_nmos ad=0.1075p pd=1.34u as=59.75f ps=0.71u
+ w=0.25u l=0.13u pre_layout=0
X1 C D VSS VSS sg13_lv_nmos w=0.25u l=0.13u
Cw0 A B 1e-15
Cw1 A VSS 2.5e-16
* a comment inside the subcircuit
Cw2 B C 0.5f
Cw3 A C
+ 125a
cw4 C VSS 3.75E-16

Cw5 B VSS 2.5e-16
.ends sums
.end
