# Power-good after a collapse of vout

The detector holds pg low until vout is high enough for its comparator to decide. A hold node follows vout while a small mirror of MPT (MPV) outruns a long regular-Vt nfet on a (MNV), and falls once a clears the threshold of MNV. While hold is high it pulls y and pg to vss (MNY, MNP) and ties sense to the foot f (MNR), where the comparator reads below its trip. CH (0.15 pF from vout to hold) carries hold up on a fast climb, before the mirror has any current. A wide diode from pg into vout (MND) drains pg when vout collapses. Every node of the hold stage has a DC path at every vout, so the stage works from any state. The stage draws only the current of MPV, about 11 nA at 2.0 V (ff 70 C, detector alone).

Figures below come from the schematic.

## What was seen

In regulation at tt 27 C, 0.80 V and 1 uA, vout was pulled to 0 V through 100 ohm for 2 us and released (benches/recovery.py). vout came back to about 0.8 V from the charge left on the stage nodes, pg rose with it, and the ring stopped. The recovery bench gave vout_at_pg_v = 0.753 V and no pg edge with vout above 1.50 V in the 320 us record (signoff sim, recovery at tt, design before the hold stage). The design review found the same fault for a shorter time on a fast climb of vout from charged stage nodes (tt 27 C, about 0.6 V/us), where pg followed vout from about 0.86 V.

## Cause

A collapse of vout turns off the tap tree, whose gates come from vout, so sense keeps its regulation level (0.35 to 0.42 V) with nothing to discharge it. When vout climbs again, MC conducts at once while MPL, a mirror of a string that carries almost no current yet, cannot pull x up. x stays low, MPI1 lifts y with vout, and pg follows vout. At 0.8 V or less the output stage cannot pull pg down, so pg kept a level above half of vin and the vin-domain gates read it as high. In the falling edge itself pg drains into vout only through MPI3, down to the threshold of MPI3, which left pg at about 0.4 V with vout at 0 V at ss 0 C.

## Fix

The hold stage described above. The first versions and what they showed:

| version | result (schematic) |
|---|---|
| regular-Vt pfet on vout - f against a mirror of MF | the pfet drain kept 0.5 V after the collapse because its channel stops conducting at its threshold, so hold stayed low |
| the same with a feedback nfet from hold | the feedback beat the pfet at every vout, so hold never released and the stage drew 29 uA at 2 V |
| hold from MPV and MNV, with CH at 30 fF | met every climb of the detector alone, but at ff 70 C in the whole circuit hold released at 0.91 V while x was still low, and pg rose at vout = 0.914 V |
| release gated by x, with a latch from hold | x reads low in DC at low vout while sense is stale, the latch released hold at 0.4 V, and pg followed vout |
| MNR from sense to vss | no false pg, but sense then charges through the megohm tap after the release, and pg rose at 1.98 V on a 1 V/us climb at ff 70 C |
| MNR from sense to f, CH at 0.15 pF | the present design |
| coupling capacitors from vout to pg or pgb | pg rode up with vout on climbs (0.17 V before vout reached 1.5 V at ss 0 C) and still ended near 0.4 V after the collapse |

The release of hold on a slow triangle is at 1.01 V (tt 27 C), 1.20 V (ss 0 C) and 0.78 V (ff 70 C), detector alone with the 27 C code. MND brings pg from 0.37 V to 0.28 V after 2 us at 0 V (ss 0 C, detector alone, 50 fF on pg).

## Results

`signoff sim signoff/siccoldstart.toml recovery --corner X` (schematic, 1 uA load, storage pulled to 0 V through 100 ohm for 2 us, 1 us after the first pg edge in regulation, then released). The rows recovery_pg_valid and recovery_time hold vout at the first pg edge after the release to at least 1.50 V and that edge to within 300 us of the release.

| corner | codes (ftrim, pgtrim) | vout at the first pg edge | first pg edge after the release | fastest climb of vout |
|---|---|---|---|---|
| tt 27 C, 0.80 V | 4, 8 | 1.770 V | 4.70 us | 0.714 V/us |
| ss 0 C, 0.70 V | 7, 5 | 1.772 V | 16.06 us | 0.555 V/us |
| ff 70 C, 1.00 V | 2, 10 | 1.706 V | 2.60 us | 0.983 V/us |

Before MND, the ss run gave a pg edge at vout = 0.002 V and 64.3 us: pg stayed at 0.40 V above the 0.35 V level with vout at 0 V, the ring stayed stopped, and the pump only restarted once pg had leaked below half of vin 47 us later.

If no pg edge with vout above 1.50 V comes within 300 us of the release, the bench prints no t_pg_us, so the row fails and never passes on a short record. The bench also prints climb_v_per_us, the fastest rise of vout over any 0.2 us window from the release to the valid pg edge.

## Climb rates

`make climb` runs benches/design/pg_detector_climb.sp on the detector alone with the 27 C code of each corner. Besides the slow, fast and stalled climbs from 0 V it has two climbs at the fastest rate of the chain, taken from climb_v_per_us of the recovery runs above (0.72, 0.55 and 0.98 V/us): one from 0 V, and one after vout has been held at 1.75 V, collapsed to 0 V for 2 us and released.

| run (schematic, detector alone) | tt 27 C, code 8 | ss 0 C, code 5 | ff 70 C, code 10 | ff 0 C, code 10 |
|---|---|---|---|---|
| first pg on the fastest climb from 0 V | 1.883 V | 1.965 V | 1.790 V | 1.853 V |
| highest pg on it before vout reaches 1.5 V | 18 mV | 20 mV | 16 mV | 19 mV |
| first pg on the fastest climb after a collapse | 1.771 V | 1.847 V | 1.672 V | 1.706 V |
| highest pg on it from vout = 0.5 V to 1.5 V | 222 mV | 296 mV | 53 mV | 240 mV |
| first pg on the slow, fast and stalled climbs | 1.713 / 1.779 / 1.735 V | 1.748 / 1.786 / 1.772 V | 1.676 / 1.696 / 1.688 V | 1.705 / 1.734 / 1.721 V |

On the climbs after a collapse the highest pg is the charge that MND has not yet drained when vout passes 0.5 V, below half of vin at every corner, and it falls once hold rises. The detector's current from vout inside the 1.40 to 1.95 V window is 348 nA at ff 70 C with code 10 (pg_detector_ramp.sp, budget 400 nA), against 337 nA before the hold stage.

## Main rows after the change

| run (schematic) | figures |
|---|---|
| `signoff sim signoff/siccoldstart.toml startup --corner ss` (0.70 V) | t_pg_us 24.4, t_clk_us 1.00, vout_at_pg_v 1.766, vout_after_pg_min_v 1.595 |
| `signoff sim signoff/siccoldstart.toml regulation --corner ff` | vout_min_v 1.498 to 1.570, vout_max_v 1.732 to 1.762 over 0.70 and 1.00 V with 0 and 1 uA, pin_uw 55.5 at 1.00 V and 1 uA |

The recovery bench on the extracted chain (`.ci/run`, `signoff run`) measured faster climbs than on the schematic: 0.89, 0.56 and 1.01 V/us at tt, ss and ff. `make climb` was run again with those rates (detector alone, schematic). pg first asserts on the fastest climb from 0 V at 1.930, 1.967, 1.801 and 1.862 V (tt 27 C, ss 0 C, ff 70 C, ff 0 C), with at most 20 mV on pg before vout reaches 1.5 V, and after a collapse at 1.774, 1.847, 1.673 and 1.708 V.

## Pulls other than the bench's

The recovery bench makes one pull: 100 ohm for 2 us, 1 us after the first pg edge of its start from the staircase, so recovery_pg_valid and recovery_time say nothing of other pulls. Eight other pulls were run at ff, 70 C, 1.00 V and 1 uA, each on a copy of benches/recovery.py at commit 1279cf6 with the pull through 11 ohm for 2 us, and `signoff sim signoff/siccoldstart.toml recovery --corner ff` (schematic blocks with the extracted chain):

| start of the copy | pull | vout at the first pg edge after the release | fastest climb of vout |
|---|---|---|---|
| the bench's staircase | 15 us after the first pg edge | 1.684 V | 1.361 V/us |
| vout at 1.60 V, every other node at the operating point | at 15.0, 15.5, 16.0, 16.5, 17.0, 17.5 and 18.0 us from the start | 1.664 to 1.672 V | 1.286 to 1.301 V/us |

Every one met the 1.50 V of the row. The climbs are steeper than the 1.01 V/us of the bench's own pull at ff, which was the fastest rate that `make climb` ran on the detector alone. CT feeds the tap section a current in proportion to the climb rate, and once the hold stage lets go the comparator reads that tap, so on a steeper climb the tap can stand further above its share of vout when the comparator first reads it. Pulls at 100 ohm in settled regulation, pulls at tt and ss with a 1.00 V input, and the detector alone at 1.3 V/us were not run. The first pg edge after a collapse at a 1.00 V input is therefore not shown to be valid in general, and the datasheet tells the load not to treat it as valid. The circuit was not changed for this.
