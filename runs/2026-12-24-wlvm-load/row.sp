extracted row driver into the whole row of extracted cells, at sf
.lib cornerMOSlv.lib mos_sf
.include cells.spice
.param vdd=1.2 vwl=1.2 state=0
vdd vdd 0 {vdd}
vddwl vddwl 0 {vwl}
vss vss 0 0
vwlen wlen 0 pwl(0 0 0.2n 0 0.25n {vdd} 1.25n {vdd} 1.3n 0)

* driver
* vsense carries the row's charge, so the load can be read as a capacitance
xdrv vdd 0 0 0 vdd wlen out x1 x2 x3 vdd vddwl vss sram_wldriver
vsense out wl 0

* row, the cell under test as column 0
xc0 vdd vdd wl vdd vss sram_bitcell
xc1 vdd vdd wl vdd vss sram_bitcell
xc2 vdd vdd wl vdd vss sram_bitcell
xc3 vdd vdd wl vdd vss sram_bitcell
xc4 vdd vdd wl vdd vss sram_bitcell
xc5 vdd vdd wl vdd vss sram_bitcell
xc6 vdd vdd wl vdd vss sram_bitcell
xc7 vdd vdd wl vdd vss sram_bitcell
xc8 vdd vdd wl vdd vss sram_bitcell
xc9 vdd vdd wl vdd vss sram_bitcell
xc10 vdd vdd wl vdd vss sram_bitcell
xc11 vdd vdd wl vdd vss sram_bitcell
xc12 vdd vdd wl vdd vss sram_bitcell
xc13 vdd vdd wl vdd vss sram_bitcell
xc14 vdd vdd wl vdd vss sram_bitcell
xc15 vdd vdd wl vdd vss sram_bitcell
xd0 vdd vdd wl vdd vss sram_bitcell
xd1 vdd vdd wl vdd vss sram_bitcell

* straps
xs0 wl vdd vss sram_strap
xs1 wl vdd vss sram_strap
xs2 wl vdd vss sram_strap

* states
.ic v(xc0.q)={state * vdd} v(xc0.qb)={(1 - state) * vdd}
.ic v(xc1.q)={state * vdd} v(xc1.qb)={(1 - state) * vdd}
.ic v(xc2.q)={state * vdd} v(xc2.qb)={(1 - state) * vdd}
.ic v(xc3.q)={state * vdd} v(xc3.qb)={(1 - state) * vdd}
.ic v(xc4.q)={state * vdd} v(xc4.qb)={(1 - state) * vdd}
.ic v(xc5.q)={state * vdd} v(xc5.qb)={(1 - state) * vdd}
.ic v(xc6.q)={state * vdd} v(xc6.qb)={(1 - state) * vdd}
.ic v(xc7.q)={state * vdd} v(xc7.qb)={(1 - state) * vdd}
.ic v(xc8.q)={state * vdd} v(xc8.qb)={(1 - state) * vdd}
.ic v(xc9.q)={state * vdd} v(xc9.qb)={(1 - state) * vdd}
.ic v(xc10.q)={state * vdd} v(xc10.qb)={(1 - state) * vdd}
.ic v(xc11.q)={state * vdd} v(xc11.qb)={(1 - state) * vdd}
.ic v(xc12.q)={state * vdd} v(xc12.qb)={(1 - state) * vdd}
.ic v(xc13.q)={state * vdd} v(xc13.qb)={(1 - state) * vdd}
.ic v(xc14.q)={state * vdd} v(xc14.qb)={(1 - state) * vdd}
.ic v(xc15.q)={state * vdd} v(xc15.qb)={(1 - state) * vdd}
.ic v(xd0.q)={state * vdd} v(xd0.qb)={(1 - state) * vdd}
.ic v(xd1.q)={state * vdd} v(xd1.qb)={(1 - state) * vdd}

.end
