* continuation line after a comment
.subckt continuation A B VSS
Cw0 A VSS 1e-15
* stray
+ 2e-16
.ends continuation
