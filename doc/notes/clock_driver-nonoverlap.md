# Clock driver non-overlap across corners

## What was seen

The non-overlap between the two phases (half-swing crossings, chain of 18 or 22 stages as load, benches/design/sizing_ss.sp with an ideal 6 MHz clock, and a fast-corner copy of it that is not kept, schematic) scales far more than the gate delays of a typical corner would suggest.

| non-overlap loop | ss 0 C 0.70 V | ff 70 C 1.00 V |
|---|---|---|
| NOR latch, feedback from the loaded phases | 11.8 ns | not run |
| NOR latch, feedback two inverters before the phases | 9.0 ns | 0.8 ns |
| NOR latch, RC delay on the latch outputs | 21.5 ns | 2.4 ns |
| NAND latch, RC delay on the latch outputs (current) | 19.9 ns | 3.7 ns |

The limits are at most 8 ns at ss and at least 2 ns at ff, so the ratio must stay below 4. Every loop tried gives a ratio between 5 and 11.

## Cause

At ss and 0 C, pfet_01v8_lvt has a threshold near 0.6 V, so every pull-up in the loop runs near weak inversion at 0.70 V and each rising edge is several times slower than at ff. The NAND latch input is also driven from an RC network, and at ss the NAND trips close to the supply, so the RC needs about two time constants instead of one.

## Fix

Not fixed. The current loop keeps the ff non-overlap above 2 ns, which protects against shoot-through and back-flow. With an ideal 6 MHz clock it left a conduction window of 76 % of the half period at ss. With the ring in the chain (`make sizing`, 6.97 MHz at ss 0 C 0.70 V) the non-overlap is 19.7 ns and the window 72.5 %, below the 75 % budget, although the chain still delivers 4.11 uA at 1.85 V against the 1.65 uA it needs. Candidates are a delay element whose delay falls with supply and temperature, such as a current-starved inverter biased from the oscillator's reference, or a loop that senses both phases below a fixed fraction of vin instead of at logic thresholds.
