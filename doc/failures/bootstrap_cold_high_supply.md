# Bootstrap stress at 1.32 V and -40 C

The crossed corners (`make crossed`, schematic) put the largest bootstrap device voltage at
1.509 V with ss devices at 1.32 V and -40 C, against 1.5 V. The own row
bootstrap_stress_cold_high repeats that case at every corner, and the CI run gave 1.505 V
(tt devices), 1.509 V (ss) and 1.497 V (ff). The locked corners never reach a cold high
supply, so bootstrap_stress had passed.

## Cause

The stressed device was not on the boosted side at all. It was the upper nMOS of the NAND that
makes the bottom-plate pull-down enable (hold). Its gate was trk and the lower device's gate
was delay1, which falls one stage after trk. At the end of tracking the upper device turned
off first, the middle node floated at ground, and delay1's falling edge then pulled it to
-0.19 V through the lower device's overlap capacitance. While hold sat at the supply, the upper
device saw 1.32 + 0.19 V from drain to source. A probe of hold, hold_mid and trk on the
bootstrap bench at ss_cold, 1.32 V and -40 C showed it.

## Fix

The two gates were exchanged, so delay1, which switches last, drives the device on the output
side. The middle node now follows hold up through the upper device before that device turns
off, and never goes below ground. The bootstrap bench (schematic) gives at 1.32 V and -40 C
1.440 V with tt devices, 1.457 V with ss and 1.430 V with ff, and at the locked corners 1.314,
1.218 and 1.422 V (tt, ss_cold, ff_hot). Tracking is unchanged.
