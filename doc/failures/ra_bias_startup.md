# Residue amplifier offset drifts after enable

The RA trim search decides its first trial 280 ns after enable. With the first sizing,
nbias carried about 650 um2 of gate (tails and 5.4 um long trim units) and charged from the
10 uA pin, so the trim's effect was still moving. At trim code 31 the input-referred offset
280 ns after enable was 0.072 mV from its settled value at ss_cold, against 0.05 mV (ra
bench, ss_cold, schematic).

The trim units now have the diode's 2 um length, so nbias carries about 400 um2, and the
same figure is 0.0014 mV at ss_cold and under 0.004 mV at every corner and at 1.08 V and
85 C (ra bench, schematic). No start-up circuit was needed in the bias.
