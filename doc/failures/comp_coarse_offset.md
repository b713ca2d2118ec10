# comp_coarse: offset sigma

## Symptom

The first comp_coarse (8 um by 0.6 um pair, 4 um tail, 2 um by 0.2 um latch nMOS and 1 um by 0.13 um latch pMOS) gave an offset sigma of 7.7 mV over 10 mismatch samples at tt, against a limit of 4 mV.

## Cause

The wide tail drove the pair at a large overdrive, so the integration gained little before the latch took over, and the small latch devices added their own offset almost unreduced.

## Fix

The tail was cut to 1 um, each integration node got a 30 fF MOS load, the pair grew to 12 um by 0.6 um and every latch device to 2 um by 0.5 um. The sigma is now 3.1 mV over 20 mismatch samples at tt (schematic), and the decision time at 1 mV is 1.66 ns at ss_cold. Twenty samples give the sigma to about 16%, so a longer run must confirm the margin.
