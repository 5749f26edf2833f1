word-line load of one row: 16 bitcells, two dummy columns and three straps, from the extracted cells
.lib cornerMOSlv.lib mos_sf
.include ../../extracted/sram_bitcell.spice
.include ../../extracted/sram_strap.spice
.param vdd=1.2
vdd vdd 0 {vdd}
vss vss 0 0
vwl wl 0 pwl(0 0 100p 0 300p {vdd})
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
xs0 wl vdd vss sram_strap
xs1 wl vdd vss sram_strap
xs2 wl vdd vss sram_strap
.control
set num_threads=1
tran 1p 1n
meas tran charge integ i(vwl) from=50p to=900p
let cwl = -charge/1.2
print cwl
.endc
.end
