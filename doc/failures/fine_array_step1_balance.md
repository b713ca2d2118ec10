# fine_array: step-1 decision moved with the residues

## Symptom

At step 1 one CDAC_U unit (holding Vu) and one CDAC_L unit (holding Vl) join the floating top
plates, and the decision must fall where Vu + Vl = 0. The fine_array testbench's third run puts
the residues at Vu = -200 mV and Vl = +200 mV and prints the step-1 top-plate difference there
as `fine_step1_centre_mv`. The schematic reads 0.011 mV at tt. The extracted array read
-0.187, -0.113 and -0.233 mV at tt, ss_cold and ff_hot, which is 0.4 to 0.8 of a fine LSB at a
step-1 slope of about 0.05 (one LSB is about 0.3 mV of top-plate difference there). The runs
are `signoff sim` of the fine_array bench from a scratch copy of the fine_array configuration
on the netlist that `make layout` wrote, with `--samples 0`.

## Cause

The two step-1 units carry the same weight. Summed from the extracted netlist (fF), the
bottom plates of cu1 and cl1 are alike to within 0.007 fF:

| Bottom plate | Load besides its unit | To own top plate | To other top plate | To rap | To ran |
|---|---|---|---|---|---|
| cu1, topp side (lower row) | 2.822 | 0.339 | 0.000 | 0.163 | 0.057 |
| cl1, topp side (lower row) | 2.815 | 0.339 | 0.000 | 0.163 | 0.057 |
| cu1, topn side (upper row) | 2.534 | 0.339 | 0.000 | 0.000 | 0.082 |
| cl1, topn side (upper row) | 2.529 | 0.339 | 0.000 | 0.000 | 0.082 |

Both units sit in module 3, where the lower row is topp, so the 0.29 fF that a lower-row plate
carries beyond an upper-row one is the same for both. Its common-mode kick cancels when
Vu = -Vl, so it is not this error.

The error comes from time rather than weight. CDAC_U opens first and floats while the RA
output steps from Vu to Vl and CDAC_L samples, and two things then pull the held CDAC_U plates
towards Vl.

- Neighbouring CDAC_L plates. A bottom plate couples about 0.2 fF to the plate beside it in its
  row and 0.16 fF to the one facing it across the row gap. cu1's topp plate sees three CDAC_L
  plates (cl1, cl4 and cl12, 0.56 fF), and its topn plate two (0.39 fF). These plates swing by
  up to Vl - Vu when CDAC_L starts to sample. cl1 sees CDAC_U plates around it instead, but
  they are held and still by then, so nothing kicks it.
- The RA lines. Each plate couples more to the line its own switch samples (0.163 fF from the
  lower plate to rap against 0.057 fF to ran, and 0.082 fF from the upper plate to ran against
  nothing to rap), so a held plate follows the step of its own line by about 1 %.

Removing couplings from a copy of the netlist at tt shows the shares:

| Netlist | Centre, mV | Slope |
|---|---|---|
| As extracted | -0.187 | 0.0514 |
| rap and ran to every CDAC_U plate removed | -0.128 | 0.0523 |
| CDAC_U to CDAC_L plate couplings removed | -0.017 | 0.0497 |
| Both removed | 0.048 | 0.0505 |
| CDAC_U to CDAC_L couplings moved to vss | -0.012 | 0.0490 |

The last row reads -0.004 mV at ss_cold and -0.009 mV at ff_hot, so we screen the plates
rather than chase the RA lines.

## Fix

A 0.2 um vss Metal5 line now runs along every row gap in which a CDAC_U plate faces a CDAC_L
one (between modules 0 and 1, 2 and 3, 3 and 4, and 5 and 6), across the whole row and tied
at both ends to the vss Metal4 under the spines. Every column gap in module 3 where a CDAC_U
run meets a CDAC_L run gets a vertical line of the same kind, joined to the row-gap lines above
and below. The shields follow the point mirror of the placement, so group k of CDAC_U and
group k of CDAC_L keep the same surroundings. cu1's topp plate now couples 0.064 fF to CDAC_L
plates on topp (0.56 fF before), and its topn plate 0.044 fF to those on topn (0.39 fF before).

## Result

`make layout`, then `signoff run signoff/fine_array.toml` (runs in
`build/signoff/fine_array/spec/fine_array/`). DRC and LVS pass, and the planted fault still
fails LVS. The zero-residue figure is the step-1 difference with both residues at the RA
output common mode, from the same scratch configuration with residue_shift = 0.25 and rap_l,
ran_l at the common mode.

| Figure | Target | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Centre, before | | -0.187 mV | -0.113 mV | -0.233 mV |
| Centre, after | at most 0.03 mV | -0.007 mV | 0.002 mV | -0.003 mV |
| Zero residue, before | | 0.040 mV | 0.111 mV | -0.006 mV |
| Zero residue, after | no worse | 0.016 mV | 0.037 mV | -0.005 mV |
| Step-1 slope, before | | 0.0514 | 0.0547 | 0.0491 |
| Step-1 slope, after | no lower | 0.0470 | 0.0499 | 0.0448 |
| u_droop_lsb, after | under 0.05 | 0.0014 | 0.0018 | 0.014 |

The area stays 20159 um2, and the wiring capacitance rises from 2094 to 2148 fF.

## Attempts

1. Shields 0.3 um wide. The centre read -0.006 and 0.003 mV at tt and ss_cold, but each
   screened plate took about 1.3 fF more load to vss, and the slope fell to 0.0468 and 0.0496.
2. TopMetal1 bands 3.0 um tall instead of 2.0 um, to add weight over each unit's Metal5. Each
   plate gained only 0.056 fF to its own top, the bands added more to vss, and the slope fell
   further (0.0464 at tt), so the bands stay at 2.0 um.
3. The shields above, 0.2 um wide. The centre and zero-residue figures are met, but the slope
   is 9 % lower than before. About a third of that is the weight that cu1 and cl1 used to gain
   through their floating CDAC_L neighbours (the "removed" row above), and the rest is the
   shields' own load, which every floating unit hangs on its top plate in series.

## Residue lines and the su_b line

With the RA output short in the bench, the centre read 0.052, 0.049 and 0.044 mV at tt,
ss_cold and ff_hot (CI run). We removed groups of capacitors from a copy of the extracted
netlist and ran the bench at tt each time. The drawing was an intermediate one, with the ra
lines already spaced out, and it read 0.053 mV as extracted.

| Removed from the netlist | Centre at tt, mV | Run |
|---|---|---|
| Nothing | 0.053 | `build/scratch/exp/a1/run_tt` |
| rap and ran to every control net | 0.025 | `build/scratch/exp/s_rac/run_tt` |
| rap and ran to every bottom plate | 0.036 | `build/scratch/exp/a1s/run_tt` |
| Bottom plates to control nets | 0.063 | `build/scratch/exp/s_ctl/run_tt` |
| Couplings between bottom plates of different top plates | 0.039 | `build/scratch/exp/s_bb/run_tt` |

The largest part came from su_b. Its Metal3 line in each strip faces the upper ra line with
nothing between them. That line is rap in the four even modules and ran in the three odd
ones, so su_b coupled 12.5 fF to rap and only 9.9 fF to ran. Every su edge, which is the
instant that CDAC_U samples, kicked the two residues apart. A 0.2 um vss Metal3 line now
runs between the upper ra line and su_b in every strip, tied to the strip's Metal4 every
third column. su_b now couples 1.53 and 1.44 fF to rap and ran.

The rest follows the bottom plates. Each plate couples about 0.1 fF more to the line that its
own switch samples than to the other line (0.122 against 0.023 fF for a topp plate, mean over
the plate). Most of that lies in the switch itself, between its source and the node, and no
routing change tried here moved it by more than 0.02 fF. Moving the lower plate's Metal2 drop
away from its source, widening it under the other line and jogging the source connections
all added load and left the centre where it was. Cross-coupling capacitors from ran to topp
and from rap to topn (4 and 8 fF, `build/scratch/exp/x4` and `x8`) changed the centre by
less than 0.001 mV. So this part arises while the top plates are still held, as the lines step
from Vu to Vl under the held CDAC_U plates, and not after they are released.

The figure also moves with the balance of the two lines' loads. 10 fF more from rap to vss
raised the centre by 0.007 mV, and 10 fF more from ran lowered it by the same amount
(`build/scratch/exp/j0_rap10` and `j0_ran10`). The lighter the lines, the higher the centre
as well, and we have not found why. We suspect the sampling switches' charge, which splits
between the line and the plate as each sub-array opens.

The drawn lines carry 242 fF (rap) and 260 fF (ran), against 287 and 310 fF before. Of this,
71 fF lies between them, against 122 fF before. The ra spines stand 0.8 um apart, with rap
outside and vss next to it, and vdda now taps the rails beyond the drivers. Each strip's two
ra lines are 0.2 um wide and 0.5 um apart. Lifting the strip interior by 0.3 um away from
the lower fence took the lines to 204 and 214 fF, but the centre rose to 0.039, 0.034 and
0.038 mV (commit 754f221, `build/scratch/final/c2_*`). With the spines in the other order
the lifted lines carry 209 fF each and read 0.047, 0.037 and 0.052 mV
(`build/scratch/final/fa_*`). We kept the unlifted strips, which meet the row. The loads
differ by 7 %, as they did before (8 %).

| Figure | Target | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Centre, CI run before | at most 0.03 mV | 0.052 mV | 0.049 mV | 0.044 mV |
| Centre, now | at most 0.03 mV | 0.026 mV | 0.025 mV | 0.019 mV |
| u_droop_lsb, now | at most 0.05 | 0.0006 | 0.0007 | 0.012 |

The figures now come from `build/scratch/final/sw_tt`, `sw_ss_cold` and `sw_ff_hot` (extracted,
`signoff sim` of the fine_array bench). DRC and LVS pass, and the planted fault still fails LVS.
The area is 20307 um2 (the drivers on the left stand 1 um further out) and the wiring
capacitance 2155 fF.

## Status

Met at the three corners, with 0.004 mV to spare at tt. The margin depends on the lines'
loads, so any change to the ra lines or the RA's output must be checked against this row.
The step-1 slope has its own note.
