# Cold start that never arrives

## What was seen

The stretch case at 0.55 V never asserts pg, and the startup bench ran its whole 320 us record every time: 11 min 13 s at tt (`signoff sim signoff/siccoldstart.toml startup --corner tt --at vdd=0.55`, schematic chain), while vout stayed near 1.2 mV. A first stall stop, which counted 200 rising edges of ph2, did not shorten the run. At ss 0 C the same case still ran for 12.5 minutes with the extracted chain, over the 10 minute budget of one run.

## Cause

The first transient stopped only on a valid pg edge, so the bench's 20 us chunks, and with them the stall check, began only after pg. At ss 0 C and 0.55 V the pump clock also stops after a few microseconds, so no ph2 edges were left to count.

## Fix

The first transient also stops after 20 us, so the stall check runs from the start. The stall is counted over 200 cycles of the ring's 10 MHz trim target (20 us), whether or not the pump clock runs. A start whose vout rises less than 1 mV over that window ends there and prints vout_end_v and t_stall_us but no t_pg_us, so the row fails for want of a figure. The 0.55 V case now ends at 40 us and takes about 2.5 minutes at tt and 3.5 minutes at ss. The 0.70 V cases give the same figures as before (t_pg_us 10.971 at tt on the schematic chain).
