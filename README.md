# siccoldstart

siccoldstart is a thermoelectric cold-start macro on SKY130. From a thermoelectric generator at 0.70 to 1.00 V behind 10 ohm, it lifts a 20 pF storage node (vout) past a trimmed 1.70 V power-good and then holds it there by hysteretic control, so that a radio's main boost converter can take over. Every block runs from the input (vin) or from vout alone. A test domain (vddio, 1.62 to 1.98 V) exists only on the tester.

```
 TEG --10 ohm-- vin --+-----------------+---------------------------+
                      |                 |                           |
                  ring_osc --clk_int--> test_mux --clk--> clock_driver --ph1,ph2--> dickson --> vout
                   ^  ^ ftrim[2:0]      ^   |  tmode       ^ pg                      n1..n24    |   20 pF
                   |  +--- tmode -------+   +--> level_shifter --> clk_out (vddio)             |   + load
                   |              tclk, test_en, test_ext (vddio, gates only)                 |
                   +------ pg <------------------------ pg_detector (pgtrim[3:0]) <-----------+
```

The ring oscillator clocks a 24-stage Dickson pump of diode-connected low-threshold nfets, each in its own deep n-well, through a two-phase non-overlapping driver. The power-good detector watches vout through a trimmed res_high_po divider. When pg rises, the ring stops (unless test mode is set) and the driver lets the transfer in progress finish and then holds both phases. When vout falls below the lower threshold, pg falls and pumping resumes.

The datasheet is doc/datasheet.md. The trim procedure for the tester is doc/trim_procedure.md, and the model is described in doc/model.md.

## Getting started

You need the tools below on PATH, and the sky130A PDK under `$PDK_ROOT` (default /opt/pdk). The two commands below do all the set-up on a fresh machine. The first draws the Dickson chain and runs the cold start at the typical corner (0.70 V) in about three minutes, printing `t_pg_us`. The second runs the tests:

```
make startup
make test
```

| tool | used for |
|---|---|
| signoff | the project's sign-off; required. Only a last line of `SIGNOFF PASS` is signed off |
| ngspice 45 with libngspice | every simulation |
| xschem | netlisting of the leaf cells |
| Magic | drawing and extracting the Dickson chain (`make layout`) |
| KLayout Python module (`$PYTHON_EXE`) | the layout picture (`make picture`), outside CI |
| Python 3 with NumPy, pytest | benches and their tests |
| Icarus Verilog 13 (`iverilog -g2012`, `vvp`, with libvvp for ngspice's d_cosim) | the counter's testbenches, the counter under d_cosim, the model |
| Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`) | the counter through the stock sky130hd flow |
| matplotlib | the datasheet curves (`make curves`), outside CI |

`.ci/run` builds everything from source, runs the tests and then `signoff run` on each configuration in signoff/, and prints signoff/pending.

## Results

The figures below were measured by `.ci/run` on a fresh clone of commit 3dc1281, whose circuits, benches and logic this page describes: `signoff run signoff/siccoldstart.toml` for the whole circuit and `signoff run signoff/dickson.toml` for the drawn chain. The source column says what was simulated. "Extracted chain" means the capacitance extraction of the drawn Dickson chain with the other blocks as schematics (leaf cells netlisted from xschem with junction areas, the top level with the estimated wire loads of the blocks that are not drawn). "Schematic" means the row's own blocks as schematics, none of them drawn. "Model" means the real-number model with its parameters from block runs at the same corner on the extracted chain. The logic and flow rows run once, with no analog corner. Corners are tt (27 C, 0.80 V), ss (0 C, 0.70 V, high resistance and capacitance) and ff (70 C, 1.00 V, low resistance and capacitance), each with the input and load that the row names. The worst corner is given.

| row | limit | worst figure | corner | source | met |
|---|---|---|---|---|---|
| coldstart_typical | pg within 300 us of a step to 0.70 V | 15.4 us | tt | extracted chain | yes |
| coldstart | pg within 300 us, every corner | 29.7 us | ss | extracted chain | yes |
| oscillator_start | first full pump clock within 20 us | 1.00 us | ss | extracted chain | yes |
| regulation_min | vout at least 1.40 V, 0.70 and 1.00 V, 0 and 1 uA | 1.527 V | ff, 1.00 V, 1 uA | extracted chain | yes |
| regulation_max | vout at most 1.95 V, same cases | 1.898 V | ss, 1.00 V, no load | extracted chain | yes |
| input_power | at most 60 uW at 0.80 V, 1 uA | 32.6 uW | tt | extracted chain | yes |
| pg_rise_trimmed | 1.70 V +/- 50 mV after trim at 27 C | 1.688 to 1.703 V | ff, ss | schematic | yes |
| pg_rise_mismatch | same, 20 mismatch seeds | 1.688 to 1.712 V | tt | schematic | yes |
| pg_rise_temperature | 1.50 to 1.85 V at 0 and 70 C | 1.669 to 1.726 V | ff 70 C, ss 0 C | schematic | yes |
| oscillator_trimmed | 9 to 11 MHz after trim at 27 C, 0.80 V | 9.66 to 10.21 MHz | tt, ff | schematic | yes |
| oscillator_floor | at least 2 MHz with the 27 C code | 6.77 MHz | ss | schematic | yes |
| pump_current (signoff/dickson.toml) | at least 1.65 uA into 1.85 V from 0.70 V | 3.41 uA | ss_caplow | extracted chain | yes |
| counter_match | counter code within one count of the clk_out edges | 0 counts | every corner | schematic, counter RTL under d_cosim | yes |
| model_agreement | model power-good time within 15 % of the transistors | 10.6 % | ss | model against extracted chain | yes |
| logic_bench | no failure in the counter's self-checking testbench | 0 | none | RTL in Icarus | yes |
| logic_reset | no output unknown after reset | 0 | none | RTL in Icarus | yes |
| flow_routed | no routing or DRC violation after the stock flow | 0 | none | sky130hd flow | yes |
| flow_setup | setup slack at least 0, slow and fast corners, 5 % derate | 36.27 ns | none | sky130hd flow | yes |
| flow_hold | hold slack at least 0, same | 0.107 ns | none | sky130hd flow | yes |
| coldstart_0v55 (stretch) | pg within 300 us from 0.55 V | no figure: ngspice stops at 8.4 us with its time step too small (doc/notes/coldstart-0v55-timestep.md) | tt | extracted chain | no |
| coldstart_fast (stretch) | pg within 80 us | 29.7 us | ss | extracted chain | yes |

pump_current is 5.03, 3.87 and 5.53 uA at tt, ss and ff, and 3.41 uA at the project corner ss_caplow (ss, 0 C, 0.70 V, low resistance and capacitance), where a stage capacitor is smallest (`signoff run signoff/dickson.toml` in the same run, SIGNOFF PASS). The chain has 24 stages, and every run of its extraction carries the kit's deep n-well sidewall beside each island, which Magic's area-only rule leaves out. The chain also passes DRC, LVS and extraction in that run, and its layout fault is caught by LVS.

Untrimmed figures, reported without a limit (schematic): the rising threshold is 1.635 V (ff), 1.702 V (tt) and 1.777 V (ss) at code 8, with 20 seeds at tt giving 1.578 to 1.826 V as mean and 3 sigma; the oscillator runs at 12.16 MHz (ff), 10.58 MHz (tt) and 9.20 MHz (ss) at code 4, 27 C and 0.80 V. Over 20 fixed mismatch seeds at each corner the trim brings the oscillator within 9.57 to 10.42 MHz on codes 2 to 4 (tt), 4 to 6 (ss) and 1 to 3 (ff), so oscillator_trimmed_mismatch and oscillator_trim_code_spare are met. Its untrimmed sigma is 4.42 % (tt), 4.80 % (ss) and 4.39 % (ff) of the mean, above the 3 % of oscillator_untrimmed_sigma, which stands in signoff/pending (doc/notes/ring_osc-mismatch.md).

The project adds rows of its own for cases that the design reviews found:

| row | limit | worst figure | corner | source |
|---|---|---|---|---|
| startup_pg_valid | vout at the first pg edge at least 1.50 V | 1.705 V | ff | extracted chain |
| startup_holds | vout at least 1.40 V over 20 us after pg | 1.530 V | ff | extracted chain |
| regulation_tester_max | vout at most 1.95 V with the tester clock running, 1.00 V, no load | 1.859 V | ss | extracted chain |
| monitor_clock_pg | clk_out at 9 to 11 MHz in test mode while pg is high | 9.84 MHz | tt | extracted chain |
| recovery_pg_valid | vout at the first pg edge after vout is pulled to 0 V through 100 ohm for 2 us, 1 us after the first pg edge of the bench's start, at least 1.50 V | 1.696 V | ff | extracted chain |
| recovery_time | that pg edge within 300 us of the release | 17.1 us | ss | extracted chain |
| pg_rise_mismatch_extremes | 1.65 to 1.75 V after trim, 20 seeds at ss and ff | 1.687 to 1.712 V | ff | schematic |
| pg_trim_code_spare | pgtrim codes 1 to 14 over those seeds | codes 3 to 13 | ss, ff | schematic |
| regulation_ff_cold_min | vout at least 1.40 V at ff 0 C, 1.00 V, no load | 1.599 V | ff 0 C | extracted chain |
| regulation_ff_cold_max | vout at most 1.95 V, same case | 1.820 V | ff 0 C | extracted chain |
| counter_match_shifter | counter_match at ss 0 C, vin 0.70 V against vddio 1.98 V | 0 counts | ss 0 C | schematic, counter RTL under d_cosim |
| model_coldstart | power-good within 300 us of a step to 0.70 V, judged on the model | 26.53 us | ss | model |
| model_agreement_out_of_sample | model power-good time within 15 % of the transistors at 1.00 V with no load, ss and ff | 3.2 % | ff | model against extracted chain |
| oscillator_trimmed_mismatch | 9 to 11 MHz after trim at 27 C, 0.80 V, 20 seeds at tt, ss and ff | 9.57 to 10.42 MHz | tt | schematic |
| oscillator_trim_code_spare | ftrim codes 1 to 6 over those seeds | codes 1 to 6 | ff, ss | schematic |
| oscillator_untrimmed_sigma | untrimmed sigma at most 3 % of the mean over those seeds (missed, in signoff/pending) | 4.80 % | ss | schematic |

recovery_pg_valid covers that one pull only. Other pulls at a 1.00 V input (ff, 70 C) met the row, but vout climbed after them faster than the detector alone was checked at, so pg may rise briefly below 1.50 V after a collapse before the pump restarts. doc/notes/pg_detector-recovery.md gives those pulls.

model_agreement_out_of_sample is 1.2 % at ss and 3.2 % at ff (doc/model.md).

Trim codes found at 27 C by the benches (ftrim, pgtrim): tt 3 and 8, ss 5 and 5, ff 2 and 10. Each leaves a code to spare at both ends.

Over whole regulation cycles, apart from the bench's start (vout_cycle_min_v and vout_cycle_max_v), vout stays between 1.573 and 1.754 V at tt, 0.70 V with 1 uA and between 1.527 and 1.898 V over every corner, input and load (extracted chain). The input power is 32.6 uW at 0.80 V with 1 uA.

A few of the plan's internal budgets are missed while every row above is met. At ss 0 C 0.70 V the phase non-overlap is 19.6 ns (budget 8 ns) and the diode conduction window is 72.9 % of the half period (budget 75 %), while a phase takes 3.6 ns from 10 % to 90 % of its swing under load, inside its 7 ns budget (`make sizing`, extracted 24-stage chain). The 74 ns that the sizing bench once reported was timed from a coupling bump on the idle phase to the next edge. The power-good hysteresis is 37 to 41 mV at ss (budget 50 to 80 mV, pg_trim at the process corner; 33 to 44 mV over the 20 seeds). The drawn chain takes 0.061 mm2 against the plan's estimate of 0.05 mm2. On nominal devices at 27 C and 0.80 V the ring's untrimmed frequency spans 1.63 over tt, ss, ff, sf and fs (7.46 MHz at fs to 12.19 MHz at ff, budget 1.40). The ring's bias draws up to 3.77 uA while the ring is stopped (ff, 70 C, 1.00 V, `make ring-supply`), against a budget of 2 uA. The notes in doc/notes/ give the cause of each.

Every row of the specification is built and met. What is not met is listed in signoff/pending, which `.ci/run` prints: the ring's untrimmed sigma (4.80 % at worst against the project's 3 %), regulation from empty stage nodes with a late input (ss, 1 uA), a case outside the specification's regulation bench, dips below 1.40 V and is listed there with its figure, and the planted fault well_tie_cathode_start stays a listed miss because the cold start survives it (the same patch is caught by input_power). The whole of `.ci/run` took 28 minutes on 8 cores (1681 s, of which 23.5 minutes went to the specification rows and 3.6 to the planted faults) and 194 CPU minutes (user plus sys). A second run on the same circuits and benches (commit 83dfc99) took 31 minutes (1877 s) and 212 CPU minutes, so the 30-minute target has no margin.

## Blocks

| block | view | file |
|---|---|---|
| ring_osc | xschem | xschem/ring_osc.sch |
| test_mux | xschem | xschem/test_mux.sch |
| level_shifter | xschem | xschem/level_shifter.sch |
| clock_driver | xschem | xschem/clock_driver.sch |
| dickson | xschem, Magic Tcl layout | xschem/dickson.sch, layout/dickson.tcl |
| pg_detector | xschem | xschem/pg_detector.sch |
| coldstart (top level) | SPICE | spice/coldstart.spice |
| osc_counter | SystemVerilog, sky130hd | rtl/osc_counter.sv, flow/ |
| coldstart_model | SystemVerilog, real numbers | model/coldstart_model.sv, model/coldstart_tb.sv |

Sheets under xschem/ that say so are generated by the script of the same name in xschem/generate/. Edit the script and run `make netlists`, which types the sheet out again. The top level is written by hand and carries the pre-layout wire and well loads of the blocks that are not drawn, estimated from the kit's extraction coefficients.

The Dickson chain is drawn by layout/dickson.tcl, which Magic runs in batch from `make layout` (build/layout/dickson.gds). `make lvs` writes the netlist that LVS compares, without the schematic's deep n-well diodes, which Magic extracts as capacitance. signoff/dickson.toml signs the chain off on its own (DRC, LVS, capacitance extraction and pump_current), and the whole-circuit benches of signoff/siccoldstart.toml simulate its extraction in place of the schematic. The drawing is 786 x 78 um (61,119 um2), two thirds of it MIM capacitor. Magic extracts each island's junction to the substrate with its area term only, so every run of the extraction carries the kit's deep n-well diode beside each island, with the drawn area and perimeter (scripts/junction.py). The area term is then counted twice, by Magic and by the kit's model, about 4 % of a stage node, because a token area stalled ngspice (doc/notes/dickson-junction.md). `make picture` draws the figure below from the GDS.

![Dickson chain layout, vin on the left, ph1 bus along the top](doc/dickson_layout.png)

doc/notes/dickson-layout.md gives the drawn structure and the extracted capacitance.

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
| startup | trims both codes at 27 C at its process corner, then steps the source from 0 V to the corner's input in 1 us and runs until 20 us after pg. A start whose vout rises less than 1 mV over 200 cycles of 10 MHz ends there and prints vout_end_v and t_stall_us but no t_pg_us |
| regulation | trims, then starts with vin present, vout at 1.60 V and the stage nodes on a staircase, and runs until three pg rises. It prints the lowest and highest vout over the whole record, which the rows judge, and over whole regulation cycles (vout_cycle_min_v, vout_cycle_max_v) |
| regulation_tester | as regulation, with test_en and test_ext high and a 10 MHz tester clock |
| osc_trim | searches ftrim at 27 C and 0.80 V by bisection, starting from the untrimmed code 4, in one transient that carries the ring from code to code (a fresh start waits 4 us for the bias before it reads periods), then reads the trimmed and untrimmed frequency at the run's conditions, reusing the search's readings where those are the trim's own. The mismatch rows run it for 20 fixed seeds at each corner. With `--at sweep=1` it also reads the codes that the search passed over, for the datasheet curve |
| pg_trim | searches pgtrim at 27 C by bisection, on a fast vout triangle first and then on a slow one, which decides, then measures the thresholds at the run's temperature |
| regulation_monitor | as regulation in test mode with the ring on clk_out, and reads clk_out while pg is high |
| recovery | trims, starts in regulation, pulls vout to 0 V through 100 ohm for 2 us, 1 us after the first pg edge, and runs until the first pg edge with vout above 1.50 V after the release |
| counter | trims ftrim at 27 C, then in test mode reads the ring through the test mux and level shifter with the counter RTL under d_cosim (Icarus), once with pg low and once with pg high, and compares each code with the clk_out edges inside the window |
| logic | the counter's self-checking testbench and its reset test, RTL in Icarus, no corner |
| flow | the counter through the stock OpenROAD flow on sky130hd at its slow and fast corners with a 5 % derate, no corner |
| model | trims, runs the block simulations that give the model's parameters, runs the model in Icarus and its own transistor cold start, and prints both times and their difference, and the model's settled diode drop with the output equation it gives |
| model_start | as model without the transistor cold start, with the model run to 1000 us |
| pump (signoff/dickson.toml) | the extracted chain, with the deep n-well sidewall beside each island, driven by the clock driver from a 6 MHz clock, vout held at 1.85 V, current averaged over whole cycles once the stage nodes have settled |

Runs outside CI that the documents quote: `make trim-procedure` (doc/trim_procedure.md), `make model-sweep` (doc/model_sweep.csv), `make curves` (the datasheet's curves) and `make logic` and `make flow` by hand.

Design-review runs, outside CI: `make welltie`, `make testmode`, `make sizing` (on the extracted chain at ss and ss_caplow), `make climb` (the detector on the chain's fastest climbs), `make ring-supply` (the ring from 0.55 to 1.00 V at 0, 27 and 70 C on each corner's 27 C code, and its input current when stopped) and `make crossings` (each block's shortest bench at the corner crossings, from review/crossings.toml). Their results are kept in doc/design_review.rst and doc/notes/. `make crossings` runs the block benches at the corner crossings of review/crossings.toml, with results in doc/notes/corner-crossings.md.
