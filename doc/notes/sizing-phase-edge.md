# Phase edge in the sizing bench

## What was seen

`make sizing` reported that a phase took 74 ns from 10 % to 90 % of its swing at ss, 0 C and 0.70 V on the extracted chain, ten times the edge budget. A waveform of the same run (benches/design/sizing_ss.sp with ph1 and ph2 written out, 24-stage extracted chain) shows real ph1 rises of 2.9 to 3.9 ns over eight edges.

## Cause

When ph2 rises, the low ph1 is lifted to about 0.17 V (24 % of its swing) through the chain and the coupling between the buses, and it settles back over about 50 ns. The bench took the first 10 % crossing of ph1 after the start of its window. Depending on where the window began, that crossing fell on this bump, and the bench then timed from the bump to the next real edge, about 74 ns later.

## Fix

The 10 % crossing is now taken after ph2 has fallen through half its swing, so it always belongs to the real edge. The bump itself stays and is seen by the non-overlap and conduction figures only through the 50 % crossings, which it does not reach.
