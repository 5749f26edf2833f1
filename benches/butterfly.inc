* Both halves of the butterfly come from one instance, so that under mismatch both lobes
* belong to one sample. The swept source reaches each storage node through a resistor that
* alter switches between 1 mOhm (forcing) and 1 TOhm (open).
xcell bl blb wl vdd vss sram_bitcell
vdd vdd 0 {vdd}
vss vss 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}

* sweep from 0 to 1 of the supply
vsweep sweep 0 0
bforce force 0 v={vdd}*v(sweep)
rq force xcell.q 1e-3
rqb force xcell.qb 1e12

.control
set wr_singlescale
set wr_vecnames
dc vsweep 0 1 0.0025
wrdata vtc_q.txt v(xcell.q) v(xcell.qb)
alter rq 1e12
alter rqb 1e-3
dc vsweep 0 1 0.0025
wrdata vtc_qb.txt v(xcell.qb) v(xcell.q)
.endc
