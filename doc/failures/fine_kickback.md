# fine_array: comparator kickback on the floating top plates

## Symptom

In the fine_array testbench the top-plate common mode drops by about 120 mV whenever comp_fine evaluates, and returns when its clock falls. At ff_hot the top-plate differential still creeps by about 0.3 mV in the 0.45 ns before the next evaluation, which the testbench reports as a settling error of 0.11 LSB at step 1 (fine_settle_lsb). Settling of the connection switches alone is under 0.02 LSB.

## Cause

The top plates float during conversion and carry only about 70 fF each. When the tail of the comparator turns on, its source node falls and pulls the input gates down through the gate-source capacitance of the input pair (about 15 fF a side). In reset the tail node is not driven and recovers slowly through the pair, so the top plates drift back for a while after the clock falls.

## Status

Open. Charge on the top plates is conserved, so the kickback does not accumulate over the steps, but the comparator evaluates at a common mode near 0.78 V instead of 0.9 V, while calibration runs with the top switches closed and no kickback. The cal and interp benches must show whether the offset moves between the two cases. A smaller input pair or a tail node that is reset by its own switch would reduce it.
