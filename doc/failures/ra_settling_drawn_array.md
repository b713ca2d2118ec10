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

## Status

Open. The ra bench now reads the RA outputs instead of the group bottom plates, because the
extracted array keeps no group nets. The plates follow the outputs through their sampling
switches with time constants under 0.1 ns, so the figure is the same one. The fixes left are a
residue line with less capacitance to the shield (wider spacing or a higher metal over the
strips), or more current in the RA. The converter's analog power, 0.396 mW against 0.6 mW,
leaves room for the latter.
