# Regulation from empty stage nodes

The regulation rows start with vin present, the ring running and the stage nodes at a staircase from vin to 1.60 V. A storage node can also hold its charge while the input is gone long enough for the stage nodes to leak empty. When the input comes back, the ring has to start and the chain has to fill before any charge reaches vout, and the load and the detector draw vout down meanwhile.

## The case

`python3 benches/regulation.py --cold-nodes` runs that case. The storage starts at 1.60 V and every stage node at 0 V. The input is 0 V until 1 us and then steps to the case's input over 1 us, as in the startup bench, so the ring can't start before the input arrives. Everything else is the default regulation bench, and the default mode is unchanged by the option. You run it with

    signoff sim review/crossings.toml regulation_cold --corner ss --at vdd=0.70 --at iload=1e-6

## Result

| case | lowest vout | limit (regulation_min) | highest vout | limit (regulation_max) | result |
|---|---|---|---|---|---|
| ss 0 C 0.70 V, 1 uA, schematic chain, former detector | 1.1954 V | 1.40 V | 1.7672 V | 1.95 V | missed |
| ss 0 C 0.70 V, 1 uA, extracted chain | 1.1939 V | 1.40 V | 1.7829 V | 1.95 V | missed |

The first row is from the schematic, by the command above at commit acb83b3 (ftrim 5, pgtrim 4). The second is the same command with the extracted chain, the detector's hold stage and the 25 mV trim step (ftrim 5, pgtrim 5), where the cycles after the dip stay between 1.595 and 1.783 V. After the dip the macro regulates normally, with seven pg rises in the record. The case is not a project row, because it misses regulation_min, and it stays listed in signoff/pending with its figure.

## Cause

Before the first charge reaches vout, about 1.4 uA (the 1 uA load and the detector) leaves the 20 pF storage at 70 mV/us, so vout holds 1.40 V only if the chain delivers within about 3 us of the start. In a transient of the same deck (schematic, ss 0 C 0.70 V), the input is absent until 1 us and rises until 2 us, and clk_int first rises at 2.05 us. The empty chain then fills from stage to stage, and n22 passes 1.2 V only at 5.7 us. vout bottoms out at 1.195 V at 7.9 us and is back above 1.40 V at 12.2 us. Holding the limit would need a pump that fills its 22 stages several times faster at ss, or a larger storage, and neither is part of the present design.
