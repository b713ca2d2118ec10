# comp_fine: trim bits out of proportion at the carries

## Symptom

Two early versions of the lp/ln trim were monotonic but had large steps at the carries. With one device a bit (0.16 um for bit 4, then 0.32, 0.64, 1.28 um in two fingers and 2.56 um in four), the carries of bits 6 to 8 were 0.025 to 0.037 mV at ss_cold against a mean step of 0.065 mV. With every bit a swap of a wide device and a 0.15 um one, bit 8 being one 2.71 um finger, the carries of bits 5 to 8 grew to between 0.12 and 0.27 mV at ff_hot against a mean of 0.089 mV (comp testbench, schematic).

## Cause

The gate charge of a MOS capacitor per micron of width depends on the finger width (the narrow-width effect and the fixed edge charge of each finger), so devices of different finger widths are not in proportion, and a width difference near 0.15 um is worth less than the same width added to a wide finger.

## Fix

Bits 4 to 8 are 1, 2, 4, 8 and 16 fingers of the same 0.16 um unit, so they are binary by construction. Bits 0 to 3 remain swaps (10, 20, 40 and 80 nm over 0.15 um), and their length is set slightly longer than that of the unit so that the four of them add up to one unit less one step. The length of bit 3 is trimmed once more, because 5 nm of width is a 6% step for it.
