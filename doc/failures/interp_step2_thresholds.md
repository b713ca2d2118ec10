# interp: the step-2 thresholds miss

The interp bench, now measuring thresholds as the comparator's decisions see them, misses at
the step-2 thresholds (CI run of 2026-12-20, reduced bench, schematic array). At tt a
conversion at 15.5 LSB decided high on threshold 16, so that threshold lies more than 0.5 LSB
low and the post script stops on its path check. At ff_hot threshold 48 lies 0.954 LSB from
its place. The ss_cold run did not end within 53 minutes.

The likely cause is the RA. It was narrowed for headroom at 1.08 V and 85 C, and its gain at
75 mV fell from 0.956 to 0.920 of its zero-input value at tt. With unequal residues the
compression bends the interpolated thresholds, most at t = 1/4 and 3/4, which are 16 and 48.
cal_step_shift, which decides with equal residues, puts every step's trip within 0.08 LSB, so
the comparator alone does not explain it. A second suspect is the measurement: each step's
comparator trip comes from one bisected threshold (16 for step 2), and threshold 48 is placed
from its top-plate line at that trip.

No fix has been tried yet. The next steps are to bisect 48 as well, which tells the two
causes apart, and then to recover linearity in the RA without losing the hot, low-supply
margin.
