WLVM search on a column slice with one cell on WL0 and a 5 ns write: the cell under test written through the row driver at a lowered VDD_WL and read back, both transitions

* cell under test
* Mismatch draws follow netlist order, so the cell under test is the first instance of the
* deck and keeps its draws whatever the rest of the slice holds. It stays one plain instance,
* so that later measurements in the same run see the same cell.
xcut bl blb wl0 vdd vss sram_bitcell

* column
xcol bl blb d we wlen pre_b q vdd vss sram_column

* rows 1 to 15 and the dummy rows
xdummy0 bl blb vss vdd vss sram_bitcell
xr1 bl blb wl1 vdd vss sram_bitcell
xr2 bl blb wl2 vdd vss sram_bitcell
xr3 bl blb wl3 vdd vss sram_bitcell
xr4 bl blb vss vdd vss sram_bitcell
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

* row 0 reduced to one cell
* This deck differs from the wlvm bench in two places. The rest of row 0 (columns 1 to 15, the
* two dummy columns and the three straps) is replaced by one 5 fF capacitor on WL0, and the
* write pulse is 5 ns in place of 0.5 ns, so the read-back cycle and the transient end 4.5 ns
* later in the search below.
cwl0 wl0 vss 5f

* row driver, row 0 selected
xdrv vdd vss vss vss vdd wlen wl0 wl1 wl2 wl3 vdd vdd_wl vss sram_wldriver

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* search parameters
* start is the state of the cell under test before the write (0 or 1) and write_pulse the WLEN
* width of the write. The control script lowers VDD_WL through the source vdrop.
.param start=0 write_pulse=5n
.param read_start={1n + write_pulse}

* phases
* Every step is a fresh transient whose operating point holds the cell under test at start, so
* each write begins from the restored state. Cycle 1 writes the complement with write_pulse and
* cycle 2 reads the cell back with a 1.3 ns WLEN pulse. Each cycle has PRE_B low for its first
* 0.5 ns and WLEN rising 0.6 ns in.
vpre pre_b 0 pwl(0 0 0.5n 0 0.55n {vdd} {read_start} {vdd} {read_start + 50p} 0 {read_start + 0.5n} 0
+ {read_start + 0.55n} {vdd})
vwlen wlen 0 pwl(0 0 0.6n 0 0.65n {vdd} {0.6n + write_pulse} {vdd} {0.65n + write_pulse} 0
+ {read_start + 0.6n} 0 {read_start + 0.65n} {vdd} {read_start + 1.9n} {vdd} {read_start + 1.95n} 0)
vwe we 0 pwl(0 {vdd} {read_start + 0.2n} {vdd} {read_start + 0.25n} 0)
vd d 0 {(1 - start) * vdd}

* word-line supply
* VDD_WL drops by v(drop) during cycle 1's precharge and is back before cycle 2, once WL0 is low
* again. vdrop is a DC source, so each step alters it without re-reading the deck.
vwindow window 0 pwl(0 0 0.1n 0 0.2n 1 {0.9n + write_pulse} 1 {1n + write_pulse} 0)
vdrop drop 0 0
bvdd_wl vdd_wl 0 v = {vdd} - v(drop) * v(window)

* initial state
.ic v(xcut.q)={start * vdd} v(xcut.qb)={(1 - start) * vdd}

.save v(xcut.q) v(q)

* search
* Each step is a fresh transient of the two cycles, VDD_WL lowered by 10 mV more than the
* last. A transition ends at the first step whose read-back is on the wrong side of VDD/2, or
* at VDD_WL = 0. One line per step goes to wlvm_steps.txt for the post script. The counters
* live in the const plot, so every transient's plot is destroyed once its two values are read.
.control
let supply = @vdd[dc]
let last = floor(supply / 0.01 + 0.5)
echo "transition step vdd_wl restored stored q" > wlvm_steps.txt
let transition = 0
while transition lt 2
  alterparam start = $&transition
  reset
  let step = 0
  let searching = 1
  while searching
    let level = supply - step * 0.01
    let drop = step * 0.01
    alter vdrop dc = $&drop
    tran 5p 8.25n 0 50p
    meas tran restored find v(xcut.q) at=0.5n > /dev/null
    meas tran stored find v(xcut.q) at=8.2n > /dev/null
    meas tran readback find v(q) at=8.2n > /dev/null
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
