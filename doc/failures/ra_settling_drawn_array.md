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

## Status

Open. The ra bench now reads the RA outputs instead of the group bottom plates, because the
extracted array keeps no group nets. The plates follow the outputs through their sampling
switches with time constants under 0.1 ns, so the figure is the same one. The fixes left are a
residue line with less capacitance to the shield (wider spacing or a higher metal over the
strips), or more current in the RA. The converter's analog power, 0.396 mW against 0.6 mW,
leaves room for the latter.
