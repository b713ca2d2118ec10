# interp: the step-2 and step-3 thresholds miss

The interp row asks that every interpolated threshold lie within 0.4 LSB of its place, with
the common offset removed. The bench measures each threshold as the fine comparator's
decisions see it (DR13), so every error below is a bisection of whole conversions or a
placement at a bisected trip (interp bench, reduced, schematic array).

## Attempt 1: the measurement

The CI run of 2026-12-20 stopped at tt because a bisection probe at 15.5 LSB decided high on
its own threshold 16, which the path check counted as leaving the path, and gave 0.954 LSB at
threshold 48 at ff_hot. Three things were changed in the bench and its post script. A probe's
decision on its own threshold is now exempt from the path check, and a bisection whose probes
all decide alike returns its window's edge, so the row fails with a figure. Threshold 48 is
bisected as well as 16, which tells a step-2 comparator trip from a bend of the amplifier. And
every placed threshold now sits on the line through the two samples of its node nearest to
it, not on a line fitted over the whole node, which the amplifier's compression bends.

With the circuit unchanged the run then gave 0.73 LSB at tt (worst at 48) and 0.888 LSB at
ff_hot (worst at 56). The step-6 thresholds, which sit on the sweep's own positions, showed the
smooth error that an odd compression makes, 0.3 LSB at its largest near t = 0.2 and 0.8.

## Attempt 2: amplifier linearity

The RA was given more degeneration and a smaller pMOS share, which raised its gain at 75 mV
from 0.92 to 0.953 of its zero-input value at tt (doc/failures/ra_linearity.md). The smooth
error of the step-6 thresholds fell to 0.15 LSB, but the row still missed, with 0.573 LSB at tt
(threshold 48; -0.44 at 16 and at 8), 0.618 at ss_cold and 0.80 at ff_hot (threshold 56). The
lower gain also raised cal_step_shift at ff_hot to 0.16 LSB and cut the RA's trim reach under
14 mV at a crossed corner, so this sizing was withdrawn and the RA is back to the one before. The ss_cold run stopped with "timestep too small"
at 4.22 us under KLU, and its control loop then ran on, which is why the earlier ss_cold runs
never ended. The loop is now bounded by count and stops on a stale report.

## Attempt 3: the comparator's memory, and the drawn array

The two bisected step-2 thresholds had looked like a memory of about 0.38 mV in the fine
comparator. Measured on its own on floating plates (comp_fine_memory), the comparator carried
at most 0.056 mV, left on dp and dn by a reset too short for them. A pMOS now equalises them
in reset, which takes the figure to zero at tt (doc/failures/comp_memory.md). So the comparator
was not the carrier. The bench now runs on the extracted array, and there the step-1 threshold
lay about 1 LSB low at tt (0.987 LSB at threshold 32 with bisections widened to 2 LSB). The
fine_array bench traced that to CDAC_L plates kicking the held CDAC_U plates beside them, and
vss screens between them centred step 1 (doc/failures/fine_array_step1_balance.md). With both,
interp reads 0.425 LSB at tt (threshold 16), 0.963 at ss_cold (threshold 32) and 0.362 at
ff_hot (threshold 56), against 0.4 (scratch runs of the interp bench on the extracted array).

## What remains

At x = 32, where the two residues are equal and opposite, the step-1 top-plate difference is
+0.12 mV at tt and +0.26 mV at ss_cold, which is 0.4 and 0.85 LSB at a step-1 slope of
0.3 mV a LSB, while the comparator trips within 0.02 mV of zero. The fine_array bench, which now
closes the RA output short as a conversion does, puts about 0.05 mV of it on the RA lines:
rap and ran couple unequally onto the held plates when the short collapses them. The rest comes
with the real RA and is not yet traced. An odd compression of the RA of its measured size
(0.92 of its incremental gain at 75 mV) also moves thresholds 16 and 48 by about 0.3 LSB in
opposite directions, which is the pattern left at tt.
