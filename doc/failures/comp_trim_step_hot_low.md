# Fine comparator trim step at 1.08 V and 85 C

With ff devices at 1.08 V and 85 C (`make crossed`, schematic) the largest trim step is
0.1244 mV against the 0.12 mV of comp_trim_step. At ff_hot (1.32 V) it is 0.105 mV. The trim
capacitors on the latch nodes act more strongly when the latch has less overdrive. No fix
has been tried yet. The case is listed.
