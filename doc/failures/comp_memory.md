# Fine comparator decision memory

The interp bench bisects the step-2 thresholds 16 and 48, whose top-plate differences are
nearly symmetric (+0.112 and -0.105 mV at tt). The comparator trips that their bisections
imply are -0.31 mV after a low step-1 decision and +0.46 mV after a high one, a spread of
0.77 mV. We measured the comparator on its own to see how much of that it carries.

## Testbench

comp_fine_memory puts the comparator on two floating plates of about 210 fF each (one
cap_cmim a side), set to 0.9 V plus and minus half the trial difference through the array's
vcm switch and then released. The clock is clkf as the controller makes it (5 ns period,
2.5 ns high, 100 ps edges, 0.3 ns after clk_bit). Before clock 1 an inverter pulls one plate
down by about 11 mV through a 1.14 um by 1.14 um cap_cmim, which forces the first decision.
At the falling edge of clock 1 the other plate is pulled down the same way, as the array
switches its next groups at that edge. Both plates then sit at the same level in both cases, so
only the first decision differs. Each trip is bisected over +-3 mV in 11 trials from the
decision that the controller samples 2.2 ns after clock 2, and the bench prints
fine_memory_mv, the difference between the trip after a high and after a low decision. A
corner takes about 45 s.

## Results

| Comparator | tt | ss_cold | ff_hot |
|---|---|---|---|
| before (no equaliser, 75 fF integration load) | 0.056 | 0.047 | 0.009 |
| now (dp/dn equaliser, 68 fF) | 0.000 | 0.114 | 0.003 |

Figures in mV, schematic, runs cf3_mem0_* (before) and cf3_memD_* (now) of the scratch
configuration. The comparator alone carries at most 0.06 mV, so it is not what spreads the
interp trips by 0.77 mV. The array's own switching, which differs after a high and a low
step-1 decision, is the remaining suspect.

## Cause at tt

The 0.5 um reset devices do not finish dp and dn in the 2.5 ns low phase with their
integration load. At the rise of clock 2 dp and dn were still 0.28 mV apart at tt, in the sign
of the previous decision, while lp and ln were within 4 uV and the plates within 1 uV. A pMOS
across dp and dn, on while clk is low, takes the tt figure to zero within the bisection's 3 uV.

## ss_cold: late decisions

At ss_cold the figure is not stored state. At the rise of clock 2 every node is equal within a
few microvolts in both cases, but on floating plates a 50 uV input resolves only 2.1 ns after
the clock, because the plates lose most of their difference while the latch regenerates. A
decision that is still open when the controller samples leaves the SR latch at the previous
decision, which looks like memory about 0.06 mV either side. With the equalisers of attempt
1 the bench gave 0.129 mV at ss_cold, and 0.044 mV when the decision was read 0.25 ns later.

## Attempts

1. Equalisers across dp/dn and lp/ln: 0.000 mV at tt, but the trim reach at ss_cold fell to
   12.87 mV against 14 and clock to valid rose to 2.085 ns (comp, schematic).
2. The dp/dn equaliser alone: reach 14.67 mV, clock to valid 2.103 ns against 2.1 at
   ss_cold. The comp testbench's timing run decides after a decision of the other sign, and
   the residual on dp and dn had been helping it, so the old 1.97 ns was optimistic.
3. Two inverters between each latch inverter and the NOR latch, to keep the held state off lp
   and ln: 0.185 mV at ss_cold, worse, so the held state's load was not the cause.
4. An SR latch cleared at every clock rise (outp pulled low while clk is high and set is low),
   so that an open decision reads low, an offset that calibration removes, and the held
   state is the same before every decision: 0.032 mV at ss_cold and 0.003 mV at tt, but clock to
   valid 2.277 ns at ss_cold, because the high decision then waits for an extra inverter and a
   stack of three pMOS.
5. The same clear gated by lp instead of an inverted set: the decision after a high one never
   went low in the bench, and it was not pursued for lack of time.

The comparator keeps attempt 2 with the integration load cut from 75 to 68 fF, which brings
clock to valid back to 2.070 ns at ss_cold. The late decisions at ss_cold remain. A faster
latch on floating plates, or a clear that costs no time, would remove them.
