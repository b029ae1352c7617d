=====================
Biotex design review
=====================

1. Findings on the plan
=======================

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by reading and arithmetic, without
simulation. The table below keeps each finding with its failing case, its
severity, the fix taken into the plan and the run that covers it. A run marked
*later* does not exist yet or does not run in CI, and stands in
signoff/pending. The driver bench has run in CI since the corners work
(section 4), so a *later* that names it now stands for a run in CI, whose
rows stay pending where the slow corner gives no figure. The lane bench runs
at all four corners on the schematic netlists, so its coverage below is
exercised there, and not yet on an extracted output stage.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The trim ladder hung from the die rail while each pad returns to the
       board rail, so cell 1 needed code 16.5 at typical and CAL_FAIL was
       raised at slow and slow_cold.
     - serious
     - Compare PADP minus PADN, trim a ladder scale DAC first at level 3,
       keep cell 2 as the reference.
     - logic bench cases rail_offset_common_plus, rail_offset_common_minus
       and mismatch_rail_common (rail offset with a 5.5% common error); the
       model's trim run through the Verilated logic (biotex_trim) in the
       model and lane benches at every corner. *later*: driver bench
       (level_ratio_trimmed, 4 corners, 5 seeds).
   * - DR2
     - Tap and trim codes moved current between pads and dummy load, so the
       die's VCC current followed the code by 2.2%.
     - serious
     - A companion of 0.485 times each segment flows into the dummy load
       while the segment feeds a cell.
     - Companions are in output_stage. *later*: driver bench
       (supply_current_code, supply_current_data).
   * - DR3
     - The pad that a set bit steers into was not fixed, so the slicer could
       read every level mirrored or the trim could run to code 0.
     - serious
     - A set thermometer bit steers into PADN, so PADP minus PADN rises with
       the level.
     - decoder bench (cells_per_level_step_max and _min, level_map_errors);
       lane bench symbol comparison with the Gray map; the link model's
       unit case set_bit_raises_padp_minus_padn.
   * - DR4
     - First-rank pass-gate inputs changed on the edge that selected them,
       which left about 50 ps of common window at the first CML latch.
     - serious
     - A static latch on the opposite clock phase ahead of one input of each
       2:1 mux, so every input changes while deselected.
     - lane bench at every corner with one set of bench clock phases, and its
       printed timing margin per retiming stage. The first rank's margin is
       signed, so it shows that every line changes while c312 is high,
       where its input is deselected or its latch holds.
   * - DR5
     - Typical BVCEO was used and thin-oxide tails sat near 1.67 V at fast.
     - serious
     - VCE at most 1.6 V with a low-impedance base, else 1.4 V, reverse VBE at
       most 1.0 V, sg13_hv on any 2.5 V-domain node unless shown within
       1.32 V.
     - lane bench prints worst_hbt_vce_v, worst_hbt_vbc_forward_v,
       worst_hbt_vbe_reverse_v and worst_thin_oxide_v with the device behind
       each, with ngspice's safe-operating-area warnings on. *later*: the
       same in the driver bench.
   * - DR6
     - With bias off the tails carried no current and the top of a cascoded
       source reached 1.48 V against gates at 0 V.
     - moderate
     - Tail devices are sg13_hv, or every tail keeps a bleed that needs
       neither IREF nor the sequencer.
     - bias-off operating point at fast in the bias block bench (blk_bias).
       *later*: the same point in the driver bench.
   * - DR7
     - AC-coupled bench clocks started from the source's first value, so the
       clocks had no zero crossing for over 100 ns.
     - moderate
     - DC-coupled CML clocks from 50 ohm sources centred on the receivers'
       common mode.
     - lane bench duty check (50 +/- 2% on every die-side clock before data),
       which fails the bench.
   * - DR8
     - One HBT input pair has about 3.7 mV sigma of offset against a trim
       step of 1.29 mV.
     - moderate
     - Settle at the middle of the disagreement band, and build each input
       from several instances.
     - the level comparator's block bench (offset 0.92 mV sigma over 5
       seeds at tt); logic bench cases comparator_offset_large and
       comparator_offset_extreme; the model's trim run with the comparator's
       offsets from its block run. *later*: driver bench level_ratio_trimmed
       at 5 seeds.

2. Cases from the second review
===============================

A second reading of the plan and the specification gave the cases below. None
was simulated by the reviewers. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - With cells at 5.00, 5.00 and 5.05 mA, repeating passes until one makes
       no step cycles through four states for ever, so a matched part raises
       CAL_FAIL.
     - serious
     - A fixed count of passes, then accept codes that the last pass moved by
       at most two.
     - logic bench case cycling_mismatch (ends in CAL_DONE).
   * - SR2
     - TAP strapped to 7 stays active during trim, so held level 3 falls by
       35% and calibration fails.
     - serious
     - TAP passes through the logic, which holds the tap DAC at code 0 from
       reset until trim ends.
     - logic bench case tap_strapped (tap_code 0 until trim ends, then 7).
   * - SR3
     - The order of the 32 lines between logic and serialiser was undefined,
       so logic and mux tree could each pass alone and scramble every word
       together.
     - serious
     - Every 2:1 rank pairs input k with k + N/2, input k first. Line k
       carries symbol k of each 32-symbol group.
     - logic bench line-order and prbs7_lines cases; the lane bench drives its
       line buffers with the line values recorded from the Verilated logic
       (biotex_lines) and compares the far end with its own PRBS7 stream.
   * - SR4
     - The lane could pass on the schematic output stage although the
       binding row needs the extracted one.
     - serious
     - The lane prints which netlist it used, and prbs_symbol_errors stays
       pending until the extracted output stage passes at every corner.
     - lane bench netlist line; signoff/pending.
   * - SR5
     - The routed logic's outputs had no constraint tying them to the first
       rank's deselected half-cycle, so a late output could show positive
       slack and corrupt symbols.
     - serious
     - Output delays from the CK312M pin that match the serialiser's window
       at slow and fast.
     - *later*: flow script and its slack rows.

3. Findings on the first lane
=============================

The first landed lane was reviewed by reading its netlists and design notes,
by short runs of its blocks, and by one whole-lane run at tt with the bench
repaired. The table below keeps each finding, its fix and the run that covers
it. A run marked *later* does not exist yet and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR1
     - The lane's operating point failed from scratch, npn self-heating gave
       NaN in the first Newton iterations at the cold corners, and the 1 us
       power-up that stood in took most of the bench's time limit.
     - blocking
     - Three steps: a power-up of a copy with selft=0 on every npn13G2, an
       operating point of that copy seeded from its last point, and the real
       operating point seeded from that one. The power-up lasts 500 ns
       rather than the planned 200 ns, because vbn is still charging at
       200 ns and the copy's operating point then needs long gmin stepping.
     - lane bench at every corner, which prints each step's convergence aid,
       iterations and time points. The output stage bench uses the same
       steps.
   * - LR2
     - 64 kit flip-flops on CK312M were half of the lane's devices and
       doubled its cost, so the bench never finished.
     - blocking
     - Each line is driven by a kit sg13g2_buf_1, which has the flip-flop's
       output stage, from a source timed by the flip-flop's clock-to-Q
       measured at the same corner.
     - lane bench in CI (prbs_symbol_errors_tt), and its logic timing run,
       which fails the bench when it fails.
   * - LR3
     - Block benches biased their tails from a plain diode, so a main cell
       carried 4.21 mA at slow on the real vbn and the outer swing fell to
       0.639 Vppd.
     - serious
     - Block benches take vbn from the bias block. Main sources and segments
       resized for 5.0 mA at trim code 8 on the real vbn, with VDS above
       VDSAT at slow and slow_cold.
     - blk_output_stage at the four corners (main currents, VDS against
       VDSAT, far-end swing). *later*: the driver bench's outer_swing and
       deemphasis_range.
   * - LR4
     - Narrow companions drifted from 0.44 to 0.58 of their segments over
       the corners, so the die's VCC current moved 1.2% over the tap codes at
       fast.
     - serious
     - Each companion is built from its segment's own finger.
     - blk_output_stage at the four corners (VCC current over tap codes and
       held levels). *later*: the driver bench's supply_current_code.
   * - LR5
     - The 5 GHz clock buffers swung 0.32 to 0.35 V with the on-side base at
       VCC, over the 0.3 V forward base-collector limit.
     - moderate
     - Buffer loads sized for 0.25 V, chain delay rechecked.
     - worst forward base-collector voltage printed by the lane bench and the
       output stage bench. *later*: the driver bench.
   * - LR6
     - Each pad already carries 368 to 373 fF at slow, close to the 400 fF
       that 10 dB of return loss allows.
     - watch
     - The level comparator may load each pad by at most 20 fF.
     - return_loss bench in CI at the four corners on the schematic: 10.46 dB
       and 389.9 fF per pad at slow, after the mux-switch drive of design
       note 5.14 (design note 12). *later*: the same on the extracted output
       stage.
   * - LR7
     - The decoder rows were listed as faults of signoff because the decoder
       deck has no 1.2 V supply.
     - moderate
     - The locked rows give the reason, and the pending rows are gone.
     - one_cell_per_step_max and _min in CI.
   * - LR8
     - The channel header named a stripline geometry whose exact line gives
       6.95 dB at 5 GHz, outside the 7.0 to 7.2 dB row, and whose copper has
       2.12 ohm against the ladder's 3.84 ohm.
     - minor
     - The header says that the loss was fitted to the 7 dB class and which
       values were scaled.
     - channel_loss and channel_pulse_check in CI.

4. Findings on the corners work
===============================

The corners work was reviewed by reading its netlists, benches and design
notes, by a clean-clone CI run, and by short probes on copies of the tree. A
second reading of the changed plan added CR9 to CR11. The table below keeps
each finding, its fix and the run that covers it. One locked row was added
for CR6, trim_calibrated. Where a covering run still misses its row, the row
stands in signoff/pending with its figure.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR1
     - At slow the model parameters' tap-0 step run started with every slice
       latch within 3.3 mV of balance. The latches resolved inside the
       baseline window and the main step read "not flat" (-14.97 of
       178.78 mV).
     - blocking
     - Every transient that starts from a held state holds the slice and
       post-cursor latch nodes with .ic at the seed's values for its level,
       and checks the pads at t=0 (design note 10.11).
     - model and lane benches at every corner in CI (zoh_rolloff,
       trim_calibrated and the lane rows at slow).
   * - CR2
     - The supply run at slow started with wrong latches and read
       -0.00127 ps/mV.
     - moderate
     - As CR1. The two supplies now run in sessions of their own (design
       note 10.11).
     - model bench's delay_ps_per_mv at every corner (README section 2.2).
   * - CR3
     - A driver search point at tt came out balanced (pads +0.50 mV,
       decision 0), so the search could step the wrong way.
     - serious
     - Every held point checks its pads against the level it holds and
       stops the run when they are off (design note 11).
     - driver bench at every corner and sample in CI.
   * - CR4
     - With 1,611 nodesets and the comparator's decisions changing, each
       driver operating point cost 10 to 43 CPU s, so the bench ran outside
       CI and eight binding rows stood pending.
     - blocking
     - The plant is measured without the comparator, the comparator's
       ladder and trip points on the same netlist in the same instance
       order, the logic's own trim runs on that plant through biotex_trim,
       and the pads are measured at its codes (design note 11). The trip
       points are operating points with the pads and die rail held at the
       ladder point's values (design note 11.25).
     - driver bench in signoff/lane.toml, four corners, five samples. Every
       driver row is met at slow since no swept session saves an HBT
       vector, which garbled names in the raw files (design notes 11.31 and
       11.33). The fault tap_companion_missing on supply_current_code is
       planted in CI.
   * - CR5
     - At slow held level 3 sat below the ladder's +3-unit tap at scale
       code 0, so the trim ended in CAL_FAIL with the scale at 0.
     - blocking
     - Scale codes 0 to 31 in the logic, its model and the benches, CAL_FAIL
       at 0 or 31, and the ladder's fixed current lowered so that the codes
       sit near 9.5 at slow and 21.5 at fast (design notes 8.5 and 9.11).
     - trim_calibrated at every corner, the logic bench's scale_below_range,
       scale_above_range and scale_high_fast cases, and the driver bench's
       level_ratio_trimmed.
   * - CR6
     - No model row could be moved by a circuit, so no circuit fault could
       be aimed at a model row.
     - moderate
     - trim_calibrated added to the lock. The model bench prints cal_fail
       and stops there on CAL_FAIL.
     - the fault main_source_units_high (main cell 1's source 10% high) on
       trim_calibrated, planted in CI. A hand run at tt on a patched copy
       ended with cal_fail 1.
   * - CR7
     - Under load the lane and model benches passed their time-outs and CI
       ended SIGNOFF FAIL.
     - serious
     - Each bench's time-out is at least twice the CPU time of its slowest
       run, and the README gives each bench's CPU time per corner and CI's
       critical path (the lane at slow). The model stage's independent runs
       go side by side, which shortens that path by about 30 CPU minutes
       (design note 10.13).
     - CI.
   * - CR8
     - The lane bench printed every model-parameter figure twice.
     - minor
     - Printed once.
     - lane bench output at every corner.
   * - CR9
     - A plain operating point holds no latch, so held points of the driver
       and return-loss benches could come out balanced or flipped.
     - serious
     - Each held point is the end of a short transient with static clocks
       and .ic on the latch nodes, and its pads are checked there (design
       notes 10.12, 11 and 12).
     - driver and return_loss benches at every corner.
   * - CR10
     - On CAL_FAIL the loop stops where it is, so a failed sample's codes
       read as trimmed and its ratio could pass.
     - serious
     - The driver bench prints cal_fail for each sample and fails the sample
       on CAL_FAIL.
     - driver bench's level_ratio_trimmed at every corner and sample. tt
       sample 2 ended in CAL_FAIL because the trim passes cycle on its plant
       (design note 8.7); with the settling loop of SC6 every sample trims.
   * - CR11
     - The register block clamped the scale at 16 and reset and restart set
       it to 8.
     - moderate
     - Each field clamps to its own range (31 for the scale), and reset and
       restart put the scale at 18 (design note 8.5).
     - logic bench routine scale_override and case scale_override_high.

5. Findings on the sign-off cost
================================

The sign-off cost was reviewed by reading the run folders of a clean-clone
CI run and by runs on copies of the tree, and a second reading of the
changed plan added SC8 to SC12. The table below keeps each finding, its fix
and the run that covers it. CPU times are the operating system's account
of each run's children.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SC1
     - The spec check's runs summed to about 500 CPU minutes, so CI took
       104 to 109 minutes on 8 cores before the layout and the flow.
     - blocking
     - A CPU line for every run and fault in the plan's cost table, about
       300 CPU minutes for the spec and fault checks, through SC2 to SC12.
     - README section 2.5, the CPU of each run of the `.ci/run` on commit 2b1743d
       against its line.
   * - SC2
     - Every operating point at 105 C fell to gmin stepping, because
       ngspice starts each HBT at VBE = Vcrit, which meets the thermal
       limiter's NaN. The lane at slow cost about 74 CPU minutes, and its
       gmin-stepped start held no level.
     - blocking
     - Every operating point at 105 C starts with every HBT marked off, from
       nodesets near its solution, and the temperature sweeps are gone
       (design notes 6.13, 9.14, 10.14, 11.34 and 12.10).
     - lane, model stage, driver and return_loss at slow, each against the
       tree before the change in those notes; each bench prints its
       stepped points, and the lane checks its latches and far end at t=0.
   * - SC3
     - ngspice's own timer follows the wall clock under load.
     - serious
     - Each command bench prints cpu_children_s from getrusage of its
       children, and each run's CPU from wait4.
     - README section 2.5.
   * - SC4
     - The model bench and the lane bench's model stage made the same block
       runs at every corner.
     - serious
     - The model rows read the lane bench's model stage; the model bench
       stays for design runs and no row reads it.
     - the lock check and the fault main_source_units_high.
   * - SC5
     - A fault reran a long bench at every corner.
     - serious
     - The trim runs straight after the held-level and comparator runs, so
       CAL_FAIL skips the step and supply runs (design note 10.15); the
       driver's run without mismatch at slow went from 1390 to about 390
       CPU s (design note 11.34).
     - the faults check's time in the `.ci/run` on commit 2b1743d. The comparator's
       sessions keep main_source_units_high at about 30 CPU minutes over
       four corners, over its line of 20.
   * - SC6
     - Mismatch sample 2 at tt ended in CAL_FAIL, and most plants had no
       fixed point of the trim passes.
     - serious
     - A fourth pass whose moves lie within the scale-to-cell coupling
       dithers and ends at the middle of the last two passes; a larger move
       fails as unsettled, and range failures stay failures (design note
       8.8).
     - benches/trim_cycle.py on the driver plants, the logic bench cases
       driver_tt_sample2, cell1_past_range and the three unsettled cases,
       `make trim-seeds`, and level_ratio_trimmed at every sample.
   * - SC7
     - KLU's "out of memory" on the lane is a nodeset on a node without a
       diagonal element.
     - moderate
     - KLU with rshunt only on decks measured at all four corners: the
       return-loss ports deck (design note 12.11). The lane stays on
       Sparse, because it was not measured under KLU at four corners.
     - return_loss at every corner.
   * - SC8
     - The budget's lines did not add up.
     - serious
     - Every run and fault has a line, and the total is their sum.
     - README section 2.5 against the plan's cost table.
   * - SC9
     - A lane failure voided the model rows, and CAL_FAIL voided the run of
       the fault aimed at trim_calibrated.
     - serious
     - On CAL_FAIL the lane bench prints cal_fail and exits 0 before its
       later runs (design note 10.15); the driver bench does the same for a
       sample.
     - the fault main_source_units_high in `.ci/run`.
   * - SC10
     - A rule for a dithering trim could not be seen to fail.
     - serious
     - The logic bench's unsettled cases fail only by not settling; with
       the judgement made to accept in a copy, they end in CAL_DONE and the
       bench fails (design note 8.8).
     - logic bench and the recorded run of `make trim-seeds`.
   * - SC11
     - The HBT-off start was lost at every reset.
     - serious
     - The off lines follow every reset; a trimmed point is seeded from the
       plant point at its codes; every held point keeps its pad check.
     - each bench's stepped points at slow.
   * - SC12
     - Fault reruns could pass signoff's 60-minute time-out.
     - serious
     - `patience = 2` in signoff/lane.toml, and each fault's rerun close to
       its line.
     - the faults check's time in the `.ci/run` on commit 2b1743d.
   * - SC13
     - The trim left equal cells a code apart at slow and slow_cold.
     - serious
     - The cause was the scale's quantisation: one scale step moved the
       +3 tap by more than three trim codes. Each scale code now adds a
       copy of the cell's trim finger, so the step stays under three trim
       codes at every corner, within a budget of half a trim code (design
       note 9.15).
     - driver bench without mismatch at tt, slow and slow_cold (codes 8,
       8, 8) and level_ratio_trimmed at every sample.

6. Findings on the drawn output core
====================================

Drawing the output stage split it into the drawn core (output_core) and the
schematic support (output_support), and added a block row and a
configuration, so the faults that this work found are kept here. They come
from the runs of that work on the schematic and on the extraction, named
in the design notes. No reader outside the work went through the changed
plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DC1
     - The tap cells switched 2.6 to 3.1 ps ahead of the main cells at
       slow on the schematic, against the plan's 2 ps skew between cells,
       because their clock pairs have half the emitter units behind the
       same followers.
     - serious
     - A 32 fF cap_cmim on each tap follower's output (design note 5.16).
       The skew is 0.45 to 0.50 ps on the schematic and 0.83 to 1.16 ps on
       the extraction.
     - cell_clock_skew of signoff/output_stage.toml at every corner, in
       the `.ci/run` on commit 32424dc.
   * - DC2
     - The drawn pad nets carried 75 fF each against the schematic's 40 fF
       estimate, and the return loss at slow fell to 9.59 dB with 435.6 fF
       per pad.
     - serious
     - Pad rails on TopMetal2, 2 um wide and 8 um apart with one twist,
       the termination in the first column gap and shorter collector
       stacks: 57 fF per pad and 10.06 dB at slow (design note 14.15). The
       margin of 0.06 dB is watched.
     - return_loss at every corner on the extraction, in the `.ci/run` on
       commit 32424dc.
   * - DC3
     - On the extraction the model's eyes fell 38 % below the transistors'
       at slow, because the step records kept the part of the 5 GHz clock
       ripple that changes sign every UI, which the model adds as an
       alternating pre-cursor.
     - serious
     - The step records' baseline is the settled waveform over one clock
       period, and the alternating ripple is removed from the settled step
       (design note 10.17).
     - model_eye_agreement at every corner, in the `.ci/run` on commit
       32424dc.
   * - DC4
     - Magic's extraction writes one transistor per finger, 974 devices
       in the core against 317 in its schematic, which would slow every
       bench that holds the core.
     - moderate
     - layout/merge_fingers.py merges parallel fingers into one device
       with m and keeps every capacitor; signoff takes it as the core's
       extraction once it matches the schematic.
     - the lane bench's CPU at every corner against its line (README
       section 2.5).
   * - DC5
     - With the core drawn, the fault main_source_units_high patched only
       the schematic, which no bench simulates any more, so the fault could
       no longer move trim_calibrated.
     - moderate
     - The patch writes the same slip into the schematic and the layout
       script, and its build remakes the extraction.
     - the faults check of the `.ci/run` on commit 32424dc.
   * - DC6
     - At tap code 7 the tap current in the tap switches on the pads gave
       9.98 dB of return loss at slow, where every deck held code 0.
     - serious
     - The bench runs codes 0 and 7, and the tap data pairs are one unit
       (design note 12.13).
     - return_loss at every corner, in the `.ci/run` on commit 6facc93.

7. Findings on the documents
============================

The row below came from reading the README against the lane bench.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DD1
     - The README gave no drive for the bench clocks and IREF, so clocks
       lined up on a common edge would put the rank hand-offs at the edges
       of their windows.
     - moderate
     - README section 1.1 gives the lane bench's levels, edges and phases.
     - no run; the values are those of benches/lane.py.
