# Ring held at its equilibrium in the regulation bench

## What was seen

At ff 0 C with 1.00 V and no load, the regulation bench ran the full 200 us record with no pg edge. vout fell from 1.60 V to 0.833 V, drawn down by the detector alone (`make crossings`, regulation_high, schematic). pg stayed low and the ring's run signal stayed high, but clk_int never moved.

## Cause

The bench starts from an operating point with vin present. Every ring node (r0 to r4) settled there at 0.577 V, the balanced equilibrium that every ring has, with the bias running. That point is unstable, but the transient starts exactly on it and nothing in the simulation disturbs it, so the ring never started. In silicon, noise starts the ring within a few stage delays. At the other corners the operating point was slightly off balance and the ring started, at ff 70 C 1.00 V only after about 1.6 us.

## Fix

The bench holds r0 at 0 V in the operating point (an `.ic` on xcs.xosc.r0) and releases it at the start of the transient, so the ring runs from the first nanosecond in every mode of benches/regulation.py. The circuit is unchanged. At ff 0 C 1.00 V with no load the first steps then lift vout from 1.60 V to 1.77 V and pg rises (scratch transient of the same deck, schematic). The case is kept as the project rows regulation_ff_cold_min and regulation_ff_cold_max in signoff/siccoldstart.toml.
