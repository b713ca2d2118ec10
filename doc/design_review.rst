Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it
by hand: headroom and range at the worst corner, the sequences of the controller, the
noise and offset budgets, and the CPU time of the longest runs. Each finding below was
fixed in the plan before design started. The status column says what the current
database shows for it. Every figure comes from the sign-off run that the README names, on
the schematic, unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, status
   * - DR1
     - high
     - The fine SAR added the next binary group of one sub-array at each step. That is not
       a binary search: at +20 mV the weights visited were 1/2, 1/4, 5/8, 5/16, 21/32,
       21/64 and the code came out 7 LSB low; only 18 of the 64 fine codes could occur.
     - Step k takes (NU, NL) to (2NU + 1, 2NL - 1) or (2NU - 1, 2NL + 1). Each sub-array is
       built as step banks of 1, 2, 2+2, 2+2+4, 2+2+4+8 and 2+2+4+8+16 units. The rule is
       one RTL module (``fine_sar_rule``) that the controller and the interp bench share.
     - ``tb_fine_rule`` walks 512 positions across the fine range through the rule and an
       ideal array and checks every code and that all 64 codes occur in order: passes.
       ``interp`` runs the rule on transistors.
   * - DR2
     - high
     - With 25 fF coarse units the mid-scale junction had a DNL sigma of 0.31 LSB, and the
       interpolation bend, which peaks where the coarse junctions sit, doubles there. The
       worst of 20 seeds came out at 0.75 to 1.0 LSB against 0.7.
     - Coarse units of 50 fF (two 25 fF halves). RA source degeneration near gm Rs = 1
       holds the bend to 0.1 LSB at every corner.
     - Model DNL over 20 seeds and the ideal-capacitor model test: not built yet (pending).
       ``ra`` gives the gain ratios that set the bend: 0.920 (tt), 0.904 (ss_cold) and
       0.921 (ff_hot) at 75 mV, below the 0.97 that the bend budget assumed, since the RA
       was changed for headroom at 1.08 V and 85 C (DR11). ``interp`` misses at the step-2
       thresholds 16 and 48, where the bend peaks (see DR13, pending).
   * - DR3
     - medium
     - At ss_cold, with 0.38 V across the loads, the pair left saturation at a 2L residue,
       and with worst-case rppd and MIM the RA time constant was 3.0 ns against 2.7 ns.
     - pMOS sources carry about 40% of the pair current, so the loads drop under 0.3 V.
       The residue phases are 25 and 22.5 ns and the tail is about 210 uA.
     - ``ra`` at every corner: pair margin 253.6, 214.0 and 294.3 mV (tt, ss_cold, ff_hot)
       against 50 mV, settling error 0.033, 0.125 and 0.056 mV against 0.16 mV, time constant
       3.09 ns at ss_cold: met.
   * - DR4
     - medium
     - Fixed charge on the fine top plates is calibrated with 126 units connected but
       decided with 2 at step 1, so a small switch-charge mismatch or comparator residual
       lands as 0.2 to 0.8 LSB on every mid-bin code.
     - Both sub-arrays are sampled by their bottom switches with the top plates held. The
       vcm switches and then the equaliser open last, when the top node is small. The
       fine comparator has its own 6-bit trim, searched first with three votes a trial.
     - ``cal_steps`` bisects the whole-array trip point and the trip points with only the
       step-1 and step-2 groups connected (own row ``cal_step_shift``, 0.1 LSB): 0.68 LSB
       at tt with the 6-bit comparator trim. See DR16 for the 9-bit trim and all six steps:
       met.
   * - DR5
     - high
     - The fine half of a conversion waited for the next clk_s, so a lone or last sample
       never gave its code and the first conversion after calibration gave a code for no
       sample.
     - Each conversion runs its 27 cycles whatever clk_s does. A clk_s edge is taken from
       cycle 20 of the conversion before. done rises only for a sample taken.
     - ``tb_ctrl``: single shot, six samples then stop, clk_s at 1 and 10 MHz giving the
       same code, an early clk_s edge ignored, codes only for edges after calibration:
       passes. ``adc_dc`` gets its last level with no further clk_s edge.
   * - DR6
     - medium
     - TEM moved on the edge that sampled CDAC_U, so 100 ps of skew put 3 to 8 mV into the
       upper residue. At the end of phase L the step-1 connection could close before
       CDAC_L opened and short the RA outputs.
     - CDAC_U opens half a cycle before TEM moves. CDAC_L, the vcm switches, the equaliser
       and the step-1 connection follow on separate half cycles. The coarse comparator is
       not clocked in the residue phases.
     - ``tb_ctrl`` checks the order and the half-cycle spacing of these events and that no
       coarse comparator clock falls in the residue phases: passes.
   * - DR7
     - medium
     - A low pulse on en shorter than a bit cycle cleared cal_valid and the bias, but the
       synchroniser missed it, so no calibration ran and the ADC stayed dead.
     - en low resets the synchroniser, sequencer and trims asynchronously and powers the
       analog part down. Release goes through the synchroniser.
     - ``tb_ctrl`` (Icarus): en low pulses of 0.5, 2, 4.9 and 7 ns at seeded random phases,
       each followed by a full calibration and a correct code, with no unknown output in
       reset: passes.
   * - DR8
     - medium
     - The trim search floored, leaving up to a whole 1 mV step, and a bias-derived step
       shrank at ss_cold so the reach fell under the pre-calibration limit.
     - The RA search rounds: after five trials one more decision is taken with CDAC_U
       sampled at the code and CDAC_L one step above, which decides at half a step. The
       trim current comes from the tail. Reach at least 14 mV at every corner.
     - ``tb_ctrl`` checks the rounded RA code against an ideal front end: passes. ``cal``
       gives 0.016 mV after calibration at the three corners and at most 0.578 mV over the
       20 seeds, now that its bisection decides with the calibration's timing (DR15): met.
       ``make added-offsets`` runs cal with 0.05, 0.35, 0.65 and 0.95 mV and +-12 mV added
       at the RA input at ss_cold and ff_hot (doc/added_offsets.md, extracted array, run of
       2026-12-21 with the 0.1 ns step cap): the residual after calibration is 0.016 to
       0.516 mV across the step and 0.109 to 0.547 mV at +-12 mV, where the trim runs 10 to
       11 codes from mid-code; all twelve runs ran through.
   * - DR9
     - medium
     - At ff_hot with the input at 1.0 V the boosted gate reached 2.2 V, and at turn-off the
       cascode carried full current at 1.7 to 2.2 V, above the 1.5 V rating.
     - A protective cascode and a two-step discharge of the boosted gate. The input pins'
       absolute range is 0 to 1.1 V.
     - ``bootstrap`` at every corner with the input at 1.0 and 1.1 V: largest terminal
       voltage of any device 1.360, 1.258 and 1.449 V (tt, ss_cold, ff_hot) against 1.5 V:
       met.
   * - DR10
     - medium
     - At 10 to 20 CPU seconds a sample period, slow-ramp trip points made the cal bench
       alone take 22 to 44 minutes on 8 cores.
     - Trip points by bisection inside one run. Slow ramps only as make targets.
     - CI prints the seconds of every bench run, and the README records them. The comparator
       benches now place each trial from the latch's regeneration time, the interp sweep fills
       the slots that no bisection needs, and the configurations run side by side. A looser
       charge tolerance cut the timepoints by a quarter with identical adc_dc codes, but made a
       third of the runs stop with "timestep too small" and was withdrawn. The bit clock is now
       an event clock at the controller's input, whose analog pulse had set four breakpoints a
       cycle, and the integration is trapezoidal; together they cut about 40% of the
       timepoints with identical adc_dc codes (doc/simulation_notes.md). Signoff starts the
       benches in the order of the rows they carry, so interp starts after the 23 cal runs.
       Runs that stopped with "timestep too small" at fine-comparator decisions had stepped
       0.1 to 0.2 ns into the latch's regeneration; the benches with the controller now cap
       the step at 0.1 ns, with vntol 1e-5 and itl4 200, and the CI run of 54df907 had no
       stopped run. The cap costs about a third: 23452 s and 59.4 minutes against the budget
       of 4 hours and 30 minutes (pending, figures in the README). The comparator benches end
       each trial once its decision is held.

A second reading of the plan and the specification raised two more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, status
   * - DR11
     - medium
     - The RA pair's Vds margin is held at ss_cold only, but with its gates fixed near
       0.9 V a hot, fast pair at 1.08 V is worse, because Vth falls about 0.1 V from -40 C
       to 85 C. No corner runs at 1.08 V and 85 C, so every row can pass while the pair
       compresses there.
     - The pair is now 12 um wide, so its gm/Id is near 12 and its sources sit lower, with
       2 Rs of about 270 ohm, 4.3 kohm loads and a larger pMOS share. The price is more
       compression at 75 mV (DR2).
     - Own row ``ra_margin_hot_low`` runs the ra bench at 1.08 V and 85 C with each
       corner's devices: 94.5 mV (tt devices), 127.1 mV (ss) and 64.9 mV (ff) against 50 mV:
       met. With ff devices and wcs passives it is -0.5 mV (``make crossed``, pending). A sizing with
       more degeneration reached 5.6 mV there and 0.95 of the zero-input gain at 75 mV, but cost
       cal_step_shift at ff_hot and trim reach at a crossed corner, and was withdrawn.
   * - DR12
     - medium
     - The RA output moves while the fine top plates float: from the lower residue to zero
       when the next tracking phase shorts the RA inputs at cycle 19, and through saturation
       during the next sample's coarse decisions, which overlap steps 4 to 6. The open
       sampling switches couple that swing onto the floating bottom plates, worth about
       2.5 LSB at step 1 by hand estimate.
     - The RA outputs are shorted by a pMOS in the RA from cycle 18.5 (after CDAC_L opens,
       before the equaliser opens) until the code is registered (``ra_short``). The switch
       leaves about 8% of a saturated swing at ss_cold and adds 6 fF to each output.
     - ``tb_ctrl`` checks that the short comes after CDAC_L opens and before the
       equaliser opens, lasts until step 6 is decided, and never overlaps sampling: passes.
       ``ra`` at ss_cold with the switch in place: tau 3.16 ns against 3.2 ns. The interp
       bench converts back to back, so the next sample's front end overlaps every
       conversion's steps 4 to 6. It does not yet follow each conversion with full-scale
       samples of both signs (pending).

The review of the first circuit raised six more cases. The figures in the status column come
from the runs that the README names.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, status
   * - DR13
     - high
     - interp read the fine top-plate voltages as the comparator clock rose, so a comparator
       offset that changes from step to step never reached its figure. cal_steps put the
       step-1 trip point 0.68 LSB from the whole-array one at tt while interp reported
       0.112 LSB.
     - The interp bench bisects one threshold of every step and both of step 2 (32, 16, 48,
       8, 4, 2 and 33) over whole conversions, so the comparator's own trip at each step comes
       from its decisions. Every other threshold is placed where the line through its node's two
       nearest samples reaches its step's trip. Every conversion's six decisions are recorded,
       and the post script fails the run when a decision other than a probe's own leaves the
       path by 0.5 LSB or more.
     - ``interp`` at every corner (reduced bench: bias, RA, fine array and both comparators,
       the coarse side as its top-plate capacitance with the TEM and AUX halves on reference
       switches). Missed (pending): 0.730 LSB at tt (threshold 48) and 0.888 at ff_hot
       (threshold 56); the ss_cold run stops with "timestep too small" at 1.33 us, and its
       loop now ends there instead of running on. The two bisected step-2 thresholds show the
       comparator's memory of its previous decision (DR20).
   * - DR14
     - low
     - The RA trim search starts while nbias still charges from the 10 uA pin.
     - The RA's trim units are now 3.1 um at the diode's 2 um length, which cuts the gate on
       nbias from about 650 to about 400 um2. The first RA trial now comes 65 bit cycles after
       the bias wait, because the comparator search takes 45.
     - Own row ``ra_startup``: the RA offset at trim code 31, 280 ns after enable, against its
       settled value, at most 0.05 mV. 0.0004, 0.0014 and 0.0018 mV (tt, ss_cold, ff_hot): met.
   * - DR15
     - medium
     - The cal bench's trip search opened the bottom and vcm switches on one edge and sampled
       for 15 ns, while calibration opens them apart after 35 ns, so offset_after_cal judged a
       decision other than the one calibration trimmed.
     - The trip search (``benches/logic/trip_search.sv``) now times every trial exactly as
       the controller's RA trial: seven cycles of sampling, the vcm switches open at 8, the
       equaliser at 9, connect and decide at 10. A trip point at the end of its search window
       is printed as that end, which lies beyond the row's limit, so the row fails.
     - ``cal`` at every corner and over the 20 seeds. After calibration 0.016 mV at the three corners and at most 0.578 mV over the 20 seeds (it was 1.953 mV): met.
   * - DR16
     - high
     - The fine comparator's trim step was 0.43 to 0.98 mV, so its search left up to half a
       step, and the RA trim, searched with the whole array, cancels that residual only at
       the whole array's sensitivity. Step 1 kept about one LSB for each millivolt of residual.
       The trim was also searched on driven inputs while step 1 decides on floating plates.
     - The fine comparator has a 9-bit trim with steps of at most 0.12 mV at the three corners
       (0.124 mV with ff devices at 1.08 V and 85 C, from the crossed corners, listed).
       The controller searches it on floating top plates with step 1's spacing: the vcm
       switches open half a cycle before the equaliser, and the votes come 1.5 cycles after
       it. Calibration now takes 7.28 sample periods.
     - ``cal_steps``: the trip point deciding at each of the six steps against the whole
       array (own row ``cal_step_shift``, 0.1 LSB), every corner, each trial with the RA
       trial's timing and the earlier steps connected one a cycle. 0.04, 0.02 and 0.08 LSB (tt, ss_cold, ff_hot; it was 0.68, 0.38 and 0.10): met. The comparator's trip on floating against driven plates (own row ``comp_float_shift``, 0.5 mV) is missed at tt and ff_hot, 0.685 and 1.670 mV at trim code 96, where the trim cancels 9 to 15 mV (pending).
   * - DR17
     - medium
     - ra_settling stepped only to +L.
     - The ra bench steps 2L from the opposite residue to +-1.5L and +-2L into one fine
       sub-array with its real switch bank (the fine_array subcircuit).
     - Own row ``ra_settling`` at every corner. 0.033, 0.125 and 0.056 mV (tt, ss_cold, ff_hot) against 0.16 mV: met.
   * - DR18
     - low
     - The coarse top switch and the bootstrap's hold race on one edge; the fine comparator's
       clock-to-valid time at ss_cold with a small input is near the controller's sampling
       edge; the fine connection switches' settling at ss_cold and CDAC_U's droop over its
       longer hold at ff_hot were not shown; cal_post warned rather than failed at the end of
       a search range.
     - Each is shown by a figure. cal_post no longer warns at the end of a window: it prints
       the window's end, which fails the row.
     - Own rows ``cdac_sampling_order`` (top switch open before any input switch, at least
       50 ps) and ``cdac_reference_gap`` (at least 100 ps) on the cdac_coarse bench with the
       real bootstrap. 113.8, 177.3 and 87.0 ps, and 326, 634 and 193 ps: met. The fine comparator is valid 2.07 ns after its clock at ss_cold with 0.1 mV (own row ``comp_valid_ns``, 2.1 ns): met; the 1.97 ns before the dp/dn equaliser was helped by the previous decision's residue. The fine array's worst step settling at ss_cold is 0.015 LSB (fine_array bench, extracted). CDAC_U's droop over its 25 ns longer hold is 0.0014, 0.0019 and 0.014 LSB (own row ``u_hold_droop``, 0.05 LSB, fine_array bench, extracted array): met, held open until the comparator is drawn.

Two more cases came out of the runs on the drawn array and the new interp measurement.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, status
   * - DR19
     - high
     - The drawn fine array coupled its control and bottom-plate wiring unequally onto the two
       floating top plates (the inverted gate of the step-1 link 0.157 fF to topn against
       0.003 fF to topp). With both residues equal, the step-1 top-plate difference read 3.87,
       3.43 and 4.32 mV at tt, ss_cold and ff_hot (fine_array bench, extracted), and the
       whole-ADC adc_dc bench on that extraction read the level near negative full scale as 64
       instead of 55.
     - Every strip lies under vss Metal4 with vss Metal3 fences, bottom-plate lines run under
       the shield and rise to Metal5 beside their plate, the halves are mirrored, and the
       spines stand clear of the block's control lines.
     - The extracted coupling table, summed by hand: the worst control net differs by
       0.0001 fF between the plates. The fine_array bench with equal residues: 0.039, 0.111
       and -0.008 mV (scratch runs, extracted), 0.016, 0.037 and -0.005 mV after the screens
       of DR21. The whole-ADC and reduced benches now run on the extraction. The shields and
       the floating units set the step-1 attenuation: each of the 124 floating units adds
       1.97 fF in series (its bottom plate carries about 1.5 fF to vss of 2.5 fF), the top
       plate's own wiring 62 fF and the comparator 15 fF. step1_attenuation reads 0.046, 0.049
       and 0.044 as drawn and 0.056 with every shield removed, so it is out of reach in this
       floorplan (four attempts, doc/failures/fine_array_step1_attenuation.md, pending).
   * - DR21
     - high
     - On the extracted array the step-1 decision moved with the residues: with residues of
       -200 and +200 mV, where it must be zero, the step-1 top-plate difference read -0.187,
       -0.113 and -0.233 mV (fine_array bench), and interp on the extraction put threshold 32
       about 1 LSB low at tt. CDAC_L plates, which swing when CDAC_L starts to sample, kicked
       the held CDAC_U plates beside them (0.56 fF from cu1's lower plate). The RA output
       short, which collapses rap and ran as the vcm switches open, couples unequally onto the
       held plates as well.
     - A 0.2 um vss Metal5 line runs along every row gap where a CDAC_U plate faces a CDAC_L
       one, and across the column gaps of module 3, mirrored like the placement. su_b coupled
       2.6 fF more to rap than to ran, because the residue line above it is rap in four strips
       and ran in three; a vss Metal3 screen now runs under su_b, and the residue lines are
       0.2 um wide and spaced 0.5 um.
     - Own row ``step1_centre`` in signoff/fine_array.toml, at most 0.03 mV either way, with
       the bench closing the RA output short as a conversion does: 0.052, 0.049 and 0.044 mV
       before the su_b screen, 0.026, 0.025 and 0.019 mV after it (scratch runs of the
       fine_array bench, extracted), met but held open until the comparator is drawn
       (doc/failures/fine_array_step1_balance.md).
   * - DR20
     - high
     - In interp at tt the two bisected step-2 thresholds see top-plate differences of
       +0.112 and -0.105 mV, yet the trips their bisections imply are -0.31 mV after a low
       step-1 decision and +0.46 mV after a high one. This was read as a memory of the fine
       comparator's previous decision. Measured on its own (``comp_fine_memory``), the
       comparator carried at most 0.056 mV: dp and dn were still 0.28 mV apart at the next
       clock, in the sign of the last decision. At ss_cold a decision on a 50 uV input is
       still open when the controller samples it, which leaves the previous one in the SR latch.
     - A pMOS now equalises dp and dn while the clock is low, and the integration load is
       68 fF instead of 75 fF to keep clock to valid under 2.1 ns at ss_cold. The comparator
       alone cannot account for the interp spread. That spread follows the RA's compression
       and the step-2 weights (doc/failures/interp_step2_thresholds.md, attempt 3).
     - Own row ``comp_memory``, at most 0.05 mV: 0.000, 0.114 and 0.003 mV (tt, ss_cold,
       ff_hot), missed at ss_cold (pending, doc/failures/comp_memory.md). ``interp`` (pending).
   * - DR24
     - high
     - Inputs just below the step-1 threshold in coarse bins 1 and 3 read 3 LSB high at ss_cold.
     - Coarse top switches close at the 18.5 reference release.
     - adc_dc levels -0.728906 and -0.628906 V, every corner: met
       (doc/failures/step1_reference_release.md).
