.. ------------------------------------------------------------------------------------------
.. design_review.rst    Review findings, their fixes and the runs that cover them
.. ------------------------------------------------------------------------------------------

==========================
Hutsar design review table
==========================

1. Findings of the plan review
==============================

The ten findings of the plan review are listed below with the fix taken and the run that
covers each. Every status was read from the run named in the README results table (schematic,
tt unless a corner is given). No block is drawn yet, so no status comes from an extracted
layout.

.. list-table::
   :header-rows: 1
   :widths: 4 10 30 26 30

   * - #
     - severity
     - fix
     - test or run
     - status
   * - 1
     - blocking
     - Cu = 4 pF as two 36.5 um halves (C1 35.78 um, finding 2), dropped units bypassed,
       plate and wire loads in the schematic
     - array bench: ``share_*_pct``, ``floating_*_pct``, ``x_charge_fc``
     - Measured. With the step-node capacitors counted, X with C1's top plate is 3.5 % of Cu
       and the chain islands 1.8 to 6.2 % (N1, with B1's capacitors), against the plan's
       0.8 %. The compensation is sized with these loads (findings 11 to 14), and the array's
       DNL and INL are within 0.28 LSB at every corner.
   * - 2
     - blocking
     - the lift boost of the first release, replaced by the step-node compensation
       (finding 11); C1 made smaller by X's load and trimmed in the fit
     - array bench ``ones_error_mv`` (own row all_ones_levels), convert ``last_trial*_mv`` (the code-61 input)
     - Met: the all-ones levels are within 2.94 mV at tt against 3.125 mV. The compensation
       leaves a gain error of about -0.5 %, so the codes 47 and 61 inputs read one code high
       at most corners, within the 1 LSB rows (README, Codes and power by corner).
   * - 3
     - blocking
     - X budget 32 fF, offset row at the pair hand-over
     - offset bench ``inn_balance_ff``, array bench ``x_charge_fc``
     - Open against the plan's budget: the input pairs put 54 to 70 fF on X near balance
       and 38 to 66 fF averaged over the range (tt). Its share in the first precharge is
       taken out by C1's size, and the offset row is met at the pair hand-over.
   * - 4
     - blocking
     - leakage budget 0.5 nA a node, level drift with six units held 1 us
     - drift bench ``level_drift_mv`` (row level_drift, ff_hot)
     - Met: 1.40 mV at ff_hot in run "CI b90ec20", against 6 mV.
   * - 5
     - serious
     - drivers open old paths before new ones close (long-L delay and NAND in every driver)
     - convert ``unit*_before_mv`` and ``unit*_after_mv``
     - Printed. Each unit moves as it joins by the charge of its island's compensation and by
       no drain through an overlap. No planted fault removes the non-overlap: the circuit fault
       that moves the model is compensation_wrong_size, and the logic fault late_decision.
   * - 6
     - serious
     - offset at 0.0125, 0.5 and 0.7875 V, decision time at five levels
     - rows offset_sigma and decision_time
     - Met at every corner and level: offset sigma at most 3.29 mV (ss_hot, 0.7875 V) after
       the latch's pairs were enlarged (failure note 14); decision time at most 1.8 ns.
   * - 7
     - serious
     - corner ss_hot
     - decision_time and code_centres at ss_hot
     - Met: decision time 1.8 ns and codes within 1 LSB at ss_hot.
   * - 8
     - serious
     - TG with half-size dummies, 4 pF CH, four-clock track window
     - drift bench ``hold_drift_mv`` (ff_hot, whole conversions), track bench
       ``track_error_mv`` (own row track_settling)
     - Met for the hold drift: 2.90 mV at ff_hot in run "CI b90ec20". With the comparator
       enabled one clock before the hold, the track error after a full-scale step through
       5 kohm is 1.01 mV at ss_cold, over the own row's 1 mV and listed, and at most 0.97 mV
       at the other corners.
   * - 9
     - serious
     - CI time table, 16 samples, short searches
     - per-bench times in the README
     - Measured. One whole-converter run takes about 7.5 core-minutes at tt (README, Run
       time).
   * - 10
     - minor
     - sharing rule limited to k <= 4
     - sequencer (``share_next`` only for trial <= 4); sequencer bench (row sequencer_bench)
     - Met: the sequencer bench checks the sharing rule at every edge of 80 conversions, with
       no failure in run "CI 9129b96".

2. Cases of the second review
=============================

The second review read the plan and the specification. Its three cases are kept here in
short.

1. The model's ports were vin and vref in and a code out, so the sequencer's switch pattern
   would be tested at only the five acceptance codes. The model, when it is built, takes ctl,
   track and strobe in and gives cmp out, and the real sequencer runs around it for all 64 codes,
   code 10 at 131.25 mV included. Status: fixed. The sequencer bench runs the real sequencer
   around the model at the centre of every code (row sequencer_bench).
2. Seven single-square units cannot share a centroid, and two 36.5 um halves have more plate
   parasitic than one 51.6 um square. The schematic uses the split units with their Metal5 plate
   (28.5 fF) and joining wires (70 to 90 um at 27.5 aF/um) as parasitic elements, and the lift
   boost was sized on that schematic. Status: fixed.
3. No largest VIN source resistance was given. It is now 5 kohm (README, Ports), the hold
   capacitor is 4 pF, and the acceptance bench drives VIN through 5 kohm with a full-scale step
   just before each track. The own row track_settling holds the track error after that step,
   with the comparator enabled one clock before the hold, within 1 mV; it is 1.01 mV at ss_cold
   in run "CI b90ec20" and listed. Status: open at ss_cold.

3. Findings of the linearity review
===================================

After the first converter landed, its array was run with forced decisions so that all 63
transition levels appeared at X, and a charge model was fitted to them. The findings that
followed are listed below with the fix taken and the run that covers each. Status figures are
from the runs named in the README (schematic; no block is drawn yet).

.. list-table::
   :header-rows: 1
   :widths: 4 10 30 26 30

   * - #
     - severity
     - fix
     - test or run
     - status
   * - 11
     - blocking
     - lift boost removed; step nodes S1 to S6 with kit capacitors from X and from each kept
       unit's bottom plate, sized by a minimax fit over tt, ss_cold and ff_hot
     - levels bench, all 63 transitions; row array_dnl of the array's configuration
     - Met on the schematic: no missing code, DNL within 0.28 and INL within 0.29 LSB at tt,
       ss_cold, ss_hot and ff_hot (README, Array linearity by corner). The row array_dnl is
       pending until the array is drawn, since kind analog judges it on the extracted array.
   * - 12
     - serious
     - the levels bench holds the comparator's other input at each transition for the whole
       conversion
     - levels bench
     - Built: one forced conversion per transition, 63 a corner.
   * - 13
     - serious
     - sizes by a fit, with X to S1 kept only because the fit asks for it (50.6 fF)
     - charge model (model/array_levels.py); levels bench
     - Built. The fit on the model was corrected twice on the transistor levels.
   * - 14
     - serious
     - one minimax fit over tt, ss_cold with wcs passives and ff_hot with bcs passives
     - levels bench at tt, ss_cold and ff_hot in CI, ss_hot by ``make levels``
     - Met on the schematic at all four corners, with one fit over three; ss_hot was not in the
       fit.
   * - 15
     - serious
     - one forced conversion per transition, other input held throughout
     - levels bench; a whole-converter code-transition run at tt outside CI
     - Built. The whole-converter run (``make transitions``, tt) converted the centres of codes
       7, 8, 9, 20 and 21, beside the three worst transitions, to those codes (README, Codes
       beside the worst transitions).
   * - 16
     - serious
     - comparator offset budget kept at 3 mV; no change to the input pairs
     - row offset_sigma
     - Met: offset sigma at most 3.29 mV (ss_hot, 0.7875 V).
   * - 17
     - minor
     - every step-node edge taken from the drivers' make phase: S_w rises as top_w closes and
       falls as byp_w or reset closes, held high by the raw bypass control in between
     - levels bench
     - Built. Cycle 1 is the exception noted under finding 21. The planted circuit fault of
       the compensation (tests/faults/compensation_wrong_step.patch) labels a capacitor to the
       wrong step node; an edge taken from the break phase is not planted.

4. Review of the step-node compensation
=======================================

The compensation as first sized was given, with the specification and the plan, to one reviewer
who had no part in it. The reviewer worked cases on the charge model and by hand and ran no
circuit. Its four findings follow.

.. list-table::
   :header-rows: 1
   :widths: 4 10 30 26 30

   * - #
     - severity
     - failing case and fix
     - test or run
     - status
   * - 18
     - blocking
     - The model raised S1 at the first trial, while the circuit holds it high from the
       precharge, so X to S1 was sized for a 20 fC kick that never comes (every upper-half
       transition 5 mV off, INL 0.55 LSB at ss_cold). The model was mended and the sizes were
       corrected on transistor levels (design failure 16).
     - test ``test_unit_one_steps_from_the_precharge`` and
       ``test_every_step_is_a_driven_node``; levels bench
     - Fixed.
   * - 19
     - serious
     - The charge model leaves out switch charge injection. The thick-oxide ground switch leaves
       3 to 6 fC on a kept unit's bottom plate (on the model, DNL 0.57 at ff_hot). Each ground
       switch of units 1 to 5 has a half-size shorted dummy, and the final sizes are corrected on
       the transistor levels, which hold every injection (design failure 17).
     - levels bench
     - Fixed: DNL at code 7 fell from +0.45 to +0.28 LSB at tt with the dummies and the same
       capacitors (README, design runs 1 and 2).
   * - 20
     - serious
     - The comparator's input charge depends on its other input (about 0.1 LSB of INL). The
       sizes are corrected on transistor levels taken with the other input at each transition.
     - levels bench
     - Fixed by the method: the model is not used for the final sizes.
   * - 21
     - minor
     - Budgets exceeded: X is 83 to 88 fF without its compensation and each bottom plate
       island 37 to 38.5 fF, against 32 fF; S2 settles in about 6 ns, not 1 ns; in cycle 1, S1
       rises and S2 to S6 glitch as reset opens, before the precharge closes. The node budgets
       stand exceeded, and the compensation is sized with the measured values. The settling
       comment was corrected; the cycle 1 edges fall while X is driven and every bottom plate is
       grounded, so they move no charge that is kept.
     - array bench node figures; levels bench
     - Recorded.

5. Review of the check's run time and the comparator's range
============================================================

The check of release ac835a6 was run again in a fresh clone on a second machine of the same kind
and its results read against the README. Its findings, the failing case of each, and the run
that now covers it are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 10 30 26 30

   * - #
     - severity
     - failing case and fix
     - test or run
     - status
   * - 22
     - blocking
     - The levels runs were stopped by their 30-minute time-out after 40 of 63 transitions, so
       hutsar_array ended SIGNOFF FAIL (run "CI ac835a6", every bench 1.6 to 2.5 times slower
       than in run "CI 4c775e3"). The levels bench now forms two transitions a conversion
       (design failure 26), and every bench's time-out is at least twice its longest run there.
     - levels bench in the check; signoff/hutsar.toml and signoff/hutsar_array.toml
     - Fixed: in run "CI 58fb70c" the three levels runs took 23.1 to 23.9 minutes
       against their time-out of 60, and hutsar_array ended SIGNOFF PASS.
   * - 23
     - serious
     - The check cost 180.9 core-minutes on the faster machine and 318.3 with the levels runs
       cut short on the slower one, more than a 2-core machine can run in two hours. The
       decision bench sets its overdrive in the same run in place of a first run a case, the
       offset bench strobes at 8 ns in place of 20 ns, and the levels bench runs 32 conversions
       in place of 63. Both configurations run one process a core.
     - core time of each bench, printed by `make check`
     - Reduced: 236.2 core-minutes in run "CI 7b0e2c0 alone" and 238.5 in run "CI db87de9"
       against 318.3 in run "CI ac835a6" on the same machine, 25.8 and 25.1 % less, but 268.1
       (15.8 % less) in the release run "release d0be60e" with the decks of the first, where
       every untouched bench ran 12 to 28 % slower (README, Run time). The drift bench runs four
       track-and-hold copies at once, the decision bench takes steps of up to 0.5 ns and the
       conversion decks up to 1 ns. A 2-core machine would still need more than two hours,
       which stays listed.
   * - 24
     - serious
     - Offset sigma 4.22 mV at ff devices, 125 C and 1.08 V with the input at 787.5 mV, over
       the 4 mV of the offset row. The latch's input pair was 16 um2 and its cross-coupled
       pairs 2 um2 (design failure 27), and are now 8 and 4 um2 (design failure 30). The case is
       the row crossing_offset.
     - offset bench, rows offset_sigma and crossing_offset; offset and decision benches at the
       six crossings
     - Met in run "CI 58fb70c": offset sigma at most 2.98 mV at the four corners and 3.73 mV in
       the row crossing_offset, which misses the aim of 3.2 mV. Met in run "CI 9129b96" on a new
       draw of the same circuit (design failure 28): at most 2.80 and 2.98 mV, but 3.21 mV at ff
       devices, wcs passives, 125 C and 1.08 V (4.07 mV on the earlier draw). The latch's
       cross-coupled pairs at 4 um2 and its input pair at 16 um by 0.5 um (design failure 30)
       give at most 2.71 and 2.34 mV in run "CI d0be60e", and at the six crossings at most
       2.75 mV, 2.49 mV at that point (run "crossings latch"), within the aim.
   * - 25
     - minor
     - ``expected_code`` in tools/measure.py took VREF apart from the LSB that its siblings
       form through ``check_vref``. It now forms its LSB the same way, and refuses a bad VREF.
     - test ``test_expected_code_refuses_bad_vref``
     - Fixed; the tests pass in the check.
   * - 26
     - minor
     - `make convert` ended with signoff's one-line summary of some forty figures. It now ends
       with a table of each input, its code, the code it should read, and the power.
     - tests in tests/test_convert_table.py; `make convert`
     - Fixed: `make convert` in a fresh clone of 6eacbfa with an empty home folder ended
       with the table (README, Use), and its tests pass in the check.

6. Findings of the sequencer's bench and flow
=============================================

Building the sequencer's bench, its reset test and its flow read the sequencer against the
plan. No requirement was eased. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 10 30 26 30

   * - #
     - severity
     - failing case and fix
     - test or run
     - status
   * - 27
     - serious
     - RST_N is applied and released asynchronously and the sequencer has no synchroniser, so a
       release near a rising edge of CLK can leave the registers in different cycles. The
       flow constrains RST_N as released within half a clock period after a rising edge, and
       the datasheet's port table asks the same of the chip's reset logic.
     - flow bench (rows flow_setup_slack, flow_hold_slack)
     - Constrained and documented, not mended: a synchroniser would delay the first
       conversion by two clocks and is left to the chip.
   * - 28
     - minor
     - The plan's cycle table has the comparator idle in cycle 3, where the sequencer raises
       EN, so the preamplifier has two clocks to settle before the first strobe.
     - sequencer bench (EN checked high in cycles 4 to 15)
     - Kept as designed; the datasheet's timing table shows EN from cycle 3.
   * - 29
     - minor
     - The model stops with ``$fatal`` when closed switches join two driven nodes, so a
       sequencer fault that shorts VREF to ground would end the bench with an error in place of
       a count of failed checks, which the planted-fault check does not take as the fault being
       caught.
     - sequencer bench
     - Open; no such fault was run.

7. Findings in conversion
=========================

Reading the held input before each strobe of a real conversion found the fault below.

.. list-table::
   :header-rows: 1
   :widths: 4 10 30 26 30

   * - #
     - severity
     - failing case and fix
     - test or run
     - status
   * - 30
     - serious
     - An NMOS input driven far from balance entered triode, and its channel charge moved the
       held input 6.1 mV with X at ff_hot. Output catches on the held input keep it saturated.
     - drift bench (row hold_drift)
     - Fixed: 2.90 mV (run "CI b90ec20").

