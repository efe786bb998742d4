# Corner crossings

The locked corners pair slow transistors with 0 C, 0.70 V and high resistors and capacitors, and fast transistors with 70 C, 1.00 V and low passives. Each block's shortest bench was also run once at the crossings that the specification's ranges allow. The cases are [[corner]] entries in review/crossings.toml, which includes signoff/siccoldstart.toml, so every row is judged against the specification's own limit.

| case | transistors | temperature | input | resistors and capacitors | vddio |
|---|---|---|---|---|---|
| ss_cold | ss | 0 C | 0.70 V | high | 1.62 V |
| ff_hot_low | ff | 70 C | 0.70 V | low | 1.98 V |
| ff_cold_high | ff | 0 C | 1.00 V | low | 1.98 V |
| tt_cold | tt | 0 C | 0.80 V | typical | 1.80 V |
| tt_hot | tt | 70 C | 0.80 V | typical | 1.80 V |
| ss_rclow | ss | 0 C | 0.70 V | low | 1.62 V |
| ff_rchigh | ff | 70 C | 1.00 V | high | 1.98 V |

## Running the crossings

You run every case with `make crossings`, which calls `signoff sim review/crossings.toml` once for each bench, two runs at a time (CROSSINGS_JOBS), and writes to build/crossings/. A bench that fails does not stop the others, and the target fails at the end. The runs are not part of CI.

| block | bench | what a case runs |
|---|---|---|
| ring_osc, test_mux | osc_trim | trim at 27 C and 0.80 V, then the frequency at the case's temperature and input |
| pg_detector | pg_trim, no mismatch samples | trim at 27 C, then the thresholds at 27 C, 0 C and 70 C, as the rows ask |
| level_shifter, test_mux | testmode (benches/design/testmode.sp) | test mode with a 10 MHz ring clock, tester clock selected, field mode, and vin at 0 V with the tester running |
| clock_driver, dickson | regulation | 0.70 V and 0.80 V cases with 1 uA, 1.00 V cases with no load for overshoot |

## Results

Every figure below is from the schematic (leaf cells netlisted from xschem with junction areas, the top level with its wire-load estimates). The ring, detector and level shifter figures come from the `make crossings` run on the circuit of commit 40ae547 (build/crossings/osc_trim, pg_trim and testmode). The regulation figures come from `make crossings-regulation_low crossings-regulation_typical crossings-regulation_high` at commit acb83b3, after the bench change described below. Because the configuration includes the project rows, these runs also repeat each case at 0 C (the temperature of regulation_ff_cold_min and regulation_ff_cold_max, with the input and load of the command line), and all of those repeats hold too.

### Ring oscillator and test mux (osc_trim)

The specification's limits are 9 to 11 MHz after trim at 27 C and 0.80 V (oscillator_trimmed) and at least 2 MHz with the 27 C code (oscillator_floor). The plan also keeps the ring at or below 15 MHz at 1.00 V.

| case | ftrim code | trimmed at 27 C, 0.80 V | result | at the case | result |
|---|---|---|---|---|---|
| ss_cold | 5 | 9.898 MHz | met | 6.942 MHz | met |
| ff_hot_low | 1 | 9.821 MHz | met | 12.223 MHz | met |
| ff_cold_high | 1 | 9.821 MHz | met | 8.023 MHz | met, below 15 MHz |
| tt_cold | 3 | 10.330 MHz | met | 9.307 MHz | met |
| tt_hot | 3 | 10.330 MHz | met | 11.454 MHz | met |
| ss_rclow | 1 | 9.946 MHz | met | 7.027 MHz | met |
| ff_rchigh | 5 | 9.915 MHz | met | 10.079 MHz | met, below 15 MHz |

The bias resistor moves the ring as much as the transistors do. With the passives against the transistors the code goes to the other side of the range (ss_rclow takes code 1, ff_rchigh code 5), and every case still keeps a code to spare at each end.

### Power-good detector (pg_trim)

The limits are a rising threshold of 1.65 to 1.75 V after trim at 27 C (pg_rise_trimmed) and 1.50 to 1.85 V at 0 C and 70 C with that code (pg_rise_temperature). The hysteresis is a budget of the plan (50 to 80 mV), not a limit. The detector runs from vout alone, so ff_hot_low and ff_cold_high give the same figures, as do tt_cold and tt_hot.

| case | pgtrim code | rising at 27 C | result | rising at 0 C and 70 C | result | hysteresis at 27 C |
|---|---|---|---|---|---|---|
| ss_cold | 4 | 1.7090 V | met | 1.7312 V, 1.6828 V | met | 36.0 mV |
| ff_hot_low, ff_cold_high | 11 | 1.7101 V | met | 1.7216 V, 1.6945 V | met | 70.8 mV |
| tt_cold, tt_hot | 7 | 1.6929 V | met | 1.7102 V, 1.6739 V | met | 50.7 mV |
| ss_rclow | 1 | 1.7085 V | met | 1.7304 V, 1.6821 V | met | 32.6 mV |
| ff_rchigh | 14 | 1.7017 V | met | 1.7142 V, 1.6826 V | met | 75.3 mV |

The trim range holds at the crossings, with codes 1 and 14 one step from its ends. The hysteresis at ss with low resistors (31.0 to 34.7 mV over temperature) is below the plan's 50 mV, as it already is at the locked ss corner. The lowest falling threshold of all the cases is 1.6047 V (ff_rchigh, 70 C), above the plan's floor of 1.46 V.

### Level shifter and test mux (testmode)

No specification row judges the level shifter alone (counter_match, which will, has no bench yet), so the result says whether the block did its job.

| case | clk_out period with a 100 ns ring clock | clk_out in field mode, highest | vin with vin unpowered and the tester running, highest | result |
|---|---|---|---|---|
| ss_cold | 100.0 ns | 24 nV | 0 V | works |
| ff_hot_low | 100.0 ns | 31 nV | 0 V | works |
| ff_cold_high | 100.0 ns | 13 nV | 0 V | works |
| tt_cold | 100.0 ns | 17 nV | 0 V | works |
| tt_hot | 100.0 ns | 20 nV | 0 V | works |
| ss_rclow | 100.0 ns | 24 nV | 0 V | works |
| ff_rchigh | 100.0 ns | 18 nV | 0 V | works |

### Clock driver and Dickson chain (regulation)

The limits are 1.40 V (regulation_min) and 1.95 V (regulation_max) over the whole record, from storage precharged to 1.60 V.

| case | input and load | ftrim, pgtrim | lowest vout | result | highest vout | result |
|---|---|---|---|---|---|---|
| ss_cold | 0.70 V, 1 uA | 5, 4 | 1.5899 V | met | 1.7756 V | met |
| ff_hot_low | 0.70 V, 1 uA | 1, 11 | 1.5628 V | met | 1.7166 V | met |
| ss_rclow | 0.70 V, 1 uA | 1, 1 | 1.5839 V | met | 1.7783 V | met |
| tt_cold | 0.80 V, 1 uA | 3, 7 | 1.5917 V | met | 1.7647 V | met |
| tt_hot | 0.80 V, 1 uA | 3, 7 | 1.5505 V | met | 1.7525 V | met |
| ff_cold_high | 1.00 V, no load | 1, 11 | 1.5988 V | met | 1.7908 V | met |
| ff_rchigh | 1.00 V, no load | 5, 14 | 1.5805 V | met | 1.7853 V | met |

In the first run ff_cold_high missed regulation_min with 0.833 V. The ring never started from the bench's operating point, so vout sagged for the whole 200 us with no pg edge. doc/notes/regulation-ring-equilibrium.md gives the cause and the bench change. The case is now the project rows regulation_ff_cold_min and regulation_ff_cold_max at ff, 0 C, 1.00 V and no load, and every regulation row still holds at tt, ss and ff with the change (lowest 1.5613 V at ff 1.00 V 1 uA, highest 1.8552 V at ss 1.00 V no load, regulation_tester_max 1.8539 V at ss).

Regulation from empty stage nodes with a late input at ss is a separate case, recorded in doc/notes/regulation-cold-nodes.md.

## Rerun with the extracted chain

`make crossings` ran again on the circuits of commit be46eb7, after the chain was drawn and the detector's hold stage and 25 mV trim step were added. The regulation runs simulate the extracted chain. Every case was met: osc_trim gave the figures above, pg_trim a trimmed rising threshold of 1.688 to 1.712 V and 1.669 to 1.734 V at 0 C and 70 C, testmode the same 100 ns clk_out at every case, and regulation a lowest vout of 1.525 V (ff_hot_low) and a highest of 1.816 V (ff_rchigh). doc/design_review.rst carries the summary.
