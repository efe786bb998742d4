# Dickson stage count

## What was seen

`make sizing` (schematic, ss 0 C 0.70 V, ring on its 27 C code 7, output held at 1.85 V) measured Vt 0.529 V, Cs 77.4 fF, C 3.79 pF, f 6.97 MHz and Vphi 0.703 V. From these the output equation asks for 20 stages, which give 2.05 uA, 24 % above the 1.65 uA requirement. Earlier runs of the same bench, with a first cut of the ring and with a frequency read before the ring's bias had settled (code 6, 6.68 MHz), asked for 22 and then for 20 stages with 20.1 % margin. The chain is built with 22 stages, for which the equation gives 2.26 uA (37 % margin) and the simulated chain delivers 4.11 uA.

## Cause

Near 20 stages the margin sits close to the 20 % bar, so a few millivolts of measured drop or a few percent of clock frequency move the answer between 20 and 22. The equation takes Vt as the peak drop of a diode in the running chain, which is its drop at the peak current, so it gives less current than the transistors do.

## Fix

The chain keeps 22 stages, the count that meets the bar with room for the spread of the drop and the clock. A step at ff 1.00 V depends on C and not on N, so the extra stages do not raise the regulated maximum (1.76 V at ff 70 C 1.00 V with no load, regulation bench in `signoff run`, schematic).

The bench now takes C as the two drawn 29 x 29 um units, with which the schematic chain and its former wire estimates give Cs 74.2 fF and C 3.81 pF. `make sizing` now runs on the extracted chain, at ss and at ss_caplow, and its figures are in doc/notes/dickson-layout.md.
