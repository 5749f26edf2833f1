noise-source static noise margin of the schematic bitcell, one held state
* template fields models, corner, vdd, wl, stop, step, q, qb (V), wpd0, wpd1, wpg, wpu, length (um), sense (+1 holds Q = VDD)
.lib ${models} mos_${corner}
.temp 27
.param vdd=${vdd}

vdd vdd 0 {vdd}
vwl wl 0 ${wl}
vnoise noise 0 0

* bitcell with the cross-coupling broken at the gates
xpg0 vdd wl q 0 sg13_lv_nmos w=${wpg}u l=${length}u
xpd0 q gq 0 0 sg13_lv_nmos w=${wpd0}u l=${length}u
xpu0 q gq vdd vdd sg13_lv_pmos w=${wpu}u l=${length}u
xpg1 vdd wl qb 0 sg13_lv_nmos w=${wpg}u l=${length}u
xpd1 qb gqb 0 0 sg13_lv_nmos w=${wpd1}u l=${length}u
xpu1 qb gqb vdd vdd sg13_lv_pmos w=${wpu}u l=${length}u

* noise sources, gq = qb + sense * vn and gqb = q - sense * vn
* A dc sweep steps one source only, so both are copies of vnoise.
eq gq qb noise 0 ${sense}
eqb q gqb noise 0 ${sense}
.nodeset v(q)=${q} v(qb)=${qb}

* We hold one state per run. With both states as two cells in one deck, the flip of one cell
* knocked the other out of its state on the same step (a 232.9 mV lobe read as 201 mV).

.control
set wr_singlescale
set wr_vecnames
dc vnoise 0 ${stop} ${step}
wrdata seevinck.txt v(q) v(qb)
.endc
.end
