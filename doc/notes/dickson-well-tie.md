# Dickson well tie

## What was seen

With each p-well and its deep n-well tied to the fixed cathode of its diode, the one-stage testbench (benches/design/welltie.sp, run by `make welltie`, schematic) pumps backwards. The net charge per cycle is negative and the well tie carries microamperes.

| tie | corner | net charge per cycle | reverse share, blocking plateau | well-tie current |
|---|---|---|---|---|
| gate-drain node | ss 0 C 0.70 V | +119 fC | none (-0.7 %) | 0.3 nA |
| fixed cathode | ss 0 C 0.70 V | -40 fC | 18 % | 3.0 uA |
| bulk switch | ss 0 C 0.70 V | +61 fC | none (-0.7 %) | -0.05 nA |
| gate-drain node | ff 70 C 1.00 V | +65 fC | none (-0.4 %) | 4.4 nA |
| fixed cathode | ff 70 C 1.00 V | -130 fC | 6.4 % | 23 uA |
| bulk switch | ff 70 C 1.00 V | +42 fC | none (-0.5 %) | -0.09 nA |

## Cause

While a stage blocks, its cathode sits above its anode. A p-well tied to the cathode then forward-biases the p-well to drain (anode) junction, and charge flows from the cathode back to the anode. The effect is invisible if the junction areas are left at zero.

## Fix

Every p-well and deep n-well in xschem/dickson.sch is tied to the gate-drain node of its own diode. That node is the lower terminal whenever the junction could conduct, and in conduction it gives a forward body bias of one diode drop, which lowers the drop. The bulk switch works too but transfers about half the charge in this testbench, so it is not used.

## Open point

The whole-cycle reverse share printed by the same decks (`reverse_share_*`) is 25 % at ss and 39 % at ff for the gate-drain tie. It counts the displacement current through the diode's own gate and junction capacitances at every phase edge, which integrates to zero over a cycle. The blocking-plateau figure (`blocking_reverse_share_*`) excludes the edges. Which of the two the 5 % limit applies to must be settled before the corners are closed.

## In the whole circuit

The cathode tie, planted as the fault in tests/faults/well_tie_cathode.patch, does not stop the 22-stage chain. The cold start at 0.70 V takes 33.1 us at tt and 86.4 us at ss instead of 11.0 us and 24.3 us, and the back-flow shows in the input power in regulation, 96 uW against 28 uW at tt with 0.80 V and 1 uA (startup and regulation benches, schematic, run on a patched copy). The chain's current margin outlasts the back-flow, so coldstart_typical cannot catch this fault, while input_power does.

Once the whole-circuit benches simulate the extracted chain, the fault also redraws every well strap of layout/dickson.tcl onto the cathode, and its build redraws and extracts the chain. On a patched copy, `signoff sim signoff/siccoldstart.toml regulation --corner tt --at vdd=0.8 --at iload=1e-6` gives input_power 96.8 uW against 28.5 uW for the unpatched extracted chain, so input_power still catches it. The cold start at 0.70 V under the same patch takes 32.5 us at tt against 10.9 us (startup bench, extracted chain), so coldstart_typical still misses this fault.
