sram_bitcell devices alone at their hold bias with Q = 0
* template fields models (the path of cornerMOSlv.lib), corner, vdd and the widths wpd, wpg, wpu (um)
* Every terminal that sits at VDD in the cell is tied to the device's own source, so that
* source carries the device's whole draw from the supply and bit lines.
.lib ${models} mos_${corner}
.temp 27
.param vdd=${vdd}

* off devices
vpd1 pd1 0 {vdd}
xpd1 pd1 0 0 0 sg13_lv_nmos w=${wpd}u l=0.13u
vpu0 pu0 0 {vdd}
xpu0 0 pu0 pu0 pu0 sg13_lv_pmos w=${wpu}u l=0.13u
vpg0 pg0 0 {vdd}
xpg0 pg0 0 0 0 sg13_lv_nmos w=${wpg}u l=0.13u

* rest of the cell
* PD0 and PU1 are on with no drain-source voltage, so they draw only gate current. PG1 has
* drain and source at VDD and draws its junction and gate-overlap current.
vpd0 pd0 0 {vdd}
xpd0 0 pd0 0 0 sg13_lv_nmos w=${wpd}u l=0.13u
vpu1 pu1 0 {vdd}
xpu1 pu1 0 pu1 pu1 sg13_lv_pmos w=${wpu}u l=0.13u
vpg1 pg1 0 {vdd}
xpg1 pg1 0 pg1 0 sg13_lv_nmos w=${wpg}u l=0.13u

.end
