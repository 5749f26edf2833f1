butterfly of the schematic bitcell through the sign-off sweeps
* template fields: models, corner, vdd, wl (V), bench (folder of butterfly.inc)
.lib ${models} mos_${corner}
.temp 27
.param vdd=${vdd}
.include sram_bitcell.spice
vwl wl 0 ${wl}
.include ${bench}/butterfly.inc
.end
