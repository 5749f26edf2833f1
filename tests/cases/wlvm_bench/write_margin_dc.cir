DC write margin of one bitcell: the word line swept up against a bit line held low, both transitions
* template fields models (the path of cornerMOSlv.lib), corner, vdd and bitcell (netlist path)
.lib ${models} mos_${corner}
.temp 27
.param vdd=${vdd}
.include ${bitcell}

vdd vdd 0 {vdd}

* 0 to 1
* The cell holds 0 and BLB is held low, so a high enough word line writes a 1.
xup vdd 0 wlup vdd 0 sram_bitcell
vwlup wlup 0 0

* 1 to 0
xdown 0 vdd wldown vdd 0 sram_bitcell
vwldown wldown 0 0

* Each sweep starts from the nodeset state at WL = 0 and follows it up to the point where it
* vanishes, so the flip is taken on the way up only.
.nodeset v(xup.q)=0 v(xup.qb)={vdd} v(xdown.q)={vdd} v(xdown.qb)=0

.end
