* P 3.1, Q 2.1, R 1.0 and S 1.0 fF
.subckt order P Q R S VSS
C0 P VSS 3e-15
C1 Q VSS 2e-15
C2 R VSS 1e-15
C3 P Q 0.1e-15
C4 S VSS 1e-15
.ends order
