# Cold start from 0.55 V stops in ngspice

## What was seen

With the present ring, the startup bench at tt and 0.55 V (the stretch row coldstart_0v55) stops at 8.43 us after the step with "Timestep too small ... trouble with node xcs.xosc.ftrim0_b" (`signoff sim signoff/siccoldstart.toml startup --corner tt --at vdd=0.55`, and the `.ci/run` of commits 13550d8 and 3dc1281). With the ring before, the same row ran to its end and gave no power-good, with vout near 1.4 mV.

## What was tried

The bench's deck, run alone with the trim codes set from the start, stops at the same time and node. The ring at 0.55 V alone runs at 5.05 MHz at tt and shows no such stop. Narrower tap-tree switches (2 um instead of 5 um) moved the stop to 8.89 us at ftrim1_b, and a shorter pull-up in the trim inverters (L 0.35 um) moved it to 8.89 us at runb. Both of those are static nodes of the ring, so the named node follows the stop rather than causing it. The same deck with its record cut at 8.4256 us ran to its end, so the stop depends on the step history.

## Where it stands

Open. The cause has not been found, and the stretch row has no figure. The row was not met with the ring before either.
