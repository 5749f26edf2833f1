first write and read of the extracted sram16x16 through its pins
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.include macro.spice

* macro, VDD_WL on VDD
xmacro a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 we pre_b wlen
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vdd vss sram16x16

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* phases, 3 ns a cycle
* PRE_B is low from 0 to 0.6 ns and WLEN high from 0.75 to 2.35 ns (50% points, 50 ps edges).
* plan.sp moves A, WE and D 0.2 ns into each cycle, inside the precharge.
vpre pre_b 0 pulse(0 {vdd} 0.575n 50p 50p 2.35n 3n)
vwlen wlen 0 pulse(0 {vdd} 0.725n 50p 50p 1.55n 3n)

* address, data, initial states and saved vectors
.include plan.sp
.end
