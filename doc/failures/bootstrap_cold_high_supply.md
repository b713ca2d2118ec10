# Bootstrap stress at 1.32 V and -40 C

The crossed corners (`make crossed`, schematic) put the largest bootstrap device voltage at
1.509 V with ss devices at 1.32 V and -40 C, against 1.5 V. The own row
bootstrap_stress_cold_high repeats that case at every corner: 1.505 V (tt devices), 1.509 V
(ss) and 1.497 V (ff) in the CI run. The locked corners never reach a cold high supply, so
the row bootstrap_stress passed.

The boosted gate rides a full supply above the input, and in the cold the threshold drops that
the cascode relies on are larger, so the stressed device sees a few millivolts more than at
ff_hot. No fix has been tried yet. The row is listed.
