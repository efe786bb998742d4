# Ring frequency read before the bias settled

## What was seen

At ff and 27 C with 0.80 V, the trim search read 10.6 MHz at code 3 and 14.6 MHz at code 4, a step of 38 %, and codes 5 to 7 read 15.6 to 16.1 MHz (osc_trim bench, schematic). A single 6 us transient of the same deck at code 4 gave 11.4 MHz.

## Cause

After start-up, the ring's bias overshoots and settles over about 1 us at ff. The period grew from 26 ns to 87 ns over the first twelve edges. The bench measured eight periods after skipping only three edges, so at the higher codes, whose edges come sooner, it averaged periods from the settling tail.

## Fix

The bench now extends the transient until the last eight periods agree with the eight before them within 0.5 %, and fails if that does not happen within 30 us. Code 4 at ff, 27 C and 0.80 V then reads 11.38 MHz and code 3 reads 10.62 MHz.
