# comp_fine: trim reach at ss_cold

## Symptom

With trim capacitors of 0.15 um by 0.13 um a unit, the comp testbench gave a reach of -7.2 / +6.8 mV at ss_cold (0.22 mV a code), against -15.1 / +15.4 mV at ff_hot. The input pair alone has an offset sigma near 4 mV, so ss_cold could not cover it.

## Cause

A MOS trim capacitor only counts while its gate (dp or dn) stays above threshold. At ss_cold the supply is lower and the threshold higher, so the capacitor is active for a smaller part of the integration and each code moves the offset less. The step roughly doubles from ss_cold to ff_hot.

## Fix

The unit was doubled to 0.3 um, and the trim drivers now scale with their bit so the large capacitors return their channel charge as fast as the small ones. The reach is now -13.8 / +13.3 mV at ss_cold, -23.4 / +22.7 mV at tt and -31.4 / +30.4 mV at ff_hot, with steps of 0.43, 0.73 and 0.98 mV (comp testbench, schematic). The step from code 31 to 32 is 0.98 of the mean step at every corner, so the trim is monotonic across its largest transition. The step at ff_hot is twice the target, which leaves a residual of up to 0.49 mV after a rounding search.
