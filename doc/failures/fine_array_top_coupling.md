# fine_array: wiring coupled onto one top plate

## Symptom

The two top plates float during the fine steps, so a net that couples more to one of them
than to the other turns its own swing into a top-plate difference. The extracted array had
many such nets. Summing the extracted capacitors between each net and each top plate gave
the figures below (Magic's net names, fF).

| Net | What it is | To topp | To topn |
|---|---|---|---|
| link_p_13.D | cu1's inverted gate, a link track | 0.003 | 0.157 |
| large_p_1.D0 | sl_b, the CDAC_L sampling gates | 1.068 | 0.685 |
| large_p_0.D0 | su_b, the CDAC_U sampling gates | 0.649 | 0.859 |
| switch_0.S | bottom plate of a 16-unit group on topp | 6.082 | 0.287 |
| unit_242.C2 | bottom plate of a 16-unit group on topn | 0.158 | 6.038 |
| ran | RA output | 0.696 | 1.464 |
| every net | | 98.5 | 99.7 |

With both residues at the RA output common mode, the fine_array testbench read a step-1
top-plate difference of 3.87, 3.43 and 4.32 mV at tt, ss_cold and ff_hot (extracted array,
`signoff sim` of the fine_array bench from a scratch configuration that sets residue_shift =
0.25 and rap_l, ran_l to the RA common mode). The schematic reads 0.

## Cause

Four paths, each of them one-sided.

- Wiring that leaves the array on one side passed within the extraction's 8 um reach of
  that side's spine only. su, the ra lines and the left link tracks saw topn's spine, and sl
  and the right link tracks saw topp's. The Metal4 columns beside the spines did the same,
  and the vsw and eq lines ran under one TopMetal1 run of the block further than the other.
- A line in a strip fringes onto the MIM plates of the nearer row. The link tracks lie at
  the top of the strip, under the upper row, which is topp in four modules and topn in three.
  The ra lines lie over the lower row.
- The bottom-plate Metal5 stubs crossed the strip within reach of the other row's
  TopMetal1, and the edge units of each plate stood 1 um from the other plate's spine.
- A floating bottom plate passes a kick on to its own top plate. The link tracks crossed
  only the upper row's stubs, so cu1's inverted gate also moved topn through other groups'
  bottom plates, by about 0.6 fF effective, four times its direct coupling.

## Fix

- Every strip lies under vss Metal4, from 8 um beyond one spine to 8 um beyond the other,
  with a vss Metal3 fence along each edge of its wiring. Metal4 alone does not keep a
  line's fringe off the MIM plates of the next row, but the fences do. Vss Metal4 also lies
  under both spines and over the block's control lines, and its mirror lies above the
  upper dummy row.
- The bottom-plate lines run in Metal1 and Metal2 under that shield and step up to Metal5
  just outside their plate, because Via4 must keep 0.81 um from the MIM. Beside the upper
  plate's Metal1 line, the lower plate has an open Metal1 riser, and both lie under a vss
  Metal2 strip. A track crossing a column then kicks both bottom plates of that group alike.
- A vss Metal5 guard stands between each spine and the edge units of the other plate. The
  spines and the dummy columns sit 0.5 um further out, which keeps TopMetal1 1.64 um from
  the dummies.
- The Metal4 columns and the block's inverters stand more than 8 um from the spines, and
  the vsw and eq lines reach as far right of the array as left.
- The strips are 1.05 um taller (9.25 um), and their upper and lower edges mirror each
  other, so the four-to-three split of upper rows leaves both top plates the same load.

## Result

The extraction figures come from the netlist that `make layout` writes, and the step-1
figures from the same scratch configuration as above, on that netlist.

| Figure | Target | Before | After |
|---|---|---|---|
| Largest control-net difference, C(topp) - C(topn) | at most 0.01 fF | 0.384 fF (sl_b) | 0.0001 fF |
| Largest bottom plate's coupling to the other top plate | at most 0.05 fF | 0.287 fF | 0.044 fF (edge group) |
| Top-plate totals, topp and topn | within 0.5 % | 98.5 and 99.7 fF | 109.87 and 109.85 fF |
| rap to topp and topn | | 1.060 and 1.070 fF | 0.007 and 0.027 fF |
| ran to topp and topn | | 0.696 and 1.464 fF | 0.025 and 0.005 fF |
| Step-1 difference at zero residue, tt | | 3.87 mV | 0.039 mV |
| Step-1 difference at zero residue, ss_cold | | 3.43 mV | 0.111 mV |
| Step-1 difference at zero residue, ff_hot | under 0.05 mV | 4.32 mV | -0.008 mV |

The shields cost area, wiring capacitance and step-1 attenuation (`signoff run
signoff/fine_array.toml`, runs in `build/signoff/fine_array/spec/fine_array/`, and the same
figures recorded for the drawing before). They add 11 fF to each top plate and about 0.9 fF to each bottom
plate, which a floating unit hangs on its top plate in series.

| Figure | Before | After |
|---|---|---|
| Area | 18052 um2 | 20159 um2 |
| Wiring capacitance | 1318 fF | 2094 fF |
| Bottom-plate load besides its own top plate, mean over units | 1.32 fF | 2.20 fF |
| Step-1 slope, tt, ss_cold and ff_hot | 0.067, 0.072, 0.065 | 0.051, 0.055, 0.049 |

DRC and LVS pass, and the planted fault still fails LVS.

## Attempts

1. Metal5 on vss under each spine. Control nets kept up to 0.12 fF and bottom plates up to
   0.20 fF, and each top plate gained 10 fF.
2. Bottom-plate lines in Metal2 under a vss Metal4 plane over each strip. Control nets kept
   up to 0.064 fF and the edge units 0.10 fF, and each Metal2 line ran 0.4 um from a link
   gate stub for 5 um.
3. Both bottom-plate lines across the whole strip, and Metal4 under everything but the
   plates. Control nets fell to 0.017 fF, but the bottom plates' load rose from 1.3 to 3.3 fF a
   unit and the step-1 signal fell by half.
4. The Metal3 fences and the Metal4 columns moved out. Every extracted target was met, but
   the testbench still read 2.0 mV at ff_hot, because the tracks crossed only the upper
   row's Metal2 lines (the fourth cause above).
5. The upper line in Metal1 under a vss Metal2 strip. The testbench read 0.50 mV, because the
   Metal1 edges still reached each track beside the strip (0.046 fF effective for cu1's
   inverted gate). The open riser for the lower plate closed this.
6. Strips with the stacks 0.21 um from the fences. ff_hot read 0.036 mV, but the stacks
   loaded their bottom plates with 0.17 fF more each, and the top-plate totals differed by
   0.25 %, because the upper and lower rows saw different strip edges. The mirrored edges
   and the wider gap now give 0.02 %.
7. ss_cold still reads 0.111 mV. A lower-row bottom plate carries about 0.27 fF more load
   than an upper-row one, because its line crosses the tap row and the ra lines, and the
   upper rows are topp in four modules and topn in three. Through the floating units the top
   plates then carry 210.7 and 213.9 fF, and a common-mode kick at step 1 leaves a
   difference. An open Metal2 drop for each upper plate, down to the lower fence, evened
   that to 0.3 % at 0.19 fF more a unit. It brought ss_cold to 0.051 mV but took ff_hot to
   -0.064 mV, so it was not kept.

## Status

Open at ss_cold, and the step-1 attenuation is a quarter lower than before. With residues
of -200 and +200 mV, where the ideal step-1 difference is also 0, the testbench reads -0.19,
-0.11 and -0.23 mV at tt, ss_cold and ff_hot (3.08 mV at ss_cold before), so a part that
follows the residues is left. That part came from CDAC_L plates beside held CDAC_U plates, not
from the row loads of attempt 7, and vss Metal5 between the two sub-arrays' plates has since
taken it to under 0.01 mV and the zero-residue figure to 0.016, 0.037 and -0.005 mV. The later steps at zero residue read -1.41 to -0.01 mV at
ff_hot (4.32 to 6.66 mV before), which this note does not cover.
