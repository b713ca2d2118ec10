# Fine comparator offset spread

The own row comp_offset_sigma asks for at most 3.5 mV, so that 4 sigma fits the trim's
14 mV reach. Over signoff's 20 seeds at tt the comparator's mid-code offset has a sigma of
5.17 mV, with a worst seed of 11.7 mV (comp_fine_offset, CI run, schematic). An estimate from
10 seeds had given 3.2 mV.

All 20 seeds still lie inside the 14.8 mV reach at ss_cold, and the 20 cal seeds end within
0.58 mV, so calibration copes with this set. It will not with a 4-sigma part.

## Where the spread comes from

We switched the kit's mismatch off (mm_ok = 0) on every device but one group and ran the same
20 seeds (comp_fine_offset, tt, schematic).

| Group with mismatch | Sigma (mV) |
|---|---|
| every device | 5.17 |
| input pair | 3.92 |
| latch nMOS | 2.17 |
| latch pMOS | 0.04 |
| neutralising copies | 0.04 |
| trim capacitors and their drivers | 0.14 |
| all others | 0.22 |

The pair and the latch nMOS carry nearly all of it. The latch nMOS (3 um by 0.13 um) have a
threshold sigma near 9 mV as a pair, and the integration gain of about four refers it to the
input.

## Attempts

Each attempt changes only the devices named (comp_fine_offset, 20 seeds at tt, schematic).

1. Pair twice as wide (12 um by 0.3 um, copies 6 um): 3.76 mV. The pair's share fell as
   expected, but the latch nMOS still add about 2.2 mV.
2. Pair 1.5 times wider and longer (9 um by 0.45 um, copies 4.5 um): 3.74 mV.
3. Attempt 1 with latch nMOS of 4 um by 0.15 um: 3.62 mV.
4. Pair of 9 um by 0.6 um (5.4 um2): 3.48 mV, without margin.
5. Pair of 12 um by 0.6 um (7.2 um2): 3.17 mV.
6. Attempt 5 with latch nMOS of 4 um by 0.15 um: 2.87 mV, which meets the row. It failed on
   the floating plates (see the floating trim gain note): at tt the floating trip at code 96
   lies more than 3 mV above the driven one, against 0.63 mV with the present pair.

Attempt 6 met the other rows. The comp testbench gave a reach of 14.2 mV and a clock to valid
time of 1.95 ns at ss_cold, and a largest step of 0.098 mV with a noise estimate of 0.141 mV rms
at ff_hot (schematic). The step-1 attenuation hardly moves with the pair's length, because the
idle input capacitance is mostly overlap, which grows with width only. On the schematic array at
ss_cold the top-plate parasitic rose from 61.9 fF by 0.2 fF for a 9 um by 0.45 um pair and by
2.2 fF for 12 um by 0.3 um (fine_array testbench with this comparator as load). The extracted
array can take about 30 fF more before its step-1 attenuation falls under 0.12.

## Status

Open. The present 6 um by 0.3 um pair is kept. Its size is now bounded by the floating plates,
not by the attenuation, so a pair large enough for 3.5 mV needs its kickback onto the plates
removed first, for example by a static preamplifier ahead of the StrongARM. The trim would then
have to be rescaled for the preamplifier's gain.
