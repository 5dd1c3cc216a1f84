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
     - Cu = 4 pF as two 36.5 um halves, dropped units bypassed, plate and wire loads in the
       schematic
     - array bench: ``share_*_pct``, ``floating_*_pct``, ``x_charge_fc``
     - Measured. Each floating chain node is 2.0 to 2.8 % of Cu with the lift boost capacitors
       and 1.4 % without them, against the plan's 0.8 %. Open for the model rows.
   * - 2
     - blocking
     - lift boost from each kept unit (kit capacitors stepped from VREF)
     - array bench ``ones_error_mv`` (own row all_ones_levels), convert ``level61_*_mv``
     - All-ones levels within 0.25 LSB at tt. Codes whose kept units are not contiguous are
       overcorrected by up to about 6 mV, which costs code 47 one LSB.
   * - 3
     - blocking
     - X budget 32 fF, offset row at the pair hand-over
     - offset bench ``inn_balance_ff``, array bench ``x_charge_fc``
     - Open. The input pairs put 53 to 70 fF on X near balance.
   * - 4
     - blocking
     - leakage budget 0.5 nA a node, level drift with six units held 1 us
     - drift bench ``level_drift_mv`` (row level_drift, ff_hot)
     - See the results table.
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
     - See the results table. Offset misses at 0.7875 V.
   * - 7
     - serious
     - corner ss_hot
     - decision_time and code_centres at ss_hot
     - See the results table.
   * - 8
     - serious
     - TG with half-size dummies, 4 pF CH, four-clock track window
     - drift bench ``hold_drift_mv`` (ff_hot), ``track_error_mv`` (own row track_settling)
     - Hold drift is within its limit at ff_hot. Tracking at ss_cold misses by 7 mV near
       0.5 V, where neither half of the gate conducts well.
   * - 9
     - serious
     - CI time table, 16 samples, short searches
     - per-bench times in the README
     - Measured. One whole-converter run takes about 7 CPU minutes at tt.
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
   just before each track. Status: fixed at tt. Tracking at ss_cold is still open (finding 8).
