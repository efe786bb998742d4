# Test mux leakage in the field

## What was seen

With every pfet_01v8_lvt at L = 0.35 um and every nfet_01v8_lvt at L = 0.15 um, the ring oscillator and the test mux drew 2.42 uA from vin at ff 70 C 1.00 V, of which about 0.8 uA was the mux alone with its pads open (schematic, stopped-ring transient of ring_osc with test_mux, ff 70 C 1.00 V).

## Cause

In the field every gate of the mux is static, and each short low-Vt device that is off leaks 0.15 to 0.2 uA at ff 70 C (schematic, operating point of single devices, ff 70 C 1.00 V).

## Fix

The static gates (pad inverters for test_en and test_ext, the select NOR and its inverter) use pfets of L = 1 um, the clock-path pfets L = 0.5 um, and every nfet L = 0.35 um with twice the width. The mux now draws 63 nA from vin in the field at ff 70 C 1.00 V (schematic, `make testmode`, case testmode_ff_1v98, field_vin_current).
