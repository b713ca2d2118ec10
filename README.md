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

The first line builds the controller for ngspice and converts a
32-point -1 dBFS sine at the typical corner with every analog block on transistors. It prints
the calibration time, the SNDR and the analog power, and leaves the 32 codes in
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
transistors, and writes `doc/crossed_corners.md`. It is not part of CI.

## Results

RESULTS_TABLE

## The drawn fine array

![fine array](doc/fine_array_layout.png)

The interpolating array is drawn by `layout/fine_array.tcl` in Magic: both sub-arrays
(CDAC_U and CDAC_L, 63 units of 8 fF on each side) interleaved in seven modules about a common
centre, a ring of dummy units on vss, and every unit with its own sampling switch and link, so
each group's bottom wiring scales with its units. LAYOUT_FIGURES

## CPU time

CPU_TABLE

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
