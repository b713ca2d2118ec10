# fine_array: extracted top-plate parasitic over its ceiling

## Symptom

The drawn array meets DRC and LVS, but its own row misses. The fine_array testbench
finds a step-1 attenuation of 0.151, 0.146 and 0.159 at tt, ss_cold and ff_hot, so each top
plate carries 90.3, 93.9 and 84.9 fF besides the two units connected at step 1 (extracted
array, schematic comparator, `signoff run signoff/fine_array.toml`, runs in
`build/signoff/fine_array/spec/fine_array/`). The ceiling is 39 fF. The same bench on the
schematic, which no longer has estimated wire loads, gives 51.4 fF at tt
(`signoff sim signoff/fine_array.toml fine_array --corner tt --schematic`).

The ceiling comes from the comparator trim. Its residual, up to half a 0.5 mV step, is
nulled with the whole array connected, and at step 1 it comes back scaled by
1/A1 - 1/A_all and divided by the RA gain. Keeping that under the 0.1 LSB allowed for
step-dependent errors needs A1 of at least 0.29, which leaves 39 fF on a top plate.

## Cause

Three parts add up, each of them near the ceiling on its own.

- Magic gives every 8 fF unit 0.27 fF from its top plate to the substrate, even when the
  unit stands alone over its own Metal5 plate. With 126 units on a plate that is 34 fF
  before any wiring, and the whole extracted top plate has 38.6 fF to the substrate.
- Each floating unit hangs its bottom plate's capacitance on the top plate in series with
  the unit. The extracted bottom node of a unit carries 1.2 to 1.6 fF besides its own top
  plate: the plate's fringe, the per-unit switch wiring and the facing plates of other
  groups. The switches' junctions add about 0.3 fF in the device models.
- The comparator's input pair adds about 15 fF a side.

## What was tried in the layout

Each figure below is read from the capacitors of the extracted netlist, not from a
simulation.

- Dummies tied to the top plate, so that the TopMetal1 band could run over them to its
  spine. The edge units' bottom plates then coupled about 0.3 fF each to their own top
  plate, a 4% weight error on those units. The dummies now sit on vss, outside the top-plate
  spines.
- A grounded Metal5 fence round every unit, to make every unit's surroundings equal. It
  raised each bottom plate's capacitance from about 1.4 to 3.1 fF, so it was dropped.
- Paired TopMetal1 bands over facing rows of the same top plate, to halve the band edges.
  The top plate's capacitance to the substrate rose from 38.6 to 40.3 fF instead of falling,
  because the units' own share dominates, so the bands stay one per row.

## Status

Open. The layout now adds about 39 fF to what the schematic shows, and no routing can
take away the units' own share. The ceiling needs an architecture change, such as a
comparator with a smaller input pair or a step-1 correction in the calibration, or else the
step terms in the model must carry the step-1 error that this attenuation causes.

## Fix

The ceiling was set by a comparator trim step of 0.5 mV. The fine comparator now has a
9-bit trim with steps of at most 0.12 mV, so the same 0.1 LSB budget asks only for a step-1
attenuation of 0.12 at the lowest RA gain. The row in signoff/fine_array.toml is now that
attenuation (`step1_attenuation`, at least 0.12), which the drawn array gives with 0.146 to
0.159 at the three corners (extracted, figures above). The top-plate parasitic is still
printed by the bench.
