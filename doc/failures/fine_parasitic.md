# fine_array: top-plate parasitic above plan

## Symptom

The fine_array testbench measures a step-1 attenuation of 0.18 to 0.19 at every corner (schematic), where the plan expected about 0.3. The implied parasitic on each top plate is 70 to 73 fF, against about 40 fF.

## Cause

Three loads add up. The floating bottoms of the 124 unconnected units each hang about 0.4 fF on the top plate in series with their unit (the drain junction of the 0.6 um sampling switch and the estimated bottom route). The fine comparator's input pair (6 um by 0.3 um) adds about 15 fF a side. The top-plate route and the reset and equaliser switches add about 8 fF.

## Status

Open. The zero crossing of each step does not depend on the attenuation, so conversion still works, but the comparator's noise and residual offset are referred to the input through a smaller gain at step 1. The next cut can narrow the sampling switches (0.6 um a unit settles far faster than needed at tt) and trade comparator offset for input capacitance. The bottom-route estimate (0.3 fF a group plus 0.1 fF a unit) must be replaced by extraction.
