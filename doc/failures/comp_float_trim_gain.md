# comp_fine: trim gain on floating top plates

## Symptom

The comp_fine_float testbench at tt, before the neutralisation capacitors, put the floating and driven trip points within 6 uV of each other at mid-code, but 2.07 mV apart at code 96 (driven 12.68 mV, floating 14.75 mV, schematic). The trim therefore acted 16% more strongly on the floating plates. The controller searches the trim on floating plates, so a comparator with 10 mV of its own offset would keep about 1.6 mV of it in every decision taken on the whole array.

## Cause

The pair's gate-drain capacitance couples the drains onto the inputs. Once the latch takes over, dp and dn split, and on a floating top plate of 70 to 90 fF that split comes back to the inputs before the decision is complete. Driven through 200 ohm, the inputs do not move. At mid-code the two sides are balanced and the effect cancels, but at a code far from mid-code the trim unbalances lp and ln and the feedback adds to it. The common-mode drop of the plates during evaluation is not the cause. Injecting an opposing common-mode step from clk_i (5 and 10 fF a side) made the shift worse (1.7 and 3.2 mV on 80 fF plates at tt).

## Fix

The first fix tied each input to the opposite drain with a 1.8 um by 1.8 um cap_cmim (about 4.9 fF). On 80 fF plates at tt the shift at code 96 fell from 0.89 mV (no capacitor) to 0.48, 0.29, 0.15, 0.07 and 0.00 mV for 1.3, 2.0, 2.6, 2.9 and 3.2 um2 of capacitor. On the real array the 3.2 um2 capacitor left +0.24 mV (+1.8% of the trim's share) at tt but -1.22 mV (-12.6%) at ss_cold, because a fixed capacitor cannot follow the pair's gate-drain capacitance over the corners.

Each input now sees the opposite drain through a half-width copy of the pair (one 3 um by 0.3 um finger) with its source and drain tied. It is off while the drain is high, where it adds the same overlap as the pair, and turns on as the drain falls, as the pair's own gate-drain capacitance grows in triode. On 80 fF plates it left +2.4%, -3.4% and +3.6% of the trim's share at tt, ss_cold and ff_hot. On the real array (comp_fine_float, schematic) the shift at mid-code is 6 uV at every corner, and at code 96 it is -0.45 mV (-5.1%) at ss_cold, +0.69 mV (+5.7%) at tt and +1.67 mV (+11.0%) at ff_hot. The trim lengths were set again for the trim gain that remains.

## Attempts with a larger pair

A larger input pair, wanted for the offset spread, makes the shift much worse. Each figure is
the shift at code 96 at tt (comp_fine_float, schematic).

1. Pair of 12 um by 0.6 um with latch nMOS of 4 um by 0.15 um and copies of 6 um by 0.6 um
   (half width, as now): the floating trip lay more than 3 mV above the driven one, past the
   edge of its search bracket.
2. The same with copies of 8 um by 0.6 um: 2.64 mV (+24% of the trim's share).

A third more copy width took off only a few percent, so the copies are not the main path for a
long pair. The likely path is the pair's gate-source capacitance, four times larger, which
couples the tail's fall onto the plates and no longer stays equal on both sides once the inputs
differ.

## Status

Open at ff_hot and tt. The copy leaves the plates slightly under-neutralised at tt and ff_hot, and a wider copy would trade that against ss_cold. A comparator with 4 mV of its own offset keeps up to 0.44 mV of it at ff_hot. The present 6 um by 0.3 um pair is kept, because a larger one trades the offset spread for a larger shift.

With the dp/dn equaliser and the integration load cut to 68 fF (see the decision memory note)
the shift at code 96 is 0.713 mV at tt and 1.758 mV at ff_hot, still 5.7% and 11.1% of the
trim's share (comp_fine_float, scratch runs cf3_floatF_tt and cf3_floatF_ff_hot, schematic).
