# Level shifter duty cycle

## What was seen

At 20 MHz and ss 0 C with vin 0.70 V, clk_out stayed high for 62 to 63 % of the period with vddio at 1.62 V and 1.98 V, against a duty budget of 40 to 60 % (schematic, test mux and level shifter with 2 pF on clk_out, clk_mon at 54 %).

## Cause

The latch nodes fall through the wide input nfets but rise only through the long, weak pfet_01v8 pull-ups, which must stay weak so that 0.70 V on an nfet gate can overpower a pull-up driven from 1.98 V. The output inverter, with its trip near mid-supply, waits for the slow rise, so the high phase of clk_out grows.

## Fix

The output inverter is skewed to a low trip (pfet 1.5 um, nfet 2 um), so it answers early in the slow rise. The duty is now 54 % at 1.98 V and 51 % at 1.62 V (ss 0 C 0.70 V), 46 % at ff 70 C 1.00 V and tt 70 C 1.00 V, with clk_mon at 51 to 54 % (schematic, same bench). The shifter still switches with vin at 0.65 V at ss 0 C, so the input side keeps 50 mV of margin below the specified range.
