# Cold-start model

The cold-start model (model/coldstart_model.sv) follows the macro from a 1 us input step to the first power-good edge in real numbers, one pump half period at a time. It runs in Icarus Verilog (`iverilog -g2012`) and takes every figure from block simulations of the same corner, written to a parameter file by benches/model.py. Its own testbench (model/coldstart_tb.sv) prints `model_t_pg_us`, or the highest vout when no pg comes within the record (300 us by default, `+limit_us=` to change it).

## What each half period does

The source steps from 0 V to the input over 1 us and feeds vin through 10 ohm. vin is the source voltage less 10 ohm times the input current of the half period before, which is the charge the phases and the input diode drew.

The ring runs from its start delay after the step, at the frequency of its table at the present vin times its start factor, and stops while pg is high. The start factor is the ring's frequency after its start over its settled frequency, a table of the time since the start: a ring whose bias overshoots after its start-up kick runs fast for its first microseconds. The present ring approaches its settled frequency from below, and its factor peaks at 1.0001 to 1.0051 in the block runs of the model rows (ring_boost_peak). The factor runs on through pg, since the bias keeps running. After pg falls it runs again after its restart delay. While the ring is stopped or not yet running, both phases are low and the chain conducts in 20 ns steps.

At each phase edge every stage node moves by C/(C+Cs) of the edge, with the high level of a phase equal to its measured Vphi/vin times vin. Every diode then conducts over the half period less the non-overlap. A diode between capacitances Ca and Cb discharges their difference through its own forward law, so its drop falls from Vd0 to the Vd at which

    integral from Vd to Vd0 of dV / I(V) = window / Ceff,   Ceff = Ca Cb / (Ca + Cb)

and the charge Ceff (Vd0 - Vd) moves from one node to the next. The law I(V) is the DC sweep of the chain's own input device, taken as exponential between its points so that the integral is exact there. The input diode sees vin as stiff, and the output diode sees the 20 pF storage in series with its stage. The storage then loses the load (1 uA, fading below 0.2 V as in the bench) and the detector's own current over the half period.

With every node settled, each diode passes Iout/f per cycle at the same drop, so the chain obeys Vout = Vin + N(Vphi C/(C+Cs) - Vt) - Vt - N Iout/(f(C+Cs)) with Vt the drop at the end of each window. Starting from empty nodes, the same stepping gives the fill time that a lumped equation misses.

The detector asserts pg when vout passes its rising threshold and releases it below its falling threshold, each edge after its own delay. A pg edge counts as the cold start when vout is at least 1.50 V, as in the startup bench.

## Parameters

| name | unit | block run in benches/model.py |
|---|---|---|
| ring_hz | table of vin (V) and Hz | ring and test mux at 0.85, 0.93, 1.00 and 1.07 times the input, trimmed code |
| ring_start | s | ring and test mux stepped from 0 V, first edge of 20 with no gap over three periods |
| ring_restart | s | the same deck with pg held high for 1 us, first edge after it falls |
| c_stage, c_parasitic | F | AC of the chain blocking, phases in antiphase: one stage's own capacitor units, and the coupling of the middle node |
| c_phase | F | the same AC, current into ph1 |
| diode_amp | table of V and A | DC sweep of the chain's input device, well on the anode |
| vt | V | ring, mux, driver and chain running, output held at 1.85 V through 1 kohm: peak drop of the middle diode |
| v_phi_ratio, t_nonoverlap | ratio, s | the same run with the output held at 0.85 V, the middle of the climb: median ph1 swing over vin, larger non-overlap at half swing |
| ring_boost | table of s and ratio | the ring_start run carried on for 20 us: the frequency over each group of eight periods after the start, over the settled frequency at the input, back to 1 after the last group |
| vth_rise, vth_fall, pg_delay_rise, pg_delay_fall | V, s | detector on ramps of 20 and 200 V/ms from 0 V to 2.0 V and back to 1.2 V, trimmed code |
| detector_amp | table of V and A | current into the detector on the slow ramp |
| stages, c_store, r_source, iload | | the netlist's stage ports and the bench's storage, source and load |

Vt is the figure that the sizing equation uses, and the testbench prints that equation at the input, the load and the detector current as `model_vout_equation_v`. The stepping does not use Vt. It uses the diode's law, and the drop at the end of a window is well below the drop at peak current. To show the drop that the stepped chain really has, the model bench runs the model a second time with `+settle`. pg is then ignored and the storage is drained by the equation's current (the load and the detector's current at the rising threshold). Once vout moves less than 0.5 mV in 20 us, the testbench prints the middle diode's drop at the end of its window (`model_vt_settled_v`), the equation with that drop (`model_vout_equation_settled_v`) and the stepped chain's own output (`model_vout_settled_v`). The table below is from one run of `signoff sim signoff/siccoldstart.toml model --corner tt,ss --at vdd=0.70` (model, block parameters on the extracted chain, 1 uA).

| corner | Vt, peak | equation with Vt | settled drop | equation with it | stepped output | rising threshold |
|---|---|---|---|---|---|---|
| tt, 27 C | 0.545 V | 1.697 V | 0.368 V | 5.759 V | 5.714 V | 1.708 V |
| ss, 0 C | 0.511 V | 1.766 V | 0.402 V | 4.286 V | 4.233 V | 1.733 V |

With its own settled drop the equation gives the stepped output within about 50 mV, so the stepped chain obeys the equation, and the equation with the peak Vt is pessimistic. Note that the model limits no stage voltage, and no transistor run checks the settled output above the rising threshold. In the macro, pg stops the ring near 1.7 V. With the output held at 1.85 V the model pumps 6.92 uA at tt and 3.96 uA at ss (`+hold_v=1.85` on the parameter files of the same run), against 7.84 and 5.17 uA from the transistors in the block run that gives Vt.

## Running it

`signoff sim signoff/siccoldstart.toml model --corner tt` trims at 27 C, runs the block simulations and the model, then the settle run and the transistor cold start, and prints `model_t_pg_us`, the settled figures, `t_pg_us` and `startup_error_pct`. The bench model_start (`python3 benches/model.py --model-only`) skips the transistor cold start and runs the model to 1000 us, so that a late pg still gives a figure. `make model-sweep` runs the model over inputs of 0.55 to 1.00 V and loads of 0 to 1 uA at tt, ss and ff, two runs at a time, and writes doc/model_sweep.csv.

You can run the model by hand on a parameter file that a bench has written:

    iverilog -g2012 -o build/model.vvp model/coldstart_model.sv model/coldstart_tb.sv
    vvp -n build/model.vvp +params=RUN_FOLDER/model_params.txt

`+hold_v=1.85` holds vout at a level and prints the pump current instead, `+settle` prints the settled drop and outputs described above, and `+trace=FILE` writes vin, vout, the first, middle and last stage node and pg at every step.

## Agreement with the transistors

The model's recipe was chosen on the three cold starts at 0.70 V and 1 uA in the first table below, which model_agreement grades. The ring's start factor (ring_boost) came later, and on the same cases: a ring sized for matching, since withdrawn (doc/notes/ring_osc-mismatch.md), overshot after its start and left the model 30.3 % slow at ff and 8.4 % at tt, and the factor was added to follow the ring's own clock; the phase-edge term that was tried with it is not in the model. The out-of-sample cases were run after that choice, with nothing changed for them. The ring's start as the first steady run of edges and the swing as the median high less the median low level were chosen at tt (doc/notes/model-first-cut.md), and the hold level of the swing run (vout at 0.85 V) at ss (doc/notes/model-phase-swing.md). Those figures are in sample, so they show that the recipe fits the cases that chose it and no more.

Each figure below comes from the model bench of `signoff run signoff/siccoldstart.toml` in the `.ci/run` of commit 3dc1281, at 0.70 V and 1 uA. The model's time is from the model with its block parameters, and the transistor time is from the bench's own cold start with the extracted chain. The limit is the specification's 15 %. The bench times are wall times on 8 cores shared with the rest of that run.

| corner | model t_pg | transistor t_pg | error | bench time |
|---|---|---|---|---|
| tt, 27 C | 15.29 us | 15.39 us | 0.6 % | 6 min 41 s |
| ss, 0 C | 26.53 us | 29.67 us | 10.6 % | 8 min 25 s |
| ff, 70 C | 9.99 us | 9.90 us | 0.9 % | 6 min 51 s |

The ss error grew from 5.4 % with the ring before (23.18 us against 24.51 us) when the present ring came in. Its cause has not been analysed yet.

The project row model_agreement_out_of_sample grades the model out of sample, at 1.00 V with no load, which differs from the cases above in both input and load and chose nothing in the model. It runs at ss, where the recipe moved the error most, and at ff, whose start is the shortest, so that the fixed delays (the ring's start and the detector's delay) weigh most. The two rows marked "outside CI" move one condition at a time at ss, and were run on the ring before the present one. The first two rows come from the same CI run as above, the others from single runs of `signoff sim signoff/siccoldstart.toml model --corner CORNER --at vdd=VIN --at iload=LOAD` (model against extracted chain). The same limit of 15 % applies.

| corner | input, load | model t_pg | transistor t_pg | error | bench time |
|---|---|---|---|---|---|
| ss, 0 C | 1.00 V, no load | 5.88 us | 5.95 us | 1.2 % | 6 min 35 s |
| ff, 70 C | 1.00 V, no load | 4.19 us | 4.06 us | 3.2 % | 6 min 29 s |
| ss, 0 C (outside CI, ring before) | 0.70 V, no load | 18.70 us | 19.51 us | 4.1 % | 4 min 26 s |
| ss, 0 C (outside CI, ring before) | 1.00 V, 1 uA | 4.71 us | 4.62 us | 2.1 % | 3 min 50 s |

With the ring before, at 1.00 V the first pg edge came with vout at 1.92 V at ss on the transistors and 1.91 V in the model, well above the rising threshold of 1.73 V, because the chain climbs fast and the detector's delay (0.41 us at ss) is then worth about 0.2 V. The model gets this right because it applies the delay that the detector's two ramps measure.

## Sweep over inputs and loads

`make model-sweep` (scripts/model_sweep.py) writes doc/model_sweep.csv. Every figure in it is from the model, with block parameters from runs at that corner and input on the extracted chain, and a case whose block runs fail stays in the table with the bench's reason. The committed table is from one run of `make model-sweep`, with the ss 0.55 V case rerun after the ring's stop check was made to allow the cycle in progress (`signoff sim review/model_sweep.toml model_sweep --corner ss --at vdd=0.55`, then `python3 scripts/model_sweep.py --collect`).

| corner | 0.55 V | 0.70 V | 0.85 V | 1.00 V |
|---|---|---|---|---|
| tt, 27 C | no pump clock | 9.80 to 11.10 us | 5.34 to 5.73 us | 4.10 to 4.31 us |
| ss, 0 C | no pump clock | 18.70 to 23.18 us | 6.84 to 7.42 us | 4.61 to 4.71 us |
| ff, 70 C | 22.81 to 35.27 us | 6.47 to 7.12 us | 4.38 to 4.65 us | 3.37 to 3.58 us |

Each range runs from no load to 1 uA. At 0.55 V the ring and test mux run alone (6.91 MHz at tt, 3.04 MHz at ss), but with the clock driver and the chain on the same input the phases never swing at tt and the clock never starts at ss, so the block runs that give Vphi fail and the model has no parameters. This agrees with the transistor cold start from 0.55 V at tt, which stalls with vout near 1.4 mV (coldstart_0v55, a stretch row).
