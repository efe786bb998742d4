Design review
=============

Before any circuit of siccoldstart was designed, concrete cases were worked
through its plan at the worst corner. A second reading of the
plan and the specification added four cases, and a review of the first
circuit added findings 9 to 17. The counter, the trim procedure and the model
added findings 18 to 24 as their benches ran, and the review of the release
added findings 25 to 41, of which rows 25 to 27, 32 to 35, 38 and 41 stand here, and a reading of the documents added finding 42. This page keeps each finding,
the fix that the design carries, and the run that covers it. Figures come from
the schematic unless a row says otherwise, and each names the run that made it. Figures from ``signoff run`` are those of the run in ``.ci/run``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 22 8 20 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - run and result
   * - 1
     - A pump well tied to the diode's fixed cathode forward-biases the
       p-well to anode junction while the stage blocks, so the chain pumps
       backwards.
     - The cathode sits 0.7 to 1.4 V above the anode in every blocking
       half-cycle, from ss 0 C 0.70 V to ff 1.00 V. The output stalls below
       the threshold.
     - high
     - Each p-well and deep n-well is tied to its diode's gate-drain node.
     - ``make welltie`` (one stage, ss 0 C 0.70 V and ff 70 C 1.00 V):
       with the gate-drain tie each stage moves +119 fC a cycle at ss and +65 fC at
       ff, with no reverse charge on the blocking plateau and a well current
       of 0.3 nA and 4.4 nA. The cathode tie moves -40 fC and -130 fC and its
       well carries 3.0 uA and 23 uA. The bulk switch moves +61 fC and
       +42 fC. In the whole circuit the planted cathode tie slows the cold
       start at tt from 11.0 us to 33.1 us (86 us at ss) without stopping
       it, so coldstart_typical does not catch it (a listed miss in
       signoff/pending). input_power catches it: 96 uW against 60 uW at tt
       (fault well_tie_cathode_power).
   * - 2
     - A tester clock at vddio level on a diffusion of the vin domain
       forward-biases junctions and fights the ring.
     - Test mode at ss with 1.62 V against 0.70 V, and vin at 0 V with tclk
       toggling.
     - high
     - tclk, test_en and test_ext reach gates of vin-supplied inverters
       only, and the transmission gates select vin-level clocks. Weak
       pull-downs in the substrate hold open pads low.
     - ``make testmode``: at ss 0 C 0.70 V with
       vddio 1.62 V and 1.98 V and at ff 70 C 1.00 V with 1.98 V, clk follows
       clk_int (100 ns period, 0.2 to 1.7 ns behind) while test_ext is 0 and
       follows tclk (77 ns) while it is 1. The average current into tclk is
       37 nA at ss and 0.51 uA at ff, which is the pad pull-down. In the field
       clk_out stays below 20 nV and the mux draws 63 nA from vin at ff. With
       vin at 0 V and tclk running, the average current into vin is 1.1 to
       2.3 nA, the displacement of gate capacitance.
   * - 3
     - One fixed pair of trim codes at every corner starves the pump at ss
       and drops the regulation floor at ff.
     - startup at ss 0 C 0.70 V with the tt codes.
     - high
     - startup and regulation search both codes at 27 C at their own
       process corner first, as production does, and print them.
     - startup and regulation print ftrim_code and pgtrim_code at every
       corner in ``signoff run``: ftrim 3, 5 and 1 and pgtrim 8, 5 and 10 at
       tt, ss and ff. The cold start at ss 0 C 0.70 V asserts pg after
       24.5 us (extracted chain).
   * - 4
     - The regulation window's floor stacked up below 1.40 V at ff 70 C.
     - 1.65 V trimmed edge, 120 mV drift, 120 mV hysteresis, 35 mV restart
       droop.
     - high
     - Hysteresis of 50 to 80 mV, a temperature-compensated trip with at
       most 60 mV drift, restart within 0.3 us.
     - pg_trim prints vth_fall_v and hysteresis_mv at every corner and
       temperature. The falling threshold is at least 1.595 V (ff 70 C),
       and the rising threshold moves by at most 27 mV from 27 C.
       regulation_min at ff 70 C with 1 uA is 1.523 V (extracted chain).
       The hysteresis is 37 to 41 mV at ss, below its 50 mV budget, see
       doc/notes/pg_detector-design.md.
   * - 5
     - A second pump step after the threshold crossing lifts vout above
       1.95 V at ff 1.00 V with no load.
     - Detector delay plus a full clock period at up to 25 MHz.
     - high
     - The clock driver latches pg while the clock is low, lets the transfer
       in progress finish and then holds both phases still for as long as
       pg is high. C stays near 3.4 pF, so one step is small.
     - regulation_max at ff 70 C, 1.00 V, no load: 1.786 V. The highest
       figure at any corner is 1.854 V (ss, 1.00 V, no load), extracted
       chain.
   * - 6
     - A regulation bench that precharges only the storage hides the droop
       while the chain fills.
     - ss 0 C 0.70 V with 1 uA, empty stage nodes.
     - high
     - regulation starts with the ring running and the stage nodes on a
       staircase from vin to 1.60 V, and takes vout_min_v and vout_max_v
       over the whole record.
     - regulation at every corner in ``signoff run``. The start from empty
       stage nodes is listed in signoff/pending.
   * - 7
     - A pump sized with ideal diodes has no margin once the non-overlap,
       the swing floor and the node parasitic are counted.
     - ss 0 C 0.70 V, where the non-overlap grows and the conduction window
       shrinks.
     - medium
     - N and C come from the full output equation with Vt, Vphi, the
       non-overlap and the clock frequency measured in the running chain at
       ss 0 C 0.70 V, and Cs from the kit's junction models, the MIM bottom
       plate and the deep n-well.
     - ``make sizing`` on the schematic chain at ss 0 C 0.70 V with the
       ring on its 27 C code (7), Vt 0.529 V, Cs 77.4 fF, C 3.79 pF, f 6.97 MHz,
       Vphi 0.703 V. The equation asks for N = 20 (2.05 uA at 1.85 V, 24 %
       above 1.65 uA); the chain is built with 22 stages (2.26 uA by the
       equation, 4.11 uA simulated), see doc/notes/dickson-sizing.md. On the
       extracted chain the same bench gives Cs 82.9 fF and a 65 % margin at
       ss and 28 % at ss_caplow (finding 13). The non-overlap is 19.8 ns and
       the conduction window 72.4 % of the half period on the extracted
       chain, which miss their budgets of 8 ns and 75 %, and the phase takes
       74 ns from 10 % to 90 % of its swing under load.
   * - 8
     - A start-up that never asserts pg runs its whole record.
     - About 12 CPU minutes for one run.
     - low
     - startup stops at the first pg edge and runs only 20 us further.
     - The elapsed time of CI is printed by ``.ci/run``.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 22 8 20 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - run and result
   * - 1
     - Power-good stops the ring in test mode, so the counter would read a
       fraction of the ring frequency.
     - Test mode with the ring driving the pump past 1.70 V.
     - high
     - ring_osc takes tmode from the test mux and keeps running while it
       is high. The clock driver still holds the pump on pg.
     - The project's bench regulation_monitor (row monitor_clock_pg) runs
       regulation in test mode and reads clk_out while pg is high:
       10.33 MHz at tt. The counter bench reads the ring with pg low and
       then with pg at 1.7 V through 5 kohm, and its code equals the clk_out
       edges inside the window in both cases at every corner (row
       counter_match in ``signoff run``, schematic).
   * - 2
     - A false early pg would pass the cold-start row with a short time.
     - A detector that trips near 0.9 V while vout climbs, so the pump
       hunts there.
     - high
     - startup also prints vout at the first pg edge and the lowest vout in
       the 20 us after it, held to 1.50 V and 1.40 V by the project's rows
       startup_pg_valid and startup_holds.
     - A pg edge counts only where pg passes half of vout or of vin,
       whichever is higher, because pg acts through vin-supplied gates; an
       edge below 1.50 V makes t_pg_us wait for a valid one, or print the
       record length. vout at the first pg edge is 1.700 V at worst
       (ff, extracted chain).
   * - 3
     - With the tester clock the pump could run on after pg.
     - ff 1.00 V, tester clock, no load.
     - high
     - The clock driver holds both phases for as long as pg is high,
       whatever the clock source.
     - The project's bench regulation_tester (row regulation_tester_max):
       1.868 V at worst (ss), with ff at 1.808 V (extracted chain).
   * - 4
     - The level shifter was budgeted at 1.62 V only, where its pull-up is
       weakest.
     - ss 0 C, vin 0.70 V with vddio 1.98 V.
     - medium
     - The shifter is sized at ss 0 C 0.70 V against both 1.62 V and
       1.98 V.
     - ``make testmode`` at 1.98 V: clk_out follows clk_int with a 100 ns
       period at ss 0 C 0.70 V. At 20 MHz the duty of clk_out is 54 % at
       1.98 V and 51 % at 1.62 V (doc/notes/level_shifter-duty.md). The
       project row counter_match_shifter runs the counter bench at ss 0 C,
       0.70 V against 1.98 V in ``signoff run``: the code equals the
       clk_out edges with pg low and high (schematic).

Review of the first circuit
---------------------------

The first circuit was read as netlists and results, with disturbance runs at
tt. Findings 9 to 13 concern the drawn Dickson chain, 14 and 15 the corners,
and 16 and 17 the power-good detector. Every figure in the last column from
``signoff run`` simulates the extracted chain with the other blocks as
schematics, in the run of ``.ci/run`` at the commit that carries this page.

.. list-table::
   :header-rows: 1
   :widths: 4 26 22 8 20 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - run and result
   * - 9
     - A deep n-well on the wrong net passes DRC, LVS and pump_current.
     - Stage k's n-well ring on n(k-2) while its p-well stays on n(k-1).
     - high
     - The ring tap and the p-well tap lie under one metal1 strap, drawn
       by ``well_strap`` with one net argument, so a wrong net moves the
       body too.
     - Fault isolation_strap_vout of ``signoff/dickson.toml`` is caught
       by lvs (body of one nfet_01v8_lvt on vout instead of n22).
   * - 10
     - The circuit faults patch a schematic that the whole-circuit
       benches no longer simulate.
     - well_tie_cathode_power after the hand-over.
     - high
     - tests/faults/well_tie_cathode.patch moves every strap of
       layout/dickson.tcl too, and its build redraws the chain.
     - Fault well_tie_cathode_power is caught in ``signoff run``:
       input_power 98.8 uW against the 60 uW limit (28.5 uW without the
       fault) at tt, 0.80 V, 1 uA, extracted chain. The cold start under the
       same patch takes 33.1 us against 11.1 us, so
       well_tie_cathode_start stays a listed miss.
   * - 11
     - MIMs of opposite phases were planned 0.84 um apart.
     - All 21 stage gaps in both DRC decks.
     - medium
     - 3.2 um between stages, phase buses 1.6 um from the nearest MIM.
     - drc of ``signoff/dickson.toml`` passes.
   * - 12
     - One 41 x 41 um schematic capacitor can't match the drawn units.
     - Every stage in LVS.
     - medium
     - The schematic types two 29 x 29 um units a stage, as drawn.
     - lvs of ``signoff/dickson.toml`` passes.
   * - 13
     - The margin of 22 stages assumed high capacitors at ss.
     - ss 0 C 0.70 V with low capacitors, 3.0 pF a stage.
     - medium
     - The project corner ss_caplow runs pump_current.
     - pump_current 3.57 uA at ss_caplow on the extracted chain (117 %
       over 1.65 uA) in ``signoff run signoff/dickson.toml``. ``make
       sizing`` on the extraction: Cs 82.9 fF at ss and 82.1 fF at
       ss_caplow against the schematic's 77.4 fF, and the equation gives
       the 22 stages 2.72 uA (65 % margin) at ss and 2.12 uA (28 %) at
       ss_caplow. See doc/notes/dickson-layout.md.
   * - 14
     - Both trim ranges sat at their ends.
     - ftrim took its last code (7) at ss. The 20 mismatch seeds used
       pgtrim codes 1 to 7 at ss and 8 to 14 at ff.
     - medium
     - The ring's bias diode is 0.82 of the n starve width (was 0.94), so
       the corners take ftrim 1, 3 and 5 (ff, tt, ss). The pgtrim step is
       25 mV and code 8 sits 12 mV lower. pg_trim runs 20 fixed seeds at ss
       and ff as the project rows pg_rise_mismatch_extremes and
       pg_trim_code_spare.
     - ``signoff run``: the seeds take pgtrim codes 3 to 13 over ss and ff,
       and their trimmed threshold is 1.687 to 1.712 V. osc_trim trims to
       9.82 to 10.33 MHz. doc/notes/ring_osc-trim-centre.md and
       doc/notes/pg_detector-design.md.
   * - 15
     - regulation_min is set by the first microseconds of the bench, not by
       the regulation cycles.
     - ff 70 C, 1.00 V, 1 uA: vout fell to 1.499 V while the ring started.
       The crossings later showed the cause: the bench started the ring
       on its balanced operating point, where a transient can stay (ff 0 C
       1.00 V ran 200 us without a clock).
     - low
     - regulation holds one ring node low in the operating point, so the
       ring starts at once, and prints the window over whole cycles
       (vout_cycle_min_v, vout_cycle_max_v) beside the rows' figures.
     - ``signoff run``: regulation_min 1.523 V at ff 1.00 V 1 uA, with the
       cycles between 1.523 and 1.774 V. The ff 0 C 1.00 V case is kept as
       the project rows regulation_ff_cold_min and regulation_ff_cold_max
       (1.599 and 1.798 V). doc/notes/regulation-ring-equilibrium.md.
   * - 16
     - After the storage is pulled down while the input stays, the macro
       locked up with a false power-good.
     - tt 27 C, 0.80 V, 1 uA: vout pulled to 0 V through 100 ohm for 2 us
       and released. pg rose with vout at 0.75 V and the ring stayed
       stopped for the whole record.
     - high
     - A hold stage in the detector keeps pg and the comparator output low
       and ties the sense node to the comparator's foot until vout is
       high enough for the comparator to decide. A wide diode drains pg
       into a collapsed vout. The stage draws about 11 nA.
     - Project rows recovery_pg_valid and recovery_time in ``signoff run``:
       vout at the first pg edge after the release is 1.764, 1.773 and
       1.698 V, 4.5, 16.0 and 2.5 us after it (tt, ss, ff).
       doc/notes/pg_detector-recovery.md.
   * - 17
     - A fast climb of vout made pg assert early.
     - tt 27 C, 0.80 V, charged stage nodes, about 0.6 V/us: pg followed
       vout from 0.86 V.
     - high
     - The hold stage of finding 16, with 0.15 pF from vout to its hold
       node so it holds on a fast climb before its bias has any current.
     - ``make climb`` (detector alone, 27 C codes) at the fastest climb
       that the recovery bench measured on the extracted chain (0.89, 0.56
       and 1.01 V/us at tt, ss and ff): pg first asserts at 1.930, 1.967,
       1.801 and 1.862 V (tt, ss 0 C, ff 70 C, ff 0 C) and stays below
       20 mV before that. After a collapse it asserts at 1.774, 1.847,
       1.673 and 1.708 V. doc/notes/pg_detector-recovery.md.

Production test and model
-------------------------

The counter, its flow, the trim procedure and the model were worked through
with their own benches as they were built, and the review of the release
added findings 32 to 34 on the counter's testbench and the model. Each row
names the run that covers it. The counter figures come from the RTL in Icarus or, in the counter bench,
from the RTL under d_cosim against the ring, test mux and level shifter as
schematics. The model figures come from the model with block parameters of
the extracted chain.

.. list-table::
   :header-rows: 1
   :widths: 4 26 22 8 20 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - run and result
   * - 18
     - The counter's handshake lost short windows, and the tester then read
       nothing until rst_n.
     - tclk 10 MHz, windows of 1 to 3 cycles, clk_out 2 to 12.5 MHz: a
       window shorter than one clk_out period, or a busy pulse of one
       clk_out cycle shorter than a tclk period, was never seen (59 of
       1,797 measurements).
     - high
     - The window crosses as a two-bit Gray phase that the clk_out side
       echoes back, and the code is taken when the closed phase returns. A
       window that held no clk_out edge counts zero.
     - logic bench in ``signoff run``: failures and reset_unknowns both 0.
       The planted fault window_one_short (window closed one cycle early)
       fails logic_bench. doc/notes/osc_counter-handshake.md.
   * - 19
     - A 5 us window can't tell the two ftrim codes around 10 MHz apart.
     - tt, 27 C, 0.80 V: codes 2 and 3 read 49 and 51 against 50, a tie,
       and the lower code (9.63 MHz) would be picked.
     - medium
     - The two codes around 10 MHz are read again over 40 us (400 counts
       at 10 MHz).
     - ``make trim-procedure`` (schematic, counter under d_cosim): the codes
       equal those of the osc_trim and pg_trim searches at tt, ss and ff,
       and each of the 30 readings equals its transistor edge count.
       doc/trim_procedure.md, doc/notes/trim_procedure-resolution.md.
   * - 20
     - The model's first cut started the ring too early and took the phase
       swing from its edge overshoot.
     - tt 27 C 0.70 V: model 7.39 us against 11.07 us on the transistors
       (33 % early). The ring gives a burst during the input ramp, pauses
       while its bias settles and only then runs.
     - high
     - The ring's start is the first run of 20 edges with no gap over three
       periods, and the swing is the median high less the median low level.
     - model bench: 0.3 % at tt. doc/notes/model-first-cut.md.
   * - 21
     - The clock driver's swing sags under the chain's load at ss, so a
       swing taken at the end of the climb overstates the pump.
     - ss 0 C 0.70 V: model 21.30 us against 24.51 us (13.1 %). The swing is
       0.624 V early in the climb against 0.654 V with vout at 1.85 V.
     - medium
     - The swing and non-overlap come from the block run with vout held at
       0.85 V, the middle of the climb. A droop resistance was tried and
       dropped, because it rested on a current difference below 1 uA.
     - model bench in ``signoff run`` at tt, ss and ff (model_agreement).
       doc/notes/model-phase-swing.md.
   * - 22
     - The sizing equation with Vt at peak current puts the typical
       chain below the threshold that the transistors pass.
     - tt 27 C 0.70 V, 1 uA: the equation gives 1.70 V against a rising
       threshold of 1.708 V, while the transistor cold start asserts pg at
       11.07 us.
     - low
     - The model steps each diode with the DC law of the chain's own device
       and keeps the equation only as a printed check
       (model_vout_equation_v). The equation stays the sizing method at ss,
       where it is pessimistic.
     - model bench: the stepped chain passes the threshold at every corner.
       doc/model.md.
   * - 23
     - A ring bias resistor typed at ten times its length slows the ring to
       about a seventh.
     - ss 0 C 0.70 V: the ring trims to its last code and runs near
       1.3 MHz, and the model's vout peaks at 0.13 V with no pg in 1000 us.
     - high
     - Kept as the planted fault ring_bias_length, which the model catches
       on its own start time.
     - Fault ring_bias_length in ``signoff run`` failed the project row
       model_coldstart (model_start bench, model) on the ring of that
       review. Row 35 gives its present target, oscillator_trimmed.
   * - 24
     - The pump has no clock at 0.55 V once the driver and chain load the
       input, though the ring alone runs there.
     - tt and ss at 0.55 V: the ring and mux run at 6.91 and 3.04 MHz
       alone, but with the driver and chain the phases never swing at tt
       and the clock never starts at ss.
     - low
     - None: 0.55 V is a stretch row below the specified input range. A
       threshold-compensated stage is the later work that the
       specification names.
     - ``make model-sweep`` (doc/model_sweep.csv) and coldstart_0v55 in
       ``signoff run``, which stalls with vout near 1.4 mV at tt.
   * - 32
     - A counting error of one passed the counter's testbench, which
       allowed one count on every measurement.
     - A counter that counts from one (two loaded on the first clk_out edge
       of a window) failed only 9 of 1,797 measurements, each with a clk_out
       edge at the same instant as the opening or closing tclk edge.
     - medium
     - The testbench requires the exact edge count unless a rising clk_out
       edge lies within 2 ns of the opening or closing tclk edge, the
       aperture of the synchroniser's first flop with the phase flop's
       clock-to-output. Those measurements keep the allowance of one count
       and are counted apart.
     - logic bench (``signoff sim signoff/siccoldstart.toml logic --corner
       tt``, RTL in Icarus): failures 0, with 114 of 1,797 measurements in
       the aperture. The planted fault counter_starts_from_one fails
       logic_bench with 1,639 failures (same command on a copy with the
       patch applied). doc/notes/osc_counter-handshake.md.
   * - 33
     - The model's recipe was chosen on the cases that model_agreement
       grades.
     - The ring's start, the swing taken and the hold level of the swing
       run were chosen on the three cold starts at 0.70 V and 1 uA, and the
       ss error went from 13.1 to 5.4 % as they changed.
     - medium
     - The project row model_agreement_out_of_sample grades the model at
       1.00 V with no load at ss and ff, a case that chose nothing in it.
       doc/model.md names the cases of each kind.
     - ``signoff sim signoff/siccoldstart.toml model --corner ss,ff --at
       vdd=1.00 --at iload=0``: 4.1 % at ss (4.61 against 4.43 us) and 5.5 %
       at ff (3.37 against 3.57 us). Outside CI at ss, 0.70 V with no load
       gives 4.1 % and 1.00 V with 1 uA 2.1 %. Model against extracted
       chain.
   * - 34
     - The printed output equation used the block run's peak diode drop, so
       it fell below the threshold that the stepped model crosses.
     - tt 27 C 0.70 V, 1 uA: the equation gives 1.697 V against the rising
       threshold of 1.708 V, while the model and the transistors assert pg
       after 11.10 and 11.07 us.
     - low
     - The model bench also runs the model to a settled state at the
       equation's current and prints the middle diode's drop at the end of
       its window, the equation with that drop and the stepped output.
     - model bench at 0.70 V (``signoff sim signoff/siccoldstart.toml model
       --corner tt,ss --at vdd=0.70``): settled drop 0.368 V at tt and
       0.402 V at ss, against a peak Vt of 0.545 and 0.511 V. With that drop
       the equation gives 5.759 and 4.286 V, and the stepped chain settles
       at 5.714 and 4.233 V. Tests test_settled_drop_of_a_sharp_diode and
       test_settled_drop_below_the_block_vt. doc/model.md.

Release review: the chain's capacitance, the ring and CI
---------------------------------------------------------

The review of the release added findings 25 to 41. Rows 32 to 34 stand under
Production test and model. The rows below are the findings that the chain, the
ring and CI carry. The others belong to the clock path from 0.55 V, the first pg
edge at the top input and the drawn ring and detector, and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 26 22 8 20 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - run and result
   * - 25
     - The extracted chain lacked the deep n-well sidewall: Magic's rule
       for that junction is area-only.
     - One island (86.4 um2, 41.8 um): extraction 10.4 fF, the kit's
       ps2dn diode 35.9 fF at ss, 0 C, 1.28 V.
     - high
     - scripts/junction.py writes one ps2dn diode per island with the drawn
       area and perimeter, and every deck that simulates the extraction
       carries it beside the chain. A chain netlist with neither the
       schematic's diodes nor extracted capacitance stops the bench. The area
       term is then counted twice (about 4 % of a stage node), see finding 26.
     - tests/test_junction.py (each island's junction exactly once, for an
       extracted and a schematic chain, in the decks the benches write).
       ``make sizing`` at ss: Cs at n11 80.5 fF without the diodes and
       116.6 fF with them, a gain of 36.2 fF, of which 31.7 fF is the
       sidewall (token-area run) and the rest the area term counted again. pump_current in
       ``signoff run signoff/dickson.toml``. doc/notes/dickson-junction.md.
   * - 26
     - A diode of exactly zero area gives nothing in ngspice, with no
       warning.
     - Area 0 and perimeter 41.84 um: 0 F.
     - medium
     - A token area of 1e-6 um2 first; it stalled ngspice's step control in
       the cold start at ss, 1.00 V (the kit's model scales its
       high-injection knee and series resistance with the area), so the
       diodes now carry the drawn area, and the area term is counted twice,
       by Magic and by the kit's model, about 4 % of a stage node.
     - The cold start at ss, 1.00 V with no load finishes (model bench in
       ``signoff run``, model_agreement_out_of_sample). doc/notes/dickson-junction.md.
   * - 27
     - Magic counts metal4 over a MIM top plate as metal4 over its bottom
       plate.
     - About 150 fF from each stage node to its own phase, already held by
       the kit's MIM model.
     - medium
     - The top plate's metal4 is a 1.15 um strip over its contacts.
     - ``signoff extract signoff/dickson.toml dickson``: 13.9 fF (odd nodes)
       and 17.5 fF (even nodes) from a stage node to its own phase, of which
       about 14 fF is the strip's artefact, 0.4 % of C. The sizing bench
       takes C from the MIM units alone. doc/notes/dickson-junction.md.
   * - 35
     - The model-moving fault was caught at one corner only.
     - ring_bias_length: no model figure at ss, while at tt and ff the
       ring ran at 1.6 and 3.3 MHz and the model's start stayed within
       300 us.
     - low
     - The fault types the ring's core resistor units at ten times their
       length (118.5 um in place of 11.85 um) and is aimed at
       oscillator_trimmed, the shortest bench that catches it with a figure.
       Its result at each corner is recorded here, in the patch's comment
       and beside the fault in signoff/siccoldstart.toml.
     - ``signoff sim signoff/siccoldstart.toml osc_trim --corner tt,ss,ff``
       on a patched copy: the trim ends on code 7 at 2.55 MHz (tt),
       1.77 MHz (ss) and 3.69 MHz (ff), 27 C and 0.80 V, so
       oscillator_trimmed fails at every corner. model_start was not run on
       this ring's patched copy. On the ring before it, model_start stopped
       at every corner with "ring not settled in 30 us", so model_coldstart
       had no figure anywhere, and signoff's fault check counts a row only
       when it goes from pass to fail. The faults check of ``signoff run``
       in .ci/run.
   * - 38
     - CI could not stay within 30 minutes with the new rows.
     - 1783 s at the release; each whole-circuit run repeated a linear trim
       search.
     - medium
     - Both trim searches bisect (doc/notes/trim-bisection.md). The ring
       search runs in one transient and carries the ring from code to code,
       and osc_trim reuses the search's readings at the trim's own
       conditions. .ci/run prints each phase's time.
     - The elapsed times that ``.ci/run`` prints for each phase, and the
       whole run, are given in README.md with the run that made them.
   * - 41
     - The ring's frequency did not survive mismatch.
     - 20 seeds at tt, 27 C, 0.80 V: sigma 26 %, 6 of 20 outside 9 to 11 MHz
       after trim.
     - high
     - Three current-steering stages, each squared by two inverters, with
       both starve currents copied from one beta multiplier through arrays of
       long units. The trim grounds one tap of a ladder in the core resistor,
       so its eight codes span 1.82 at tt in steps of 7.0 to 10.2 %, and a MOS load
       on each stage's p starve drain brings ss and ff within 1.33 of each
       other. doc/notes/ring_osc-mismatch.md.
     - osc_trim in the ``.ci/run`` of commit 3dc1281 (schematic, 20 seeds
       at each corner): trimmed 9.57 to 10.42 MHz on codes 2 to 4
       (tt), 4 to 6 (ss) and 1 to 3 (ff), so oscillator_trimmed_mismatch and
       oscillator_trim_code_spare are met. The untrimmed sigma is 4.42 %
       (tt), 4.80 % (ss) and 4.39 % (ff) against the 3 % budget, because the
       core mirror's ratio and the n diode reach both sides of every stage.
       oscillator_untrimmed_sigma stands in signoff/pending with three
       recorded attempts.
   * - 42
     - Documents promised more than was run.
     - Recovery read as any collapse; a ramp from above leaves pg high.
     - low
     - Both narrowed; the ramp starts from below.
     - Eight 11 ohm pulls, ff, 1.00 V, extracted chain: 1.664 to
       1.684 V, climbs beyond the detector's check.
       doc/notes/pg_detector-recovery.md.

Corner crossings
----------------

Each block's shortest bench ran once at the crossings that the
specification's ranges allow, from review/crossings.toml with ``make
crossings`` (outside CI) on the circuits of commit be46eb7, with the extracted chain and the
detector and ring of findings 14 and 16. Every row is judged against the
specification's own limit. ss_cold is ss at 0 C and 0.70 V, ff_hot_low ff at
70 C and 0.70 V, ff_cold_high ff at 0 C and 1.00 V with no load, tt_cold and
tt_hot tt at 0 C and 70 C, and ss_rclow and ff_rchigh the transistor corners
with resistors and capacitors at the opposite corner.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - block
     - cases
     - result
   * - ring_osc, test_mux (osc_trim)
     - all seven
     - met: trimmed 9.82 to 10.33 MHz with codes 1 to 5, and 6.94 MHz
       (ss_cold) to 12.22 MHz (ff_hot_low) at the case with the 27 C code
   * - pg_detector (pg_trim)
     - all seven
     - met: trimmed rising threshold 1.688 to 1.712 V, and 1.669 to
       1.734 V at 0 C and 70 C
   * - level_shifter, test_mux (testmode)
     - all seven
     - works: clk_out follows the 100 ns ring clock in test mode at every
       case; no specification row judges the block alone
   * - clock_driver, dickson (regulation, 0.70 V, 1 uA)
     - ss_cold, ff_hot_low, ss_rclow
     - met: vout 1.525 to 1.791 V
   * - clock_driver, dickson (regulation, 0.80 V, 1 uA)
     - tt_cold, tt_hot
     - met: vout 1.543 to 1.794 V
   * - clock_driver, dickson (regulation, 1.00 V, no load)
     - ff_cold_high, ff_rchigh
     - met: vout 1.570 to 1.816 V. ff_cold_high first missed with 0.833 V
       because the ring never left its balanced operating point in the
       bench (finding 15); it is kept as the project rows
       regulation_ff_cold_min and regulation_ff_cold_max
   * - whole circuit (regulation from empty stage nodes, input from 1 us)
     - ss, 0.70 V, 1 uA
     - missed: vout dips to 1.194 V against 1.40 V while the ring starts
       and the empty chain fills, then regulates between 1.595 and
       1.783 V. Listed in signoff/pending, see
       doc/notes/regulation-cold-nodes.md
