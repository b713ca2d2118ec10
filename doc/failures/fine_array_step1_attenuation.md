# fine_array: step-1 attenuation of the drawn array

## Symptom

At step 1 only cu1 and cl1 are connected, two 8 fF units on each top plate, and the other 124
units of each plate float with their bottom plates open. The fine_array testbench takes the
slope of the step-1 top-plate difference against both residues as `fine_slope_step1`. On the
extraction of commit 8259076 it read 0.047, 0.050 and 0.045 at tt, ss_cold and ff_hot (CI run
of 2026-12-20), against a floor of 0.12. The schematic reads 0.167 at tt (`signoff sim
signoff/fine_array.toml fine_array --corner tt --samples 0 --schematic`, run
`build/scratch/fa_sch_tt`). The bench also prints the load that the slope implies on each top
plate besides the two connected units, 16 fF (1/A - 1): 319 fF at tt on that extraction.

## Where the load comes from

The table splits that load. The capacitor sums come from the reduced extraction of that
commit, and the array as now drawn gives the same figures to within 0.01 fF a unit. The split
between direct and series load comes from solving the extracted capacitances with topp and
topn driven in opposite directions and the floating bottom plates left free. That solve needs
two values the netlist does not hold, the comparator input (15 fF a side) and the switch
junctions on each bottom plate (0.2 fF a unit). With them it gives a slope of 0.0466 at tt,
where the bench read 0.0467.

| Part of the load on one top plate | fF |
|---|---|
| 124 floating units, each in series with its bottom-plate load | 244 |
| Top plate's own wiring to vss (MIM top plate, TopMetal1 bands, spines) | 62 |
| Comparator input | 15 |
| topp to topn, counted twice for a differential | 4.5 |
| Other nets | 2 |

A floating unit adds 1.97 fF on average. This is because its bottom plate carries about
2.5 fF besides its own top plate, so the plate moves by only three quarters of the top plate.
The bottom-plate load, mean over the 252 units (fF):

| Bottom plate to | fF | Effect on the top plate |
|---|---|---|
| vss | 1.50 | series load |
| Bottom plates on the other top plate | 0.23 | series load, nearly doubled by the differential |
| vdda | 0.16 | series load |
| Control nets (su_b, sl_b, link gates) | 0.15 | series load |
| rap and ran | 0.16 | series load |
| Switch junctions (device models, fitted above) | 0.2 | series load |
| Bottom plates on the same top plate | 0.11 | none, they move together |
| Own top plate (band and plate fringe) | 0.36 | none, it adds to the unit |

Cutting Via4 open in a copy of the layout splits the bottom net where the strip meets the
plate. The Metal5 plate and its stub carry about 0.7 fF to vss, to the vss Metal5 screens,
the spine guards, the dummies and the substrate. The strip part (the via stack, the Metal1
and Metal2 lines under the shields and the switch node) carries about 1.2 fF to vss, 0.23 fF
to control nets, 0.18 fF to vdda and 0.16 fF to rap and ran. The cut adds a little metal of
its own, so these parts sum to 0.2 fF more than the uncut net.

The top plate's 62 fF to vss includes 0.27 fF a unit that Magic gives the MIM top plate of a
lone unit (the fringe of its TopVia1 area to the substrate), 34 fF over 126 units.

## What the floor of 0.12 needs

A slope of 0.12 allows 117 fF on a top plate, and ff_hot reads 5 % below tt. The comparator
and the top plate's own wiring already take about 80 fF, which leaves about 35 fF for 124
floating units, or 0.3 fF a unit. That is a bottom-plate load of 0.3 fF, less than the
switch junctions alone. Magic gives a lone unit 0.47 fF from its bottom plate and 0.27 fF from
its top plate to the substrate. In a 5 by 5 block of units under TopMetal1 bands, with
nothing else drawn, the figures are 0.20 and 0.18 fF a unit (scratch extraction in
`build/scratch/unit`). So an array with no switch wiring at all, only its plates and
junctions, would load each top plate with about 47 fF through the floating units and 23 fF
directly. With the comparator that gives a slope of about 0.15, close to the schematic's
0.167. Every strip that carries switches and shields adds to that. This floorplan with every
shield removed reaches 0.056 (attempt 4).

The row therefore cannot be met by redrawing this array. It needs a change outside the
layout. The calibration could null the comparator with the step-1 connection instead of the
whole array, or the comparator's trim step could be made finer in the ratio 0.047/0.12. Both
options are outside this block.

## Attempts

All figures are from the fine_array testbench on the extracted array (`signoff sim ...
--samples 0`). Each attempt's run folders are named in the table.

| Attempt | Slope tt / ss_cold / ff_hot | Centre, mV | Runs |
|---|---|---|---|
| Before (CI run, 8259076) | 0.047 / 0.050 / 0.045 | 0.052 / 0.049 / 0.044 | |
| 1. Residue lines spaced out, su_b screen (kept) | 0.0464 / 0.0494 / 0.0441 | 0.026 / 0.025 / 0.019 | `build/scratch/final/sw_*` |
| 2. As 1, strip interior lifted 0.3 um | 0.0463 / 0.0492 / 0.0441 | 0.039 / 0.034 / 0.038 | `build/scratch/final/c2_*` |
| 3. No vss Metal2 over the bottom-plate lines | 0.0476 / 0.0507 / 0.0455 | 0.073 / 0.069 / 0.066 | `build/scratch/exp/e3/run_*` |
| 4. Every shield removed | 0.0559 / 0.0594 / 0.0537 | 1.64 / 1.48 / 1.78 | `build/scratch/exp/eall/run_*` |

1. The residue-line changes of the balance note. They leave the bottom plates as they were,
   and the slope moves by less than 2 %.
2. The lift gives the residue lines room and lengthens each lower plate's Metal2 drop by
   0.3 um. The slope did not move, and the centre missed, so the lift was taken out again.
3. Without the vss Metal2 strips over the bottom-plate lines, the vss load of a plate fell by
   0.18 fF, but 0.06 fF of it went to the link tracks. The slope rose by 2 %, but the tracks
   moved the centre by 0.02 mV, so the strips stay.
4. The strip Metal4, both Metal3 fences, the Metal2 strips, the Metal5 screens and the spine
   guards were all removed. A plate's vss load fell from 1.48 to 0.70 fF, but the freed
   fringe went to the lines and tracks beside it, and the total fell only from 2.28 to 1.81 fF.
   The top plates lost their balance (1.6 mV at the centre). This is the ceiling of the strip
   floorplan, not a layout that could be used.

Other changes were judged from the capacitive solve alone, without a bench run. Removing the
Metal5 screens between CDAC_U and CDAC_L plates would give 0.049 and bring back the centre
error they fixed. Removing the vss Metal4 under the spines would gain 0.0006. Moving both
fences 0.27 um towards the plates would lose 0.0015.

## Status

Open and out of reach in this floorplan: best 0.0559, 0.0594 and 0.0537 (attempt 4, not
usable), and 0.0464, 0.0494 and 0.0441 as drawn.
