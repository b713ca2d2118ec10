# Simulation notes

These are the simulator traps met while building the benches, and how each bench avoids them.

- ngspice lowers trtol to 1 for the whole circuit as soon as an XSPICE device (a bridge or
  d_cosim) is present. The timestep then follows the event edges far more closely than the
  analog blocks need. We set `xtrtol=7` in the configuration, which keeps trtol at 7. On the
  whole-ADC adc_dc bench at tt the codes were identical with and without it, and the run took
  13.9 instead of 20.8 CPU minutes.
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
- The transient benches run with `.options klu` and a 1 ns step ceiling (`.tran 1n`) instead of
  Sparse and 0.1 ns. The edges and the comparator's regeneration still set the step where it
  matters. On the whole-ADC adc_dc bench, with the circuit as it stood before the 9-bit
  comparator trim, the seven codes were identical with both settings at tt and at ss_cold, and
  the runs took 813 instead of 854 CPU seconds at tt and 855 instead of 887 at ss_cold (four
  runs sharing the machine with other work, so the saving is only indicative). KLU is never
  used for `.noise`, which it breaks.
- cal_steps stays on Sparse. Under KLU its tt run stopped with "timestep too small" at
  2.526 us, in the step-3 trials where the fine comparator is clocked on floating top plates
  with a few groups connected; the same deck on Sparse ran to the end.
- A parameterised subcircuit must give its junction areas in square metres, for example
  `as={w*0.34e-6}`. The interp bench's first reference switches wrote `{w*0.34}`, which
  ngspice reads as square metres of junction, so the TEM and AUX nodes never left about
  0.5 V and every conversion returned fine code 0 or 63.
- Most of a run's time goes into evaluating the PSP models (on the interp bench at tt, 271 of
  302 CPU seconds for 1.5 us), so the number of timepoints sets the cost. The truncation-error
  control counts charge to `chgtol`, whose default of 1e-14 C is larger than nothing in these
  circuits but is tight for the 8 fF units. With `abstol=1e-10 chgtol=5e-14` the seven adc_dc
  codes were identical to those of the CI run at tt and at ss_cold. With `chgtol=3e-14` they were
  identical too. With `chgtol=1e-13` the last level came out 56 instead of 55 at tt (identical at
  ss_cold), so that setting was not taken. On the first 1.5 us of the interp bench at tt, the
  accepted timepoints fell from 16830 to 12810 with 5e-14 (14050 with 3e-14, 11526 with
  1e-13), and `abstol` alone changed nothing. A looser `reltol` (2e-4 with the same `chgtol`) moved a step-1
  decision of that bench and was not taken either.
