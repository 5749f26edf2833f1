Row decoder sram_decoder with a full row's word-line load on every output, A stepped through all 16 addresses with a WLEN pulse each

* decoder, VDD_WL at VDD
xdec a0 a1 a2 a3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vdd_wl vss sram_decoder

* word-line loads
xrow0 wl0 vdd vss row_load
xrow1 wl1 vdd vss row_load
xrow2 wl2 vdd vss row_load
xrow3 wl3 vdd vss row_load
xrow4 wl4 vdd vss row_load
xrow5 wl5 vdd vss row_load
xrow6 wl6 vdd vss row_load
xrow7 wl7 vdd vss row_load
xrow8 wl8 vdd vss row_load
xrow9 wl9 vdd vss row_load
xrow10 wl10 vdd vss row_load
xrow11 wl11 vdd vss row_load
xrow12 wl12 vdd vss row_load
xrow13 wl13 vdd vss row_load
xrow14 wl14 vdd vss row_load
xrow15 wl15 vdd vss row_load

* one row of the array as its word line sees it
* The 16 columns and both dummy columns are carried as wl_load_cell with their bit lines at
* VDD, as in benches/wlvm.sp. The straps stand at both array edges and after column 8.
.subckt row_load wl vdd vss
xc0 vdd vdd wl vdd vss wl_load_cell
xc1 vdd vdd wl vdd vss wl_load_cell
xc2 vdd vdd wl vdd vss wl_load_cell
xc3 vdd vdd wl vdd vss wl_load_cell
xc4 vdd vdd wl vdd vss wl_load_cell
xc5 vdd vdd wl vdd vss wl_load_cell
xc6 vdd vdd wl vdd vss wl_load_cell
xc7 vdd vdd wl vdd vss wl_load_cell
xc8 vdd vdd wl vdd vss wl_load_cell
xc9 vdd vdd wl vdd vss wl_load_cell
xc10 vdd vdd wl vdd vss wl_load_cell
xc11 vdd vdd wl vdd vss wl_load_cell
xc12 vdd vdd wl vdd vss wl_load_cell
xc13 vdd vdd wl vdd vss wl_load_cell
xc14 vdd vdd wl vdd vss wl_load_cell
xc15 vdd vdd wl vdd vss wl_load_cell
xdummyleft vdd vdd wl vdd vss wl_load_cell
xdummyright vdd vdd wl vdd vss wl_load_cell
xstrapleft wl vdd vss sram_strap
xstrapmiddle wl vdd vss sram_strap
xstrapright wl vdd vss sram_strap
.ends row_load

* load cells, written by benches/load_cells.py from the extracted bitcell
* storage nodes held, q at VSS and qb at VDD; each access device is the capacitor that takes
* its charge over a 0 to 1.2 V swing at sf
* a far cell of row 0, bit lines at VDD, as the load on WL
.subckt wl_load_cell BL BLB WL VDD VSS
Cx0 WL VSS 2.845e-16
Cx4 WL VSS 2.389e-16
Cw4 BL WL 1.7749e-16
Cw10 BLB WL 1.7749e-16
Cw15 VDD WL 3.984e-17
Cw18 VSS WL 3.343e-17
Cw19 VSS WL 5.3947e-16
Cw24 WL VSS 8.568e-17
Cw25 WL VDD 8.384e-17
.ends wl_load_cell
* an idle cell of the column, word line low, as the load on BL and BLB
.subckt bl_load_cell BL BLB WL VDD VSS
Cx0 BL VSS 2.376e-16
Cx4 BLB VSS 2.376e-16
Cw0 BL BLB 2.232e-17
Cw1 BL VDD 1.1489e-16
Cw2 BL VSS 1.155e-17
Cw3 BL VSS 5.682e-17
Cw4 BL WL 1.7749e-16
Cw5 BL VSS 5.193e-17
Cw6 BL VDD 1.54e-17
Cw7 BLB VDD 1.1458e-16
Cw8 BLB VSS 1.155e-17
Cw9 BLB VSS 5.682e-17
Cw10 BLB WL 1.7749e-16
Cw11 BLB VSS 1.038e-17
Cw12 BLB VDD 5.989e-17
.ends bl_load_cell
* end of the load cells

* supplies
vdd vdd 0 {vdd}
vdd_wl vdd_wl 0 {vdd}
vss vss 0 0

* stimulus, 1.5 ns per address
* A counts up from 0. It changes for the next address 0.1 ns after WLEN has fallen, as A may
* change during precharge, so the predecoders have 0.65 ns to settle before WLEN rises again and
* the delay is WLEN's alone. With A changing at the start of the period, 0.3 ns before WLEN, the
* extracted decoder at ss read 529 ps at address 8, where all four bits change, against 275 ps
* with this timing (run 2026-12-24-decoder-bench). WLEN rises 0.3 ns into the period and is high for 0.7 ns. The run
* ends 0.3 ns into a 17th period, so the last row has the same time to fall as the others.
.param period=1.5n setup=0.3n width=0.7n edge=50p hold=0.1n
.param turn={setup + width + edge + hold}
va0 a0 0 pulse(0 {vdd} {turn} {edge} {edge} {period - edge} {2 * period})
va1 a1 0 pulse(0 {vdd} {period + turn} {edge} {edge} {2 * period - edge} {4 * period})
va2 a2 0 pulse(0 {vdd} {3 * period + turn} {edge} {edge} {4 * period - edge} {8 * period})
va3 a3 0 pulse(0 {vdd} {7 * period + turn} {edge} {edge} {8 * period - edge} {16 * period})
vwlen wlen 0 pulse(0 {vdd} {setup} {edge} {edge} {width - edge} {period})

* vectors for the post script
* tests/test_decoder_bench.py runs this deck at tt and holds the post script's delay at address 5
* to an ngspice meas of the raw transient in the same session, within 1 ps.
.save v(wlen) v(a0) v(a1) v(a2) v(a3)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)

* transient
* The step is limited to 50 ps.
* linearize puts the table on a 5 ps grid, so a whole run writes exactly 4861 rows and a
* table cut short can be told.
.control
set wr_singlescale
set wr_vecnames
tran 5p 24.3n 0 50p
linearize
wrdata decoder.txt v(wlen) v(a0) v(a1) v(a2) v(a3)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.endc
.end
