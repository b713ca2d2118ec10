# Fine comparator trim step at 1.08 V and 85 C

With ff devices at 1.08 V and 85 C (`make crossed`, schematic) the largest trim step is
0.1244 mV against the 0.12 mV of comp_trim_step. At ff_hot (1.32 V) it is 0.105 mV. The trim
capacitors on the latch nodes act more strongly when the latch has less overdrive. No fix
has been tried yet. The case is listed.

## Attempts

1. The dp/dn equaliser with the integration load cut from 75 to 68 fF, which the decision
   memory needed (see the decision memory note), made the trim about 6% stronger. The largest
   step at ff, 1.08 V and 85 C is now 0.1304 mV, at the step from code 0 to 1, against a mean of
   0.1176 mV (comp testbench in the scratch run cf3_compF_ff_hot_low, schematic). The steps at
   both ends of the code range are 10 to 20% larger than those next to mid-code, so a uniform
   cut in the trim's strength that met 0.12 mV there would take the reach at ss_cold (15.58 mV)
   to about 14.2 mV.
