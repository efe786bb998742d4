# Dickson stage count

## What was seen

`make sizing` (schematic, ss 0 C 0.70 V, ring on its 27 C code 6, output held at 1.85 V) measured Vt 0.529 V, Cs 77.4 fF, C 3.79 pF, f 6.68 MHz and Vphi 0.703 V. From these the output equation asks for 20 stages, which give 1.98 uA, 20.1 % above the 1.65 uA requirement. An earlier run of the same bench with a first cut of the ring measured Vt 0.531 V and asked for 22 stages. The chain is built with 22 stages, for which the equation gives 2.18 uA (32 % margin) and the simulated chain delivers 4.08 uA.

## Cause

At 20 stages the margin sits on the 20 % bar, so a 2 mV change of the measured drop moves the answer between 20 and 22. The equation takes Vt as the peak drop of a diode in the running chain, which is its drop at the peak current, so it gives less current than the transistors do.

## Fix

The chain keeps 22 stages, the count that meets the bar with room for the drop's spread. A step at ff 1.00 V depends on C and not on N, so the extra stages do not raise the regulated maximum (1.76 V at ff 70 C 1.00 V with no load, regulation bench, schematic).
