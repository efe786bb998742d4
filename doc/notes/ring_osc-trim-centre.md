# Ring oscillator trim centred

## What was seen

At ss the ftrim search took its last code, 7, for 9.98 MHz at 27 C and 0.80 V, and the ff search took code 2 (osc_trim, schematic). An ss die a few percent slower than the model would have had no code left to reach 9 MHz.

## Cause

The ring's starve current is the trim current times the ratio of the starve device to the bias diode MNt. With MNt at 0.94 of the n starve width, the untrimmed ring ran at 8.57 MHz at ss and 11.38 MHz at ff, so the spread of the three corners sat high in the code range.

## Fix

MNt is now 0.82 of the n starve width, which raises the ring current of every code by 15 %. The trim units, the bias core and the ring are unchanged. The search now lands one code or more from either end at every corner.

| corner | code 0 | code 1 | code 3 | code 5 | code 7 | trimmed code | trimmed |
|---|---|---|---|---|---|---|---|
| ff | 8.99 | 9.82 | 11.50 | 13.17 | 14.84 | 1 | 9.82 MHz |
| tt | 8.21 | 8.93 | 10.33 | 11.69 | 13.05 | 3 | 10.33 MHz |
| ss | 7.25 | 7.80 | 8.88 | 9.90 | 10.92 | 5 | 9.90 MHz |

Frequencies are in MHz at 27 C and 0.80 V, from `signoff sim signoff/siccoldstart.toml osc_trim --corner X` (schematic). Code 7 still reaches 9 MHz on an ss die 17 % slower than the model, and code 0 stays below 11 MHz on an ff die 22 % faster. The oscillator rows carry no mismatch samples, so no seed spread of the code was run.

The other figures that depend on the ring current were run again with the new codes (schematic):

| figure | budget or limit | tt 27 C 0.80 V, code 3 | ss 0 C 0.70 V, code 5 | ff 70 C 1.00 V, code 1 | ff 0 C 1.00 V, code 1 |
|---|---|---|---|---|---|
| frequency with the 27 C code (osc_trim, ring_osc_restart.sp) | at least 2 MHz, at most 15 MHz at 1.00 V | 10.33 MHz | 6.94 MHz | 9.76 MHz | 8.03 MHz |
| restart after pg falls (ring_osc_restart.sp) | at most 0.3 us | 72 ns | 148 ns | 44 ns | 55 ns |
| input current with the ring stopped (ring_osc_restart.sp) | at most 2 uA | 0.71 uA | 0.44 uA | 1.60 uA | 0.98 uA |

In regulation at tt, 0.80 V and 1 uA the input power is 28.3 uW (input_power, limit 60 uW), and in test mode the ring reaches clk_out at 10.33 MHz while pg is high (monitor_clock_pg), both from `signoff sim signoff/siccoldstart.toml` on the schematic.

The cold start at ss (`signoff sim signoff/siccoldstart.toml startup --corner ss`, schematic, codes ftrim 5 and pgtrim 4) gives t_pg_us 24.2, vout_at_pg_v 1.754, t_clk_us 1.00 and vout_after_pg_min_v 1.622, the same as with the old code 7, since the ring at its ss code runs at 6.94 MHz at 0 C against 6.99 MHz before.

At tt and ff the cold start to 0.70 V gives t_pg_us 10.8 and 7.28, t_clk_us 0.90 and 0.61, and vout_at_pg_v 1.716 and 1.689 (same command with `--corner tt,ff --at vdd=0.70`, schematic).
