# Residue amplifier gain short of 4 in the first cut

The first cut used 4.8 kohm loads, as planned, and gave a gain of 2.75 (ra bench,
tt, schematic). The sg13_lv pair at L = 0.13 to 0.2 um has an output resistance of
only 5 to 7 kohm at 0.3 to 0.5 V of Vds, so even with degeneration it sits at about
10 kohm in parallel with each load.

We raised the loads to 5 kohm and let the pmos sources carry about half of the pair
current, so the load drop stays near 0.3 V. The gain is now 3.75 at tt, 4.16 at
ss_cold and 3.55 at ff_hot (ra bench, schematic). It was left under 4 on purpose, to
hold the time constant at ss_cold (see ra_settling_ss_cold.md).
