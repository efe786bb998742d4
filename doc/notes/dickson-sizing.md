# Dickson stage count

## What was seen

`make sizing` (schematic, ss 0 C 0.70 V, ring on its 27 C code 7, output held at 1.85 V) measured Vt 0.529 V, Cs 77.4 fF, C 3.79 pF, f 6.97 MHz and Vphi 0.703 V. From these the output equation asks for 20 stages, which give 2.05 uA, 24 % above the 1.65 uA requirement. Earlier runs of the same bench, with a first cut of the ring and with a frequency read before the ring's bias had settled (code 6, 6.68 MHz), asked for 22 and then for 20 stages with 20.1 % margin. The chain was built with 22 stages, for which the equation gave 2.26 uA (37 % margin) and the simulated chain delivered 4.11 uA.

Once the extracted chain carried the deep n-well sidewall that Magic leaves out (see the note Deep n-well sidewall and MIM metal4 in the extracted chain), Cs rose from 80 fF to 112 fF, and the 22-stage chain's margin by the equation at ss_caplow fell to 14.3 % (`make sizing` on the extraction of the 22-stage drawing, with the metal4 strip: Cs 111.7 fF, C 3.005 pF, f 7.01 MHz, Vphi 0.715 V, Vt 0.527 V, 1.886 uA). The equation then asked for 24 stages.

## Cause

Near the bar the margin moves with a few millivolts of measured drop, a few percent of clock frequency, or a few femtofarads of node capacitance. The equation takes Vt as the peak drop of a diode in the running chain, which is its drop at the peak current, so it gives less current than the transistors do. The sidewall raised Cs by 40 %, which lowers both the coupled swing of each stage and the current for a given headroom.

## Fix

The chain has 24 stages of two 29 x 29 um MIM units. More stages raise the headroom at 1.85 V without touching C, so the step at ff 1.00 V, which depends on C and not on N, is unchanged. Larger units would raise C and with it that step, and a smaller island would take only a few femtofarads off Cs.

`make sizing` runs the bench on the extracted chain, with the deep n-well sidewall beside it, at ss and at ss_caplow, both at 0 C and 0.70 V with the ring on its 27 C code. The bench's reference capacitor is the MIM units of stage 1 as the schematic types them, so C is the kit's MIM model alone. The only wire loads added are those that spice/coldstart.spice still carries on the phases and stage nodes (the 55 fF route on each phase). Cs is measured at n11 with and without the sidewall.

| chain | corner | f | Vphi | Vt | C | Cs, extraction alone | Cs with the sidewall | equation, built stages | simulated at 1.85 V |
|---|---|---|---|---|---|---|---|---|---|
| 22 stages | ss | 6.92 MHz | 0.710 V | 0.527 V | 3.814 pF | 80.3 fF | 111.8 fF | 2.37 uA (43 %) | 4.03 uA |
| 22 stages | ss_caplow | 7.01 MHz | 0.715 V | 0.527 V | 3.005 pF | 80.3 fF | 111.7 fF | 1.89 uA (14 %) | 3.65 uA |
| 24 stages | ss | 6.92 MHz | 0.709 V | 0.523 V | 3.814 pF | 80.5 fF | 112.2 fF | 2.60 uA (58 %) | 4.02 uA |
| 24 stages | ss_caplow | 7.01 MHz | 0.714 V | 0.524 V | 3.005 pF | 80.4 fF | 112.1 fF | 2.07 uA (26 %) | 3.68 uA |

All rows are from the extracted layout with the metal4 strip. The ring runs on code 5 at ss and on code 1 at ss_caplow, where its low-resistance corner makes it faster at 27 C. With 24 stages the equation at ss_caplow asks for exactly 24, with a margin of 25.7 %.

With the kit's diode at the drawn area beside each island (doc/notes/dickson-junction.md, second fix), `make sizing` on the 24-stage extracted chain gives:

| chain | corner | f | Vphi | Vt | C | Cs, extraction alone | Cs with the diodes | equation, built stages | simulated at 1.85 V |
|---|---|---|---|---|---|---|---|---|---|
| 24 stages | ss | 6.92 MHz | 0.708 V | 0.522 V | 3.814 pF | 80.5 fF | 116.6 fF | 2.59 uA (57.0 %) | 4.01 uA |
| 24 stages | ss_caplow | 7.01 MHz | 0.713 V | 0.522 V | 3.005 pF | 80.4 fF | 116.6 fF | 2.08 uA (26.1 %) | 3.67 uA |

The margin at ss_caplow stays above 20 %, and the equation still asks for 24 stages there. The non-overlap is 19.6 and 16.0 ns, the conduction window 72.9 and 77.6 % and the phase edge 3.6 and 3.9 ns (ss and ss_caplow).
