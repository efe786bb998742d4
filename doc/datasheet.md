# siccoldstart datasheet

siccoldstart is a thermoelectric cold-start macro on SKY130 (sky130A). It starts from a thermoelectric generator at 0.70 to 1.00 V with no other supply, lifts a 20 pF storage node (vout) past a trimmed power-good threshold of 1.70 V, and then holds vout in a hysteretic window until the radio's main boost converter takes over. Every circuit runs from the input (vin) or from vout. A test domain (vddio, 1.62 to 1.98 V) exists only on the tester and brings out the oscillator clock for trimming.

## Function

A current-starved ring oscillator with a 3-bit frequency trim clocks a two-phase non-overlapping driver, which drives a 24-stage Dickson charge pump of diode-connected low-threshold nfets, each in its own deep n-well with its p-well tied to its gate-drain node. The pump charges vout through an isolation device of the same kind. A Schmitt-trigger detector on a res_high_po divider with a 4-bit tap trim watches vout. When vout passes the rising threshold, pg is asserted, the ring stops and the driver finishes the transfer in progress. When vout falls below the falling threshold, pg is released and the pump restarts from the running bias. After a collapse of vout the pump restarts. At a 1.00 V input the charged chain lifts vout faster than the detector was checked at, so pg may assert briefly below 1.50 V before vout reaches the threshold. A load must not treat the first pg edge after a collapse as valid.

```
 TEG --10 ohm-- vin --+-----------------+---------------------------+
                      |                 |                           |
                  ring_osc --clk_int--> test_mux --clk--> clock_driver --ph1,ph2--> dickson --> vout
                   ^  ^ ftrim[2:0]      ^   |  tmode       ^ pg                      n1..n24    |   20 pF
                   |  +--- tmode -------+   +--> level_shifter --> clk_out (vddio)             |   + load
                   |              tclk, test_en, test_ext (vddio, gates only)                 |
                   +------ pg <------------------------ pg_detector (pgtrim[3:0]) <-----------+
```

In test mode (test_en high) the ring keeps running while pg is high and its clock appears on clk_out at vddio level. With test_ext also high, tclk drives the pump in place of the ring. The test-mode counter osc_counter (rtl/osc_counter.sv, sky130hd standard cells on vddio) counts clk_out over a window of tclk cycles, and the trim procedure (doc/trim_procedure.md) sets both codes from its readings.

## Pins

| pin | domain | direction | function |
|---|---|---|---|
| vin | supply | in | thermoelectric input, 0.70 to 1.00 V behind the source resistance |
| vout | supply | out | storage node, 20 pF outside, regulated between the thresholds |
| vss | ground | | substrate and ground |
| pg | vout | out | power-good, high above the rising threshold until vout falls below the falling one |
| ftrim[2:0] | vin | in | oscillator trim code, static (strap or fuse) |
| pgtrim[3:0] | vout | in | threshold trim code, static (strap or fuse) |
| vddio | supply | in | test domain, 0 V or open in the field |
| test_en | vddio | in | test mode, pulled low on chip; low or open is the field mode |
| test_ext | vddio | in | in test mode, 1 lets tclk clock the pump |
| tclk | vddio | in | tester clock |
| clk_out | vddio | out | ring clock in test mode, low otherwise |

The counter's own ports are listed under Test-mode counter.

## Absolute maximum ratings

| quantity | min | max | unit | note |
|---|---|---|---|---|
| vin | -0.3 | 1.98 | V | 1.8 V devices |
| vout | -0.3 | 1.98 | V | 1.8 V devices on vout; the tester drives vout only inside this range |
| vddio, test_en, test_ext, tclk | -0.3 | 1.98 | V | reach gates only in the vin domain |
| temperature, operating | 0 | 70 | C | |

The pump can lift an unloaded vout far above its rating. With the detector disabled or failed, the open-circuit output at a 1.00 V input exceeds 7 V by the output equation (24 stages), which destroys the detector and any 1.8 V load. The system must therefore keep the detector trimmed and connected, and should add a clamp on vout if a failure of the detector must be survived.

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| input, open-circuit source behind 10 ohm | 0.70 | 0.80 | 1.00 | V |
| storage capacitance on vout | | 20 | | pF |
| load current from vout | 0 | | 1 | uA |
| vddio, on the tester | 1.62 | 1.80 | 1.98 | V |
| temperature | 0 | 27 | 70 | C |

## Electrical characteristics

Every figure below comes from `signoff run signoff/siccoldstart.toml` and `signoff run signoff/dickson.toml` in the `.ci/run` of commit 3dc1281 on a fresh clone. The chain has 24 stages, and its extraction is simulated with the kit's deep n-well sidewall beside each island. The corners are tt (27 C, 0.80 V input, vddio 1.80 V), ss (0 C, 0.70 V, 1.62 V, high resistance and capacitance) and ff (70 C, 1.00 V, 1.98 V, low resistance and capacitance), each with the input and load that a row names and its own 27 C trim codes. Min and max are over the three corners and typ is tt. The source column says what was simulated. "Extracted" is the capacitance extraction of the drawn Dickson chain with the other blocks as schematics, "schematic" is the row's blocks as xschem netlists with junction areas and estimated wire loads, and "model" is the real-number model with parameters from block runs of the same corner.

| parameter | conditions | min | typ | max | unit | limit | source |
|---|---|---|---|---|---|---|---|
| power-good time | 1 us step to 0.70 V, 20 pF, 1 uA | 9.90 (ff) | 15.39 | 29.67 (ss) | us | at most 300 | extracted |
| first full pump clock | same | 0.62 (ff) | 0.90 | 1.00 (ss) | us | at most 20 | extracted |
| vout at the first pg edge | same | 1.705 (ff) | 1.747 | 1.764 (ss) | V | at least 1.50 | extracted |
| regulated vout, lowest | 0.70 and 1.00 V, 0 and 1 uA, from 1.60 V | 1.527 (ff, 1.00 V, 1 uA) | 1.567 | | V | at least 1.40 | extracted |
| regulated vout, highest | same | | 1.859 | 1.898 (ss, 1.00 V, no load) | V | at most 1.95 | extracted |
| input power in regulation | 0.80 V, 1 uA | | 32.6 | | uW | at most 60 | extracted |
| pump current into 1.85 V | 0.70 V, 6 MHz phases | 3.41 (ss, low capacitors) | 5.03 | 5.53 (ff) | uA | at least 1.65 | extracted, signoff/dickson.toml |
| rising threshold, trimmed | 27 C | 1.688 (ff) | 1.702 | 1.703 (ss) | V | 1.65 to 1.75 | schematic |
| rising threshold, trimmed, 20 mismatch seeds | 27 C, tt | 1.688 | | 1.712 | V | 1.65 to 1.75 | schematic |
| rising threshold, trimmed | 0 and 70 C | 1.669 (ff, 70 C) | 1.684 to 1.718 | 1.726 (ss, 0 C) | V | 1.50 to 1.85 | schematic |
| falling threshold, trimmed | 27 C | 1.615 (ff) | 1.648 | 1.665 (ss) | V | | schematic |
| hysteresis | 0 to 70 C | 36.5 (ss, 0 C) | 51 to 56 | 74.6 (ff, 70 C) | mV | | schematic |
| rising threshold, untrimmed | 27 C, code 8 | 1.635 (ff) | 1.702 | 1.777 (ss) | V | reported | schematic |
| oscillator, trimmed | 27 C, 0.80 V | 9.66 (tt) | 9.66 | 10.21 (ff) | MHz | 9 to 11 | schematic |
| oscillator, trimmed, 20 mismatch seeds | 27 C, 0.80 V, tt, ss and ff | 9.57 | | 10.42 | MHz | 9 to 11 | schematic |
| oscillator at the corner, 27 C code | corner's temperature and input | 6.77 (ss, 0 C, 0.70 V) | 9.66 | 12.50 (ff, 70 C, 1.00 V) | MHz | at least 2 | schematic |
| oscillator, untrimmed | 27 C, 0.80 V, code 4 | 9.20 (ss) | 10.58 | 12.16 (ff) | MHz | reported | schematic |
| oscillator, untrimmed sigma over mean, 20 mismatch seeds | 27 C, 0.80 V | 4.39 (ff) | 4.42 | 4.80 (ss) | % | at most 3 (project) | schematic |
| clk_out in test mode while pg is high | 0.80 V, 1 uA | | 9.84 | | MHz | 9 to 11 | extracted |
| recovery after vout pulled to 0 V | 100 ohm for 2 us, 1 us after the first pg edge, 1 uA | 2.0 (ff) | 4.8 | 17.1 (ss) | us | at most 300 | extracted |
| counter code against clk_out edges | every corner, pg low and high | 0 | 0 | 0 | counts | at most 1 | schematic |
| model against transistors, power-good time | 0.70 V, 1 uA | 0.6 (tt) | 0.6 | 10.6 (ss) | % | at most 15 | model against extracted |

In the threshold row at 0 and 70 C, min and max are taken over the three corners at both temperatures, and typ gives tt at 70 C and at 0 C. At the corner's own conditions the oscillator runs at 12.50 MHz at ff (70 C, 1.00 V). The stretch rows are a cold start from 0.55 V at tt, whose transient ngspice stops at 8.4 us with its time step too small, so it gives no figure (extracted, doc/notes/coldstart-0v55-timestep.md), and power-good within 80 us, which every corner meets (29.7 us at worst).

## Trim codes

The codes are set at 27 C by the procedure in doc/trim_procedure.md. The benches of the CI run above trimmed each process corner with the same searches and found the codes below. Both frequency and threshold rise with the code.

| corner | ftrim | frequency at 27 C, 0.80 V | pgtrim | rising threshold at 27 C |
|---|---|---|---|---|
| tt | 3 | 9.66 MHz | 8 | 1.702 V |
| ss | 5 | 9.85 MHz | 5 | 1.703 V |
| ff | 2 | 10.21 MHz | 10 | 1.688 V |

An ftrim step is 0.5 to 1.5 MHz (7.0 to 10.2 %, the largest at ff from code 6 to 7), and a pgtrim step 25 mV at vout. Over the 20 mismatch seeds at each of tt, ss and ff the ftrim codes run from 1 to 6 and the trimmed frequency from 9.57 to 10.42 MHz. Over the 20 mismatch seeds at ss and ff the pgtrim codes run from 3 to 13, so a code is left to spare at each end.

## Ring oscillator over input and temperature

Each corner on its own 27 C code (tt 3, ss 5, ff 2), input behind 10 ohm, pg low, clk_int loaded by the test mux, read over ten periods from 20 us after the step (`make ring-supply` on commit 13550d8, benches/design/ring_osc_supply.sp, schematic); from 0.55 V over five periods from 60 us, at the corner's own temperature. The stopped current is the input current with pg held high from the step, when only the bias runs. This bench steps at 1 ns where osc_trim steps at 0.5 ns, and reads tt at 27 C and 0.80 V 2 % higher (9.88 MHz against 9.66 MHz).

| corner | temperature | 0.55 V | 0.70 V | 0.80 V | 1.00 V | stopped, 0.80 V | stopped, 1.00 V |
|---|---|---|---|---|---|---|---|
| tt | 0 C | | 8.33 MHz | 9.53 MHz | 11.14 MHz | | |
| tt | 27 C | 5.06 MHz | 8.85 MHz | 9.88 MHz | 10.83 MHz | 1.71 uA | 1.94 uA |
| tt | 70 C | | 9.35 MHz | 10.18 MHz | 10.86 MHz | | |
| ss | 0 C | 1.38 MHz | 6.84 MHz | 9.22 MHz | 11.78 MHz | 1.48 uA | 1.71 uA |
| ss | 27 C | | 8.06 MHz | 10.00 MHz | 12.20 MHz | | |
| ss | 70 C | | 9.29 MHz | 10.75 MHz | 12.21 MHz | | |
| ff | 0 C | | 9.13 MHz | 9.97 MHz | 11.27 MHz | | |
| ff | 27 C | | 9.65 MHz | 10.56 MHz | 11.60 MHz | | |
| ff | 70 C | 8.43 MHz | 10.93 MHz | 11.67 MHz | 13.21 MHz | 3.33 uA | 3.77 uA |

The ring stays at or below 15 MHz at 1.00 V at every corner and temperature (13.21 MHz at worst, ff 70 C) and runs from 0.55 V at every corner, at 1.38 MHz at ss 0 C, where its first cycle comes about 19 us after the step. From 0.70 to 1.00 V its frequency rises by 22 % at tt 27 C, 21 % at ff 70 C, 34 % at tt 0 C and 72 % at ss 0 C. The stopped bias draws up to 3.77 uA (ff, 70 C, 1.00 V), above the plan's 2 uA, because the core resistor that sets the trim range is shorter than before. Over 20 mismatch seeds at each of tt, ss and ff its untrimmed frequency has a sigma of 4.4 to 4.8 % of the mean at 27 C and 0.80 V, above the 3 % of the project's row, and the trim still brings every seed within 9 to 11 MHz with a code to spare; doc/notes/ring_osc-mismatch.md gives the design and the attempts at the sigma.

## Regulation window

The regulation rows are judged over the whole record of a bench that starts with storage at 1.60 V, so their lowest vout includes the first microseconds while the ring starts. Over whole regulation cycles, from the first pg rise to the last, vout stays in the window below (same CI run, extracted chain).

| corner | 0.70 V, no load | 0.70 V, 1 uA | 1.00 V, no load | 1.00 V, 1 uA |
|---|---|---|---|---|
| tt | 1.629 to 1.770 V | 1.567 to 1.763 V | 1.630 to 1.814 V | 1.562 to 1.829 V |
| ss | 1.674 to 1.789 V | 1.595 to 1.785 V | 1.675 to 1.854 V | 1.588 to 1.854 V |
| ff | 1.570 to 1.731 V | 1.525 to 1.736 V | 1.571 to 1.786 V | 1.523 to 1.774 V |

The window lies between the falling threshold less the restart droop and the rising threshold plus at most one pump step. With the tester clock driving the pump in test mode (test_ext high), vout stays below 1.868 V at 1.00 V with no load (ss). Regulation from empty stage nodes with the input stepping in at the same moment (ss, 0.70 V, 1 uA) dips to 1.194 V before it settles, because the load and the detector drain the storage while the ring starts and the chain fills. That case is outside the specification's bench and is listed in signoff/pending.

## Curves

Each curve is drawn by scripts/curves.py from the runs that `make curves` makes (signoff sim of the named bench into build/curves/). The frequency curve was drawn at commit 13550d8, for the present ring. The other curves, and the table of `make model-sweep` that the model's start time comes from, are from commit 803c3e7, whose ring was the one before, so their cold starts are those of that ring (11.07 us at tt, against 15.39 us in the CI run above).

![Cold start at tt, ss and ff](curve_coldstart.png)

The cold start from a 1 us step to 0.70 V with 20 pF and 1 uA, at each process corner with its own 27 C trim codes (startup bench, extracted chain). vout climbs once the ring and the chain have started, pg (dotted) asserts at the rising threshold, and vout then cycles in regulation.

![Regulation cycles at tt](curve_regulation.png)

Regulation at tt, 0.80 V, 1 uA from storage precharged to 1.60 V (regulation bench, extracted chain). The dashed lines are the steady window over whole cycles.

![Power-good thresholds against temperature](curve_threshold.png)

Rising and falling thresholds with the code trimmed at 27 C, at 0, 27 and 70 C (pg_trim bench, schematic). The shaded band is 1.70 V +/- 50 mV.

![Ring frequency against code](curve_frequency.png)

Ring frequency at each ftrim code at 27 C and 0.80 V (`signoff sim signoff/siccoldstart.toml osc_trim --corner tt,ss,ff --at sweep=1` on commit 13550d8, ring and test mux, schematic). The shaded band is 10 MHz +/- 10 %.

![Model start time against input](curve_model_start.png)

Power-good time against input at no load (dashed) and 1 uA (solid), from the model with block parameters of each corner and input (`make model-sweep`, doc/model_sweep.csv). At 0.55 V only ff starts. At tt and ss the clock driver and the chain stop the ring's clock from swinging, which agrees with the stalled transistor start from 0.55 V at tt.

## Test-mode counter

osc_counter is synthesisable SystemVerilog (rtl/osc_counter.sv) for the sky130hd standard cells on the tester's vddio. It is not part of the analog macro. In test mode it counts clk_out rising edges over a window of tclk cycles and holds the result until the next measurement.

| port | direction | width | function |
|---|---|---|---|
| tclk | in | 1 | tester clock, the same as the macro's tclk |
| rst_n | in | 1 | asynchronous reset, active low; every output is 0 after it |
| test_en | in | 1 | a start is taken only while test_en is high |
| start | in | 1 | a rising edge sampled on tclk opens the window at that tclk edge |
| window[7:0] | in | 8 | window length in tclk cycles, 0 meaning 256 |
| clk_out | in | 1 | the macro's clk_out |
| code[15:0] | out | 16 | clk_out rising edges inside the window, stopping at 65535 |
| ready | out | 1 | high from the capture of code until the next start |

The window crosses into the clk_out domain as a two-bit Gray phase through two flops, and the clk_out side echoes the phase back into tclk through two more. code is taken when the closed phase returns, so it is stable and whole. The synchroniser into the clk_out domain can take a phase step one clk_out edge late, at the opening as at the close, so code can differ by one count from the edges inside the window when a clk_out edge falls within about 2 ns of the opening or closing tclk edge. Otherwise code equals the edge count. The echo back only delays ready. A start during a measurement is ignored. If clk_out does not run, ready stays low until rst_n.

| check | figure | run |
|---|---|---|
| code against the clk_out edges of the transistor ring (counter_match), every corner, pg low and high | 0 counts at tt, ss and ff (codes 52, 35 and 49) | counter bench, d_cosim with Icarus, schematic |
| same at ss 0 C, vin 0.70 V, vddio 1.98 V (counter_match_shifter) | 0 counts (code 35) | counter bench, schematic |
| self-checking testbench, 1,797 measurements at 2 to 15 MHz, windows 1 to 256, exact count unless a clk_out edge lies within 2 ns of the window's tclk edges (114 measurements) | 0 failures | logic bench, RTL in Icarus |
| outputs unknown after reset | 0 | logic bench, RTL in Icarus |
| routing and DRC violations after the stock OpenROAD flow | 0 | flow bench, sky130hd |
| worst setup and hold slack, slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners, 5 % derate, both clocks at 50 ns | setup 36.27 ns, hold 0.107 ns | flow bench, sky130hd |

## Model

The real-number model (model/coldstart_model.sv, doc/model.md) steps the cold start one pump half period at a time, with every parameter from block simulations at the corner: the ring's frequency table and start delay, the stage and parasitic capacitance, the phase swing and non-overlap, the diode law of the chain's own device, and the detector's thresholds, delays and current. It stands in for the transistors where a sweep would be too long for CI.

| corner | model t_pg | transistors t_pg | difference (limit 15 %) |
|---|---|---|---|
| tt, 27 C | 11.10 us | 11.07 us | 0.3 % |
| ss, 0 C | 23.18 us | 24.51 us | 5.4 % |
| ff, 70 C | 7.12 us | 7.28 us | 2.1 % |

The model bench (benches/model.py) makes both figures in one run, the transistor one with the extracted chain. `make model-sweep` runs the model from 0.55 to 1.00 V and 0 to 1 uA at each corner (doc/model_sweep.csv). From 0.70 V up every case asserts pg, within 3.4 to 23.2 us. At 0.55 V only ff starts (23 to 35 us).
