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
Verilog, Verilator, Magic, Tcl and the IHP SG13G2 kit under `$PDK_ROOT`. On a fresh machine:

```
make sine
make test
```

The first line builds the controller for ngspice and converts a 32-point -1 dBFS sine at the
typical corner with every analog block on transistors. It prints the calibration time, the
SNDR and the analog power, and leaves the 32 codes in
`build/signoff/adc.sim.adc_sine/spec/adc_sine/tt/codes.txt`. It takes about 40 minutes of one
core. The second line runs the self-checking RTL tests (Icarus) and the tests of the
measurement scripts, and ends with `N passed, N failed` lines.

`signoff run signoff/adc.toml` runs every bench at every corner and holds each figure to the
specification, and `signoff run signoff/fine_array.toml` checks the drawn fine array (DRC,
LVS, extraction and its own row). The last line of each is the verdict. Only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every item that failed is listed in `signoff/pending`
with its reason. `.ci/run` does all of this on a clean clone.

`make crossed` runs each block's shortest bench once at the crossings of process, supply and
temperature that the locked corners leave out, and with the passives crossed against the
transistors, and writes `doc/crossed_corners.md` (ra, bootstrap, cdac_coarse and comp so far). It is
not part of CI.

## Results

Every figure below comes from one `.ci/run` on a clean clone on 2026-12-20 (the CI run:
`signoff run signoff/adc.toml` and `signoff run signoff/fine_array.toml`). In signoff/adc.toml
every block is simulated from its schematic, and the fine array's top plates carry 39 fF a side
more for its drawing. Only the fine_array configuration's rows come from the extracted layout.
Mismatch rows use signoff's 20 fixed seeds at tt. No figure comes from the model, which is not
built yet.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| main_tt: SNDR of 32 samples at -1 dBFS, 15/32 fs (adc_sine) | at least 56 dB | 56.98 dB | | | met |
| analog_power (adc_sine) | at most 0.6 mW | 0.384 mW | | | met |
| dc_levels: six levels, largest error (adc_dc) | at most 2 LSB | 0.646 | 0.618 | 0.474 | met |
| interp: largest threshold error, common offset removed (interp) | at most 0.4 LSB | 0.730 (threshold 48) | no figure: "timestep too small" | 0.888 (threshold 56) | missed |
| offset_before_cal (cal) | at most 12 mV | 0.125 mV | 0.125 mV | 0.125 mV | met |
| offset_before_cal, worst of 20 seeds (cal) | at most 12 mV | 8.375 mV | | | met |
| offset_after_cal (cal) | at most 1.5 mV | 0.016 mV | 0.016 mV | 0.016 mV | met |
| offset_after_cal, worst of 20 seeds (cal) | at most 1.5 mV | 0.578 mV | | | met |
| cal_time (cal) | at most 8 periods | 7.28 | 7.28 | 7.28 | met |
| ra_gain_50mv (ra) | at least 0.8 | 0.971 | 0.965 | 0.972 | met |
| ra_gain_75mv (ra) | at least 0.6 | 0.920 | 0.904 | 0.921 | met |
| sndr, dnl, missing_codes, model_agreement | | | | | model not built |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_route | | | | | not built |

The trip points of the cal bench are bisected to 31.25 uV after calibration and to 0.25 mV
with the trims at mid-code, so the corners without mismatch read 0.016 and 0.125 mV, half a
last step.

The project's own rows:

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| ra_margin: pair Vds - Vdsat over +-2L (ra) | at least 50 mV | 253.6 | 214.0 | 294.3 | met |
| ra_margin_hot_low: the same at 1.08 V, 85 C (ra) | at least 50 mV | 94.5 | 127.1 | 64.9 | met |
| ra_settling: error 22.5 ns after 2L steps to +-1.5L and +-2L (ra) | at most 0.16 mV | 0.033 | 0.125 | 0.056 | met |
| ra_trim_reach (ra) | at least 14 mV | 17.18 | 16.44 | 17.17 | met |
| ra_startup: offset 280 ns after enable against settled (ra) | at most 0.05 mV | 0.0004 | 0.0014 | 0.0018 | met |
| cal_step_shift: trip point at each fine step against the whole array (cal_steps) | at most 0.1 LSB | 0.04 | 0.02 | 0.08 | met |
| bootstrap_stress: largest device voltage (bootstrap) | at most 1.5 V | 1.314 | 1.218 | 1.422 | met |
| bootstrap_stress_cold_high: the same at 1.32 V, -40 C (bootstrap) | at most 1.5 V | 1.440 | 1.457 | 1.430 | met |
| cdac_sampling_order: top switch open before the input switches (cdac_coarse) | at least 50 ps | 119.9 | 193.8 | 89.8 | met |
| cdac_reference_gap: input switches open before a reference closes (cdac_coarse) | at least 100 ps | 326.4 | 633.7 | 192.7 | met |
| comp_trim_step: largest fine comparator trim step (comp) | at most 0.12 mV | 0.085 | 0.068 | 0.104 | met |
| comp_trim_monotonic: smallest step (comp) | at least 0.01 mV | 0.054 | 0.036 | 0.074 | met |
| comp_trim_reach (comp) | at least 14 mV | 19.73 | 14.80 | 24.67 | met |
| comp_valid_ns: clock to valid with 0.1 mV (comp) | at most 2.1 ns | 1.22 | 1.97 | 0.96 | met |
| comp_offset_sigma, 20 seeds (comp_fine_offset) | at most 3.5 mV | 5.17 | | | missed |
| comp_float_shift: floating minus driven trip (comp_fine_float) | at most 0.5 mV | 0.688 | 0.457 | 1.674 | missed at tt and ff_hot |
| step1_attenuation: slope against both residues (fine_array, extracted array, schematic comparator) | at least 0.12 | 0.051 | 0.055 | 0.049 | missed |
| u_hold_droop: CDAC_U's droop over its longer hold (fine_array, extracted array) | at most 0.05 LSB | 0.0013 | 0.0018 | 0.017 | met, held open until the comparator is drawn |

The fine comparator now equalises dp and dn in reset, which removed the memory of its previous
decision that its own bench (comp_fine_memory) found at tt. That memory was too small to explain
the interp misses. The step-1 error that remained came from the drawn array, where CDAC_L
plates kicked the held CDAC_U plates beside them, and vss screens between them mend it (DR21 in
doc/design_review.rst). interp now bisects over 2 LSB, so a threshold that far off still gives
a figure. Its misses at tt and ss_cold lie at step 1 and 2. With equal and opposite residues the
step-1 top-plate difference is 0.12 to 0.26 mV off zero, partly from the RA output short coupling
onto the held plates (doc/failures/interp_step2_thresholds.md).

Everything that is not met or not built is listed in `signoff/pending` with its reason. Each
crossed-corner figure is in `doc/crossed_corners.md`.

## The drawn fine array

![fine array](doc/fine_array_layout.png)

The interpolating array is drawn by `layout/fine_array.tcl` in Magic: both sub-arrays
(CDAC_U and CDAC_L, 63 units of 8 fF on each side) interleaved in seven modules about a common
centre, a ring of dummy units on vss, and every unit with its own sampling switch and link, so
each group's bottom wiring scales with its units. It passes the kit's DRC with no error and matches
its schematic in LVS. Signoff gives an area of 20159 um2 and 2148 fF of wiring capacitance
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
A vss Metal5 line now runs in every gap where a CDAC_U plate faces a CDAC_L one
(doc/failures/fine_array_step1_balance.md). The step-1 difference is 0.016, 0.037 and
-0.005 mV at tt, ss_cold and ff_hot with no residue, and -0.007, 0.002 and -0.003 mV with
residues of -200 and +200 mV before the RA output short closes (scratch runs of the fine_array
bench on the extraction). The screens and shields cost about a third of the step-1
attenuation. Every bench of signoff/adc.toml that contains the fine array now simulates this
extraction.

## CPU time

Each run is one ngspice thread. The seconds below are the wall time of each run in the CI run,
from its deck being written to its log being closed, with up to eight runs sharing the eight
cores; ngspice's own CPU report is silent in these runs (see `doc/simulation_notes.md`).

| Bench | Runs | Longest run, s | All runs, s |
|---|---|---|---|
| cal (1.7 us, reduced; 3 corners and 20 seeds) | 23 | 277 | 5552 |
| interp (7.5 us, reduced; ss_cold stops early) | 3 | 1777 | 3807 |
| adc_dc (1.6 us, whole ADC) | 3 | 1021 | 2964 |
| adc_sine (4.1 us, whole ADC) | 1 | 2383 | 2383 |
| cal_steps (4.35 us, reduced) | 3 | 730 | 2118 |
| comp_fine_float | 3 | 250 | 691 |
| planted fault ra_trim_polarity (cal) | 3 | 236 | 668 |
| comp | 3 | 230 | 502 |
| bootstrap | 6 | 68 | 361 |
| ra | 6 | 78 | 357 |
| fine_array (fine_array configuration, extracted) | 3 | 76 | 226 |
| comp_fine_offset | 20 | 9 | 123 |
| cdac_coarse | 3 | 35 | 100 |

The 80 runs add up to 19852 s, about 5.5 hours, against the 4 hours aimed at, and the whole
`.ci/run` took 54.8 minutes against 30. adc_sine alone runs 40 minutes, longer than the 30
allowed for one run. The comparator benches now cost a third of what they did (comp from 1424
to 502 s), and the two configurations run side by side. A looser charge tolerance that cut
the timepoints by a quarter was withdrawn after it made runs stop with "timestep too small".
`.ci/run` prints these figures for every run.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and `adc_core.sp`, which joins them |
| `layout/` | the Magic script of the fine array and the script that draws its picture |
| `rtl/` | the controller `sar_ctrl`, the fine switching rule, the d_cosim wrapper |
| `benches/` | ngspice testbenches, and bench-only logic in `benches/logic/` |
| `scripts/` | Tcl measurements (sine fit, level error, trip points, thresholds) and helpers |
| `tests/` | RTL tests, measurement tests, `cases/` with the test inputs, `faults/` with the planted faults |
| `signoff/` | the configurations, the locked limits and the pending list |
| `corners/` | the crossed-corner configuration that `make crossed` runs |
| `doc/` | the datasheet, the design review, notes on design failures and on the simulator |
