# Cold-start model, first cut

## What was seen

The first cut of the model asserted pg 7.39 us after the step at tt 27 C 0.70 V, against 11.07 us on the transistors with the extracted chain (`signoff sim signoff/siccoldstart.toml model --corner tt`), 33 % early. A trace of the transistor cold start with its stage nodes saved showed two differences. The pump clock ran for a few cycles during the input ramp, then stopped from 2.1 to 2.8 us, and only then ran steadily. The high level of ph1 sagged to about 0.66 V between edges, although its peak reached 0.70 V and its low level dipped to -0.03 V.

## Cause

The model took the ring's start from the first full-swing cycle (0.97 us after the step), which falls in the burst during the ramp, not in the steady run that follows the pause while the ring bias settles. It also took Vphi as the peak-to-peak swing of ph1 (0.744 V), which counts the overshoot at each edge that couples through the chain from the other phase.

## Fix

The ring's start is the first edge of the first run of 20 edges with no gap longer than three periods (1.77 us after the step at tt, ring and test mux alone). Vphi is the median high level less the median low level of ph1 on an even time grid (0.672 V at tt). With both, the model gives 10.70 us at tt, 3.3 % from the transistors. The model's stepping and diode law were not changed.
