# Recovery bench stalled at the end of its pull

## What was seen

The recovery bench at tt with 1 uA stopped advancing at 3.744 us. With the trapezoidal rule ngspice's step control crept at that time until the bench's 15-minute limit (`.ci/run` of commit e9d1633). With Gear integration set for every deck, the same run stopped with "timestep too small" at 3.746 us, reported at a static node of the ring's trim inverters, and the model bench then failed at tt and ff on its detector ramps. The pull of that run lasted from 1.66 to 3.66 us.

## Cause

The bench pulled vout to 0 V through a behavioural source that switched between 0 and v(vout)/100 in a single step, at each end of the pull. The release dropped about 16 mA from a node that the chain's last diode was driving hard, so the step control could not find a step across it. The deep n-well diodes beside the extracted chain were not the cause.

## Fix

Each end of the pull now ramps the 100 ohm conductance over 10 ns, as a real pull-down would switch. The integration method is back to the default trapezoidal rule, since Gear changed the detector ramps of the model bench. `signoff sim signoff/siccoldstart.toml recovery --corner tt` then ran through: pg at vout 1.756 V, 4.59 us after the release (schematic blocks, extracted chain).
