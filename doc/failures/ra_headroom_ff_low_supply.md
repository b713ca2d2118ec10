# Residue amplifier headroom at 1.08 V with hot devices

At 1.08 V and 85 C with ff devices the pair keeps 136 mV of Vds above Vdsat at zero
input and 6 mV at 75 mV, but at 100 mV it is 36 mV into triode (ra bench, ff_hot
with vdd = 1.08 and temp = 85, schematic). With ss devices at the same supply and
temperature the margin is 4 mV. The gain ratios there are still 0.987 at 50 mV and
0.955 at 75 mV, and the gain drops to 3.09.

This is not fixed. A hot, fast pair sits with its sources near 0.5 V, and the 0.2 V
output swing at 2L plus the load drop leaves no room at 1.08 V. A fix needs a lower
input common mode or a lower gain, which both belong to the architecture. The
required margin at ss_cold is met with 82 mV.

The pair was later narrowed and the loads and pmos share changed, which gives 64.9 mV at
1.08 V and 85 C with ff devices, 94.5 mV with tt and 127.1 mV with ss (ra bench,
schematic). The input common mode and the gain were left as they are.
