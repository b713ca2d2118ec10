# comp_fine: integration noise

## Symptom

The first comp_fine (4 um wide tail switch, 30 fF on each integration node) gave a noise estimate of 0.83 mV rms at tt, eight times the target.

## Cause

The wide tail ran the pair at about 200 uA a side with a large overdrive, so its gm/Id was low and the integration lasted only 0.28 ns. The first estimate was also taken at the latch's balance point, where the pair sits in triode and the latch devices add their own noise, which overstated it.

## Fix

The tail is now 1 um wide, which limits the integration current, and each integration node carries a MOS load (45 fF) besides the trim capacitors. The estimate is now taken with the pair in saturation at the start of integration (dp and dn held at vdda by bench inductors) and divided over the measured integration time. The comp testbench then gives 0.11, 0.14 and 0.17 mV rms at ss_cold, tt and ff_hot, with a decision time of 1.8 ns at 0.1 mV at ss_cold (schematic). This is a .noise estimate, not a transient noise result.

## Side effect on the testbench

The noise copy first ran with its clock high through every bisection transient, and each 9.5 ns transient then took about 11 s. Its clock was then raised only for the noise run. The copy is now gone: the noise run uses the comparator under test, with its clock held high and two 1 H inductors from vdda holding dp and dn. The inductors carry no current in the transients, so the trip searches do not see them, and the estimate is unchanged (0.128 mV rms at tt, comp testbench, schematic).

## With the 9-bit trim

The trim moved to lp and ln, and the fixed load on dp and dn grew from 45 to 75 fF to keep the integration time. The estimate is now 0.098, 0.128 and 0.158 mV rms at ss_cold, tt and ff_hot (comp testbench, schematic, Sparse solver). At 85 C it is still above the 0.1 mV of the noise budget. A longer integration would cut it but would take ss_cold past the 2.1 ns decision limit (1.97 ns now), so it stays open.

A pair of 12 um by 0.6 um with latch nMOS of 4 um by 0.15 um lowered the estimate at ff_hot to 0.141 mV rms (comp testbench, schematic), still above 0.1 mV. That pair was not kept (see the offset spread note).

With the dp/dn equaliser and the integration load cut to 68 fF (see the decision memory note)
the estimate is 0.0999 mV rms at ss_cold and 0.1615 mV rms at ff_hot, 85 C (comp testbench,
scratch runs cf3_compD_ss_cold and cf3_compF_ff_hot, schematic).
