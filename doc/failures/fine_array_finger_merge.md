# fine_array: merged switch fingers lose gate fringe capacitance

## Symptom

The reduction of the extracted array was to merge parallel unit switches the way the
schematic writes its groups, as one device with W, ng and the junction areas and perimeters
summed (two 0.6 um switches become `w=1.2u ng=2`). Before it was written, a single-device
check at tt and 1 GHz, with the same bias on both forms, showed identical drain current but a
gate capacitance of 0.98 fF for the merged device against 1.10 fF for the two separate ones,
and 0.45 against 0.51 fF from gate to drain (`build/scratch/full_extract/psp/`, the kit's
models alone, no layout).

## Cause

The kit's PSP parameter files set the outer fringe capacitance as `cfrw = 1e-16/ng` for the
low-voltage PMOS and `2e-16/ng` for the NMOS, and the model applies it per finger. A device of
ng fingers therefore carries the fringe of one finger in all. Summing fingers into one device
drops about 0.12 fF of gate capacitance, half to the drain and half to the source, for every
finger beyond the first (0.37 fF for four 0.6 um fingers, 2.20 against 1.83 fF). The
schematic's grouped switches read low by the same amount against the layout.

## Fix

The reduction merges only devices that are identical after drain and source are sorted, and
writes them as one device with `m`. The model multiplies every term by `m`, so the merged
device gave the same currents and capacitances as the separate ones to every printed digit.
The kit's mismatch model divides its sigma by the square root of `m` times the area, which is
what the separate units give for their sum. The two outer fingers of each 4-finger control
driver have other junction areas than the inner ones, so they stay separate devices, and
the reduced netlist holds 173 transistors against the schematic's 171.
