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
                          |     vrefp / vrefn, AUX, TEM                     +-- ra (gain 4) -- fine_array -- comp_fine
 clk_s, clk_bit, en ----- sar_ctrl (SystemVerilog) -- switch drivers in every block
                          code[9:0], done, cal_valid
```

## Results

RESULTS_TABLE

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
`build/signoff/adc.sim.adc_sine/spec/adc_sine/tt/codes.txt`. It takes about half an hour of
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
