precharge timing of the sram_column slice: writes followed by reads of the opposite data, every cycle at the same PRE_B and WLEN timing

* times between 50 % points, in ps; the defaults are the slice bench's
.param precharge_ps=550 setup_ps=100 hold_ps=250 pulse_ps=1600
.param period={(precharge_ps + setup_ps + pulse_ps + hold_ps) * 1e-12}
.param rise={precharge_ps * 1e-12}
.param on={(precharge_ps + setup_ps) * 1e-12}
.param off={(precharge_ps + setup_ps + pulse_ps) * 1e-12}
.param data={(precharge_ps + setup_ps - hold_ps) * 0.5e-12}
.param half=25p delay=100p

* cycle starts, at PRE_B falling
.param s0=0.3n
.param s1={s0 + period} s2={s0 + 2 * period} s3={s0 + 3 * period}
.param s4={s0 + 4 * period} s5={s0 + 5 * period} s6={s0 + 6 * period}

* column
xcol bl blb d we wlen pre_b q vdd vss sram_column

* rows
xdummy0 bl blb vss vdd vss sram_bitcell
xr0 bl blb vss vdd vss sram_bitcell
xr1 bl blb wl1 vdd vss sram_bitcell
xr2 bl blb wl2 vdd vss sram_bitcell
xr3 bl blb wl3 vdd vss sram_bitcell
xr4 bl blb wl4 vdd vss sram_bitcell
xr5 bl blb vss vdd vss sram_bitcell
xr6 bl blb vss vdd vss sram_bitcell
xr7 bl blb vss vdd vss sram_bitcell
xr8 bl blb vss vdd vss sram_bitcell
xr9 bl blb vss vdd vss sram_bitcell
xr10 bl blb vss vdd vss sram_bitcell
xr11 bl blb vss vdd vss sram_bitcell
xr12 bl blb vss vdd vss sram_bitcell
xr13 bl blb vss vdd vss sram_bitcell
xr14 bl blb vss vdd vss sram_bitcell
xr15 bl blb vss vdd vss sram_bitcell
xdummy1 bl blb vss vdd vss sram_bitcell

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* phases
* PRE_B starts low, so the bit lines are precharged by the operating point. After the sixth
* cycle it falls once more and stays low to the end of the run.
vpre pre_b 0 pwl(0 0 {s0+rise-half} 0 {s0+rise+half} {vdd}
+ {s1-half} {vdd} {s1+half} 0 {s1+rise-half} 0 {s1+rise+half} {vdd}
+ {s2-half} {vdd} {s2+half} 0 {s2+rise-half} 0 {s2+rise+half} {vdd}
+ {s3-half} {vdd} {s3+half} 0 {s3+rise-half} 0 {s3+rise+half} {vdd}
+ {s4-half} {vdd} {s4+half} 0 {s4+rise-half} 0 {s4+rise+half} {vdd}
+ {s5-half} {vdd} {s5+half} 0 {s5+rise-half} 0 {s5+rise+half} {vdd}
+ {s6-half} {vdd} {s6+half} 0)
vwlen wlen 0 pwl(0 0
+ {s0+on-half} 0 {s0+on+half} {vdd} {s0+off-half} {vdd} {s0+off+half} 0
+ {s1+on-half} 0 {s1+on+half} {vdd} {s1+off-half} {vdd} {s1+off+half} 0
+ {s2+on-half} 0 {s2+on+half} {vdd} {s2+off-half} {vdd} {s2+off+half} 0
+ {s3+on-half} 0 {s3+on+half} {vdd} {s3+off-half} {vdd} {s3+off+half} 0
+ {s4+on-half} 0 {s4+on+half} {vdd} {s4+off-half} {vdd} {s4+off+half} 0
+ {s5+on-half} 0 {s5+on+half} {vdd} {s5+off-half} {vdd} {s5+off+half} 0)

* write data
* WE and D change halfway between one WLEN fall and the next WLEN rise, so they keep clear
* of both edges whichever time is swept.
vwe we 0 pwl(0 {vdd} {s1+data-half} {vdd} {s1+data+half} 0
+ {s2+data-half} 0 {s2+data+half} {vdd} {s3+data-half} {vdd} {s3+data+half} 0)
vd d 0 pwl(0 0 {s2+data-half} 0 {s2+data+half} {vdd})

* word lines, 100 ps behind WLEN
* cycle 0 writes 0 into row 1, 1 reads row 2 (1), 2 writes 1 into row 3, 3 reads row 4 (0),
* 4 reads row 1 and 5 reads row 3.
vwl1 wl1 0 pwl(0 0
+ {s0+on+delay-half} 0 {s0+on+delay+half} {vdd} {s0+off+delay-half} {vdd} {s0+off+delay+half} 0
+ {s4+on+delay-half} 0 {s4+on+delay+half} {vdd} {s4+off+delay-half} {vdd} {s4+off+delay+half} 0)
vwl2 wl2 0 pwl(0 0
+ {s1+on+delay-half} 0 {s1+on+delay+half} {vdd} {s1+off+delay-half} {vdd} {s1+off+delay+half} 0)
vwl3 wl3 0 pwl(0 0
+ {s2+on+delay-half} 0 {s2+on+delay+half} {vdd} {s2+off+delay-half} {vdd} {s2+off+delay+half} 0
+ {s5+on+delay-half} 0 {s5+on+delay+half} {vdd} {s5+off+delay-half} {vdd} {s5+off+delay+half} 0)
vwl4 wl4 0 pwl(0 0
+ {s3+on+delay-half} 0 {s3+on+delay+half} {vdd} {s3+off+delay-half} {vdd} {s3+off+delay+half} 0)

* initial state
* Row 1 holds 1 and row 3 holds 0, so both writes flip their cells. Row 2 holds 1 on the BL
* side that the write of row 1 leaves low, and row 4 holds 0, whose 1 is on the BLB side that
* the write of row 3 leaves low.
.ic v(xr0.q)={vdd} v(xr0.qb)=0
+ v(xr1.q)={vdd} v(xr1.qb)=0
+ v(xr2.q)={vdd} v(xr2.qb)=0
+ v(xr3.q)=0 v(xr3.qb)={vdd}
+ v(xr4.q)=0 v(xr4.qb)={vdd}
+ v(xr5.q)={vdd} v(xr5.qb)=0
+ v(xr6.q)=0 v(xr6.qb)={vdd}
+ v(xr7.q)={vdd} v(xr7.qb)=0
+ v(xr8.q)=0 v(xr8.qb)={vdd}
+ v(xr9.q)={vdd} v(xr9.qb)=0
+ v(xr10.q)=0 v(xr10.qb)={vdd}
+ v(xr11.q)={vdd} v(xr11.qb)=0
+ v(xr12.q)=0 v(xr12.qb)={vdd}
+ v(xr13.q)={vdd} v(xr13.qb)=0
+ v(xr14.q)=0 v(xr14.qb)={vdd}
+ v(xr15.q)={vdd} v(xr15.qb)=0
+ v(xdummy0.q)=0 v(xdummy0.qb)={vdd}
+ v(xdummy1.q)={vdd} v(xdummy1.qb)=0

* times in use
.meas tran used_precharge_ps param='precharge_ps'
.meas tran used_setup_ps param='setup_ps'
.meas tran used_hold_ps param='hold_ps'

.save v(pre_b) v(wlen) v(q) v(bl) v(blb) v(wl1) v(wl2) v(wl3) v(wl4)
+ v(xr0.q) v(xr0.qb) v(xr1.q) v(xr1.qb) v(xr2.q) v(xr2.qb) v(xr3.q) v(xr3.qb)
+ v(xr4.q) v(xr4.qb) v(xr5.q) v(xr5.qb) v(xr6.q) v(xr6.qb) v(xr7.q) v(xr7.qb)
+ v(xr8.q) v(xr8.qb) v(xr9.q) v(xr9.qb) v(xr10.q) v(xr10.qb) v(xr11.q) v(xr11.qb)
+ v(xr12.q) v(xr12.qb) v(xr13.q) v(xr13.qb) v(xr14.q) v(xr14.qb) v(xr15.q) v(xr15.qb)

* transient
* The run is 17 ns whatever the times, which holds six cycles of up to 2.5 ns and the final
* precharge, so the table always has 3401 rows and the post script can tell one cut short.
* The step is limited to 40 ps. With 50 ps, as in the slice bench, ngspice stopped on "timestep
* too small" at a PRE_B breakpoint for setup_ps = -460 at every corner.
.control
set wr_singlescale
set wr_vecnames
tran 5p 17n 0 40p
linearize
wrdata precharge.txt v(pre_b) v(wlen) v(q) v(bl) v(blb) v(wl1) v(wl2) v(wl3) v(wl4)
+ v(xr0.q) v(xr0.qb) v(xr1.q) v(xr1.qb) v(xr2.q) v(xr2.qb) v(xr3.q) v(xr3.qb)
+ v(xr4.q) v(xr4.qb) v(xr5.q) v(xr5.qb) v(xr6.q) v(xr6.qb) v(xr7.q) v(xr7.qb)
+ v(xr8.q) v(xr8.qb) v(xr9.q) v(xr9.qb) v(xr10.q) v(xr10.qb) v(xr11.q) v(xr11.qb)
+ v(xr12.q) v(xr12.qb) v(xr13.q) v(xr13.qb) v(xr14.q) v(xr14.qb) v(xr15.q) v(xr15.qb)
.endc
.end
