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
                          |     vrefp / vrefn, AUX, TEM                     +-- ra (gain 3.75) -- fine_array -- comp_fine
 clk_s, clk_bit, en ----- sar_ctrl (SystemVerilog) -- switch drivers in every block
                          code[9:0], done, cal_valid
```

## Results

Every figure below comes from one `signoff run signoff/adc.toml`, started by `.ci/run` on a
clean clone on 2026-12-19, with every block simulated from its schematic (no layout is drawn
yet). Mismatch rows use signoff's 20 fixed seeds at tt. No figure comes from the model, which
is not built yet.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| main_tt: SNDR of 32 samples at -1 dBFS, 15/32 fs (adc_sine) | at least 56 dB | 59.39 dB | | | met |
| analog_power (adc_sine) | at most 0.6 mW | 0.374 mW | | | met |
| dc_levels: six levels, largest error (adc_dc) | at most 2 LSB | 0.643 | 0.522 | 0.760 | met |
| interp: largest threshold error, common offset removed (interp) | at most 0.4 LSB | 0.112 | 0.056 | no value | open: the ff_hot run stops with 'timestep too small' after 22 of 33 conversions |
| offset_before_cal (cal) | at most 12 mV | 0.141 mV | 0.016 mV | 0.328 mV | met |
| offset_before_cal, worst of 20 seeds (cal) | at most 12 mV | 8.984 mV | | | met |
| offset_after_cal (cal) | at most 1.5 mV | 0.141 mV | 0.109 mV | 0.328 mV | met |
| offset_after_cal, worst of 20 seeds (cal) | at most 1.5 mV | 1.953 mV | | | missed, 6 of 20 seeds |
| cal_time (cal) | at most 8 periods | 6.23 | 6.23 | 6.23 | met |
| ra_gain_50mv (ra) | at least 0.8 | 0.983 | 0.991 | 0.973 | met |
| ra_gain_75mv (ra) | at least 0.6 | 0.956 | 0.975 | 0.926 | met |
| sndr, dnl, missing_codes, model_agreement | | | | | model not built |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_route | | | | | not built |

The project's own rows:

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| ra_margin: pair Vds - Vdsat over +-2L (ra) | at least 50 mV | 130 | 82 | 172 | met |
| ra_margin_hot_low: the same at 1.08 V, 85 C (ra) | at least 50 mV | -17.7 | 4.0 | -36.0 | missed |
| ra_settling: error at the end of a phase (ra) | at most 0.16 mV | 0.017 | 0.109 | 0.005 | met |
| ra_trim_reach (ra) | at least 14 mV | 15.9 | 17.6 | 14.4 | met |
| cal_step_shift: step-1 or step-2 trip point against the whole array (cal_steps) | at most 0.1 LSB | 0.68 | 0.38 | 0.10 | missed at tt and ss_cold |
| bootstrap_stress: largest device voltage (bootstrap) | at most 1.5 V | 1.360 | 1.258 | 1.449 | met |

Everything that is not met or not built is listed in `signoff/pending` with its reason.

### CPU time

Each run is one ngspice thread. The seconds below are the wall time of each run in the same
sign-off run, from its deck being written to its log being closed, with eight runs sharing the
eight cores; ngspice's own CPU report is silent in these runs (see `doc/simulation_notes.md`).
One 100 ns sample period of the whole ADC costs about 64 s (adc_sine: 2585 s for 4.05 us),
and the whole `.ci/run` took 67 minutes, over the 30 minutes aimed at.

| Bench | Runs | Longest run, s | All runs, s |
|---|---|---|---|
| adc_sine (4.05 us, whole ADC) | 1 | 2585 | 2585 |
| interp (4.05 us, whole ADC) | 3 | 2905 | 7662 |
| adc_dc (1.5 us, whole ADC) | 3 | 839 | 2496 |
| cal (1.35 us; 3 corners and 20 seeds) | 23 | 285 | 5529 |
| cal_steps (2.0 us) | 3 | 338 | 995 |
| ra | 6 | 30 | 156 |
| bootstrap | 3 | 51 | 152 |

`.ci/run` prints these figures for every run.


## Running it

The project needs the `signoff` command installed on the machine, besides ngspice,
Icarus Verilog, Verilator, Tcl and the IHP SG13G2 kit under `$PDK_ROOT`. On a fresh machine:

```
make sine
make test
```

The first line builds the controller for ngspice and converts a 32-point -1 dBFS sine at
the typical corner with every analog block on transistors. It prints the calibration time,
the SNDR and the analog power, and leaves the 32 codes in
`build/signoff/adc.sim.adc_sine/spec/adc_sine/tt/codes.txt`. It takes about 45 minutes of
one core. The second line runs the self-checking RTL tests (Icarus) and the tests of the
measurement scripts, and ends with `N passed, N failed` lines.

`signoff run signoff/adc.toml` runs every bench at every corner and holds each figure to the
specification. Its last line is the verdict. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every item that failed is listed in `signoff/pending` with its
reason. `.ci/run` does all of this on a clean clone.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and `adc_core.sp`, which joins them |
| `rtl/` | the controller `sar_ctrl`, the fine switching rule, the d_cosim wrapper |
| `benches/` | ngspice testbenches, and bench-only logic in `benches/logic/` |
| `scripts/` | Tcl measurements (sine fit, level error, thresholds) and helpers |
| `tests/` | RTL tests, measurement tests, `cases/` with the test inputs |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the datasheet, the design review and notes on design failures |
