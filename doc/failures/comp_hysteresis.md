# comp_fine: offset that followed the held decision

## Symptom

With the first SR latch (two NAND gates fed straight from the latch nodes lp and ln), the trip point of comp_fine at trim code 32 sat at +6.2 mV in the comp testbench at tt, and the trim reach was lopsided (-18.8 mV and beyond +31 mV).

## Cause

A NAND input loads its latch node with a gate capacitance that depends on the state of the other input. The held output therefore loaded lp and ln unequally, so the comparator favoured repeating its last decision.

## Fix

lp and ln now drive one small inverter each, and a NOR SR latch takes the inverter outputs. Both inverters sit in the same state during reset and integration, so the load is symmetric whatever is held. The trip point at code 32 moved to +0.41 mV and the reach became -11.9 / +11.7 mV (comp testbench, tt, schematic). The 0.41 mV left over comes from the unequal trim capacitor layout at code 32 and is removed by calibration.
