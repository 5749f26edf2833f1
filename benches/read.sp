read butterfly of sram_bitcell with the word line and both bit lines at VDD
vwl wl 0 {vdd}
.include butterfly.inc
.end
