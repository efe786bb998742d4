# Trim procedure

The macro has two static trim codes, ftrim[2:0] for the ring oscillator and pgtrim[3:0] for the power-good threshold. You set both at 27 C in one pass on the tester. While you trim, the tester forces the trim inputs at the level of their own supply (ftrim at vin, pgtrim at vout). The codes you pick are then fixed by the fuse or strap of the level above.

The oscillator is trimmed first, in test mode, from readings of the test-mode counter. The power-good threshold follows, in field mode, from a slow ramp of vout with pg observed.

## Oscillator code

In test mode the ring runs whatever pg is, and its clock reaches the clk_out pad through the level shifter. The counter counts clk_out rising edges over a window of tclk cycles and holds the result on code[15:0] with ready high. Set the tester up as below.

| pin or setting | value |
|---|---|
| temperature | 27 C |
| vin | 0.80 V |
| vddio | 1.80 V |
| test_en | high |
| test_ext | low |
| tclk | 2 MHz, edges of 1 to 2 ns |
| window[7:0] | 10 (5 us) |
| rst_n | low for at least one tclk cycle after power-up, then high |
| ftrim[2:0] | forced at 0 V or vin |

With these settings a 10 MHz ring gives a count of 50, and one count is 0.2 MHz. Because both clock-domain crossings of the counter are two-flop synchronisers, a reading may differ by one count from the edges inside the window.

Take one reading at each of the eight codes:

1. Force the ftrim code. Wait 1 us for the ring to settle, or 2.5 us after power-up.
2. Raise start between two tclk rising edges. The next tclk rising edge opens the window.
3. Wait for ready. It rises about three tclk cycles after the window closes, within 7 us of start with window 10.
4. Read code[15:0] and lower start.

The frequency rises with the code, by 0.5 to 0.85 MHz (2.5 to 4 counts) a step. A step is too small against one count to tell the nearer of the two codes around 10 MHz, so read those two again with window 80 (40 us), where 10 MHz gives 400 counts:

| reading | codes | window[7:0] | count at 10 MHz | one count |
|---|---|---|---|---|
| first | 0 to 7 | 10 | 50 | 0.2 MHz |
| second | the highest code below 50 and the lowest at 50 or above | 80 | 400 | 25 kHz |

Pick the code of the second reading nearest 400. On a tie, take the lower code. If every first reading lies on one side of 50, skip the second reading and pick the code nearest 50. Reject the part if the chosen code reads outside 45 to 55 in the first reading (9 to 11 MHz).

## Power-good code

The detector runs from vout alone, so you can drive vout from the tester with the pump off. Set the tester up as below.

| pin or setting | value |
|---|---|
| temperature | 27 C |
| vin | 0 V |
| test_en | low |
| vout | from the tester through 50 ohm: up from 0 V to 1.50 V, 2 us at 1.50 V, then a ramp to 1.90 V at 5 mV/us. Always reach 1.50 V from below, so that pg starts low |
| pg | observed; the threshold is vout where pg rises through half of vout |
| pgtrim[3:0] | forced at 0 V or vout |

The threshold rises with the code, by 25 mV a step. Then proceed as follows:

1. Ramp vout at code 8 and note the threshold V8.
2. Go to code 8 + (1.700 V - V8) / 25 mV, rounded to the nearest code, and ramp that code and both neighbours.
3. While the code nearest 1.700 V lacks a measured neighbour, ramp that neighbour too.
4. Pick the code whose threshold is nearest 1.700 V. Reject the part if that threshold lies outside 1.65 to 1.75 V.

The thresholds below come from the same check. Codes that the procedure did not ramp are left empty.

| pgtrim | tt | ss | ff |
|---|---|---|---|
| 4 | | 1.6817 V | |
| 5 | | 1.7066 V | |
| 6 | | 1.7315 V | |
| 7 | 1.6801 V | | |
| 8 | 1.7057 V | 1.7813 V | 1.6391 V |
| 9 | 1.7313 V | | 1.6656 V |
| 10 | | | 1.6921 V |
| 11 | | | 1.7187 V |
| picked | 8 | 5 | 10 |

## Tester time

| step | stimulus time |
|---|---|
| oscillator, eight first readings | 78 us (2.5 us start-up and 9.5 us a reading) |
| oscillator, two second readings | 90 us (2.5 us start-up and 44.5 us a reading) |
| power-good, three or four ramps | 246 to 328 us (82 us a ramp) |
| both | below 0.5 ms |

The times leave out the tester's own overhead for setting pins and reading the code.

## Check on the schematic

`make trim-procedure` runs this procedure once at each process corner at 27 C, on the schematics of the ring oscillator, test mux and level shifter with the counter RTL under d_cosim (Icarus), and on the schematic of the power-good detector for the ramps. It needs `make netlists corners` and runs two corners at a time, in about 10 minutes a corner. Beside each code it prints the code that the osc_trim and pg_trim benches find with their own searches at the same corner.

The run at commit d06eff4, with the counter's phase handshake, gave the codes below (schematic), the same as the earlier run at 15b3512. Every one of its 30 counter readings equalled the clk_out edges counted on the transistor waveform between the tclk edges that open and close the window.

| corner | ftrim, procedure | ftrim, osc_trim search | pgtrim, procedure | pgtrim, pg_trim search |
|---|---|---|---|---|
| tt | 3 | 3 | 8 | 8 |
| ss | 5 | 5 | 5 | 5 |
| ff | 1 | 1 | 10 | 10 |

The ramp of this procedure reads each threshold about 4 mV above the slow ramp of the pg_trim search (1.7057 V against 1.7015 V at tt, code 8). That search ramps from 1.40 V through 1 kohm, while the tester ramps from 1.50 V through 50 ohm onto the storage. The difference is a sixth of a code step and changed no code. The check starts its 2 us at 1.50 V from the operating point, not from a rise out of 0 V.
