# Regulation from empty stage nodes

The regulation rows start with vin present, the ring running and the stage nodes at a staircase from vin to 1.60 V. A storage node can also hold its charge while the input is gone long enough for the stage nodes to leak empty. When the input comes back, the ring has to start and the chain has to fill before any charge reaches vout, and the load and the detector draw vout down meanwhile.

## The case

`python3 benches/regulation.py --cold-nodes` runs that case. The storage starts at 1.60 V and every stage node at 0 V. The input is 0 V until 1 us and then steps to the case's input over 1 us, as in the startup bench, so the ring can't start before the input arrives. Everything else is the default regulation bench, and the default mode is unchanged by the option. You run it with

    signoff sim review/crossings.toml regulation_cold --corner ss --at vdd=0.70 --at iload=1e-6

## Result

| case | lowest vout | limit (regulation_min) | highest vout | limit (regulation_max) | result |
|---|---|---|---|---|---|
| ss 0 C 0.70 V, 1 uA | 1.1954 V | 1.40 V | 1.7672 V | 1.95 V | missed |

The figures are from the schematic, by the command above at commit acb83b3 (ftrim 5, pgtrim 4). After the dip the macro regulates normally, with seven pg rises in the record. The case is not a project row, because it misses regulation_min, and it stays listed in signoff/pending with its figure.

## Cause

Before the first charge reaches vout, about 1.4 uA (the 1 uA load and the detector) leaves the 20 pF storage at 70 mV/us. The input is absent for 1 us and rises for 1 us more, the ring starts about 1 us after the step begins (t_clk_us 1.00 at ss in startup), and the empty chain of 22 stages then needs several cycles per stage before vout gains charge. Holding 1.40 V would need all of that within about 3 us, which the present chain and ring can't do at ss.
