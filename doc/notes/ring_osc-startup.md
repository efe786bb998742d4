# Ring oscillator bias start-up

## What was seen

With the start-up pull-up's gate tied to nb (to cut its current once the bias runs), the bias stayed off at ss 0 C 0.70 V. nb settled at 0.17 V, pb at 0.62 V and su at 0.15 V, and the ring never ran (schematic, 6 us transient of ring_osc with the test mux, ss 0 C 0.70 V, code 4).

## Cause

Subthreshold current in the mirror lifted nb to 0.17 V with the core still off. That weakened the gated pull-up and strengthened the pull-down of su at the same time, so su never reached the kick device's threshold.

## Fix

The pull-up is two stacked pfet_01v8_lvt (0.42 um by 20 um each) with their gates at vss, so it does not depend on nb. It costs about 0.1 uA at ff 70 C 1.00 V. After a 1 us step of vin to 0.70 V behind 10 ohm, the first full-swing clk_int cycle ends 2.6 us after the step at ss 0 C (schematic, start-up transient with the test mux, ss 0 C, code 7), and with a 100 us ramp the ring starts before the ramp ends.
