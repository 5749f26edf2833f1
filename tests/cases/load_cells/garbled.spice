* as bitcell.spice with a capacitor cut short of its value
.subckt sram_bitcell bl blb wl vdd vss
X0 bl wl q vss sg13_lv_nmos ad=0.1p pd=1.3u as=60f ps=0.7u
+ w=0.25u l=0.13u pre_layout=0
X1 vdd q qb vdd sg13_lv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u pre_layout=0
X2 qb q vss vss sg13_lv_nmos ad=60f pd=0.7u as=0.1p ps=1.3u w=0.3u l=0.13u pre_layout=0
X3 q qb vss vss sg13_lv_nmos ad=60f pd=0.7u as=0.1p ps=1.3u w=0.3u l=0.13u pre_layout=0
X4 qb wl blb vss sg13_lv_nmos ad=61f pd=0.7u as=0.1p ps=1.3u w=0.26u l=0.13u pre_layout=0
X5 vdd qb q vdd sg13_lv_pmos ad=0.2p pd=2.4u as=0.1p ps=1.3u w=0.15u l=0.13u pre_layout=0
Cw0 bl blb 2e-17
Cw1 bl wl 1.5e-16
Cw2 wl blb 1.6e-16
Cw3 vss wl
Cw4 wl vdd 4e-17
Cw5 q wl 8e-17
Cw6 wl qb 7e-17
Cw7 q qb 1.4e-16
Cw8 vdd q 2.3e-16
.ends sram_bitcell
