# First sample after enable at ss_cold

The first conversion after calibration read 511 for a +0.1234 V input at ss_cold (590 was
expected), while tt and ff_hot read 590 (adc_dc, schematic). The controller held the
bootstraps in tracking from reset through calibration, so their boost capacitors were never
charged in a hold phase. A block run with trk high from power-up left the boosted gate at
0.71 V at ss_cold (0.95 V at tt) and the sampled bottom plate at 0.886 V for a 0.662 V input.

Fix: trk stays low in reset and during calibration and goes high when calibration ends, so
every bootstrap has charged its capacitor before the first sample. tests/rtl/tb_ctrl checks
that trk is low until cal_valid and high once it is.
