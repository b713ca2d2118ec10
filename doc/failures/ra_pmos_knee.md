# Residue amplifier compression from the pmos current sources

With the output common mode near vdda - 0.3 V, the pmos current source on the
rising side is left with about 0.15 V of Vsd at a 75 mV input, which is at its
Vdsat. Its output conductance then rises three to five times and the gain ratio at
75 mV fell to 0.92 to 0.94 (ra bench, tt and ff_hot, schematic). With ideal current
sources in their place the same amplifier gave 0.99, so the pair itself was not the
cause.

We made the sources wider (82 um at L = 0.5 um, lower Vdsat), cut their share by
taking the trim current from the tail instead of the outputs, and set the gain to
3.75. The gain ratio at 75 mV is now 0.956 at tt, 0.975 at ss_cold and 0.926 at
ff_hot (ra bench, schematic). That meets the specification's 0.6 but not the 0.97
that the interpolation bend budget assumes, and a cascode does not fit in 1.08 V.
