# RA settling into the drawn fine array

## Symptom

With the extracted fine array as its load, the ra bench reads an error 22.5 ns after a 2L step
of 0.495, 1.095 and 0.204 mV at tt, ss_cold and ff_hot, against 0.16 mV. With the schematic
array and a 15 fF route estimate the same bench read 0.033, 0.125 and 0.056 mV. The settling
time constant is 4.1, 4.8 and 3.5 ns, against about 3.2 ns at ss_cold before (scratch runs of
the ra bench, extracted array).

## Cause

The residue lines rap and ran of the drawn array carry about 287 fF each to everything around
them (summed from the reduced extraction), several times the route estimate that the schematic
bench used. They run the length of every strip under the vss Metal4 shield that keeps the
control wiring off the floating top plates, so most of that capacitance is to the shield.

## Where the load comes from

An AC analysis of the ra bench's deck at ss_cold (RA inputs driven through 1 ohm, scratch run of
2026-12-21) gives the RA a differential-half output resistance of 3.4 kohm and 84 fF of its own
output capacitance, wire estimate included. With the extracted array as load, the -3 dB
frequency falls to 83 MHz with no sub-array sampling, 33 MHz with one and 21 MHz with both. So
each output carries about 470 fF of residue line and off switches, and each sampling sub-array
adds about 850 fF, where its 63 units of 8 fF account for about 550 fF at the wcs capacitor
corner. The rest, about 4.7 fF a unit, is the units' own bottom-plate parasitic, which is also
what pulls the step-1 attenuation down (step1_attenuation).

## Attempt 1: the RA scaled in impedance by 1.5

Every width and current of the RA up 1.5, its load and degeneration resistors down 1.5 (loads
at the same width and 2/3 of the length). ra bench with the extracted array, scratch runs of
2026-12-21:

| corner | settling error (mV) | tau (ns) | hot-low margin (mV) | start-up error (mV) | RA power (mW) |
|---|---|---|---|---|---|
| tt | 0.045 | | 73.2 | 0.022 | 0.459 |
| ss_cold | 0.296 | 3.43 | 101.9 | 0.053 | 0.383 |
| ff_hot | 0.065 | | 47.2 | 0.045 | 0.535 |

ss_cold still misses 0.16 mV, the hot-low margin at ff_hot falls under 50 mV (the shorter load
resistors do not scale their end resistance, so the drop grew), and the start-up error at
ss_cold passes 0.05 mV because the bias lines carry 1.5 times the gate. The converter's analog
power would rise from 0.396 to about 0.55 mW against 0.6. Withdrawn: the load, not the RA, is
out of its budget.

## Attempt 2: a lighter residue line

The fine array's residue lines were narrowed to 0.2 um, spaced 0.5 um and their spines moved
apart, which took each line from about 287 to 250 fF and the coupling between them from 122 to
71 fF (fine array layout, doc/failures/fine_array_step1_attenuation.md). With the RA as it
stands the ra bench reads 0.329, 0.800 and 0.120 mV, tau 3.81, 4.46 and 3.27 ns (scratch runs
of the ra bench on that extraction). Kept, because it costs nothing elsewhere; ss_cold and tt
still miss. Lifting the strips 0.3 um cut the lines to about 210 fF and the error to 0.256,
0.662 and 0.085 mV, but broke the step-1 centre and was withdrawn.

## Attempt 3: the RA scaled by 1.5 into the lighter lines

Attempt 1's RA, with its load resistors widened to 1.5 um at the old length so that every
resistance falls by exactly 1.5, on attempt 2's array. ra bench, scratch runs of 2026-12-21:

| corner | settling error (mV) | hot-low margin (mV) | start-up error (mV) |
|---|---|---|---|
| tt | 0.030 | 74.6 | 0.022 |
| ss_cold | 0.230 | 103.0 | 0.052 |
| ff_hot | 0.070 | 48.7 | 0.044 |

ss_cold still misses, the hot-low margin at ff_hot and the start-up error at ss_cold miss as
in attempt 1, and the analog power would rise by about 0.14 mW. Withdrawn.

## Status

Open, with three recorded attempts. Each sampling sub-array loads the RA with about 850 fF
where the budget counted 560 fF, and the residue lines add 250 fF more, so the RA would need
about 1.7 times its current, and the power and headroom that go with it, to settle in 22.5 ns
at ss_cold. The ra bench now reads the RA outputs instead of the group bottom plates, because the
extracted array keeps no group nets. The plates follow the outputs through their sampling
switches with time constants under 0.1 ns, so the figure is the same one. What is left is the units' own
bottom-plate parasitic, which is also what sets step1_attenuation, so the two rows wait on the
same change of floorplan.
