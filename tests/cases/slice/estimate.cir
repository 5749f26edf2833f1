read of the column slice taken apart: bit-line capacitance, cell read current, read buffer trip point and latch delay
* template fields models (the path of cornerMOSlv.lib), corner, vdd, bitcell and column (netlist paths)
.lib ${models} mos_${corner}
.temp 27
.param vdd=${vdd}
.include ${bitcell}
.include ${column}

vdd vdd 0 {vdd}

* bit line
* The 18 cells and the column of the bench, in the read state with every word line low.
* BLB is ramped from VDD to 0 between 1 and 2 ns, and the charge drawn down to the trip
* point gives the capacitance.
xcolumn bl blb 0 0 vdd vdd columnq vdd 0 sram_column
vbl bl 0 {vdd}
vramp blb 0 pwl(0 {vdd} 1n {vdd} 2n 0)
xdummy0 bl blb 0 vdd 0 sram_bitcell
xr0 bl blb 0 vdd 0 sram_bitcell
xr1 bl blb 0 vdd 0 sram_bitcell
xr2 bl blb 0 vdd 0 sram_bitcell
xr3 bl blb 0 vdd 0 sram_bitcell
xr4 bl blb 0 vdd 0 sram_bitcell
xr5 bl blb 0 vdd 0 sram_bitcell
xr6 bl blb 0 vdd 0 sram_bitcell
xr7 bl blb 0 vdd 0 sram_bitcell
xr8 bl blb 0 vdd 0 sram_bitcell
xr9 bl blb 0 vdd 0 sram_bitcell
xr10 bl blb 0 vdd 0 sram_bitcell
xr11 bl blb 0 vdd 0 sram_bitcell
xr12 bl blb 0 vdd 0 sram_bitcell
xr13 bl blb 0 vdd 0 sram_bitcell
xr14 bl blb 0 vdd 0 sram_bitcell
xr15 bl blb 0 vdd 0 sram_bitcell
xdummy1 bl blb 0 vdd 0 sram_bitcell
.nodeset v(xdummy0.q)=0 v(xdummy0.qb)={vdd}
+ v(xr0.q)=0 v(xr0.qb)={vdd}
+ v(xr1.q)={vdd} v(xr1.qb)=0
+ v(xr2.q)={vdd} v(xr2.qb)=0
+ v(xr3.q)=0 v(xr3.qb)={vdd}
+ v(xr4.q)=0 v(xr4.qb)={vdd}
+ v(xr5.q)={vdd} v(xr5.qb)=0
+ v(xr6.q)=0 v(xr6.qb)={vdd}
+ v(xr7.q)={vdd} v(xr7.qb)=0
+ v(xr8.q)={vdd} v(xr8.qb)=0
+ v(xr9.q)={vdd} v(xr9.qb)=0
+ v(xr10.q)=0 v(xr10.qb)={vdd}
+ v(xr11.q)=0 v(xr11.qb)={vdd}
+ v(xr12.q)={vdd} v(xr12.qb)=0
+ v(xr13.q)=0 v(xr13.qb)={vdd}
+ v(xr14.q)=0 v(xr14.qb)={vdd}
+ v(xr15.q)={vdd} v(xr15.qb)=0
+ v(xdummy1.q)={vdd} v(xdummy1.qb)=0

* read current
* One cell storing 1 with WL and both bit lines at VDD, so BLB carries the current of PG
* and PD in series.
xcell cellbl cellblb vdd vdd 0 sram_bitcell
vcellbl cellbl 0 {vdd}
vcell cellblb 0 {vdd}
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

* buffer and latch
* A second column, open, with BLB stepped down in 50 ps like the bench's edges.
xbuffer stepbl stepblb 0 0 vdd vdd stepq vdd 0 sram_column
vstepbl stepbl 0 {vdd}
vstep stepblb 0 pwl(0 {vdd} 1n {vdd} ${fall} 0)

.end
