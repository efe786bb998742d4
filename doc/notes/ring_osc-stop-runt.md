# Ring oscillator runt at stop

## What was seen

When pg rose while the last ring node (r4) was high, the loop NAND forced r0 high early and clk_int showed a high phase of 23 ns against a normal 57 to 67 ns (schematic, benches/design/ring_osc_restart.sp at ff 0 C 1.00 V, code 2).

## Cause

The NAND's run input acted at once. With r4 high, r0 is low, so a falling run cut the low phase of r0 short.

## Fix

run now comes from a small latch (run = runr + r4 * run). A falling runr passes only after r4 has fallen, when r0 is already high, so the ring stops at the end of a normal phase with clk_int low. A rising runr passes at once, so the restart keeps its delay. After the latch, no half period at stop or restart is shorter than a normal one at tt 27 C 0.80 V, ss 0 C 0.70 V, ff 70 C 1.00 V and ff 0 C 1.00 V (schematic, same deck, each corner with its 27 C code).
