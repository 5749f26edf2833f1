extracted row driver into one row of extracted cells, at nominal VDD_WL and 300 mV below
.lib cornerMOSlv.lib mos_sf
.include ../../extracted/sram_bitcell.spice
.include ../../extracted/sram_strap.spice
.include ../../extracted/sram_wldriver.spice
.param vdd=1.2 vwl=1.2
vdd vdd 0 {vdd}
vddwl vddwl 0 {vwl}
vss vss 0 0
vwlen wlen 0 pwl(0 0 0.2n 0 0.25n {vdd} 1.25n {vdd} 1.3n 0)
xdrv vdd 0 0 0 vdd wlen wl x1 x2 x3 vdd vddwl vss sram_wldriver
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
foreach v 1.2 0.9
alterparam vwl=$v
reset
tran 1p 2n
meas tran d50 trig v(wlen) val=0.6 rise=1 targ v(wl) val={$v/2} rise=1
meas tran tr trig v(wl) val={$v*0.1} rise=1 targ v(wl) val={$v*0.9} rise=1
meas tran tf trig v(wl) val={$v*0.9} fall=1 targ v(wl) val={$v*0.1} fall=1
end
.endc
.end
