# Counter co-simulation test that hangs

## What was seen

tests/test_tester.py::test_a_vvp_named_without_its_extension_fails, which runs the counter co-simulation with the Icarus image named without its extension and expects the bench to fail at once, ran into its 300 s time-out in two of five runs of `make test`: once in a local run with eight other simulations on the machine, and once in the `.ci/run` of commit 0b3f1d5 on a fresh clone, with nothing else running. The same test passed in 4 s on its own and within 16 to 30 s of `make test` in the other runs, including the `.ci/run` of commits b5c77ca and e9d1633.

## Cause

The test's ngspice run waits on a d_cosim instance whose co-simulator cannot open its image. Icarus reports the missing file on the process's stdout and the co-simulator is left with no ports. In the runs that hung, ngspice neither ended nor printed more, so the wait on the co-simulator's start seems to race with its failure. The race inside ngspice's Icarus shim was not run down.

## Fix

scripts/tester.py now checks that the Icarus image exists before it writes a counter deck, and the bench fails at once with "co-simulation: no Icarus image" and the path. The test expects that message. ngspice no longer meets a missing image on any path of the benches, so the hang cannot recur there. A mismatched port list still reaches the co-simulator and still fails by its own message (test_a_wrong_port_count_fails).
