# Counter co-simulation test that hangs

## What was seen

tests/test_tester.py::test_a_vvp_named_without_its_extension_fails, which runs the counter co-simulation with the Icarus image named without its extension and expects the bench to fail at once, ran into its 300 s time-out in two of five runs of `make test`: once in a local run with eight other simulations on the machine, and once in the `.ci/run` of commit 0b3f1d5 on a fresh clone, with nothing else running. The same test passed in 4 s on its own and within 16 to 30 s of `make test` in the other runs, including the `.ci/run` of commits b5c77ca and e9d1633.

## Cause

Not found. The test's ngspice run waits on a d_cosim instance whose co-simulator cannot be opened; in the runs that hung, ngspice neither ended nor printed more. This was not run down before the session ended.

## Fix

None yet. Until it is mended, `.ci/run` can fail in its test phase with a time-out in this test; a failing run of it is a failure, not a skip.
