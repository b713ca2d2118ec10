# Simulation notes

These are the simulator traps met while building the benches, and how each bench avoids them.

- ngspice lowers trtol to 1 for the whole circuit as soon as an XSPICE device (a bridge or
  d_cosim) is present. The timestep then follows the event edges far more closely than the
  analog blocks need. `xtrtol` in the configuration sets it instead. With 7 the adc_dc codes at
  tt were identical to those without it, and the run took 13.9 instead of 20.8 CPU minutes. With
  12 the adc_dc codes were identical to 7's at tt and ss_cold, and the cal trips and trims
  identical at tt and ss_cold; accepted timepoints on the cal run at tt fell from 8254 to 7124
  and its CPU time from 159 to 143 s (scratch runs of 2026-12-21 on Sparse, extracted array).
  The whole-ADC configuration now runs with 12.
- Our cosim shim tests output bits with a 32-bit integer mask, so a wider output vector
  comes out wrong above bit 31. The wrappers therefore have one input vector and three 32-bit
  output vectors. Verilator puts narrower ports first, so all three are 32 bits wide, and
  `scripts/check_cosim_ports.tcl` fails the build if the order ever changes. The shim also
  maps the first node of an instance's vector to its MSB.
- `vlnggen` takes its output name from the `.v` file among its arguments, so each wrapper is
  a plain Verilog `.v` file and the controller stays in `.sv` files.
- After a control-block `echo ... >> file`, `rusage` prints nothing, and in the runs that the
  sign-off tool starts it printed nothing even before. The CPU seconds in `.ci/run` therefore
  come from ngspice's own report where it is present and say so where it is not.
- In a control-block `let`, `>` is read as an output redirect; the benches use `gt`.
- A mid-line `*` is not a comment in a netlist; device comments start with `;` or `$`.
- The whole-ADC benches start with `uic`. Their operating point does not converge with the
  arrays' floating top plates, and ngspice then gives up the transient.
- The transient benches ran for a while with a 1 ns step ceiling (`.tran 1n`) instead of
  0.1 ns, which saved about 15% with the seven adc_dc codes identical at tt and ss_cold (the
  circuit before the 9-bit comparator trim). The benches with the controller are back at
  0.1 ns, for the reason below.
- Runs used to stop now and then with "timestep too small ... cause unrecorded" and a step of
  1.25e-21 s, the minimum step (1e-20 s at a 1 ns ceiling) cut once more by eight after a Newton
  failure. Every case examined was a fine-comparator decision on a small input, most at ss_cold:
  the last trials of the comparator trim search (0.30 to 0.34 us), or trip-search trials near
  the trip. The step before had doubled into the start of the latch's regeneration, and from
  there Newton failed at every step from 0.2 ns down to 1e-20 s, which no step-size problem
  does. The message names no node or device. Each setting tried moved the stop elsewhere:

  | Setting | First stop found |
  |---|---|
  | KLU, trap, xtrtol 7 | cal ss_cold at 0.317 us; one CI run's adc_dc tt at 0.341 us |
  | Sparse, trap, xtrtol 7 | cal with 0.35 mV added, 0.317 us |
  | Sparse, trap, xtrtol 12 | the same at 0.926 us |
  | plus `rshunt=1e12` | 0.95 mV added, 0.272 us |
  | plus `xmu=0.45` instead | cal ss_cold, 1.47 us |
  | plus `chgtol=1e-15` instead | 0.35 mV added, 0.166 us, 2.7 times slower |
  | plus `vntol=1e-5` instead | 0.65 mV added, 0.297 us |
  | plus `itl4=200` instead | the chgtol deck still at 0.166 us |
  | Sparse, Gear, xtrtol 12 | adc_dc tt, 0.341 us |
  | `pivtol=1e-18` or `gmin=1e-10` added | no change |

  Two settings together ran every one of those eight decks through on its own setting:
  `vntol=1e-5` and `itl4=200`. vntol is the absolute part of each node's Newton tolerance
  (reltol times the node voltage, plus vntol), so it matters only for nodes near 0 V, such as
  the comparator's discharged dp, dn and tail while its latch regenerates, and every node above
  0.1 V stays under reltol as before, the fine top plates (0.9 V, 90 uV) among them. itl4 is the
  iteration limit of a timepoint; it only matters where a step would otherwise be given up.
  With both, the cal trips and trims and the adc_dc codes were identical at tt and ss_cold.
  Yet on the trapezoidal rule the cal bench at ss_cold over the 20 mismatch seeds still
  stopped twice (samples 1 and 5), the added-offset run at ff_hot with 0.35 mV once, and adc_dc
  at tt on the redrawn array once. Gear with the same two settings ran all 21 cal runs at
  ss_cold through, but in a CI run (of 76ad71f) interp at ss_cold stopped at 0.907 us and
  cal_steps at ss_cold at 4.29 us, and one of the seven adc_dc codes at tt moved from 384 to 383
  (its input lies 0.008 LSB above the ideal 383/384 transition).

  What the stops share is the step. Each run had stepped 0.1 to 0.2 ns into the fine
  comparator's regeneration, whose time constant is tens of picoseconds, and from there no
  smaller step converged. We take it that the truncation-error control hardly sees the latch's
  few femtofarads; that is not checked inside ngspice. The transient benches that contain the controller (cal, cal_steps, adc_dc,
  adc_sine, interp) therefore cap the step at 0.1 ns (`.tran 1n T 0 0.1n`). With the cap, on
  the trapezoidal rule with vntol and itl4 as above, every deck that had stopped ran through:
  cal samples 1 and 5 at ss_cold, the 0.35 mV run at ff_hot, and the CI run's interp deck at
  ss_cold (scratch runs of 2026-12-21), and the adc_dc codes on the redrawn array were
  identical at tt and ss_cold to those of the Gear CI run. The CI run of 54df907 had no stopped
  run. The cap costs about a third more CPU time on interp (205 s against 155 s for its first
  0.95 us, on a loaded machine). KLU, which refactors with
  the pivots of an earlier factorization, is no longer used either; on Sparse the cal run at
  tt took 159 s against 150 s on KLU. The runs above are scratch runs of 2026-12-21 on the
  extracted array.
- A control-block loop that waits for the next conversion must be bounded by count and must
  stop when a measurement comes back stale. The interp loop once ran on for over 50 minutes
  after its transient had stopped early, appending the last record again and again.
- A parameterised subcircuit must give its junction areas in square metres, for example
  `as={w*0.34e-6}`. The interp bench's first reference switches wrote `{w*0.34}`, which
  ngspice reads as square metres of junction, so the TEM and AUX nodes never left about
  0.5 V and every conversion returned fine code 0 or 63.
- Most of a run's time goes into evaluating the PSP models (on the interp bench at tt, 271 of
  302 CPU seconds for 1.5 us), so the number of timepoints sets the cost. The truncation-error
  control counts charge to `chgtol`. With `abstol=1e-10 chgtol=5e-14` the seven adc_dc codes were
  identical to those of the CI run at tt and at ss_cold, and the first 1.5 us of the interp bench
  at tt took 12810 accepted timepoints instead of 16830 (14050 with 3e-14, 11526 with 1e-13,
  which moved the last adc_dc level from 55 to 56 at tt; `abstol` alone changed nothing). The
  setting was withdrawn all the same. With it, runs that had passed before stopped with
  "timestep too small" in about a third of the cases: cal_steps at tt in a CI run, interp at
  ss_cold and ff_hot, and adc_dc at tt on the extracted array, on KLU and on Sparse alike.
- The bit clock is an event clock (`d_osc` in benches/clock.inc) straight onto the controller's
  clock input, not an analog pulse through a bridge. Nothing analog hangs on that pin, and the
  pulse's corners were breakpoints, four every 5 ns, each restarting the integration with a small
  step. On the cal bench at tt the accepted timepoints fell from 16071 to 9481 with the same
  trims and trip points. The event edges sit 45 ps after the pulse's start, where the bridge put
  them within about 55 ps. On adc_dc the seven codes were identical at tt and ss_cold. On interp
  at tt 65 of the 66 conversions decided alike. The one that differed was a bisection probe of
  threshold 48 at 48.625 LSB, an eighth of an LSB from the threshold, which moved that figure
  from 0.730 to 0.607 LSB. d_cosim now and then reports "XSPICE time is behind vtime" when a
  step that followed a clock event is rejected. The controller's outputs keep their 0.3 ns
  delay from the event, and no input event is lost, which d_cosim would report as well.
- The integration method is trapezoidal (`method=trap`), not Gear. With the event clock, the cal
  bench at tt took 7496 accepted timepoints instead of 9481. On adc_dc the codes were identical
  to Gear's at tt and ss_cold, and each run took about 560 s instead of 711 s (two runs at a
  time on a shared machine; 969 s in the last CI run). On interp at tt every top-plate difference
  agreed within 5 uV and the figure was 0.738 LSB against 0.730, with one probe of threshold 8
  at 7.5 LSB deciding the other way.
- interp's stimulus weights the controller's bits linearly instead of through a threshold, so
  the residue ramps with the bridge edge instead of jumping within a step.
- Magic writes the extracted devices in an order that changes from build to build, and the
  reduced netlist used to keep it. The simulator's step sequence follows the element order, so
  one CI run of adc_dc at tt stopped with "timestep too small" where the run before it, of the
  same circuit, had passed. scripts/reduce_netlist.tcl now sorts the devices and names them in
  that order, so every build simulates the same netlist. The stop itself had the 1.25e-21 s
  signature above.

## Run time of the comparator benches

Nearly all the time of the comp and comp_fine_float benches goes into trip searches, one
transient for each decision, so we made each trial cheaper and dropped the trials that cannot
move a bracket. The 20 ps step ceiling stays. With 50 ps on the driven trials and 100 ps on the
floating ones, the trips of comp_fine_float at code 96 moved by 165 uV (driven) and 105 uV
(floating) at tt (`v1_comp_fine_float_tt`), because the large trim imbalance there makes the
regeneration sensitive to the integration step.

- A trial ends once its decision is held. A `stop when` breakpoint ends it when outp has passed
  80% of vdd or ln has fallen below 0.1 V while the clock is still high. A latch still open at
  the falling edge runs to the end as before. The steps up to the stop are those of the full
  run, so the decisions are the same, and a comp trial at tt costs about 0.55 s instead of 1.0 s.
- A floating trial of comp_fine_float pauses just after its second vote and resumes for the
  third only when the first two differ, because two equal votes already make the majority that
  the controller takes.
- `$&` hands a value to `alter` with six digits, so the driven inputs move on a 2 uV grid, and
  the old searches simulated some inputs twice (44 of the 196 comp trials at ss_cold). The
  searches now place their trials on that grid and stop when the bracket holds two neighbouring
  grid points. A trip is the midpoint of two grid points and can differ from the old one by 1 uV.
- A latch that has not resolved is forced past both thresholds at 2.7 ns (2.55 ns and 15 ns in
  comp_fine_float), and the interpolated crossing falls a few ps earlier. The search took such a
  latch as resolved, and its forced t_b set the time constant. The split at the forcing time now
  decides, which took comp at ss_cold from 143 to 125 trials.
- comp_fine_float starts the code-96 floating search one code-256 shift above the driven trip. A
  floating search with decisions on one side only moves out by at least 25 uV, doubling, where it
  used to creep by a few uV at ss_cold.

comp_fine_memory is unchanged. It reads both decisions at the controller's fixed times, so its
trials cannot end early, and it takes 37 to 50 s a corner.

The CPU seconds are the user time of `signoff sim` under `/usr/bin/time`, on a machine shared
with other work. The load changed during the day, by up to a third on the same deck (the old
comp_fine_float at ff_hot took 241 s in the morning and 316 s beside the new one), so the old and
the new deck of each bench below ran side by side. Every figure comes from the schematic
comparators, and in comp_fine_float from the extracted fine array. The run folders are under
`build/scratch/`.

| Bench, corner | CPU s before | CPU s after | Figures before | Figures after |
|---|---|---|---|---|
| comp_fine_float, tt | 235 (`pair_orig_comp_fine_float_tt`) | 204 (`pair_new_comp_fine_float_tt`) | shift 0.2279 mV, gain change 1.810% | shift 0.2282 mV, gain change 1.813% |
| comp_fine_float, ss_cold | 503 (`pair_orig_comp_fine_float_ss_cold`) | 289 (`pair_new_comp_fine_float_ss_cold`) | shift 0.0732 mV, gain change -0.786% | shift 0.0786 mV, gain change -0.843% |
| comp_fine_float, ff_hot | 317 (`pair_orig_comp_fine_float_ff_hot`) | 264 (`pair_new_comp_fine_float_ff_hot`) | shift 0.1847 mV, gain change -0.475% | shift 0.1843 mV, gain change -0.486% |
| comp, tt | 153 (`pair_orig_comp_tt`) | 73 (`pair_new_comp_tt`) | steps 0.05586 to 0.0906 mV, reach 20.6054 mV, valid 1.20789 ns | steps 0.056 to 0.090 mV, reach 20.605 mV, valid 1.20729 ns |
| comp, ss_cold | 210 (`pair_orig_comp_ss_cold`) | 149 (`pair_new_comp_ss_cold`) | steps 0.039903 to 0.0721 mV, reach 15.5768 mV, valid 2.06991 ns | steps 0.040 to 0.072 mV, reach 15.577 mV, valid 2.06558 ns |
| comp, ff_hot | 121 (`pair_orig_comp_ff_hot`) | 59 (`pair_new_comp_ff_hot`) | steps 0.07734 to 0.108 mV, reach 25.6029 mV, valid 0.936631 ns | steps 0.078 to 0.108 mV, reach 25.603 mV, valid 0.937033 ns |

The floating shift agrees within 5.3 uV, inside the 12 uV to which the floating search closes.
The step-1 transfer, the coarse trip, the integration time and the noise figures are unchanged to
the last digit. The valid time moves by up to 4 ps because it is measured 0.1 mV from the mid-code
trip, which itself moved by up to 0.7 uV. Run at other times, comp took 141, 209 and
148 s before (`before_comp_*`) and 55, 114 and 47 s after (`v5_comp_*`), with 119, 196 and 125
fine trials before and 86, 125 and 85 after.

comp_fine_float gains much less, about 28% over the three corners and 42% at ss_cold. Each
floating trial spends about 60% of its time (9.6 of 15.5 s at tt) in the 12.8 ns that set up the
array before the first vote, at the 20 ps ceiling, and the floating searches still need 9 to 13
trials, because near the trip the second and third votes often overrule the first and the
regeneration time of the first vote no longer points at the majority's trip.
