# Residue amplifier linearity against headroom

The interpolation wants the incremental gain at 75 mV to stay within 0.96 of its value at
zero input at every corner. The sizing that passed the hot, low-supply margin row gave 0.920
at tt, 0.904 at ss_cold and 0.921 at ff_hot (ra bench, schematic), which bends the step-2
thresholds 16 and 48 by about a third of an LSB.

Two things compress the transfer, and both are set by headroom. We replaced the pmos sources
with ideal current sources of the same value and got 0.967, 0.952 and 0.976, so the pair
itself (its 1/gm against Rs, and the ro of a 0.13 um device) accounts for about half of the
loss. The rest is the pmos sources. On the rising output at 75 mV they are left with about
0.12 V of Vsd, and a 84/0.5 um device at 60 uA has a soft knee there. Its gds is 76 uS at
0.12 V, 42 uS at 0.15 V and 15 uS at 0.3 V (tt, single device, schematic), against 1/RL of
about 230 uS. A wider or longer pmos barely moves this, because the knee is set by moderate
inversion, not by Vdsat.

The load drop D sets both limits. The pmos wants D well above half the output swing, and the
pair wants vdda - D - swing/2 above its source plus Vdsat at 1.08 V and 85 C. At ss_cold a third
limit appears. The fine array's pmos sampling switches lose conductance when the low output at
2L falls under about 0.62 V, so the output common mode must stay near 0.81 V or above.

## Attempt 1: smaller pmos share

Cutting the pmos sources from 84 to 56 um lowered the output common mode at ss_cold to 0.743 V.
The ratio at 75 mV rose to 0.940, but the settling error grew to 2.3 mV with a 5.1 ns time
constant on the 2L steps (ra bench, ss_cold, schematic). At 70 um the common mode was 0.784 V
and the error still 0.43 mV.

## Attempt 2: more degeneration with longer loads

With 2 Rs near 480 ohm and 4.7 kohm loads the ratios were 0.948, 0.937 and 0.948 at a gain of
3.5, but the margin at 1.08 V and 85 C with ff devices fell to 48 mV and with ff devices and
wcs passives to -18 mV (operating-point sweep of the ra bench's circuit, schematic).

## Attempt 3: a pmos reference that tracks the loads

The drop is a current times an rppd, so it grows about 20% from bcs to wcs, and that alone
takes 65 mV of margin at the crossed corner. We put an rppd (51 to 77 kohm) across the pbias
diode and sank about 11 uA from it, so the pmos sources supplied almost all of the pair current
and the loads carried only N Vsg / Rpar. A long pmos with its gate on enb added a current
into pbias that rises with vdda. The crossed margin came out at 55 to 73 mV, and bcs and wcs
passives at 1.08 V and 85 C differed by 15 to 35 mV instead of 65 mV. It failed for two
reasons (ra bench, schematic):

- The drop now follows the pmos Vsg, which is largest at ss_cold (0.50 V against 0.43 V at tt
  and 0.35 V at ff_hot). With the tt drop raised for linearity, the ss_cold common mode fell to
  0.80 V and the settling error there was 0.18 to 0.19 mV. With the ss_cold common mode kept,
  the ff_hot ratio fell to 0.89 to 0.93.
- The pbias diode carries the small difference of three currents. Splitting the 8.2 um sink
  into two fingers moved the pmos current at ss_cold from 42 to 18 uA and the common mode
  there by 0.1 V, which is too fragile for a bias.

## What was kept

The pair stays at 12 um, and 2 Rs grows from 270 to about 420 ohm. The loads drop from 4.3 to
4.05 kohm, which speeds up the ss_cold settling and leaves room for a lower common mode.
The pmos sources shrink from 84 to 68 um, so the loads drop about 0.3 V at tt. The trim units
shrink from 3.1 to 2 um to hold the step near 1.1 mV under the heavier degeneration. The tails
grow from 51 to 63.2 um so that the pair current stays about the same.

| Corner | Gain | Ratio 50 mV | Ratio 75 mV | Margin, mV | Output cm, V | Settling, mV | Tau, ns | Trim reach, mV | Power, mW |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.21 | 0.981 | 0.953 | 261.8 | 0.926 | 0.012 | 2.47 | 16.03 | 0.287 |
| ss_cold | 3.60 | 0.976 | 0.942 | 223.8 | 0.807 | 0.088 | 3.11 | 14.66 | 0.237 |
| ff_hot | 2.94 | 0.983 | 0.955 | 301.5 | 1.053 | 0.023 | 2.03 | 16.47 | 0.337 |
| tt, 1.08 V, 85 C | 2.97 | 0.983 | 0.959 | 102.1 | 0.791 | 0.009 | 2.41 | 17.05 | 0.263 |
| ss, 1.08 V, 85 C | 3.22 | 0.983 | 0.958 | 136.2 | 0.778 | 0.059 | 2.96 | 17.18 | 0.253 |
| ff, 1.08 V, 85 C | 2.81 | 0.981 | 0.952 | 71.8 | 0.807 | 0.011 | 1.96 | 16.64 | 0.274 |
| ff, wcs passives, 1.08 V, 85 C | 3.10 | 0.979 | 0.948 | 5.6 | 0.751 | 0.024 | 2.59 | 19.76 | 0.274 |

All figures come from the ra bench (schematic). The start-up error stays under 0.003 mV
everywhere, and the even-order share of the transfer at 75 mV is under 0.001% without
mismatch.

The ratio is 0.94 to 0.96, so the 0.96 target is still missed at tt, ss_cold and ff_hot. The
gain at tt is 3.21, below the 3.5 to 4 aimed at. The interp, cal and dc_levels benches must
be rerun with this amplifier, because the fine stage's thresholds and step-1 attenuation use
this gain.

## Why 0.96 is not reached

With every current mirrored from the 10 uA pin, the drop at ss_cold and at tt comes out within
a few millivolts of each other. ss_cold caps it near 0.27 V through the sampling switches, and
that leaves the pmos about 0.14 V at 75 mV. Reaching 0.96 at tt and ff_hot needs a drop near
0.33 V at 1.2 and 1.32 V with 0.27 V kept at 1.08 V. That means a drop that grows with vdda
against a voltage that does not drift with temperature, and the block has no such reference.
A lower gain would also work, but the tt gain is already under 3.5.

The crossed corner (ff devices, wcs passives, 1.08 V, 85 C) gives 5.6 mV against 50 mV, only a
little better than the -0.5 mV before. To meet it the drop must stop scaling with the rppd
corner. Attempt 3 did that, but it moved the drop onto the pmos Vsg, which ss_cold cannot
afford. A fix needs either a reference current that goes as 1/R and does not follow Vsg, or a
higher ss_cold floor for the sampling switches in the fine array.

## In the converter

The sizing of attempt 3 was taken into the converter and then withdrawn. It halved the
smooth threshold error of interp (0.573 LSB at tt against 0.73), but the lower gain raised
cal_step_shift at ff_hot from 0.06 to 0.16 LSB against 0.1, its trim reach fell to 12.4 mV
with ss devices and bcs passives (make crossed), and the whole-ADC adc_dc and cal_steps runs
at tt and ss_cold stopped with "timestep too small" (scratch runs, schematic). The RA is back
to the sizing that meets its margin at 1.08 V and 85 C, and the bench keeps the asymmetry
figure. Recovering the linearity needs the fine comparator's step-dependent trip reduced
first, so that a lower gain costs less.
