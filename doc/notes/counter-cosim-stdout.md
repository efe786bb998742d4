# Counter co-simulation upset by a redirected stdout

## What was seen

With the stand-in ring of tests/cases/counter_cells.spice (an ideal 10 MHz clock), the counter bench read code 48 against 50 clk_out edges inside the gate when run under pytest, and ready never rose when the same script ran with its stdout sent to a file. Run from a terminal or into a pipe, it read 50.

## Cause

The bench sent file descriptor 1 to a file around the transient, to catch what Icarus prints there (a vvp file that it cannot open). The co-simulation's result changed with that redirection and with the kind of file behind stdout. The mechanism inside the ivlng shim was not traced.

## Fix

stdout is left alone. A vvp file that Icarus cannot open still fails the run, because the co-simulator then reports no ports and the log reads "mismatched XSPICE/co-simulator input counts", which the bench treats as a failure. The stand-in test now runs under pytest and reads 50 and 50 in both slots, and the transistor benches were rerun without the redirection.
