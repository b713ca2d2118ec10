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

## What remains

The two bisected step-2 thresholds tell the cause. At threshold 16 the top-plate difference
is +0.112 mV and at 48 it is -0.105 mV (tt), nearly symmetric, yet the comparator's trip that
their bisections imply is -0.31 mV after a low step-1 decision and +0.46 mV after a high one.
The fine comparator therefore carries about 0.38 mV of memory of its previous decision into
the next. Referred to the input through each step's sensitivity (0.55, 0.99, 1.66 and 2.5 mV a
LSB at steps 1 to 4) this is 0.39 LSB at step 2, 0.23 at step 3 and 0.15 at step 4, which
matches the step offsets seen. The likely carrier is the comparator's tail node, which is not
reset and recovers through the input pair after each decision, so that the floating top
plates keep creeping after the clock (doc/failures/fine_kickback.md). The memory also makes a
single trip per step wrong for the thresholds that are placed rather than bisected, because
their paths differ.
