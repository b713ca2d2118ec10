# Coarse array top switch leakage

The first top-plate switch was a 24 um pMOS with a 0.13 um channel. Off, with its gate at vdda, it leaked about 20 nA at ff_hot and moved a held top plate at 1.28 V by 0.2 mV in 20 ns (cdac_coarse bench, schematic). The top plate is held for most of a conversion, so this would show up as a time-dependent gain error between the two residues.

The switch is now 12 um by 0.25 um. The drift fell to 25 uV in 20 ns at ff_hot, and the switch resistance of about 500 ohm at ss_cold still leaves tracking error far below 0.1 mV.
