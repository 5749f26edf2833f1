hold butterfly of sram_bitcell with the word line at VSS and both bit lines at VDD
vwl wl 0 0
.include butterfly.inc
.end
