# Residue amplifier settling into the real fine sub-array

The first ra bench loaded the amplifier with one 24 um pmos switch and a 0.56 pF MIM a
side and stepped only to +L. With the fine array's own CDAC_L as the load (63 units, their
sampling switches, routes and top plates held at vcm) and 2L steps from the opposite
residue to +-1.5L and +-2L, the first sizing settled to 1.63 mV at ss_cold, with a 4.7 ns
time constant on the 2L steps (ra bench, ss_cold, schematic). The low output reaches 0.55 to
0.6 V there, where the sampling switches' gate overdrive is nearly gone.

The loads are now 4.3 kohm and the output common mode sits about 0.26 V under vdda, so the
low side stays near 0.62 V at ss_cold. The largest error is 0.125 mV with a 3.09 ns time
constant (ra bench, ss_cold, schematic). The limit is 0.16 mV, so there is little room left
for a slower sampling switch in the drawn array.
