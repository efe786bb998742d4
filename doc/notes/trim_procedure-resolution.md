# Oscillator code picked from a tied counter reading

## What was seen

At tt, 27 C and 0.80 V, the first `make trim-procedure` run read 49 at ftrim 2 and 51 at ftrim 3 with window 10 at 2 MHz (schematic). Both lie one count from the 50 of 10 MHz, so the procedure took the lower code, 2 (9.63 MHz), where the osc_trim search picks 3 (10.33 MHz).

## Cause

One count of a 5 us window is 0.2 MHz, while the two codes around 10 MHz lie 0.37 and 0.33 MHz from it. With the reading's own one-count uncertainty, a 5 us window cannot tell the nearer code when the two distances differ by less than about two counts.

## Fix

The procedure reads the two codes either side of 50 a second time with window 80 (40 us), where one count is 25 kHz and 10 MHz gives 400. The first pass over all eight codes keeps its short window, so the whole oscillator step stays below 0.2 ms of stimulus.
