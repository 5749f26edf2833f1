column slice of sram_column with 16 rows of sram_bitcell and a dummy cell at each end: 16 writes, row 0 read after row 15, every row read back

* column
xcol bl blb d we wlen pre_b q vdd vss sram_column

* rows
xdummy0 bl blb vss vdd vss sram_bitcell
xr0 bl blb wl0 vdd vss sram_bitcell
xr1 bl blb wl1 vdd vss sram_bitcell
xr2 bl blb wl2 vdd vss sram_bitcell
xr3 bl blb wl3 vdd vss sram_bitcell
xr4 bl blb wl4 vdd vss sram_bitcell
xr5 bl blb wl5 vdd vss sram_bitcell
xr6 bl blb wl6 vdd vss sram_bitcell
xr7 bl blb wl7 vdd vss sram_bitcell
xr8 bl blb wl8 vdd vss sram_bitcell
xr9 bl blb wl9 vdd vss sram_bitcell
xr10 bl blb wl10 vdd vss sram_bitcell
xr11 bl blb wl11 vdd vss sram_bitcell
xr12 bl blb wl12 vdd vss sram_bitcell
xr13 bl blb wl13 vdd vss sram_bitcell
xr14 bl blb wl14 vdd vss sram_bitcell
xr15 bl blb wl15 vdd vss sram_bitcell
xdummy1 bl blb vss vdd vss sram_bitcell

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* phases, 2.5 ns a cycle: PRE_B low for 0.5 ns, WLEN high from 0.6 to 2.2 ns
* The 1.6 ns word-line pulse covers the read at ss, near 1.1 ns on the extracted cells.
* D and WE change 0.2 ns into each cycle, inside the precharge, so that row 15's write data
* is still on them while the bit lines are precharged for the read of row 0 (design review finding R2).
vpre pre_b 0 pulse(0 {vdd} 0.5n 50p 50p 1.9n 2.5n)
vwlen wlen 0 pulse(0 {vdd} 0.6n 50p 50p 1.55n 2.5n)

* write data, bit r of 0110 0101 1100 1001 in cycle r
vwe we 0 pwl(0 0 0.2n 0 0.25n {vdd} 40.2n {vdd} 40.25n 0)
vd d 0 pwl(0 0 2.7n 0 2.75n {vdd} 7.7n {vdd} 7.75n 0 12.7n 0 12.75n {vdd} 15.2n {vdd} 15.25n 0 17.7n 0
+ 17.75n {vdd} 25.2n {vdd} 25.25n 0 30.2n 0 30.25n {vdd} 32.7n {vdd} 32.75n 0 37.7n 0 37.75n {vdd})

* word lines
* Each word line follows WLEN by 100 ps, in place of the row driver, which is not built yet.
* Row r is written in cycle r and read in cycle 17 + r, and row 0 is read once more in cycle 16.
vwl0 wl0 0 pwl(0 0 0.7n 0 0.75n {vdd} 2.3n {vdd} 2.35n 0 40.7n 0 40.75n {vdd} 42.3n {vdd} 42.35n 0
+ 43.2n 0 43.25n {vdd} 44.8n {vdd} 44.85n 0)
vwl1 wl1 0 pwl(0 0 3.2n 0 3.25n {vdd} 4.8n {vdd} 4.85n 0 45.7n 0 45.75n {vdd} 47.3n {vdd} 47.35n 0)
vwl2 wl2 0 pwl(0 0 5.7n 0 5.75n {vdd} 7.3n {vdd} 7.35n 0 48.2n 0 48.25n {vdd} 49.8n {vdd} 49.85n 0)
vwl3 wl3 0 pwl(0 0 8.2n 0 8.25n {vdd} 9.8n {vdd} 9.85n 0 50.7n 0 50.75n {vdd} 52.3n {vdd} 52.35n 0)
vwl4 wl4 0 pwl(0 0 10.7n 0 10.75n {vdd} 12.3n {vdd} 12.35n 0 53.2n 0 53.25n {vdd} 54.8n {vdd}
+ 54.85n 0)
vwl5 wl5 0 pwl(0 0 13.2n 0 13.25n {vdd} 14.8n {vdd} 14.85n 0 55.7n 0 55.75n {vdd} 57.3n {vdd}
+ 57.35n 0)
vwl6 wl6 0 pwl(0 0 15.7n 0 15.75n {vdd} 17.3n {vdd} 17.35n 0 58.2n 0 58.25n {vdd} 59.8n {vdd}
+ 59.85n 0)
vwl7 wl7 0 pwl(0 0 18.2n 0 18.25n {vdd} 19.8n {vdd} 19.85n 0 60.7n 0 60.75n {vdd} 62.3n {vdd}
+ 62.35n 0)
vwl8 wl8 0 pwl(0 0 20.7n 0 20.75n {vdd} 22.3n {vdd} 22.35n 0 63.2n 0 63.25n {vdd} 64.8n {vdd}
+ 64.85n 0)
vwl9 wl9 0 pwl(0 0 23.2n 0 23.25n {vdd} 24.8n {vdd} 24.85n 0 65.7n 0 65.75n {vdd} 67.3n {vdd}
+ 67.35n 0)
vwl10 wl10 0 pwl(0 0 25.7n 0 25.75n {vdd} 27.3n {vdd} 27.35n 0 68.2n 0 68.25n {vdd} 69.8n {vdd}
+ 69.85n 0)
vwl11 wl11 0 pwl(0 0 28.2n 0 28.25n {vdd} 29.8n {vdd} 29.85n 0 70.7n 0 70.75n {vdd} 72.3n {vdd}
+ 72.35n 0)
vwl12 wl12 0 pwl(0 0 30.7n 0 30.75n {vdd} 32.3n {vdd} 32.35n 0 73.2n 0 73.25n {vdd} 74.8n {vdd}
+ 74.85n 0)
vwl13 wl13 0 pwl(0 0 33.2n 0 33.25n {vdd} 34.8n {vdd} 34.85n 0 75.7n 0 75.75n {vdd} 77.3n {vdd}
+ 77.35n 0)
vwl14 wl14 0 pwl(0 0 35.7n 0 35.75n {vdd} 37.3n {vdd} 37.35n 0 78.2n 0 78.25n {vdd} 79.8n {vdd}
+ 79.85n 0)
vwl15 wl15 0 pwl(0 0 38.2n 0 38.25n {vdd} 39.8n {vdd} 39.85n 0 80.7n 0 80.75n {vdd} 82.3n {vdd}
+ 82.35n 0)

* initial state
* Every row starts in the complement of the bit it will be written, so each of the 16 writes
* has to flip its cell.
.ic v(xr0.q)={vdd} v(xr0.qb)=0
+ v(xr1.q)=0 v(xr1.qb)={vdd}
+ v(xr2.q)=0 v(xr2.qb)={vdd}
+ v(xr3.q)={vdd} v(xr3.qb)=0
+ v(xr4.q)={vdd} v(xr4.qb)=0
+ v(xr5.q)=0 v(xr5.qb)={vdd}
+ v(xr6.q)={vdd} v(xr6.qb)=0
+ v(xr7.q)=0 v(xr7.qb)={vdd}
+ v(xr8.q)=0 v(xr8.qb)={vdd}
+ v(xr9.q)=0 v(xr9.qb)={vdd}
+ v(xr10.q)={vdd} v(xr10.qb)=0
+ v(xr11.q)={vdd} v(xr11.qb)=0
+ v(xr12.q)=0 v(xr12.qb)={vdd}
+ v(xr13.q)={vdd} v(xr13.qb)=0
+ v(xr14.q)={vdd} v(xr14.qb)=0
+ v(xr15.q)=0 v(xr15.qb)={vdd}
+ v(xdummy0.q)=0 v(xdummy0.qb)={vdd}
+ v(xdummy1.q)={vdd} v(xdummy1.qb)=0

* vectors for the post script
.save v(wlen) v(q) v(bl) v(blb)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
+ v(xr0.q) v(xr0.qb) v(xr1.q) v(xr1.qb) v(xr2.q) v(xr2.qb) v(xr3.q) v(xr3.qb)
+ v(xr4.q) v(xr4.qb) v(xr5.q) v(xr5.qb) v(xr6.q) v(xr6.qb) v(xr7.q) v(xr7.qb)
+ v(xr8.q) v(xr8.qb) v(xr9.q) v(xr9.qb) v(xr10.q) v(xr10.qb) v(xr11.q) v(xr11.qb)
+ v(xr12.q) v(xr12.qb) v(xr13.q) v(xr13.qb) v(xr14.q) v(xr14.qb) v(xr15.q) v(xr15.qb)

* transient
* The step is limited to 50 ps rather than 5 ps, which took four times as long at ss and
* moved no figure by more than 3 ps. linearize puts the table on a 5 ps grid, so a run
* always writes exactly 16501 rows and the post script can tell a table that was cut short.
.control
set wr_singlescale
set wr_vecnames
tran 5p 82.5n 0 50p
linearize
wrdata slice.txt v(wlen) v(q) v(bl) v(blb)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
+ v(xr0.q) v(xr0.qb) v(xr1.q) v(xr1.qb) v(xr2.q) v(xr2.qb) v(xr3.q) v(xr3.qb)
+ v(xr4.q) v(xr4.qb) v(xr5.q) v(xr5.qb) v(xr6.q) v(xr6.qb) v(xr7.q) v(xr7.qb)
+ v(xr8.q) v(xr8.qb) v(xr9.q) v(xr9.qb) v(xr10.q) v(xr10.qb) v(xr11.q) v(xr11.qb)
+ v(xr12.q) v(xr12.qb) v(xr13.q) v(xr13.qb) v(xr14.q) v(xr14.qb) v(xr15.q) v(xr15.qb)
.endc
.end
