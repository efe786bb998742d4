# Power-good edge at a low storage voltage

## What was seen

In the cold start at ff 70 C with 0.70 V, the startup bench reported the first pg edge at vout = 0.146 V (schematic, signoff run). The ring kept running and pg asserted properly at 1.69 V, 7.3 us after the step.

## Cause

The bench counted a pg edge where pg crossed half of vout. With vout near 0.15 V, a leak of about 75 mV on pg crosses that level, although pg then sits far below the threshold of the vin-supplied gates that it drives, so nothing stops.

## Fix

The bench counts a pg edge where pg crosses half of vout or half of vin, whichever is higher. Above vin this is the old rule. Below it, a pg that could stop the ring still counts, because pg follows vout to at least half of vin. The first edge at ff 70 C is now at 1.687 V.
