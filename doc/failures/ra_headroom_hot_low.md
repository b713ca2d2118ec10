# Residue amplifier pair headroom at 1.08 V and 85 C

At 1.08 V and 85 C the pair's sources sit near 0.5 V, because the hot threshold is low,
while the outputs sit about 0.29 V under vdda. With the first sizing (64 um pair, 2 Rs of
830 ohm, 5 kohm loads, 82 um pmos sources) the low-side device had -17.7 mV of Vds above
Vdsat at a 2L input with tt devices, -36.0 mV with ff and +4.0 mV with ss (ra bench at
1.08 V and 85 C, schematic). The margin is Vout - Vin + Vth to first order, so only three
things move it: a higher Vgs on the pair, a smaller load drop and a smaller swing. The
swing is fixed by the gain of about 4, and the drop is bounded from below by the pmos
sources, whose knee compresses the gain on the rising output (a 0.16 V Vdsat in weak
inversion at 85 C). The input common mode of 0.9 V belongs to the coarse stage.

## Attempt 1: narrower pair only

We cut the pair from 64 um to 32 and 16 um and changed nothing else. The sources fell by
43 and 92 mV and the ff margin at 1.08 V and 85 C rose to +9 and +56 mV, but the gain at
tt fell from 3.75 to 3.22 (operating-point sweep of the ra bench's circuit, schematic).
The lower gm/Id costs gain through 1/gm + Rs, so this alone fails the gain.

## Attempt 2: narrow pair, light degeneration, more pmos share

With ideal current sources in place of the pmos, the 8 to 14 um pair kept 0.98 of its gain
at 75 mV even with 2 Rs near 300 ohm, so the degeneration could be cut to win the gain back.
An 8 um pair, 2 Rs of about 330 ohm, 90 um pmos sources and trim units of 2.7 um at L = 2 um
(to keep the trim step at 2 Iu Rs near 1.1 mV) gave 57 to 65 mV of margin at 1.08 V and
85 C with ff devices and a gain of 3.72 at tt. It failed when the bench was given the real
fine sub-array as its load: at ss_cold the time constant was 3.5 ns and the settling error
0.33 mV against 0.16 mV (ra bench, ss_cold, schematic). Its 8 um pair also spread the
offset over 20 mismatch seeds from 2.7 to 4.2 mV rms (RA alone, tt, schematic).

## Attempt 3: lower loads, more pmos share, 12 um pair

The loads went from 5 to 4.3 kohm (16.5 um of rppd) to take the time constant down, 2 Rs
to about 270 ohm to keep the gain, and the pmos sources to 84 um so that the output common
mode rose by about 30 mV, which helps the fine array's pmos sampling switches at ss_cold.
The extra headroom let the pair grow back to 12 um (0.75 um fingers, gm/Id about 12),
which is kinder to offset (3.7 mV rms over the 20 seeds, RA alone, tt, schematic).
Figures (ra bench, schematic):

| Condition | Margin, mV | Gain | Ratio 50 mV | Ratio 75 mV | Settling, mV | Tau, ns |
|---|---|---|---|---|---|---|
| tt | 253.6 | 3.65 | 0.971 | 0.920 | 0.033 | 2.47 |
| ss_cold | 214.0 | 4.10 | 0.965 | 0.904 | 0.125 | 3.09 |
| ff_hot | 294.3 | 3.32 | 0.972 | 0.921 | 0.056 | 2.01 |
| tt, 1.08 V, 85 C | 94.5 | 3.36 | 0.976 | 0.936 | 0.015 | 2.42 |
| ss, 1.08 V, 85 C | 127.1 | 3.67 | 0.975 | 0.934 | 0.061 | 2.97 |
| ff, 1.08 V, 85 C | 64.9 | 3.17 | 0.972 | 0.928 | 0.027 | 1.96 |

The price is linearity and gain. The ratio at 75 mV is now 0.90 to 0.93 against 0.93 to
0.98 before, almost all of it from the pmos knee, and the tt gain is 3.65 instead of 3.75.
Both still clear the specification's 0.6 and 0.8, but the interpolation bend grows with the
compression, so interp and dc_levels must be rerun with this amplifier. The larger offset
spread must be checked against the 12 mV limit before calibration with the cal bench's 20
seeds.
