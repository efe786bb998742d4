# Ring oscillator bias and mismatch

The ring is three current-steering stages, each followed by two inverters, with its stage currents copied from one beta multiplier. All figures below are schematic figures.

## Design

The bias core is a beta multiplier in weak inversion, I = n UT ln(8) / R. Its n diode nb (MNd, six units of 1.5/8 um) biases the n starve devices of every stage directly, six units each, so the n stage current equals the current of the diode. MNr (nine units) copies nb into a p diode pr (MPr, nine units of 3/12 um), and every stage repeats six of those p units, so the p stage current is the same share of the same reference. The core's own p mirror (MPd and MPm, sixteen units of 8/2 um each, W/L 64 in all) is wide so that it keeps its headroom at ss, 0 C and 0.70 V.

| group | devices | unit W/L (um) | area |
|---|---|---|---|
| n diode, nb | MNd x6 | 1.5/8 | 72 um2 |
| pair, K = 8 | MNk x48 | 1.5/8 | 576 um2 |
| core p mirror | MPd x16, MPm x16 | 8/2 | 256 um2 each |
| copy to the p side | MNr x9 | 1.5/8 | 108 um2 |
| p diode, pr | MPr x9 | 3/12 | 324 um2 |
| n starve, per stage | MNs x6 | 1.5/8 | 72 um2 |
| p starve, per stage | MPs x6 | 3/12 | 216 um2 |
| core resistor | R0..R53 | res_high_po 1/11.85 | 54 units |

Each stage steers its two starve currents either to the ring node (MPi, MNi) or away to the opposite rail (MPx, MNx), so the starve drains u and d stay near one voltage through a switch-over and the starve devices stay in saturation. The dump gates are a NAND and a NOR with run, one gate later than the input, so a stopped ring draws only its bias. After the trip of its squaring inverter, MPsp and MNsp snap the ring node to its rail, so every ramp starts from a rail. MNu (4.5/1 um) and MPt (3/1 um) are MOS loads on u and d. Their charge follows the threshold, so they slow the ring at ff and speed it at ss, and MNu at 4.5 um2 brings ff and ss to within 1.33 of each other at code 4 (1.46 with MNu at 3 um2).

The core resistor is 28 fixed units and a ladder of seven segments of 3, 3, 3, 4, 4, 4 and 5 units. Code c grounds the ladder tap that leaves 28, 31, 34, 37, 41, 45, 49 or 54 units (code 7 to code 0) through a three-level tree of nfet switches on ftrim and its complements, so each code step is 8.8 to 10.8 % of the resistor and 7.0 to 10.2 % of the frequency (`signoff sim signoff/siccoldstart.toml osc_trim --corner tt,ss,ff --at sweep=1`), and the eight codes span 1.82 at tt (7.46 to 13.61 MHz). The one step above 10 % is ff's from code 6 to 7, which none of the 20 seeds at ff reaches. A binary trim that shorts 1, 2 and 4 units cannot span more than 1.7 with steps of at most 10 %.

The start-up node ke follows the input step through its weak stacked pull-up (MPw0, MPw1). While ke is high, MNkick (2/0.5 um) pulls the core's p node pb down. Once nb has risen, MNsn pulls ke low and the kick ends before nb reaches its settled level, so the ring approaches its settled frequency from below.

The stop and run latch is the released one. The loop NAND of stage 0 holds r0 high through MPh0 while pg is high and tmode is low, and run follows a falling runr only while the NAND input (bb2) is low.

## Results

osc_trim in the `.ci/run` of commit 3dc1281 (20 fixed seeds at each corner, 27 C, 0.80 V):

| corner | untrimmed, code 4 | sigma / mean | ftrim codes | trimmed |
|---|---|---|---|---|
| tt | 9.62 to 11.47 MHz | 4.42 % | 2 to 4 | 9.57 to 10.42 MHz |
| ss | 8.33 to 10.01 MHz | 4.80 % | 4 to 6 | 9.67 to 10.26 MHz |
| ff | 11.14 to 13.25 MHz | 4.39 % | 1 to 3 | 9.71 to 10.38 MHz |

The same run on nominal devices: tt 10.58 MHz untrimmed, code 3, 9.66 MHz; ss 9.20 MHz, code 5, 9.85 MHz; ff 12.16 MHz, code 2, 10.21 MHz. At ss, 0 C and 0.70 V the ring runs at 6.77 MHz on its 27 C code (oscillator_floor). The run of the same ring in commit 13550d8, whose osc_trim waited 10 us rather than 4 us before it read a period, gave 9.59 to 10.42 MHz and sigmas of 4.46, 4.85 and 4.42 %.

Frequency against input, each corner at its own temperature on its 27 C code, stepped from 0 V in 1 us behind 10 ohm with the test mux load, read over the last 40 % of a 20 us record (30 us from 0.55 V) with 0.5 ns steps (scratch decks of the kind of benches/design/ring_osc_step.sp, on the ring of commit 13550d8). The first cycle is counted from the end of the step.

| corner | 0.55 V | 0.70 V | 1.00 V | first cycle at 0.70 V |
|---|---|---|---|---|
| tt, 27 C, code 3 | 5.05 MHz | 8.73 MHz | 10.41 MHz | 2.7 us |
| ss, 0 C, code 5 | 1.35 MHz | 6.78 MHz | 11.38 MHz | 4.4 us |
| ff, 70 C, code 2 | 8.43 MHz | 10.87 MHz | 12.52 MHz | at the step |

At 1.00 V, `make ring-supply` (1 ns steps, which read about 2 % high against 0.5 ns) gives 10.83 to 13.21 MHz over tt, ss and ff at 0, 27 and 70 C on each corner's code, the highest at ff, 70 C (doc/datasheet.md). From 0.55 V at ss, 0 C the first cycle comes 19.3 us after the step. No run overshoots its settled frequency by more than 0.7 % in any 2 us window.

On nominal devices at 27 C and 0.80 V, code 4, the ring runs at 10.58 (tt), 9.18 (ss), 12.19 (ff), 11.49 (sf) and 7.46 MHz (fs), so the five process corners span 1.63 against the plan's 1.40, and fs would need code 7 or more. The skewed corners are not part of these rows.

## Still open

The untrimmed sigma is 4.4 to 4.8 % against the 3 % budget. A sensitivity run (one device's gate moved by 30 mV at a time, tt, 27 C, 0.80 V) and a run that read the bias nodes of the 20 seeds with the ring stopped agree on the cause. The core mirror's ratio (MPm against MPd) and the n diode MNd set the current of both sides of every stage, so their errors add in full rather than halved, and nb alone spreads over 7.5 mV between the 20 seeds at tt. The first squaring inverter's nfet (MNb, 0.42/0.35 um) and the p dump switch (MPx, 1/0.35 um) add about 2 % together, through the trip point and the voltage of u while the current is dumped. The trim covers this spread at tt, ss and ff with a code to spare, so oscillator_trimmed_mismatch and oscillator_trim_code_spare are met.

## Attempts at the sigma

Each ran osc_trim with 20 fixed seeds at tt, 27 C and 0.80 V on a generated variant of the sheet.

1. Larger p units (MPr and MPs at 3/12 um, four times the area), with the tap ladder and the wider kick: 4.27 %, against 3.29 % for the ring before the tap ladder with 1.5/6 um units. The p copy was not the main term. A 20-seed estimate of a sigma is itself uncertain by about 16 %.
2. The core mirror at twice the area (32 units of 8/2 um each side), with the p steering switches at 3 um and the squaring inverters' nfet, or both their devices, at 1.26/0.35 um: 4.05 % and 4.07 %. The mirror and both inverter devices alone, with MNu at 4.5 um2: 4.52 %. The mirror's larger gate capacitance (8.7 pF on pb) also slowed the start.
3. The p stage currents taken from the core's own p diode (pb), which carries the current that the resistor sets, so that only the n side carries the mirror's ratio: the stage p units must then match the core's 8/2 um units at the same count, 256 um2 and 128 um of drain on u in each stage. With a quarter of that count the p current was a quarter of the n current and the ring ran at 3.2 to 5.9 MHz. Not pursued.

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
