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
     - Cu = 4 pF as two 36.5 um halves (C1 36.15 um, finding 2), dropped units bypassed,
       plate and wire loads in the schematic
     - array bench: ``share_*_pct``, ``floating_*_pct``, ``x_charge_fc``
     - Measured. X is 1.06 % of Cu, and each floating chain node 2.7 to 3.8 % with the lift
       boost capacitors (1.4 % without them), against the plan's 0.8 %. The boost takes the
       compression out at tt; over all codes it is open for the model rows (pending).
   * - 2
     - blocking
     - lift boost from each kept unit (kit capacitors stepped from VREF)
     - array bench ``ones_error_mv`` (own row all_ones_levels), convert ``level61_*_mv``
     - Met: the all-ones levels are within 0.04 mV at tt, with C1 made smaller by X's load
       (failure note 12). Codes whose kept units are not contiguous are overcorrected by a
       few mV, so code 47 reads 46 at tt and 48 at ss_hot and ff_hot, within the 1 LSB row.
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
     - Met: 2.3 mV at ff_hot, against 6 mV.
   * - 5
     - serious
     - drivers open old paths before new ones close (long-L delay and NAND in every driver)
     - convert ``unit*_before_mv`` and ``unit*_after_mv``
     - Printed. Each unit moves by the designed boost as it joins, and by no drain through an
       overlap. The planted fault is not built yet (pending).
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
     - drift bench ``hold_drift_mv`` (ff_hot), ``track_error_mv`` (own row track_settling)
     - Met. Hold drift 4.1 mV at ff_hot; the track error after a full-scale step through
       5 kohm is at most 0.58 mV (ss_cold), since the switch PMOS's well follows VIN while
       tracking (failure note 11).
   * - 9
     - serious
     - CI time table, 16 samples, short searches
     - per-bench times in the README
     - Measured. One whole-converter run takes about 7.5 core-minutes at tt (README, Run
       time).
   * - 10
     - minor
     - sharing rule limited to k <= 4
     - sequencer (``share_next`` only for trial <= 4)
     - Built. The sequencer bench that checks it is not built yet (pending).

2. Cases of the second review
=============================

The second review read the plan and the specification. Its three cases are kept here in
short.

1. The model's ports were vin and vref in and a code out, so the sequencer's switch pattern
   would be tested at only the five acceptance codes. The model, when it is built, takes ctl,
   track and strobe in and gives cmp out, and the real sequencer runs around it for all 64 codes,
   code 10 at 131.25 mV included. Status: not built yet, listed in signoff/pending.
2. Seven single-square units cannot share a centroid, and two 36.5 um halves have more plate
   parasitic than one 51.6 um square. The schematic uses the split units with their Metal5 plate
   (28.5 fF) and joining wires (70 to 90 um at 27.5 aF/um) as parasitic elements, and the lift
   boost was sized on that schematic. Status: fixed.
3. No largest VIN source resistance was given. It is now 5 kohm (README, Ports), the hold
   capacitor is 4 pF, and the acceptance bench drives VIN through 5 kohm with a full-scale step
   just before each track. The own row track_settling holds the track error after that step
   within 1 mV at every corner. Status: fixed.
