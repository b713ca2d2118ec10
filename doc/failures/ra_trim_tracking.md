# Residue amplifier trim step did not track across corners

The first trim DAC sank 1 um wide, L = 2 um units from the outputs. Its step was
1.01 mV at tt but 0.84 mV at ss_cold, so the reach fell to 12.8 mV against 14 mV
(ra bench, schematic). The narrow units mirrored the 4 um fingers of the bias diode
21% low in the cold.

The units are now 2 um wide at L = 5.4 um, which track the diode within 2% over
the corners, and they sink from the pair sources as part of the tail. A step is
then 2 Iu Rs and follows the degeneration resistor. Step and reach are 1.06 and
15.9 mV at tt, 1.17 and 17.6 mV at ss_cold, 0.96 and 14.4 mV at ff_hot (ra bench,
schematic).
