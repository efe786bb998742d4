# Ring oscillator leakage at ff 70 C

## What was seen

With the ring stopped (pg high, tmode low), the oscillator drew 3.2 uA from vin at ff 70 C 1.00 V against a bias budget of 2 uA (schematic, stopped-ring transient of ring_osc alone, ff 70 C 1.00 V, code 4). At the same corner the trim bits barely changed the current into the ring bias diode. A switched-off bit still passed about half of its units' current.

## Cause

pfet_01v8_lvt at L = 0.35 um leaks about 0.15 uA with Vgs = 0 and Vds = 1.00 V at ff 70 C, nearly independent of width between 0.42 and 1 um. At L = 0.5 um it leaks 25 nA, at L = 1 um 2.4 nA, and nfet_01v8_lvt at L = 0.35 um below 0.1 nA (schematic, op of single devices, ff 70 C 1.00 V). Every static gate with such a pfet off added 0.15 uA, and each trim switch leaked as much as its 25 to 100 nA units carry.

## Fix

The pfets that are off while the ring is stopped and are not ring devices use L = 1 um (trim bit and mode inverters, run chain, hold latch, trim switches). The output buffer pfets use L = 0.5 um to keep their drive at ss 0 C 0.70 V. pg drives only nfet gates, and run is pulled up by a pfet mirror of the ring bias. The core current was halved by doubling the resistor, and the p-side bias copy was halved. The stopped current is now 1.6 uA at ff 70 C 1.00 V and 0.7 uA at tt 27 C 0.80 V (schematic, same transient, code 4).

The ring inverters themselves stay at L = 0.35 um. In the stopped state two of them leak into their own starving devices, about 0.1 uA each at ff 70 C, which is inside the figure above.
