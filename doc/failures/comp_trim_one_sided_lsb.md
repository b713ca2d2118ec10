# comp_fine: one-sided trim units made the step depend on the code

## Symptom

In the first 9-bit trim, bit 1 loaded dn alone and bit 0 loaded dn and dp with devices 75 nm apart in width. The comp testbench at tt gave a step of more than 0.127 mV from code 0 to 1 but 0.041 mV from 510 to 511, both made by bit 0 alone (schematic).

## Cause

A unit on one node moves the offset in proportion to one over that node's capacitance. The complementary bits move the whole trim load from dp to dn as the code rises, so dn is light at code 0 and heavy at code 511, and a one-sided unit is worth about three times more at one end than at the other.

## Fix

Every bit is now a swap. Bit set puts the wide device on ln and a 0.15 um device on lp, bit clear the reverse, so both nodes keep the same total at every code and only the width difference moves.
