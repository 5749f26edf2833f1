hold leakage of sram_bitcell at both stored states, word line at VSS and both bit lines at VDD
* The leakage row has no mismatch samples, so the two instances below are the same cell, one
* per stored state. Each has its own sources, so every current belongs to one state.

* Q = 0
xq0 bl0 blb0 wl0 vdd0 0 sram_bitcell
vdd0 vdd0 0 {vdd}
vbl0 bl0 0 {vdd}
vblb0 blb0 0 {vdd}
vwl0 wl0 0 0

* Q = 1
xq1 bl1 blb1 wl1 vdd1 0 sram_bitcell
vdd1 vdd1 0 {vdd}
vbl1 bl1 0 {vdd}
vblb1 blb1 0 {vdd}
vwl1 wl1 0 0

.nodeset v(xq0.q)=0 v(xq0.qb)={vdd} v(xq1.q)={vdd} v(xq1.qb)=0

* The op plot has no scale, so wrdata puts its first vector (a node voltage) in the scale
* column. The post script reads only the named columns, and checks from the storage nodes
* that each instance holds its state.
.control
set wr_singlescale
set wr_vecnames
op
let leak_q0 = -(i(vdd0) + i(vbl0) + i(vblb0))
let leak_q1 = -(i(vdd1) + i(vbl1) + i(vblb1))
wrdata leakage.txt leak_q0 leak_q1 v(xq0.q) v(xq0.qb) v(xq1.q) v(xq1.qb)
.endc
.end
