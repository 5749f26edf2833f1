# Synthetic runs of the decoder bench at VDD = VDD_WL = 1.08 V, on the bench's schedule: 1.5 ns
# a period, WLEN high from 0.3 to 1.0 ns into it, A changing 0.1 ns after WLEN falls, 50 ps edges. Unless
# a case says otherwise, the addressed word line rises to VDD_WL 80 ps after WLEN, falls 0.1 ns
# after WLEN falls, and every other word line stays at 0.
#
#   peak      [address, top of the addressed word line as a fraction of VDD_WL]
#   delay_ps  [address, WLEN's half-way point to the addressed word line's in ps]
#   stray     [address, row, top of another word line in that address's period, fraction of VDD]
#   late_ns   [address, how much later than usual the addressed word line falls, in ns]
#   a_level   [address, bit, level of that address bit through its period, fraction of VDD]
#   no_pulse  addresses whose WLEN pulse is left out
#   wrong     the addresses that must come out wrong, when the case gives figures
#   wl_delay_ps, wl_delay_row  the worst delay and its address, where the case checks them
#   error     a piece of the message, when the post script must fail

[[case]]
name = "nominal"
wrong = []
wl_delay_ps = 80

[[case]]
name = "addressed_just_under_90"
peak = [[5, 0.899]]
wrong = [5]

[[case]]
name = "addressed_just_over_90"
peak = [[5, 0.901]]
wrong = []

[[case]]
name = "other_just_over_10"
stray = [[9, 2, 0.101]]
wrong = [9]

[[case]]
name = "other_just_under_10"
stray = [[9, 2, 0.099]]
wrong = []

[[case]]
name = "two_rows_high"
stray = [[6, 7, 1.0]]
wrong = [6]
wl_delay_ps = 80

[[case]]
name = "slower_first"
delay_ps = [[3, 120], [11, 95]]
wrong = []
wl_delay_ps = 120
wl_delay_row = 3

[[case]]
name = "slower_last"
delay_ps = [[3, 95], [11, 120]]
wrong = []
wl_delay_ps = 120
wl_delay_row = 11

# WL3 is still high when WLEN rises for address 4, so both addresses are wrong
[[case]]
name = "slow_fall"
late_ns = [[3, 0.9]]
wrong = [3, 4]

# WL15 has not fallen when the run ends
[[case]]
name = "last_row_held"
late_ns = [[15, 1.2]]
wrong = [15]

[[case]]
name = "never_rises"
peak = [[9, 0.0]]
wrong = [9]
error = "does not rise through half of VDD_WL after WLEN for address 9"

[[case]]
name = "missing_pulse"
no_pulse = [4]
error = "no WLEN pulse for address 4"

[[case]]
name = "address_bit_midway"
a_level = [[5, 2, 0.5]]
error = "A2 is at 0.540 V"

[[case]]
name = "address_bit_stuck"
a_level = [[1, 0, 0.0]]
error = "address 0 has two WLEN pulses"
