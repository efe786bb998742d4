# Phase swing of the cold-start model

## What was seen

With the fixes of the first cut, the model asserted pg 21.30 us after the step at ss 0 C 0.70 V against 24.51 us on the transistors with the extracted chain, 13.1 % early, while tt and ff agreed within 3.3 % (`signoff sim signoff/siccoldstart.toml model --corner ss`). A trace of the transistor cold start at ss showed that the model pumped 12 to 15 % more charge into the storage at every vout, not only in the fill. The settled swing of ph1 was 0.624 V at 6 us, 0.637 V at 10 us and 0.651 V at 22 us, against the 0.654 V that the block run measured with vout held at 1.85 V. In the model, a swing of 0.632 V alone moves pg to 24.6 us.

## Cause

The clock driver's pull-ups are weak at ss 0 C 0.70 V, and its high level sags with the chain's load. The block run held vout at 1.85 V, where the chain draws least, so it gave the swing at the end of the climb rather than the swing over most of it.

## Attempts

1. A driver droop in the model: the high level fell by a resistance times the pump current of the half period before, with the resistance taken from two block runs held at 1.85 V and 1.20 V. The runs differed by less than 1 uA (4.6 kohm at tt, 16 kohm at ss), so the figure rested on a difference the chain's 0.6 to 0.8 Mohm output resistance keeps small, and the model's own pump current in the fill was barely above that of the 1.85 V run. ss moved to 13.7 % and tt to 2.4 %. The droop was taken out again.
2. The swing and the non-overlap taken from the block run with vout held at 0.85 V, the middle of the climb to the rising threshold, and Vt still from the run at 1.85 V. The swing is then 0.640 V at ss and 0.665 V at tt. The model gives 23.18 us at ss (5.4 %), 11.10 us at tt (0.3 %) and 7.12 us at ff 70 C against 7.28 us (2.1 %). This is kept.
