# bagpipe-residue

bagpipe-residue is a 10-bit, 10 MS/s pipelined-SAR ADC for IHP SG13G2 at 1.2 V, built as
hard IP for a microcontroller's general-purpose analog input. A 5-bit coarse SAR samples the
differential input on the bottom plates of a capacitive DAC. One open-loop residue amplifier
(RA) then amplifies the upper and then the lower residue of the coarse decision, and a 6-bit
capacitive interpolating SAR finds where zero lies between the two. Both residues pass
through the same amplifier, so its gain cancels and the interstage gain is never
calibrated. Only the offsets of the RA and the fine comparator are trimmed, at every enable.
The technique is the one of "A Single-Amplifier Dual-Residue Pipelined-SAR ADC"
(Sections 3.1 and 3.2).

```
 vinp/vinn -- bootstrap --+-- cdac_coarse (33 units a side) -- top plates --+-- comp_coarse
                          |     vrefp / vrefn, AUX, TEM                     +-- ra (gain 3.65) -- fine_array -- comp_fine
 clk_s, clk_bit, en ----- sar_ctrl (SystemVerilog) -- switch drivers in every block
                          code[9:0], done, cal_valid
```

## Running it

The project needs the `signoff` command installed on the machine, besides ngspice, Icarus
Verilog, Verilator, Magic, Tcl, the IHP SG13G2 kit under `$PDK_ROOT` and OpenROAD-flow-scripts
under `$FLOW_HOME`. On a fresh machine:

```
make sine
make test
```

The first line builds the controller for ngspice and converts a 32-point -1 dBFS sine at the
typical corner with every analog block on transistors. It prints the calibration time, the
SNDR and the analog power, and leaves the 32 codes in
`build/signoff/adc.sim.adc_sine/spec/adc_sine/tt/codes.txt`. It takes about 40 minutes of one
core. The second line runs the self-checking RTL tests (Icarus), the tests of the
measurement scripts and of the model, and ends with `N passed, N failed` lines.

`make model` runs the real-number model at the typical corner, with its block runs, a
4096-point sine and the ramp histograms of 20 seeds, and prints its SNDR, SFDR, DNL and INL in
about 3.5 minutes of one core. `make flow` takes the controller through the stock OpenROAD flow
and prints its slack and routing violations in about 8 minutes on two cores.

`signoff run signoff/adc.toml` runs every bench at every corner and holds each figure to the
specification, and `signoff run signoff/fine_array.toml` checks the drawn fine array (DRC,
LVS, extraction and its own row). The last line of each is the verdict. Only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every item that failed is listed in `signoff/pending`
with its reason. `.ci/run` does all of this on a clean clone.

`make crossed` runs each block's shortest bench once at the crossings of process, supply and
temperature that the locked corners leave out, and with the passives crossed against the
transistors, and writes `doc/crossed_corners.md` (ra, bootstrap, cdac_coarse, comp,
comp_fine_float, comp_fine_memory and the fine array).
`make added-offsets` runs the cal bench at ss_cold and ff_hot with offsets added at the RA input
across one trim step and at both ends of the trim's reach, and writes `doc/added_offsets.md`.
Neither is part of CI.

## Results

Every figure below comes from one `.ci/run` on a clean clone of commit 3f0b3c8 on 2026-12-21
(the CI run: `signoff run signoff/adc.toml` and `signoff run signoff/fine_array.toml`). Every
block is simulated from its schematic except the fine array, which every bench that contains it
simulates from its extracted layout (Magic, capacitance only, reduced by
`scripts/reduce_netlist.tcl`). Mismatch rows use signoff's 20 fixed seeds at tt. The model's
figures come from the real-number model, with its parameters from block runs made in the same
bench run at the corner (the same schematic blocks and extracted array).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| main_tt: SNDR of 32 samples at -1 dBFS, 15/32 fs (adc_sine, transistors) | at least 56 dB | 59.39 dB | | | met |
| analog_power (adc_sine, transistors) | at most 0.6 mW | 0.397 mW | | | met |
| dc_levels: ten levels, largest error (adc_dc, transistors) | at most 2 LSB | 0.659 | 0.627 | 0.697 | met |
| model_agreement: model against transistor codes on the adc_dc levels, rms | at most 0.5 LSB | 0.316 | 0.316 | 0.316 | met |
| sndr: 4096 points at -1 dBFS near 4.9 MHz (model) | at least 56 dB | 59.00 dB | 59.59 dB | 57.97 dB | met |
| sndr_stretch (model) | at least 59 dB | 59.00 dB | 59.59 dB | 57.97 dB | stretch, missed at ff_hot |
| sfdr_stretch (model) | at least 72 dB | 78.78 dB | 78.62 dB | 77.25 dB | stretch, met |
| dnl: worst of 20 seeds, ramp histogram (model) | at most 0.7 LSB | 1.508 | 1.670 | 2.239 | missed |
| missing_codes: worst of 20 seeds (model) | 0 | 0 | 0 | 0 | met |
| interp: largest threshold error, common offset removed (interp, transistors) | at most 0.4 LSB | 0.423 (threshold 48) | 0.384 (threshold 16) | 0.306 (threshold 32) | missed at tt |
| offset_before_cal (cal) | at most 12 mV | 0.125 mV | 0.125 mV | 0.125 mV | met |
| offset_before_cal, worst of 20 seeds (cal) | at most 12 mV | 9.625 mV | | | met |
| offset_after_cal (cal) | at most 1.5 mV | 0.078 mV | 0.016 mV | 0.172 mV | met |
| offset_after_cal, worst of 20 seeds (cal) | at most 1.5 mV | 0.547 mV | | | met |
| cal_time (cal) | at most 8 periods | 7.28 | 7.28 | 7.28 | met |
| ra_gain_50mv (ra) | at least 0.8 | 0.971 | 0.965 | 0.972 | met |
| ra_gain_75mv (ra) | at least 0.6 | 0.920 | 0.904 | 0.921 | met |
| logic_bench: failed checks (logic, Icarus) | 0 | 0 | | | met |
| logic_reset: outputs ever unknown (logic, Icarus) | 0 | 0 | | | met |
| flow_setup: worst setup slack, slow and fast Liberty, 5% derate (flow) | at least 0 ns | -1.737 ns | | | missed |
| flow_hold: worst hold slack (flow) | at least 0 ns | 0.071 ns | | | met |
| flow_route: detailed-routing violations (flow) | 0 | 0 | | | met |

INL, which has no limit, is 1.604, 1.758 and 2.201 LSB (model). The model takes a step-1
attenuation of 0.0446, 0.0475 and 0.0415 from the extracted array, and its comparator noise is
an estimate from .noise (0.130, 0.099 and 0.161 mV rms for the fine comparator at tt, ss_cold
and ff_hot). Its worst DNL lies at code 32c + 15, the step-1 threshold, in a few of the 20
seeds. With every noise source off it is about 0.22 LSB, so it comes from the fine comparator
trim frozen under noise: the three votes of a trim trial share one top-plate reset, and the
step-1 attenuation turns that residual into 1 to 2 LSB. The fine stage has no redundant
decision yet. The planted bootstrap without boost takes the model's SNDR to 25.8 dB at tt.

The routed controller has 1156 cells and 17253 um2 of cell area on a 200.9 um square die. Its
setup misses at the flow's slow corner (1.08 V, 125 C) because each comparator decision reaches
the registers with about 0.16 ns of its half cycle left, and the fine SAR rule behind cmp_fine
needs 1.85 ns (doc/failures/controller_comparator_setup.md). The same run gives a
clock-to-output of up to 2.51 ns at the slow corner, where the transistor benches give their
bridges 0.3 ns.

The trip points of the cal bench are bisected to 31.25 uV after calibration and to 0.25 mV
with the trims at mid-code. The residue after calibration at the corners is now set by the
comparator trim's last step and the RA trim's 1.14 mV step, not by chance near mid-code.

The project's own rows:

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| ra_margin: pair Vds - Vdsat over +-2L (ra) | at least 50 mV | 253.6 | 214.0 | 294.3 | met |
| ra_margin_hot_low: the same at 1.08 V, 85 C (ra) | at least 50 mV | 94.5 | 127.1 | 64.9 | met |
| ra_settling: error 22.5 ns after 2L steps to +-1.5L and +-2L, drawn array as load (ra) | at most 0.16 mV | 0.329 | 0.800 | 0.120 | missed at tt and ss_cold |
| ra_trim_reach (ra) | at least 14 mV | 17.18 | 16.44 | 17.17 | met |
| ra_startup: offset 280 ns after enable against settled (ra) | at most 0.05 mV | 0.0004 | 0.0016 | 0.0020 | met |
| cal_step_shift: trip point at each fine step against the whole array (cal_steps) | at most 0.1 LSB | 0.24 | 0.02 | 0.30 | missed at tt and ff_hot |
| bootstrap_stress: largest device voltage (bootstrap) | at most 1.5 V | 1.313 | 1.221 | 1.425 | met |
| bootstrap_stress_cold_high: the same at 1.32 V, -40 C (bootstrap) | at most 1.5 V | 1.439 | 1.459 | 1.432 | met |
| cdac_sampling_order: top switch open before the input switches (cdac_coarse) | at least 50 ps | 120.2 | 194.5 | 90.1 | met |
| cdac_reference_gap: input switches open before a reference closes (cdac_coarse) | at least 100 ps | 327.1 | 633.8 | 193.2 | met |
| comp_trim_step: largest fine comparator trim step (comp) | at most 0.12 mV | 0.090 | 0.072 | 0.108 | met |
| comp_trim_monotonic: smallest step (comp) | at least 0.01 mV | 0.056 | 0.040 | 0.078 | met |
| comp_trim_reach (comp) | at least 14 mV | 20.61 | 15.58 | 25.60 | met |
| comp_valid_ns: clock to valid with 0.1 mV (comp) | at most 2.1 ns | 1.21 | 2.07 | 0.94 | met |
| comp_offset_sigma, 20 seeds (comp_fine_offset) | at most 3.5 mV | 5.19 | | | missed |
| comp_float_shift: floating minus driven trip, drawn array (comp_fine_float) | at most 0.5 mV | 0.170 | 0.081 | 0.149 | met |
| comp_memory: trip after a high minus after a low decision (comp_fine_memory) | at most 0.05 mV | 0.000 | 0.114 | 0.003 | missed at ss_cold |
| step1_attenuation: slope against both residues (fine_array, extracted array, schematic comparator) | at least 0.12 | 0.046 | 0.049 | 0.044 | missed, out of reach in this floorplan |
| step1_centre: step-1 difference with residues of -200 and +200 mV, RA short closed (fine_array, extracted array) | within 0.03 mV | 0.026 | 0.025 | 0.019 | met, held open until the comparator is drawn |
| u_hold_droop: CDAC_U's droop over its longer hold (fine_array, extracted array) | at most 0.05 LSB | 0.0006 | 0.0007 | 0.012 | met, held open until the comparator is drawn |

The coarse top plates now go back to vcm at 18.5, with the reference release. Before, the
released bottoms' charge reached the RA through the floating top plates and stepped its output
just as the fine equaliser opened, so inputs just below the step-1 threshold in coarse bins 1
and 3 read fine code 32, 3 LSB high at ss_cold (doc/failures/step1_reference_release.md).
adc_dc now holds those two levels twice each, and all four read their ideal codes at every
corner. The same repair took main_tt from 56.08 to 59.39 dB and interp at ss_cold from 0.832
to 0.384 LSB. interp now misses at tt at threshold 48, where the RA's compression bends the
interpolation most (its gain ratio at 75 mV is 0.920 there).

Step 1 decides on two units, and the drawn array's step-1 attenuation of 0.044 to 0.049 turns
every fixed error on the top plates, the comparator trim's half step among them, into about
1 LSB for each 0.3 mV (cal_step_shift shows it at the trip points). The RA settles too slowly
into the drawn array at ss_cold as well. Both come from the units' own bottom-plate load and
are out of reach in this floorplan (doc/failures/).

The runs that stopped now and then with "timestep too small" at fine-comparator decisions had
stepped 0.1 to 0.2 ns into the latch's regeneration. The benches with the controller cap the
step at 0.1 ns, and the whole-ADC configuration sets vntol 1e-5 and itl4 200; the CI run above
had no stopped run (doc/simulation_notes.md). `make added-offsets` records calibration with
offsets added at the RA input (doc/added_offsets.md, schematic blocks with the extracted
array, run of 2026-12-21 on this configuration): the residual is at most 0.52 mV across one
trim step and 0.55 mV at the ends of the trim's reach.

Everything that is not met or not built is listed in `signoff/pending` with its reason. Each
crossed-corner figure is in `doc/crossed_corners.md`.

## The drawn fine array

![fine array](doc/fine_array_layout.png)

The interpolating array is drawn by `layout/fine_array.tcl` in Magic: both sub-arrays
(CDAC_U and CDAC_L, 63 units of 8 fF on each side) interleaved in seven modules about a common
centre, a ring of dummy units on vss, and every unit with its own sampling switch and link, so
each group's bottom wiring scales with its units. It passes the kit's DRC with no error and matches
its schematic in LVS. Signoff gives an area of 20307 um2 and 2155 fF of wiring capacitance
(extracted). The picture is drawn from the GDS by `layout/plot_fine_array.py`.

`make layout` also extracts the array with `layout/extract.tcl` (flat, capacitance only) and
reduces that netlist for simulation with `scripts/reduce_netlist.tcl`. Identical parallel
switches become one device with `m` (not summed fingers, because the kit's fringe capacitance
is set per finger), capacitors across one net are dropped, and every MIM unit keeps its own
line so that each draws its own mismatch. The reduced netlist simulates as fast as the
schematic (cal at tt: 186 against 172 CPU seconds, 300 for Magic's full netlist) and gives the
same step-1 figures within 0.02%. signoff/fine_array.toml signs off on it.

The first drawing coupled its control wiring unequally onto the two floating top plates (the
inverted gate of the step-1 link carried 0.157 fF to topn against 0.003 fF to topp), which
moved the step-1 top-plate difference by 4.3 mV at ff_hot with no residue, and the whole-ADC
adc_dc bench on it read a level 9 codes off. Every strip now lies under vss Metal4 with vss
Metal3 fences, the bottom-plate lines run under that shield, and the halves are mirrored
(doc/failures/fine_array_top_coupling.md). Then the step-1 decision still moved with the
residues, because CDAC_L plates that start to sample kick the held CDAC_U plates beside them.
A vss Metal5 line now runs in every gap where a CDAC_U plate faces a CDAC_L one, and a vss
Metal3 line between the sampling gate line su_b and the residue line below it, which had
coupled 2.6 fF more to rap than to ran (doc/failures/fine_array_step1_balance.md). With
residues of -200 and +200 mV and the RA output short closed as in a conversion, the step-1
difference is 0.026, 0.025 and 0.019 mV at tt, ss_cold and ff_hot against 0.03 (scratch runs
of the fine_array bench on the extraction). Every bench of signoff/adc.toml that contains the
fine array simulates this extraction.

Two rows stay out of reach in this floorplan. The step-1 attenuation is 0.046, 0.049 and
0.044 against 0.12: each of the 124 units that float at step 1 hangs its bottom plate's
2.5 fF in series with its 8 fF on the top plate, and even with every shield removed the
drawing reaches only 0.056 (doc/failures/fine_array_step1_attenuation.md). The same
bottom-plate load makes each sampling sub-array load the RA with about 850 fF instead of the
560 fF of the budget, so the RA settles too slowly at ss_cold
(doc/failures/ra_settling_drawn_array.md).

## CPU time

Each ngspice run is one thread, and the flow runs on two cores. The seconds below are the wall
time of each run in the CI run, from its deck or command line being written to its log being
closed, with up to eight runs sharing the eight cores; ngspice's own CPU report is silent in
these runs (see `doc/simulation_notes.md`).

| Bench | Runs | Longest run, s | All runs, s |
|---|---|---|---|
| cal (1.7 us, reduced; 3 corners and 20 seeds) | 23 | 290 | 5911 |
| interp (7.8 us, reduced) | 3 | 1631 | 4688 |
| adc_dc (2.0 us, whole ADC, then the model on its levels) | 3 | 939 | 2759 |
| adc_sine (4.1 us, whole ADC) | 1 | 2066 | 2066 |
| cal_steps (4.35 us, reduced) | 3 | 607 | 1701 |
| model (block runs, sine, 20 ramp seeds) | 3 | 267 | 792 |
| planted fault bootstrap_boost (model) | 3 | 214 | 610 |
| planted fault ra_trim_polarity (cal) | 3 | 214 | 581 |
| comp_fine_float | 3 | 193 | 541 |
| flow (OpenROAD, two cores) | 1 | 497 | 497 |
| ra | 6 | 74 | 398 |
| bootstrap | 6 | 70 | 393 |
| fine_array (fine_array configuration, extracted) | 3 | 90 | 257 |
| comp | 3 | 93 | 198 |
| cdac_coarse | 3 | 44 | 124 |
| comp_fine_memory | 3 | 37 | 103 |
| comp_fine_offset | 20 | 5 | 85 |
| planted fault fault_aux_inverted (logic) | 1 | 31 | 31 |
| logic (Icarus) | 1 | 21 | 21 |

The 92 runs add up to 21756 s, about 6.0 hours, against the 4 hours aimed at, and the whole
`.ci/run` took 57.8 minutes against 30 (361 minutes of user CPU in all, with the builds and
signoff's own work). The longest run, adc_sine, takes 34 minutes. The 0.1 ns step cap that
keeps the runs from stopping costs about a third. Signoff starts the benches in the order of
the rows they carry, so interp starts only after the 23 cal runs, and the planted faults run
after every bench. `.ci/run` prints these figures for every run. The script that prints them
was taught the command benches (model, logic, flow) after that CI run and was checked on its
output folder, which gave the table above.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and `adc_core.sp`, which joins them |
| `layout/` | the Magic script of the fine array and the script that draws its picture |
| `rtl/` | the controller `sar_ctrl`, the fine switching rule, the d_cosim wrapper |
| `model/` | the real-number model of the analog core, its Verilator driver and the Tcl of its block runs and bench |
| `flow/` | the controller's OpenROAD configuration, constraints and the script that runs and reads the flow |
| `benches/` | ngspice testbenches, and bench-only logic in `benches/logic/` |
| `scripts/` | Tcl measurements (sine fit, spectrum, histogram, level error, trip points, thresholds), the logic bench and helpers |
| `tests/` | RTL and reset tests, measurement and model tests, `cases/` with the test inputs, `faults/` with the planted faults |
| `signoff/` | the configurations, the locked limits and the pending list |
| `corners/` | the configurations that `make crossed` and `make added-offsets` run |
| `doc/` | the datasheet, the design review, notes on design failures and on the simulator |
