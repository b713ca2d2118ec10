# comp_fine: trim step and reach could not both be met on dp and dn

## Symptom

The first 9-bit trim kept the MOS capacitors on the integration nodes dp and dn, with 0.3 um by 0.13 um as eight codes. Its mean step was 0.121 mV a code at ff_hot and 0.055 mV at ss_cold, so the reach at ss_cold was 14.0 mV while the step at ff_hot was already over 0.12 mV (trips at codes 0, 256 and 511, comp testbench timing, schematic). With 512 codes a trim can only meet both limits if its step changes by less than about 2.1x from ss_cold to ff_hot. This one changed by 2.2x, before any spread of the step over the code range.

## Cause

A capacitor imbalance on dp and dn is referred to the input through the pair's current over its gm, and the MOS trim capacitors on those nodes also lose inversion at ss_cold as dp falls toward their threshold. Neither a pair twice as wide, a tail half as wide nor a much smaller fixed load moved the ratio (2.21 to 2.26). A linear 2 fF capacitor on dn gave 1.47, and a MOS capacitor on the latch node ln gave 1.48, because lp and ln stay near vdda until the latch takes over.

## Fix

The trim now loads lp and ln. Its capacitors are 0.345 to 0.38 um long, which gives more channel against the fixed edge charge of each device, and the latch nMOS are 3 um wide to drive the extra load within the decision time. With the neutralisation devices in place, the mean step is 0.058 mV at ss_cold and 0.097 mV at ff_hot, a ratio of 1.67, the reach is 14.8 mV at ss_cold and the largest step is 0.105 mV at ff_hot (comp testbench, schematic).
