# Power-good detector design notes

One series string from vout to vss carries the bias of the whole detector: a diode-connected pfet_01v8_lvt (MPT, two units of W = 4 um, L = 4 um), a res_high_po ladder of 5.6 Mohm and a diode-connected nfet_01v8_lvt foot (MF, four units of W = 2.5 um, L = 2.5 um in parallel). The ladder carries about 0.2 uA at 1.70 V, and every other current is a mirror of it, so there is no separate bias and no start-up state. The 16 taps sit near the foot, about a tenth of the ladder above it. An nfet_01v8 tree selects one tap as the gate of the comparator MC, four MF units in series, which is loaded by MPL, one MPT unit. MC runs at eight times the current density of MF, so it trips when the tap sits n VT ln 8 (about 92 mV, PTAT) above the foot. The rising threshold is Vsg(MPT) + Vgs(MF), which is CTAT, plus that PTAT term divided by the tap fraction. While pg is low, five small pfets in series (MPH) add about 7% to the load through MPS, which the second-stage output y opens, and this sets the hysteresis. The second stage is a pfet on the comparator output x against a sink of two MF units in series, followed by two inverters to pg. CT (0.18 pF) from vout to the top of the tap section feeds the ramp current of vout into the lower ladder, so the tap keeps pace with fast edges despite the megohm ladder and the gate load of MC. Code 8 is the untrimmed code, each code moves the rising threshold by about 25 mV, and code 15 selects the lowest tap and gives the highest threshold. A hold stage keeps pg low until vout is high enough for the comparator to decide, from any state (pg_detector-recovery.md).

Figures below come from the schematic.

## Results

pg_trim (signoff sim, 20 mismatch seeds at each corner, with the 20 mV trim step that the section on the trim range replaced):

| corner | untrimmed at 27 C | code | rise 27 / 0 / 70 C | fall 27 / 0 / 70 C | hysteresis | rise over 20 seeds | codes over 20 seeds |
|---|---|---|---|---|---|---|---|
| tt | 1.713 V | 7 | 1.693 / 1.710 / 1.674 V | 1.642 / 1.662 / 1.621 V | 49 to 53 mV (44 to 59 mV over seeds) | 1.690 to 1.709 V | 5 to 11 |
| ss | 1.789 V | 4 | 1.709 / 1.731 / 1.683 V | 1.673 / 1.697 / 1.644 V | 34 to 38 mV (31 to 41 mV over seeds) | 1.691 to 1.710 V | 1 to 7 |
| ff | 1.647 V | 11 | 1.710 / 1.722 / 1.695 V | 1.639 / 1.653 / 1.621 V | 68 to 74 mV (60 to 83 mV over seeds) | 1.689 to 1.710 V | 8 to 14 |

The untrimmed mismatch spread is about 42 mV (one sigma) at every corner.

Design runs (pg_detector_cycles.sp, pg_detector_climb.sp, pg_detector_ramp.sp):

| run | tt 27 C, code 8 | ss 0 C, code 5 | ff 70 C, code 11 | ff 0 C, code 11 |
|---|---|---|---|---|
| first pg on the slow, fast and stalled climbs | 1.718 / 1.726 / 1.726 V | 1.761 / 1.787 / 1.777 V | 1.698 / 1.661 / 1.695 V | 1.725 / 1.699 / 1.723 V |
| highest pg before vout reaches 1.5 V | 9 mV | 12 mV | 149 mV (fast climb) | 8 mV |
| spread of the rising threshold over cycles 2 to 5 | 4 mV | 1 mV | 2 mV | |
| peak over the static threshold in the cycles | 58 mV | 77 mV | 26 mV | |
| pg delay on a single ramp | 32 ns at 1 V/us | 144 ns at 0.2 V/us | 15 ns at 1 V/us | |

The current from vout inside the 1.40 to 1.95 V window is 337 nA at ff 70 C (code 11, triangle of pg_detector_ramp.sp). On the same triangle the falling edge follows 0.64 us after the crossing at 50 mV/us.

## Trim range

With a 20 mV step the 20 mismatch seeds used pgtrim codes 1 to 7 at ss and 8 to 14 at ff, so a die three sigma from the mean would have pinned at code 0 or 15. The step is now 25 mV, the budget's largest, and the tap for code 8 is centred 12 mV lower, so the seeds of the two corners sit about equally far from the ends. The project rows pg_rise_mismatch_extremes and pg_trim_code_spare run pg_trim with 20 fixed seeds at ss and ff and hold the trimmed threshold to 1.70 V +/- 0.05 V and the code to 1 to 14.

| corner | untrimmed at 27 C | code | rise after trim, 20 seeds | codes, 20 seeds | untrimmed mean +/- 3 sigma |
|---|---|---|---|---|---|
| ss | 1.777 V | 5 | 1.688 to 1.706 V | 3 to 8 | 1.652 to 1.904 V |
| ff | 1.635 V | 10 | 1.687 to 1.712 V | 8 to 13 | 1.515 to 1.756 V |

The figures come from `signoff sim signoff/siccoldstart.toml pg_trim --corner ss` and `--corner ff` on the schematic. Code 0 reaches 200 mV below code 8 and code 15 reaches 175 mV above it, so a three-sigma die still pins at an end (1.904 V at ss needs 204 mV, 1.515 V at ff needs 185 mV). Pinned there, it trims to within 10 mV of the end of the range, inside 1.70 V +/- 0.05 V. The measured step is 24.7 mV at ss (fast ramp of the trim search).

## Open budgets

The hysteresis misses its 50 to 80 mV budget at ss (31 to 41 mV), at some tt seeds (44 mV at the lowest) and at some ff seeds (83 mV at the highest). MPH is a narrow device (W = 0.42 um) against the wide MPL, so its share of the load changes with the corner. A hysteresis device built from MPL's own unit would track, but at a tenth of the load it needs about ten units in series.

## The first design was replaced

The first detector compared a tap of a 6 Mohm ladder with the gate voltages of two stacks of 16 diode-connected nfet_01v8 units (W = 4 um, L = 4 um) at the foot of the ladder, with a sense pair fed by mirrors of that stack. It met every pg_trim row, but in the whole circuit pg rose 2 us late (vout at 1.84 V), fell at 1.55 V and then did not rise again until vout reached 2.38 V (tt 27 C, 0.70 V, cold start). The 32 diode units and their capacitor held several picofarads, charged through megohms, so the bias lagged vout by microseconds and the sense branch ran on 30 nA. The same lag let pg follow vout from 0.6 to 0.8 V on climbs from 0 V at ff 70 C. The present design keeps the temperature compensation and replaces the slow bias with one string whose nodes are small. The failures of the first design are kept below, shortened.

### Trip on an nfet stack at its zero-temperature-coefficient current

A long nfet_01v8 stack near its zero-temperature-coefficient current, loaded by a long pfet, gave a trip voltage that rose with vout. The net slope of the comparison fell to a quarter of the tap ratio, and switching a quarter of the stack for hysteresis gave more than 240 mV (tt 27 C, triangle bench). The ratio-metric comparison replaced it.

### Leakage of low-Vt logic at ff 70 C

pfet_01v8_lvt and nfet_01v8_lvt at minimum length in the trim-bit inverters and the pg driver drew 1.18 uA at 1.45 V (ff 70 C, code 15, operating point). The static logic and the tap tree use nfet_01v8 and pfet_01v8 at L = 0.5 um, which the present design keeps.

### Crowbar current through the bench's source resistance

A minimum-size inverter after the sense node drew up to 26 uA while the node slewed, which pulled vout down by 26 mV through the bench's 1 kohm, and pg chattered (tt 27 C, triangle bench). The second stage became a pfet against a mirrored sink, followed by an inverter with L = 2 um.

### pg asserted on climbs from 0 V

With almost no ladder current below about 1 V, the sense node lagged vout and pg followed vout from 0.71 V (tt 27 C) and from 0.59 V (ff 70 C, slow climb). A 20 fF capacitor from vout to the sense node fixed tt but not ff 70 C and raised the hysteresis to 165 mV. Guards on the second-stage output (a 30 fF capacitor, an nfet keeper) did not help, because the diode stack at the foot charged through 6 Mohm and the whole bias lagged. The present string has no large node at the foot and meets the climbs without a guard.

### Delay

The first design's sense branch ran on about 30 nA, and pg rose 262 ns after the crossing on a 1 V/us ramp (ff 70 C, pg_detector_ramp.sp).

## Failures of the present design

### pg chattered at the trip

With the hysteresis switch driven by pg, pg chattered with a period of about 30 ns at the trip (tt 27 C, code 8, 5 mV/us triangle). The comparator output x moved only about 0.1 V per 20 mV of vout there, y sat at the first inverter's threshold, and the dip of vout through the 1 kohm source while pg charged its 30 fF load reached the first inverter before the hysteresis could act. MPS is now driven by y, so the positive feedback closes through x and y alone, and the chatter is gone.

### Hysteresis device larger than its ratio suggests

A hysteresis pfet of W = 0.6 um, L = 3 um carried 30% of MPL's current instead of the 20% of its W/L ratio, and gave 168 to 208 mV of hysteresis (tt 27 C, triangle at 5 mV/us). Narrow pfet_01v8_lvt devices conduct more than their W/L ratio suggests. MPH is now five pfets of W = 0.42 um, L = 1.75 um in series, chosen on the triangle.

### The tap lagged vout on fast ramps

With CT at 20 fF, pg rose at 2.05 V on cycles at 0.5 V/us against a static threshold of 1.69 V (ff 70 C, code 11, pg_detector_cycles.sp). The tap section, the foot and the gate of MC hold about 0.5 pF, which a 20 fF capacitor cannot charge at the rate of the ramp, so the tap lagged its static value by 7 mV (70 mV at vout) at 1 V/us. CT at 0.18 pF moves the tap with vout, and the peak over the threshold fell to 26 mV. CT at 0.25 pF led too far, and pg rose 15 mV below the static threshold on a 1 V/us ramp.

### Threshold drift with temperature

The PTAT term does not quite cancel the two diode voltages, so the rising threshold falls by about 0.5 mV/K (tt, code 7: 1.710 V at 0 C, 1.674 V at 70 C, pg_trim). A higher density ratio in the comparator would add PTAT weight, but needs a larger foot or more load current.
