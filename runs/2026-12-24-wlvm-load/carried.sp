extracted row driver into the cell under test and 17 far cells carried as their access devices, at sf
.lib cornerMOSlv.lib mos_sf
.include cells.spice
.include wl_load.spice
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
xd0 vdd vdd wl vdd vss wl_load_cell
xd1 vdd vdd wl vdd vss wl_load_cell

* straps
xs0 wl vdd vss sram_strap
xs1 wl vdd vss sram_strap
xs2 wl vdd vss sram_strap

* states
.ic v(xc0.q)={state * vdd} v(xc0.qb)={(1 - state) * vdd}

.end
