# Ring oscillator bias and mismatch

The ring is three current-steering stages, each followed by two inverters, with its stage currents copied from one matched beta multiplier. The figures below are schematic figures.

## Design

The bias core is a beta multiplier in weak inversion, I = n UT ln(8) / R. Its n diode nb (MNd, six units of 1.5/8 um) biases the n starve devices of every stage directly, six units each, so that the n stage current equals the core current. MNr (nine units) copies nb into a p diode pr (MPr, nine units of 1.5/6 um), and every stage repeats six of those p units, so that the p stage current is the same share of the same reference. Neither side follows the nfet-pfet balance of the corner. The core's own p mirror (MPd and MPm, sixteen units of 8/2 um each, W/L 64 in all) is wide so that it keeps its headroom at ss, 0 C and 0.70 V, and its ratio error enters the current divided by ln 8.

| group | devices | unit W/L (um) | area | threshold sigma |
|---|---|---|---|---|
| n diode, nb | MNd x6 | 1.5/8 | 72 um2 | 0.64 mV |
| pair, K = 8 | MNk x48 | 1.5/8 | 576 um2 | 0.23 mV |
| core p mirror | MPd x16, MPm x16 | 8/2 | 256 um2 each | 0.87 mV each |
| copy to the p side | MNr x9 | 1.5/8 | 108 um2 | 0.53 mV |
| p diode, pr | MPr x9 | 1.5/6 | 81 um2 | 1.54 mV |
| n starve, per stage | MNs x6 | 1.5/8 | 72 um2 | 0.64 mV |
| p starve, per stage | MPs x6 | 1.5/6 | 54 um2 | 1.89 mV |
| core resistor | R0..R16 | res_high_po 1/43 | 17 units | |

Each stage steers its two starve currents either to the ring node (MPi, MNi) or away to the opposite rail (MPx, MNx). The steering pairs are matched and their gates swing rail to rail, so the starve drains u and d stay at one voltage through a switch-over and the large starve devices never leave saturation. The dump gates are a NAND and a NOR with run, one gate later than the input, so a stopped ring draws only its bias. After the trip of its squaring inverter, MPsp and MNsp snap the ring node to its rail, so every ramp starts from a rail. MNu and MPt load u and d, which follow the ring node over the last part of its ramp. The period is then set by the charge that the node and those loads take to the trip, over the stage current.

The core resistor has 10 fixed units and 7 trim units of res_high_po (W 1 um, L 43 um). The nfet switches MNsw0..2, with their gates on ftrim, short 1, 2 and 4 trim units at the ground end, so the frequency rises with the code in steps of 6 to 10 %. Code 4 is the untrimmed code.

The start-up node ke follows the input step through its weak stacked pull-up (MPw0, MPw1). While ke is high, MNkick (0.42/4 um) pulls the core's p node pb down. Once nb has risen, MNsn pulls ke low and the kick ends, before the ring has run many cycles, so the ring approaches its settled frequency from below.

The stop and run latch is the released one. The loop NAND of stage 0 holds r0 high through its starved pull-up MPh0 while pg is high and tmode is low, and run follows a falling runr only while the NAND input (bb2) is low.

## Results

`signoff sim signoff/siccoldstart.toml osc_trim --corner tt --samples 20` (schematic, 20 fixed seeds, 27 C, 0.80 V):

| corner | untrimmed, code 4 | sigma / mean | ftrim codes | trimmed |
|---|---|---|---|---|
| tt | 9.74 to 11.08 MHz | 3.29 % | 2 to 4 | 9.67 to 10.31 MHz |

Nominal devices at 27 C and 0.80 V (osc_trim at tt, ss and ff with no samples, and the same search through scripts/bench.py at sf and fs):

| corner | untrimmed, code 4 | ftrim code | trimmed |
|---|---|---|---|
| tt | 10.39 MHz | 3 | 9.71 MHz |
| ss | 8.58 MHz | 6 | 9.75 MHz |
| ff | 12.53 MHz | 0 or 1 | 9.98 MHz at code 0 |
| sf | SF_F | SF_CODE | SF_T |
| fs | FS_F | FS_CODE | FS_T |

The untrimmed frequency spans 1.55 from fs to ff. Most of it is the core resistor: res_high_po moves by 14 % either way between its corners (325 +/- 45 ohm/sq), and the core current follows it (54 nA a diode unit at ss, 80 nA at ff).

Input steps and supply (benches/design/ring_osc_step.sp and scratch decks of the same ring with the test mux load, 0.5 ns steps, code 4 unless stated):

| corner | 0.55 V | 0.70 V | 0.80 V | 1.00 V |
|---|---|---|---|---|
| tt 27 C | 6.23 MHz, first cycle 14.8 us | 9.51 MHz | 10.36 MHz | 11.00 MHz |
| ss 0 C | no oscillation in 40 us | 6.42 MHz, first cycle 7.9 us | | |
| ff 70 C | 11.24 MHz | | 14.36 MHz | 14.83 MHz, peak after the start 1.06 of settled |
| sf 0 C | no oscillation in 40 us | | | |
| fs 0 C | four edges in 40 us | | | |

With the ring stopped (pg high from the step) the input draws 1.39 uA at tt, 27 C and 0.80 V. Running, the ring and its bias draw 5.3 uA there and 12 uA at ff, 70 C and 1.00 V, most of it the steered stage currents and the squaring inverters.

## Still open

- The untrimmed sigma is 3.29 % at tt against the 3 % budget. The p side dominates (MPr against the stage units, 1.5 mV).
- The corner spread of 1.55 is above the 1.40 budget, so ff needs code 0 or 1 and ss code 6 on nominal devices, and seeds at those corners can run out of codes.
- The ring does not start from 0.55 V at ss and sf, 0 C. There the n steering switches (L 0.35 um, Vgs near 0.54 V at the stage current) leave no headroom for the n starve devices, and the start-up kick is weak.

## Attempts on the way to this design

Each was a generated variant of the sheet in a scratch folder, stepped from 0 V to its input behind 10 ohm with the test mux load.

1. Starved stages with the starve devices at the rails, each node squared by one inverter, and the core diodes as stage references (16 p units of 5/3 um, 8 of them a stage). The node jumped from 0 to 0.48 V when its switch closed, because the starve drain u, charged to vin while idle, shared its charge with the node. The ring ran at 25 MHz at tt with the frequency set by charge sharing, not by the current.
2. The starve devices moved next to the ring node, switches at the rails. The stage ran at 1.1 MHz (tt) and 1.4 MHz with a separate p diode, because the source of a large starve device swung with its switch and its gate-source capacitance (about 300 fF a stage) moved both the ring node and the bias node pr by 30 to 50 mV.
3. Starve devices at the rails again, narrow long units (1.5/6 and 1.5/8 um) and a separate p diode. The node still jumped by 0.36 V. An idle starve device sits in triode, and its channel charge, not its junction, is what reaches the node.
4. Current steering as above, with the dump switches driven by the first squaring inverter. The dump turned off one slow edge before the ring switch turned on, u rose 0.2 V and the kick came back. The dump is now driven one gate later than the ring switch.
5. A pfet kick into nb enabled by a weak pull-down on its gate. At ss, 0 C, 0.70 V the gate followed the input up through the kick device's own capacitance and the ring never started (nb 35 mV after 20 us). The kick is now an nfet on pb whose gate follows the input.
6. MOS capacitors on the ring nodes (L 1 and L 0.35 um, nfet and pfet) to offset the resistor corner with the threshold: the spread stayed 1.54 to 1.60 whatever their size.
7. A capacitor on u alone, which u charges only as it follows the node: ss and ff came within 1.14, but sf and fs spread by 2.0 with the squaring inverters' trip, and at fs, 27 C the ring settled in a mode with three edges at 35.5 MHz. The snap devices remove that mode (the ring then held its fundamental with 1 and 2 ns time steps too), and u and d are now loaded alike.
8. MPrun's gate on the wide core node pb left run rising slowly at 0.55 V. It is on pr now, which did not bring the ss and sf starts at 0.55 V.

## The withdrawn design

A ring sized for matching was designed before this one and withdrawn. It met the mismatch rows at tt, ss and ff in osc_trim (schematic, 20 seeds at 27 C and 0.80 V):

| corner | untrimmed, code 4 | sigma / mean | ftrim codes | trimmed |
|---|---|---|---|---|
| tt | 11.40 to 11.97 MHz | 1.23 % | 1 to 2 | 9.80 to 10.13 MHz |
| ss | 9.27 to 9.75 MHz | 1.23 % | 5 | 9.71 to 10.19 MHz |
| ff | 10.70 to 11.83 MHz | 2.32 % | 2 to 3 | 9.58 to 10.40 MHz |

Its beta multiplier's diodes biased the starve devices directly: nb (six MNc units, 4/8 um) the n side and pb (twelve MPd units, 2/16 um) the p side, with three n and six p units in each of five starved inverter stages at L 0.5 um. The trim shorted 1, 2 and 4 units of the core resistor (10 fixed and 7 trim units of res_high_po, 1/58.5 um).

It was withdrawn because its bias overshot after a cold start. Several picofarads sat on pb, which the start-up kick pulled directly, and the bias settled over about 12 us with an overshoot to twice the final frequency at tt. At ff, 70 C and 0.70 V the pump clock ran at 31 MHz in the second microsecond after the ring started, 3.6 times its settled 8.6 MHz (whole circuit, extracted chain), and model_agreement at ff read 30.3 % (model 10.96 us, transistors 8.42 us) against the 15 % limit, with 8.4 % at tt. Weaker kicks (MNkick at L 2 to 8 um) left the overshoot near twice the settled frequency until the ring took 18 us to start at ss, 0 C, 0.70 V and did not start from 0.55 V there within 80 us. At ss it fell to 6.1 MHz at 0 C and 0.70 V, 61 % of its 27 C frequency, with 50 mV across the p starve devices, and at ff and 70 C it ran at 8.4 MHz at 0.70 V and 13.7 MHz at 1.00 V on its 27 C code.

Its own attempts, each a variant run at tt, ss and ff on nominal devices at 27 C and 0.80 V:

1. Ring inverters at L 1 um: sigma 1.6 % at tt, but 14 MHz on code 3 with the starve devices in triode.
2. Ring inverters at L 0.35 um (4/2 and 2/1 um): at ff the frequency fell with the code or stayed near 26 MHz, with every node between 0.2 and 0.7 V and both devices of a stage conducting the starve current together.
3. Short starve units (n 4/4, p 8/8 um): 25 to 30 MHz at code 0 with 5 stages, and with 7 to 15 stages or less current the ring at ff fell to 2 to 7 MHz. Unequal n and p currents (2 to 1) spread the corners by 1.8 or stalled ff.
4. Extra load on each node: gates to the rails widened the spread to 1.6, held-on MOS capacitors brought back the ff stall, and stacked L 0.35 devices made ff the slowest corner by 1.5.
5. Wider or more p devices moved the ss frequency at 0 C and 0.70 V by at most 30 % and widened the corner spread.

The ring released before both designs copied its current through single diodes of about 1 um2 (MNt, MNr, MPr) and had an untrimmed sigma of 26.4 % at tt (24.0 % at ss, 27.2 % at ff), so 6 of 20 seeds stayed outside 9 to 11 MHz after trim.
