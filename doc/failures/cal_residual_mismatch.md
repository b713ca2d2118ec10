# Residual offset after calibration over mismatch seeds

With mismatch at tt, some seeds end calibration with more than 1.5 mV of residual offset at
the RA input (cal bench, schematic, signoff's fixed seeds): seed 2 went from 0.70 mV before
calibration to 1.64 mV after it (RA trim 13, comparator trim 28), seed 3 ended at 1.30 mV and
seed 5 at 1.80 mV. The corners without mismatch end at 0.11 to 0.33 mV.

The search logic is not the cause. The controller, run in Icarus against the ideal front end
over RA offsets from -5.2 to +11.3 mV and comparator offsets of -9 and +4 mV, always ends
within 0.58 mV (half an RA step of 1.06 mV plus the comparator's residual). On transistors the
whole-array decision that calibration takes therefore differs from the one that the bench's
bisection takes afterwards by up to about 1.5 RA steps in some seeds. The two differ only in
their timing (calibration decides every 12 cycles, the bisection every 6) and in the trims that
change between phases, so the suspects are a decision-history effect in comp_fine (its latch
or its kickback onto the floating top plates) and the trim DAC's behaviour at codes far from
mid-scale. No fix has been tried yet. The row stays on the pending list with its worst figure.
