# Counter handshake lost in short windows

## What was seen

The counter testbench (tb/osc_counter_tb.sv, `python3 benches/logic.py`, RTL in Icarus) gave 59 failures in 1,797 measurements with the first RTL, every one a measurement whose ready never came. All were at the 10 MHz tclk, in windows of 1 to 3 tclk cycles, out of 16 phases for each window: 23 at clk_out 2 MHz (windows 1 to 3), 12 at 3.3 MHz (windows 1 and 2), 15 at 5 MHz, 5 at 7.7 MHz and 4 at 12.5 MHz (window 1). The counter then stayed in its drain state until rst_n, so the tester would have read nothing.

## Cause

The gate crossed into the clk_out domain as a level, and the clk_out side sent it back as busy, also a level. The tclk side waited for busy to rise and then fall. Two pulses could be lost:

- a window shorter than one clk_out period (100 ns against 200 to 500 ns) could fall between two clk_out edges, so busy never rose;
- busy was high for as many clk_out cycles as the window held, one cycle of 80 ns at 12.5 MHz, which a 100 ns tclk can miss.

## Fix

The window is now a two-bit Gray phase in the tclk domain (00, 01, 11, 10), which steps once as the window opens and once as it closes, and the gate is its parity. The clk_out side synchronises the phase in two flops and echoes the phase it has seen back into tclk through two more. The tclk side takes the code when the echo equals its own closed phase, so it waits for the clk_out side to have seen the close whatever the window's length, and never on a pulse. A window that opened and closed between two clk_out edges is seen as a jump from one closed phase to the next, which sets the count to zero. Only one bit of the phase changes at a time on the way in. Both bits of the echo change together only after such a skipped window, and a torn sample then reads as an open phase, which the drain state never takes.

The ports, the window of exactly `window` tclk cycles, and the behaviour without clk_out (ready stays low until rst_n) are unchanged. After the fix the same testbench gives `failures = 0` and the reset test `reset_unknowns = 0`.

## Exact count

The testbench first allowed one count of error on every measurement, so a counter that counted from one (two loaded on the first edge of a window) failed only 9 of the 1,797 measurements, those with a clk_out edge at the same instant as a tclk edge. The phase steps on a rising tclk edge and phase_meta samples it on a rising clk_out edge, so only a clk_out edge close to the opening or closing tclk edge can fall either side of the window in silicon. At the flow's slow corner (sky130_fd_sc_hd__dfrtp_1, ss 100 C 1.60 V) the phase flop's clock-to-output at light load and the synchroniser flop's setup and hold each stay below 1 ns. The testbench takes 2 ns on either side of the tclk edge as the aperture, which leaves about 1 ns for the skew between the two clock trees. It requires the exact edge count on every measurement with no rising clk_out edge in the aperture of its opening or closing edge, and allows one count on the others, which it counts apart. With the RTL, 114 of the 1,797 measurements have an edge in the aperture, and the testbench gives `failures = 0` (`python3 benches/logic.py`). The counter that counts from one fails 1,639 of them and is kept as the planted fault counter_starts_from_one.
