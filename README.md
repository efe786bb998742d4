# siccoldstart

siccoldstart is a thermoelectric cold-start macro on SKY130. From a thermoelectric generator at 0.70 to 1.00 V behind 10 ohm, it lifts a 20 pF storage node (vout) past a trimmed 1.70 V power-good and then holds it there by hysteretic control, so that a radio's main boost converter can take over. Every block runs from the input (vin) or from vout alone. A test domain (vddio, 1.62 to 1.98 V) exists only on the tester.

```
 TEG --10 ohm-- vin --+-----------------+---------------------------+
                      |                 |                           |
                  ring_osc --clk_int--> test_mux --clk--> clock_driver --ph1,ph2--> dickson --> vout
                   ^  ^ ftrim[2:0]      ^   |  tmode       ^ pg                      n1..n22    |   20 pF
                   |  +--- tmode -------+   +--> level_shifter --> clk_out (vddio)             |   + load
                   |              tclk, test_en, test_ext (vddio, gates only)                 |
                   +------ pg <------------------------ pg_detector (pgtrim[3:0]) <-----------+
```

The ring oscillator clocks a 22-stage Dickson pump of diode-connected low-threshold nfets, each in its own deep n-well, through a two-phase non-overlapping driver. The power-good detector watches vout through a trimmed res_high_po divider. When pg rises, the ring stops (unless test mode is set) and the driver lets the transfer in progress finish and then holds both phases. When vout falls below the lower threshold, pg falls and pumping resumes.

## Getting started

You need the tools below on PATH, and the sky130A PDK under `$PDK_ROOT` (default /opt/pdk). The two commands below do all the set-up on a fresh machine. The first runs the cold start at the typical corner and prints `t_pg_us`, the second runs the tests:

```
make startup
make test
```

| tool | used for |
|---|---|
| signoff | the project's sign-off; required. Only a last line of `SIGNOFF PASS` is signed off |
| ngspice 45 with libngspice | every simulation |
| xschem | netlisting of the leaf cells |
| Python 3 with NumPy, pytest | benches and their tests |

`.ci/run` builds everything from source, runs the tests and then `signoff run` on each configuration in signoff/, and prints signoff/pending.

## Results

Every figure below comes from the schematic (leaf cells netlisted from xschem with junction areas, the top level with its estimated wire and well loads). They were measured by `signoff run signoff/siccoldstart.toml` in `.ci/run`; the worst corner is given. Corners are tt (27 C, 0.80 V), ss (0 C, 0.70 V, high resistance and capacitance) and ff (70 C, 1.00 V, low resistance and capacitance), each with the input and load that the row names. The Dickson chain is not drawn yet, so the rows that ask for the extracted pump are met on the schematic only.

| row | limit | worst figure | corner | met |
|---|---|---|---|---|
| coldstart_typical | pg within 300 us of a step to 0.70 V | 11.0 us | tt | yes |
| coldstart | pg within 300 us, every corner | 24.2 us | ss | yes, schematic |
| oscillator_start | first full pump clock within 20 us | 1.00 us | ss | yes |
| regulation_min | vout at least 1.40 V, 0.70 and 1.00 V, 0 and 1 uA | 1.499 V | ff, 1.00 V, 1 uA | yes, schematic |
| regulation_max | vout at most 1.95 V, same cases | 1.855 V | ss, 1.00 V, no load | yes, schematic |
| input_power | at most 60 uW at 0.80 V, 1 uA | 28.3 uW | tt | yes |
| pg_rise_trimmed | 1.70 V +/- 50 mV after trim at 27 C | 1.693 to 1.710 V | tt, ss, ff | yes |
| pg_rise_mismatch | same, 20 mismatch seeds | 1.6895 to 1.7092 V | tt | yes |
| pg_rise_temperature | 1.50 to 1.85 V at 0 and 70 C | 1.674 to 1.731 V | tt 70 C, ss 0 C | yes |
| oscillator_trimmed | 9 to 11 MHz after trim at 27 C, 0.80 V | 9.85 to 10.09 MHz | ff, tt | yes |
| oscillator_floor | at least 2 MHz with the 27 C code | 6.99 MHz | ss | yes |
| counter_match | within one count | not built | | listed in signoff/pending |
| model_agreement | within 15 % | not built | | listed in signoff/pending |
| logic and flow rows | | not built | | listed in signoff/pending |
| coldstart_0v55 (stretch) | pg within 300 us from 0.55 V | no pg in 320 us | tt | no |
| coldstart_fast (stretch) | pg within 80 us | 24.2 us | ss | yes |

Untrimmed figures, reported without a limit: the rising threshold is 1.647 V (ff), 1.713 V (tt) and 1.789 V (ss) at code 8, with 20 seeds at tt spreading from 1.639 to 1.774 V (1.589 to 1.839 V as mean and 3 sigma); the oscillator runs at 11.38 MHz (ff), 10.09 MHz (tt) and 8.57 MHz (ss) at code 4, 27 C and 0.80 V.

The project adds rows of its own for cases that the review of the plan found:

| row | limit | worst figure | corner |
|---|---|---|---|
| startup_pg_valid | vout at the first pg edge at least 1.50 V | 1.687 V | ff |
| startup_holds | vout at least 1.40 V over 20 us after pg | 1.562 V | ff |
| regulation_tester_max | vout at most 1.95 V with the tester clock running, 1.00 V, no load | 1.854 V | ss |
| monitor_clock_pg | clk_out at 9 to 11 MHz in test mode while pg is high | 10.09 MHz | tt |

Trim codes found at 27 C by the benches (ftrim, pgtrim): tt 4 and 7, ss 7 and 4, ff 2 and 11.

In regulation at tt, vout stays between 1.570 and 1.802 V over the four cases of input and load, and the input power is 28.3 uW at 0.80 V with 1 uA.

A few of the plan's internal budgets are missed while every row above is met. At ss 0 C 0.70 V the phase non-overlap is 19.7 ns (budget 8 ns), the diode conduction window is 72.5 % of the half period (budget 75 %) and a phase takes 73 ns from 10 % to 90 % of its swing under load (`make sizing`). The power-good hysteresis is 34 to 38 mV at ss (budget 50 to 80 mV, pg_trim). The notes in doc/notes/ give the cause of each.

What is not met or not built yet is listed in signoff/pending, which `.ci/run` prints. The whole of `.ci/run` took 18 minutes on 8 cores.

## Blocks

| block | view | file |
|---|---|---|
| ring_osc | xschem | xschem/ring_osc.sch |
| test_mux | xschem | xschem/test_mux.sch |
| level_shifter | xschem | xschem/level_shifter.sch |
| clock_driver | xschem | xschem/clock_driver.sch |
| dickson | xschem | xschem/dickson.sch |
| pg_detector | xschem | xschem/pg_detector.sch |
| coldstart (top level) | SPICE | spice/coldstart.spice |

Sheets under xschem/ that say so are generated by the script of the same name in xschem/generate/. Edit the script and run `make netlists`, which types the sheet out again. The top level is written by hand and carries the pre-layout wire and well loads, estimated from the kit's extraction coefficients.

## Ports

| port | domain | direction | function |
|---|---|---|---|
| vin | supply | in | thermoelectric input, 0.70 to 1.00 V |
| vout | supply | out | storage node, 20 pF outside |
| vss | ground | | substrate and ground |
| pg | vout | out | power-good |
| ftrim[2:0] | vin | in | oscillator trim, static |
| pgtrim[3:0] | vout | in | threshold trim, static |
| vddio | supply | in | test domain, 0 V or open in the field |
| test_en | vddio | in | test mode, pulled low on chip |
| test_ext | vddio | in | in test mode, 1 lets tclk clock the pump |
| tclk | vddio | in | tester clock |
| clk_out | vddio | out | oscillator clock in test mode, low otherwise |

## Benches

| bench | what it runs |
|---|---|
| startup | trims both codes at 27 C at its process corner, then steps the source from 0 V to the corner's input in 1 us and runs until 20 us after pg |
| regulation | trims, then starts with vin present, vout at 1.60 V and the stage nodes on a staircase, and runs until three pg rises |
| regulation_tester | as regulation, with test_en and test_ext high and a 10 MHz tester clock |
| osc_trim | searches ftrim at 27 C and 0.80 V, then measures the trimmed and untrimmed frequency at the run's conditions |
| pg_trim | searches pgtrim at 27 C on a slow vout triangle, then measures the thresholds at the run's temperature |

Design-review runs, outside CI: `make welltie`, `make testmode` and `make sizing`. Their results are kept in doc/design_review.rst. `make crossings` runs the block benches at the corner crossings of review/crossings.toml, with results in doc/notes/corner-crossings.md.
