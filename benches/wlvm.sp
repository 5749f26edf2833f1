WLVM search on a column slice: the cell under test written through the row driver at a lowered VDD_WL and read back, both transitions

* cell under test
* Mismatch draws follow netlist order, so the cell under test is the first instance of the
* deck and keeps its draws whatever the rest of the slice holds. It stays one plain instance,
* so that later measurements in the same run see the same cell. The column, the row driver and
* the straps come next, so the loads below never move their draws either.
xcut bl blb wl0 vdd vss sram_bitcell

* column
xcol bl blb d we wlen pre_b q vdd vss sram_column

* row driver, row 0 selected
xdrv vdd vss vss vss vdd wlen wl0 wl1 wl2 wl3 vdd vdd_wl vss sram_wldriver

* straps of row 0, at both array edges and after column 8
xstrapleft wl0 vdd vss sram_strap
xstrapmiddle wl0 vdd vss sram_strap
xstrapright wl0 vdd vss sram_strap

* rows 1 to 15 and the dummy rows
* Their word lines stay low, so each idle cell is carried as bl_load_cell, its capacitance on
* BL and BLB. Against whole cells the loads move the bit-line and word-line times by at most
* 2.2% (run 2026-12-24-wlvm-trim).
xdummy0 bl blb vss vdd vss bl_load_cell
xr1 bl blb wl1 vdd vss bl_load_cell
xr2 bl blb wl2 vdd vss bl_load_cell
xr3 bl blb wl3 vdd vss bl_load_cell
xr4 bl blb vss vdd vss bl_load_cell
xr5 bl blb vss vdd vss bl_load_cell
xr6 bl blb vss vdd vss bl_load_cell
xr7 bl blb vss vdd vss bl_load_cell
xr8 bl blb vss vdd vss bl_load_cell
xr9 bl blb vss vdd vss bl_load_cell
xr10 bl blb vss vdd vss bl_load_cell
xr11 bl blb vss vdd vss bl_load_cell
xr12 bl blb vss vdd vss bl_load_cell
xr13 bl blb vss vdd vss bl_load_cell
xr14 bl blb vss vdd vss bl_load_cell
xr15 bl blb vss vdd vss bl_load_cell
xdummy1 bl blb vss vdd vss bl_load_cell

* columns 1 to 15 of row 0
* These columns are idle during the search. Their bit lines are held at VDD instead of being
* precharged and left floating, which is close enough for the load they put on WL0. Each is
* carried as wl_load_cell, its capacitance on the word line.
xc1 vdd vdd wl0 vdd vss wl_load_cell
xc2 vdd vdd wl0 vdd vss wl_load_cell
xc3 vdd vdd wl0 vdd vss wl_load_cell
xc4 vdd vdd wl0 vdd vss wl_load_cell
xc5 vdd vdd wl0 vdd vss wl_load_cell
xc6 vdd vdd wl0 vdd vss wl_load_cell
xc7 vdd vdd wl0 vdd vss wl_load_cell
xc8 vdd vdd wl0 vdd vss wl_load_cell
xc9 vdd vdd wl0 vdd vss wl_load_cell
xc10 vdd vdd wl0 vdd vss wl_load_cell
xc11 vdd vdd wl0 vdd vss wl_load_cell
xc12 vdd vdd wl0 vdd vss wl_load_cell
xc13 vdd vdd wl0 vdd vss wl_load_cell
xc14 vdd vdd wl0 vdd vss wl_load_cell
xc15 vdd vdd wl0 vdd vss wl_load_cell

* dummy columns of row 0
xdummyleft vdd vdd wl0 vdd vss wl_load_cell
xdummyright vdd vdd wl0 vdd vss wl_load_cell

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
vss vss 0 0

* search parameters
* start is the state of the cell under test before the write (0 or 1), write_pulse the WLEN
* width of the write and read_pulse that of the read-back. The read at sf and 1.2 V takes
* 0.70 ns from WLEN to Q, so the 1 ns read window leaves 0.3 ns for mismatch (run
* 2026-12-24-wlvm-trim). The control script lowers VDD_WL through the source vdrop.
.param start=0 write_pulse=0.5n read_pulse=1n
.param edge=50p write_rise=0.25n hold=0.3n precharge=0.4n setup=0.15n latch=0.2n
.param write_fall={write_rise + write_pulse}
.param restore={write_fall + hold}
.param read_rise={restore + precharge + setup}
.param read_fall={read_rise + read_pulse}

* phases
* Every step is a fresh transient whose operating point holds the cell under test at start,
* with the bit lines precharged and VDD_WL already lowered, so each write begins from the
* restored state. The write cycle has WLEN high for write_pulse. When the word line is low
* again, PRE_B falls, WE falls and VDD_WL is restored, all on one edge to keep the breakpoints
* few. The read cycle follows at nominal supply, and Q is sampled once the latch holds it.
vpre pre_b 0 pwl(0 0 0.1n 0 {0.1n + edge} {vdd} {restore} {vdd} {restore + edge} 0 {restore + precharge} 0
+ {restore + precharge + edge} {vdd})
vwlen wlen 0 pwl(0 0 {write_rise} 0 {write_rise + edge} {vdd} {write_fall} {vdd} {write_fall + edge} 0
+ {read_rise} 0 {read_rise + edge} {vdd} {read_fall} {vdd} {read_fall + edge} 0)
vwe we 0 pwl(0 {vdd} {restore} {vdd} {restore + edge} 0)
vd d 0 {(1 - start) * vdd}

* word-line supply
* VDD_WL is VDD less v(drop) until the restore edge. vdrop is a DC source, so each step alters
* it without re-reading the deck.
vwindow window 0 pwl(0 1 {restore} 1 {restore + edge} 0)
vdrop drop 0 0
bvdd_wl vdd_wl 0 v = {vdd} - v(drop) * v(window)

* sample times
* The control script reads the times at which the cell and Q are sampled from these nodes, so
* they follow the pulses.
vbefore before 0 {write_rise}
vsample sample 0 {read_fall + latch}

* initial state
.ic v(xcut.q)={start * vdd} v(xcut.qb)={(1 - start) * vdd}

.save v(xcut.q) v(q) v(before) v(sample)

* search
* Each step is a fresh transient of the two cycles, VDD_WL lowered by 10 mV more than the
* last. A transition ends at the first step whose read-back is on the wrong side of VDD/2, or
* at VDD_WL = 0. One line per step goes to wlvm_steps.txt for the post script, with the cell's
* own node at the sample time beside Q. The counters live in the const plot, so every
* transient's plot is destroyed once its values are read.
.control
let supply = @vdd[dc]
let last = floor(supply / 0.01 + 0.5)
echo "transition step vdd_wl restored stored q" > wlvm_steps.txt
let transition = 0
while transition lt 2
  alterparam start = $&transition
  reset
  op
  let before = v(before)
  let sample = v(sample)
  let stop = v(sample) + 50p
  set before = $&before
  set sample = $&sample
  set stop = $&stop
  setplot const
  destroy all
  let step = 0
  let searching = 1
  while searching
    let level = supply - step * 0.01
    let drop = step * 0.01
    alter vdrop dc = $&drop
    tran 5p $stop 0 50p
    meas tran restored find v(xcut.q) at=$before > /dev/null
    meas tran stored find v(xcut.q) at=$sample > /dev/null
    meas tran readback find v(q) at=$sample > /dev/null
    echo "$&transition $&step $&level $&restored $&stored $&readback" >> wlvm_steps.txt
    set readback = $&readback
    setplot const
    destroy all
    let readback = $readback
    let written = (readback gt supply / 2) eq (transition eq 0)
    let step = step + 1
    if step gt last
      let searching = 0
    end
    if written eq 0
      let searching = 0
    end
  end
  if transition eq 0
    echo "steps_0to1 = $&step"
  else
    echo "steps_1to0 = $&step"
  end
  let transition = transition + 1
end
.endc

.end
