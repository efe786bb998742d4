# Ring frequency under mismatch (open)

## What was seen

osc_trim with 20 fixed seeds at tt (27 C, 0.80 V, schematic, the ring of commit 7383ec9) gave an untrimmed frequency with a sigma of 26.4 % of its mean. The search ended on code 0 or 7 for 11 of the 20 seeds, and 6 seeds stayed outside 9 to 11 MHz after trim (7.52 to 12.18 MHz). At ss, 0 C and 0.55 V that ring did not oscillate.

## Cause

The ring's current was copied into every stage through single weak-inversion diodes of about 1 um2 (MNt on the n side, MNr and MPr on the p side). By Pelgrom's rule (Avt 5.5 mV um for nfet_01v8_lvt and 10.9 mV um for pfet_01v8_lvt, from the kit's mismatch parameters) such a device has a threshold sigma of 5 to 11 mV, and in weak inversion a threshold error moves its current by dVt / (n UT), about 3 % per mV. Each of these diodes moves every stage at once, so their errors do not average over the ring. The starve devices of 1 and 2 um2 added an error of their own that averages only over the five stages.

## Where it stands

The ring on the sheet is the released one. Its mismatch rows stand in signoff/pending with these figures (`signoff sim signoff/siccoldstart.toml osc_trim --corner tt,ss,ff`, schematic, 20 fixed seeds at 27 C and 0.80 V for each corner):

| corner | untrimmed sigma / mean | ftrim codes | seeds on code 0 or 7 | trimmed | outside 9 to 11 MHz |
|---|---|---|---|---|---|
| tt | 26.4 % | 0 to 7 | 11 | 7.52 to 12.18 MHz | 6 |
| ss | 24.0 % | 0 to 7 | 11 | 6.58 to 10.34 MHz | 4 |
| ff | 27.2 % | 0 to 7 | 11 | 8.47 to 13.47 MHz | 9 |

The osc_trim search runs in one transient and carries the ring from code to code (OscRun in scripts/bench.py); that came with the design below and stays.

## A ring sized for matching, designed and withdrawn

The design below met the three mismatch rows at tt, ss and ff in osc_trim (schematic), but its bias overshoots after a cold start and the model no longer agreed with the transistors at ff (below), so the sheet is back at the ring of commit 7383ec9 and the mismatch rows stand in signoff/pending. The design is kept here so that it can be taken up again with a start-up that does not overshoot.

The hops MNt, MNr and MPr are gone. The beta multiplier's own diodes bias the starve devices: nb (six MNc units, 4/8) drives the n starve devices and pb (twelve MPd units, 2/16) the p starve devices. Every device that sets the ring current is an array of the same long unit as its mirror input, so a stage's starve devices are three n units and six p units. The threshold sigma is then 0.4 mV for the n diode array and the pair device MNk, 0.6 mV for the p diode array and its mirror output, and 0.6 and 0.8 mV for the starve devices of one stage. The trim shorts 1, 2 and 4 units of the core resistor with nfet switches whose gates sit on ftrim, so the trim inverters are gone too. The core resistor has 10 fixed units and 7 trim units of res_high_po, W 1 and L 58.5 um.

The ring inverters are at L 0.5 um, where the specification's block list names L 0.35 um. At L 0.35 the lvt thresholds roll off, so at ff Vtn + |Vtp| falls below the input; both devices of a stage then carry the starve current together and the ring stalls, at ff and low codes, at a third of its frequency or less (attempts below). At L 0.5 that does not happen at any corner that was run.

The bias of that ring has several picofarads on pb and settles over about 12 us from a cold start at tt, with an overshoot to twice the final frequency, and at ff, 70 C and 1.00 V it pauses near 8 MHz on its way to 13.6 MHz. The osc_trim search therefore runs in one transient and carries the ring from code to code (OscRun in scripts/bench.py): a fresh start waits 10 us before it reads any period, and a later code only has to settle from the code before. That part stays, with the released ring.

## Result of the withdrawn design

`signoff sim signoff/siccoldstart.toml osc_trim --corner tt,ss,ff` on that sheet (schematic, 20 fixed seeds at 27 C and 0.80 V for each corner):

| corner | untrimmed, code 4 | sigma / mean | ftrim codes | trimmed |
|---|---|---|---|---|
| tt | 11.40 to 11.97 MHz | 1.23 % | 1 to 2 | 9.80 to 10.13 MHz |
| ss | 9.27 to 9.75 MHz | 1.23 % | 5 | 9.71 to 10.19 MHz |
| ff | 10.70 to 11.83 MHz | 2.32 % | 2 to 3 | 9.58 to 10.40 MHz |

The process corners with their 27 C codes give tt code 2 at 10.10 MHz, ss code 5 at 10.08 MHz (6.07 MHz at 0 C and 0.70 V) and ff code 3 at 10.34 MHz (13.60 MHz at 70 C and 1.00 V).

## Attempts that failed

Each was a generated variant of the sheet run at tt, ss and ff on nominal devices, at 27 C and 0.80 V, codes 0, 3 and 7, in a scratch copy.

1. The first cut of the new bias kept the ring inverters at L 1 um. Untrimmed sigma 1.6 % at tt, but the ring ran at 14 MHz on code 3 and the starve devices sat in triode behind inverters too weak for their current.
2. Ring inverters at L 0.35 um with the same bias (4/2 and 2/1 um): at ff the frequency fell with the code or stayed near 26 MHz whatever the code, and at ff 27 C the ring ran below tt. Waveforms showed every node swinging between 0.2 and 0.7 V with the n and p starve currents balanced through both devices of each stage.
3. Short starve devices of the same area (n 4/4 and p 8/8 units, three diode units a side), which hold less channel charge: they behaved with 5 stages (ss 25, tt 29, ff 30 MHz at code 0, three times too fast), but with 7, 9, 11 or 15 stages, or with a lower current to bring the frequency down, the ring at ff and low codes fell to 2 to 7 MHz, a fifth of tt. Unequal n and p starve currents (2 to 1 either way) spread the corners by 1.8 or stalled ff.
4. Extra load on each node to slow those rings: MOS gates to the rails widened the corner spread to 1.6, MOS capacitors held on from the rails reversed it and brought back the ff stall at moderate size, and two stacked L 0.35 devices in place of each inverter device made ff the slowest corner by 1.5.
5. A wider pfet inverter (6/2 and 6/3 um), more p starve units (8 of 12), a p inverter at L 0.35 or 0.42 um, and p units of 4/8 um each moved the ss frequency at 0 C and 0.70 V by at most 30 %, and each widened the corner spread at 27 C.

## Why it was withdrawn

In the cold start its bias overshoots: at ff, 70 C and 0.70 V the pump clock ran at 31 MHz in the second microsecond after the ring started, 3.6 times its settled 8.6 MHz, and came down to it over about 5 us (whole circuit, extracted chain). The cold start at ff ends within that time, and model_agreement at ff read 30.3 % (model 10.96 us, transistors 8.42 us) in the `.ci/run` of commit b5c77ca, against the 15 % limit, with 8.4 % at tt. The model then took the ring's start profile from its own step run (the frequency after the start over the settled one, 4.3 at its peak at ff); that reproduced the circuit's clock window by window but brought the model's time to 6.73 us at ff (20.0 %) and 12.11 us at tt (8.3 %), because the model's chain gains more from the fast clock than the transistors do. A phase edge subtracted from the conduction window, with the edge as its 10 to 90 % time in the block run (25 to 43 ns, for the phases settle slowly near the top), made every corner 36 to 128 % slow and was dropped. Weaker start-up kicks (MNkick at L 2 to 8 um, stronger release devices) left the overshoot near twice the settled frequency until the kick was so weak (L 8 um) that the ring took 18 us to start at ss, 0 C, 0.70 V and did not start from 0.55 V there within 80 us. The model keeps the start profile as an optional table (ring_boost), which the released ring's quick bias leaves near 1.

At ss the ring falls from 10.1 MHz at 27 C and 0.80 V to 6.1 MHz at 0 C and 0.70 V, 61 % (the released ring kept 70 %). There the p starve devices have 50 mV across them and the ring inverters run near the pfet threshold, and a stronger p side did not help (attempt 5). The plan's floor budget is 6 MHz at that corner, and the limit is 2 MHz.

At ff and 70 C the ring runs at 8.4 MHz at 0.70 V and 7.4 MHz at 0.80 V but 13.7 MHz at 1.00 V and 10.4 MHz at 0.55 V on its 27 C code (`make ring-supply`, schematic); a 60 us run at 0.80 V holds 7.4 MHz from 15 us on with the bias settled, so this is the ring's own curve and not a second mode. There the hot thresholds let both devices of a stage conduct for part of each edge, as in attempt 2, though the ring keeps running. The floor, the trim at 27 C and the 15 MHz budget at 1.00 V are met.
