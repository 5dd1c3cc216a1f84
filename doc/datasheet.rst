.. ------------------------------------------------------------------------------------------
.. datasheet.rst    Hutsar 6-bit SAR ADC datasheet
.. ------------------------------------------------------------------------------------------

================
Hutsar datasheet
================

Hutsar is a 6-bit, 1 MS/s successive-approximation ADC for housekeeping in a power-management
chip on IHP SG13G2. It converts divided rails and a temperature-diode voltage from 0 to
VREF = 0.8 V (1 LSB = 12.5 mV) on a 1.08 to 1.32 V supply from -40 to 125 C, and draws 37 uW at
1.2 V and 27 C.

1. Design
=========

The DAC is the unit-capacitor passive charge-redistribution array of "An Ultra Low-Energy DAC
for Successive Approximation ADCs" (Gopal and Shojaei Baghini, ISCAS 2010, Section II). Seven
cap_cmim units of 4 pF hold the bits (unit 1 is 3.2 pF, section 11). Unit 1 is precharged to
VREF and shared with unit 2, so that both hold VREF/2, and each later share halves the charge
again down the chain. Each trial level is the series stack of the units kept so far, with the
newest trial unit at the bottom and its plate to ground, so no charge is dumped to ground. A
dropped unit leaves the stack through a bypass switch.

Every floating island of the stack (X, and each kept unit's bottom plate with the chain node
and top plate below it) carries parasitic capacitance that takes charge as the stack is lifted.
The loss grows with the island's voltage and with the number of units below it, so it is
quadratic in the code. Six step nodes S1 to S6, each driven from VREF while its unit is in the
stack, return that charge through small capacitors to X and to the bottom plates (section 11).
VREF therefore supplies the step nodes' charge as well as the precharge of unit 1.

The track-and-hold is a CMOS transmission gate with half-size dummies onto a 4 pF hold
capacitor. The comparator is a preamplifier with NMOS and PMOS input pairs in parallel,
followed by a StrongARM latch with an SR latch and output buffers. Two catch transistors on the
preamplifier's outputs, both gated by the held input, keep its NMOS input in saturation when X
is far below the held input, so that the pair's channel charge does not move the held input as
X steps (section 11). A SystemVerilog sequencer
steps through reset, precharge, redistribution and comparison, keeps the bits and drives the
array's 30 switch controls. In simulation it runs inside ngspice through d_cosim with
Verilator.

2. Block diagram
================

The blocks and the signals between them are shown below.

::

    VIN --(<= 5 kohm)--> [ hutsar_th ] --VH-----------------------+
                          TG, half-size dummies, 4 pF CH           |
                             ^ track                               v
    VREF --> [ hutsar_array ] --X--> [ hutsar_preamp ] ==> [ hutsar_latch ] --cmp--+
              7 x 4 pF, switches,     NMOS and PMOS pairs   StrongARM, SR latch     |
              drivers, step nodes          ^ en                 ^ strobe            |
              S1..S6, compensation         |                    |                   |
                   ^ ctl[29:0]             |                    |                   |
    CLK, RST_N --> input buffers --> [ hutsar_seq (SystemVerilog) ] <--------------+
                                           --> D[5:0], EOC

The schematics of the track-and-hold, the preamplifier and the latch follow. The array's
schematic is a regular netlist typed out by cells/gen_array.py, and its layout is in section 10.

.. image:: hutsar_th_schematic.png
   :alt: Track-and-hold schematic

.. image:: hutsar_preamp_schematic.png
   :alt: Preamplifier schematic

.. image:: hutsar_latch_schematic.png
   :alt: Latch schematic

3. Ports
========

The converter is the subcircuit ``hutsar_adc`` (spice/hutsar_adc.spice). Its ports are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - port
     - direction
     - function
   * - VIN
     - in
     - input, 0 to VREF, source resistance at most 5 kohm
   * - VREF
     - in
     - reference, 0.8 V, source resistance up to 200 ohm without decoupling
   * - CLK
     - in
     - clock, 16 MHz for 1 MS/s (32 MHz for 2 MS/s at tt only)
   * - RST_N
     - in
     - reset, active low, asserted at any time; it must be released within half a clock period
       after a rising edge of CLK, since the sequencer has no synchroniser
   * - D5 to D0
     - out
     - code of the last conversion, straight binary, loaded with EOC
   * - EOC
     - out
     - high for the first cycle of each conversion, while D holds the new code
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

An input outside 0 to VREF converts to code 0 or 63.

4. Timing
=========

A conversion takes 16 clock cycles (1 us at 16 MHz). The cycles are given below, with k = 0 to
5 from the MSB.

.. list-table::
   :header-rows: 1
   :widths: 10 50 14 26

   * - cycle
     - array
     - track-and-hold
     - comparator
   * - 0
     - reset: every unit emptied, X with unit 1
     - track
     - off
   * - 1
     - unit 1 and X precharged to VREF
     - track
     - off
   * - 2
     - unit 1 shared with unit 2, both at VREF/2
     - track
     - off
   * - 3
     - all switches open
     - track
     - enabled, settling
   * - 4 + 2k
     - trial stack k formed; for k up to 4, unit k+2 shared with unit k+3
     - hold
     - enabled, settling
   * - 5 + 2k
     - stack held
     - hold
     - strobed; bit k taken at the edge that ends the cycle

Every switch edge opens the old paths at least 1 ns before it closes new ones, at every corner.
The input is tracked for four cycles (250 ns) and held from the rising clock edge that starts
cycle 4. The code of that sample is loaded into D at the edge that starts the next conversion's
cycle 0, 12 cycles after the hold, and EOC is high through that cycle. RST_N low puts the
sequencer in cycle 0 with every unit emptied and the comparator off, and a conversion starts at
the first rising edge after RST_N rises.

5. Electrical characteristics
=============================

The figures of this section come from the run "CI b90ec20", the project's check (``.ci/run``) in a
fresh clone of commit b90ec20 with the shared lock beside it (2026-12-27), unless another run
is named. The whole converter ran on transistors with the
schematics of the track-and-hold and the comparator and the extracted layout of the array
(capacitance only). The model figures come from the real-number model, whose parameters came from
block simulations of the same netlists at the same corner and mismatch sample. The corners are
listed first.

.. list-table::
   :header-rows: 1
   :widths: 14 16 14 14 42

   * - corner
     - devices
     - supply (V)
     - temperature (C)
     - passives
   * - tt
     - typical
     - 1.2
     - 27
     - typical
   * - ss_cold
     - slow
     - 1.08
     - -40
     - wcs
   * - ss_hot
     - slow
     - 1.08
     - 125
     - wcs
   * - ff_hot
     - fast
     - 1.32
     - 125
     - bcs

The characteristics at each corner follow. A blank cell was not measured at that corner. Offset
sigma is the worst of the inputs at 12.5, 500 and 787.5 mV over 16 fixed-seed mismatch samples,
and the model's DNL and INL are the worst of 16 samples. The held input's movement is read
before each strobe of whole conversions at ff_hot, with the input held at 800 and 793.75 mV and
moved to the far rail during the hold (the last two read also 1 us into the hold). The track
error is read with the comparator enabled one clock before the hold, as the sequencer enables
it, and its input pairs' charge as the tails come up is most of that error at the top of the
range. The last column says whether a figure comes from transistors with the extracted array
(extracted), from transistor schematics alone (schematic) or from the model.

.. table characteristics, generated by tools/datasheet_tables.py from run "CI b90ec20"

.. list-table::
   :header-rows: 1
   :widths: 30 6 7 8 8 8 8 11

   * - parameter
     - unit
     - at most
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - from
   * - code error at the five acceptance inputs
     - LSB
     - 1
     - 1
     - 0
     - 1
     - 1
     - extracted
   * - comparator offset sigma
     - mV
     - 4
     - 2.49
     - 2.44
     - 2.31
     - 2.29
     - schematic
   * - decision time at 1 mV overdrive
     - ns
     - 10
     - 1.2
     - 1.65
     - 1.74
     - 1.39
     - extracted
   * - held input movement over a conversion
     - mV
     - 6
     -
     -
     -
     - 2.9
     - extracted
   * - generated level drift over 1 us
     - mV
     - 6
     -
     -
     -
     - 1.4
     - extracted
   * - power at 1 MS/s
     - uW
     - 60
     - 37.2
     -
     -
     -
     - extracted
   * - model DNL, worst of 16 samples
     - LSB
     - 0.5
     - 0.377
     - 0.374
     - 0.37
     - 0.386
     - model
   * - model INL, worst of 16 samples
     - LSB
     - 0.75
     - 0.462
     - 0.475
     - 0.393
     - 0.431
     - model
   * - model against transistors, code difference
     - LSB
     - 1
     - 1
     - 0
     - 1
     - 1
     - model
   * - code error at 2 MS/s (stretch)
     - LSB
     - 1
     - 1
     -
     -
     -
     - extracted
   * - all-ones trial levels, largest error
     - mV
     - 3.125
     - 2.34
     -
     -
     -
     - extracted
   * - offset sigma at 1.08 V, 787.5 mV (ff_hot column)
     - mV
     - 4
     -
     -
     -
     - 2.48
     - schematic
   * - track error after 250 ns through 5 kohm, comparator enabled
     - mV
     - 1
     - 0.766
     - 1.01 (over)
     - 0.974
     - 0.416
     - schematic
   * - array DNL, 63 levels
     - LSB
     - 0.5
     - 0.292
     - 0.298
     -
     - 0.341
     - extracted

.. end of table characteristics

The converter meets every limit of the specification at every corner. Its largest code error at
the five acceptance inputs (the centres of codes 2, 16, 32, 47 and 61) is 1 LSB. The input at
the centre of code 61 reads 62 at tt and ss_hot, because it lies 6.25 mV below the next
transition and the pedestal, the held input's movement in conversion and the array's gain
error together reach about that, and the input at
the centre of code 47 reads 48 at ff_hot. The held input sits 1.9 to 3.3 mV above VIN at tt 1.5
clocks into the hold (the track-and-hold pedestal), and the upper transitions lie low by the
array's gain error. At the crossing of ff devices, 125 C and 1.08 V, where only the NMOS input
pair works at 787.5 mV, the offset sigma is 2.48 mV (row crossing_offset). With the comparator
enabled one clock before the hold, as in a conversion, the track error after a full-scale step
through 5 kohm is 1.01 mV at ss_cold, over the 1 mV that the project aims at and the
specification does not set.

6. Linearity
============

The linearity of the converter is given twice. On transistors, the levels bench forms all 63
code transitions of the extracted array through the real sequencer with forced decisions, with
the comparator loading X and its other input held near the transition for the whole
conversion. Under mismatch, the model converts a ramp of 16 points per LSB at each of 16 samples
a corner. DNL is taken over codes 1 to 62 and INL against the line through the first and last
transitions. The figure below shows the extracted array's levels from the run "CI b90ec20".

.. image:: datasheet_array_linearity.png
   :alt: DNL and INL of the extracted array at tt, ss_cold and ff_hot

The array's linearity by corner is given below. The tt, ss_cold and ff_hot rows come from the run
"CI b90ec20" (relative tolerance 1e-3). ss_hot is not a corner of the array's own configuration, and
its row comes from the levels bench of the run "model-levels ss_hot b90ec20" (`signoff sim` of the
bench model_levels on the netlists of commit b90ec20, 2026-12-27), through the converter's
configuration at a relative tolerance of 1e-4.

.. table levels, generated by tools/datasheet_tables.py from run "CI b90ec20"

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 12 12 14 13 13

   * - corner
     - DNL min (LSB)
     - DNL max (LSB)
     - INL min (LSB)
     - INL max (LSB)
     - absolute INL (LSB)
     - gain error (%)
     - missing codes
   * - tt
     - -0.292
     - +0.277
     - -0.342
     - +0.277
     - 0.400
     - -0.43
     - 0
   * - ss_cold
     - -0.285
     - +0.298
     - -0.359
     - +0.232
     - 0.441
     - -0.44
     - 0
   * - ss_hot
     - -0.271
     - +0.254
     - -0.369
     - +0.211
     - 0.530
     - -0.62
     - 0
   * - ff_hot
     - -0.299
     - +0.341
     - -0.340
     - +0.272
     - 0.435
     - -0.38
     - 0

.. end of table levels

No code is missing at any corner.

The six trial levels of X for the input at the centre of code 61, and each trial unit just
before and after it joins the stack, are given below (convert bench at tt, run "CI b90ec20").

.. table trials, generated by tools/datasheet_tables.py from run "CI b90ec20"

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 27 27

   * - trial
     - level (mV)
     - nominal (mV)
     - unit before (mV)
     - unit after (mV)
   * - 1
     - 402.53
     - 400
     - 402.86
     - 402.54
   * - 2
     - 599.77
     - 600
     - 200.50
     - 206.63
   * - 3
     - 699.12
     - 700
     - 99.57
     - 103.39
   * - 4
     - 748.79
     - 750
     - 48.94
     - 51.21
   * - 5
     - 773.59
     - 775
     - 23.75
     - 27.29
   * - 6
     - 785.74
     - 787.5
     - 11.67
     - 15.79

.. end of table trials

The model's DNL and INL under mismatch are shown below, each sample a thin line.

.. image:: datasheet_model_linearity.png
   :alt: Model DNL and INL under mismatch at the four corners

The kit's MIM capacitors vary by 1 % over the square root of their area in um2, under 0.02 % for
a unit, so the mismatch moves the levels little. On the schematic array, seeds 1 to 4 moved no
level by more than 0.21 mV (run "mismatch", 2026-12-25).

7. Transfer
===========

The transfer of the model at tt, with the codes of the five acceptance inputs on transistors at
the four corners, is shown below (run "CI b90ec20").

.. image:: datasheet_transfer.png
   :alt: Transfer curve of the model with the transistor codes

The codes of the five acceptance inputs on transistors and in the model follow.

.. table codes, generated by tools/datasheet_tables.py from run "CI b90ec20"

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - corner
     - expected codes
     - transistors
     - model
   * - tt
     - 2 16 32 47 61
     - 2 16 32 47 62
     - 2 16 32 47 61
   * - ss_cold
     - 2 16 32 47 61
     - 2 16 32 47 61
     - 2 16 32 47 61
   * - ss_hot
     - 2 16 32 47 61
     - 2 16 32 47 62
     - 2 16 32 47 61
   * - ff_hot
     - 2 16 32 47 61
     - 2 16 32 48 61
     - 2 16 32 47 62

.. end of table codes

8. Power
========

The power is the supply's and the reference's charge over the third conversion of the convert
bench, times their voltages, at 1 MS/s. The preamplifier's part is its current in the offset
bench while enabled, the mean of the 16 samples at 500 mV, and the sequencer enables it for 13
of the 16 cycles. Both are given below.

.. table power, generated by tools/datasheet_tables.py from run "CI b90ec20"

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - corner
     - converter (uW)
     - preamplifier enabled (uW)
     - preamplifier over a conversion (uW)
   * - tt
     - 37.2
     - 34.9
     - 28.4
   * - ss_cold
     - 24.8
     - 19.9
     - 16.2
   * - ss_hot
     - 27.3
     - 22.6
     - 18.3
   * - ff_hot
     - 57.3
     - 52.8
     - 42.9

.. end of table power

The preamplifier draws most of the power. Its two tails are set by a kit resistor and follow
the supply and the process, so the power at ff_hot is about 1.5 times that at tt. VREF supplies
the precharge of unit 1 and X and the charge of the six step nodes and their compensation
capacitors. The converter's figure above counts both, and the convert bench does not print the
reference's share apart.

9. Crossings of the ranges
==========================

The four corners leave out crossings that the specification's ranges allow. Six of them, given
in benches/crossings.toml, were run outside the check: each block's shortest bench, schematic
comparator and track-and-hold with the extracted array (run "crossings b90ec20", `signoff sim
benches/crossings.toml` of the benches array, drift, track, decision and offset on the netlists
of commit b90ec20, 2026-12-27). The offset sigma is over 16 samples, the draws of the check.

.. list-table::
   :header-rows: 1
   :widths: 14 22 14 10 10 10 10 10

   * - crossing
     - devices, temperature, supply, passives
     - offset sigma (mV), worst level
     - decision (ns)
     - hold drift (mV)
     - level drift (mV)
     - track error (mV)
     - all-ones error (mV)
   * - ss_cold_hv
     - ss, -40 C, 1.32 V, wcs
     - 2.54 at 12.5 mV
     - 1.35
     - 2.21
     - 0.477
     - 0.938
     - 1.99
   * - ff_hot_lv
     - ff, 125 C, 1.08 V, bcs
     - 2.48 at 787.5 mV
     - 1.49
     - 2.86
     - 0.180
     - 0.407
     - 3.46
   * - tt_cold
     - tt, -40 C, 1.2 V, typical
     - 2.56 at 12.5 mV
     - 1.26
     - 2.21
     - 0.455
     - 0.801
     - 2.35
   * - tt_hot
     - tt, 125 C, 1.2 V, typical
     - 2.32 at 12.5 mV
     - 1.46
     - 2.14
     - 1.28
     - 0.637
     - 2.37
   * - ss_cold_bcs
     - ss, -40 C, 1.08 V, bcs
     - 2.50 at 12.5 mV
     - 1.56
     - 2.09
     - 0.220
     - 0.756
     - 3.22
   * - ff_hot_wcs
     - ff, 125 C, 1.32 V, wcs
     - 2.26 at 787.5 mV
     - 1.55
     - 2.44
     - 1.27
     - 0.545
     - 1.58
   * - limit
     -
     - 4
     - 10
     - 6
     - 6
     - 1
     - 3.125 at tt

Every block works at every crossing, and every run ran through. The all-ones error is held to
its limit at tt alone, and away from tt it carries the array's gain error. With the setting of
the row crossing_offset (1.08 V, 787.5 mV) taken to the process, temperature and passives of
each crossing beside the three levels, the offset sigma is 2.14 to 2.65 mV there, the largest at
ff devices, wcs passives and 125 C. The held input moves by 2.09 to 2.86 mV over whole
conversions, and the track error with the comparator enabled before the hold is at most 0.94 mV.

The two crossings with the largest all-ones errors, ff_hot_lv and ss_cold_bcs, then got one
whole-converter run, the convert bench with the model beside it (run "crossings worst b90ec20",
2026-12-27). Both convert the five inputs to their own codes. The levels bench was not run there
again: its columns below come from the run "crossings worst" (2026-12-25, through the converter's
configuration at a relative tolerance of 1e-4, with the latch before design failure notes 27 and
30 and the preamplifier before note 31, whose catches put no gate on X). No code is missing. The
DNL of 0.39 LSB at both crossings is over the array's design budget of 0.3 LSB, which the four
corners meet, because the compensation was fitted at the corners' pairings of passives and
supply.

.. list-table::
   :header-rows: 1
   :widths: 12 8 8 8 8 9 8 8 17 8

   * - crossing
     - DNL min (LSB)
     - DNL max (LSB)
     - INL min (LSB)
     - INL max (LSB)
     - absolute INL (LSB)
     - gain error (%)
     - missing codes
     - codes of the five inputs
     - power (uW)
   * - ff_hot_lv
     - -0.239
     - +0.389
     - -0.268
     - +0.273
     - 0.409
     - -0.67
     - 0
     - 2 16 32 47 61
     - 36.2
   * - ss_cold_bcs
     - -0.268
     - +0.384
     - -0.167
     - +0.299
     - 0.590
     - -0.91
     - 0
     - 2 16 32 47 61
     - 27.4

10. Layout
==========

The array, with its switches, drivers, step-node gates and compensation, is drawn in Magic by
layout/hutsar_array.tcl, with the kit's device generators for every MOS and cap_cmim. The picture
below was written from the built GDS by tools/layout_png.py.

.. image:: hutsar_array_layout.png
   :alt: Layout of hutsar_array

The array sits on top, the strip of compensation capacitors under it, then the Metal3 bus and the
row of switches and drivers at the bottom. Each unit is four quarters, since the generator stops
at 30 um a side. The core is 4 rows by 7 columns, with rows 0 and 1 of column c holding unit c+1
and rows 2 and 3 unit 7-c, so that every unit's centroid is the core's centre. A ring of 26 dummy
quarters with both plates on VSS surrounds it. The switch row is 80 abutting tiles of 16 um, each
driver beside the switch that it drives, grouped unit by unit along the chain, with a continuous
substrate tie on every VSS rail. The block is 375.8 um by 265.3 um (99,704 um2). In the run
"CI b90ec20" the kit's KLayout DRC deck found no error and LVS (Magic and netgen) matched the
layout to the schematic.

11. From 90 nm to SG13G2
========================

The original array was designed in a 90 nm CMOS process with VREF = 0.9 V, Cu = 1 pF and minimum
complementary switches, and shows DNL and INL within 0.5 LSB for 4 bits at 700 kHz at the FF
corner ("An Ultra Low-Energy DAC for Successive Approximation ADCs", Section IV). Carrying it to
6 bits on SG13G2 over -40 to 125 C changed four things.

**Switch sizing and dummies.** Minimum switches do not settle the 4 pF units within one clock
at ss_cold near mid-range, where both halves of a transmission gate are weak at 1.08 V. The
chain switches are 2 um NMOS with 0.5 um PMOS at minimum length, and the switches that carry
most of the charge are wider: the precharge PMOS 10 um, unit 1's top PMOS 8 um, the sharing
switch of units 1 and 2 6 um and 2 um. Minimum length is kept on the chain, where it leaks
least in this kit. The switches to ground are thick-oxide NMOS (6 um by 0.45 um for the bottom
plates, sized for the sharing time constant at ss_cold with two in series), because they leak
about 50 times less than a stacked thin-oxide pair at ff_hot. Each ground switch of units 1 to
5 has a half-size shorted dummy that takes back the channel charge that it leaves on a kept
unit's plate.
Every switch has its own driver with break-before-make, so that no path is made and broken on
the same edge.

**The unit value.** Cu is 4 pF (unit 1 3.2 pF). The Metal5 plate of a cap_cmim is about 0.64 %
of its value at 4 pF, and the comparator's input pairs put 20 to 50 fF on X, so a 1 pF unit
would carry several percent of parasitics on every island. The precharge and the step nodes'
charge both come from VREF (section 8). Unit 1 is smaller than the others by X's load and
compensation, so that the first share still gives VREF/2.

**Parasitics on the floating nodes and their compensation.** At 6 bits the charge that the
islands' parasitics take is several LSB, and it is quadratic in the code, so no fixed boost
cancels it. The step nodes return it through capacitors tied to each island's voltage: MIM
capacitors in the schematic, which follow the MIM corner, and metal-finger capacitors in the
layout, which follow the wiring that they compensate. Their sizes were fitted by a minimax of
DNL and INL over tt, ss_cold with wcs passives and ff_hot with bcs passives on the extracted
array. The extraction put 15 to 20 times the schematic's estimate on the top plates, most of it
in the bus and the down-wires, so the fit was made again after the layout. The sizes are given
below in fF.

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - island
     - S1
     - S2
     - S3
     - S4
     - S5
     - S6
   * - X
     - 336.15 MIM, 45.5 fingers
     - 185.82 MIM
     - 93.22 MIM, 1.6 fingers
     - 43.41 MIM, 10.0 fingers
     - 17.96 MIM
     - 14.6 fingers
   * - B1
     -
     - 161.5 fingers
     - 78.9 fingers
     - 31.0 fingers
     - 2.17 MIM, 18.9 fingers
     - 2.44 MIM
   * - B2
     -
     -
     - 31.7 fingers
     - 17.0 fingers
     - 10.6 fingers
     -
   * - B3
     -
     -
     -
     - 13.3 fingers
     - 14.9 fingers
     - 5.9 fingers
   * - B4
     -
     -
     -
     -
     - 9.7 fingers
     - 7.46 MIM
   * - B5
     -
     -
     -
     -
     -
     - 13.85 MIM

The islands' wiring, as estimated in the schematic before the array was drawn and as
extracted (capacitance only, by tools/island_table.py), is given below. "To ground" holds VSS,
VDD and the control lines, and the step nodes' column holds the metal fingers. A unit's own
top-to-bottom coupling, about 15 to 25 fF, adds to the unit and is left out.

.. list-table::
   :header-rows: 1
   :widths: 10 22 22 24 22

   * - island
     - schematic estimate (fF)
     - extracted to ground (fF)
     - to step nodes and VREF (fF)
     - to other islands (fF)
   * - X
     - 5.5
     - 36.2
     - 75.6
     - 16.9
   * - T1
     - 2.5
     - 39.5
     - 4.8
     - 21.8
   * - T2
     - 1.9
     - 34.6
     - 0.9
     - 23.6
   * - T3
     - 1.9
     - 30.2
     - 0.9
     - 21.9
   * - T4
     - 1.9
     - 30.0
     - 0.9
     - 19.0
   * - T5
     - 1.9
     - 32.0
     - 1.0
     - 21.5
   * - T6
     - 1.9
     - 34.1
     - 1.1
     - 20.5
   * - T7
     - 2.5
     - 48.3
     - 13.6
     - 17.4
   * - B1
     - 33.7
     - 66.3
     - 302.5
     - 14.2
   * - B2
     - 32.1
     - 60.9
     - 57.4
     - 16.6
   * - B3
     - 31.5
     - 60.6
     - 31.9
     - 16.5
   * - B4
     - 31.5
     - 57.2
     - 10.5
     - 12.0
   * - B5
     - 31.0
     - 53.0
     - 2.1
     - 12.7
   * - B6
     - 30.4
     - 46.2
     - 1.4
     - 15.6
   * - N1
     - 1.1
     - 12.9
     - 0.6
     - 21.9
   * - N2
     - 1.1
     - 12.0
     - 0.5
     - 21.8
   * - N3
     - 1.1
     - 10.9
     - 0.5
     - 20.9
   * - N4
     - 1.1
     - 10.3
     - 0.4
     - 18.8
   * - N5
     - 1.1
     - 6.5
     - 0.8
     - 11.2

**The comparator's input range.** The input spans 0 to 0.8 V on a supply as low as 1.08 V,
where one input pair cannot cover it. NMOS and PMOS pairs work in parallel into shared loads, and
a steering transistor takes the PMOS tail away from the loads at the top of the range. The
offset is largest where one pair works alone: at 787.5 mV with ff devices at 125 C and 1.08 V
the preamplifier's gain falls to about 3, and the latch's own offset is divided by less than
that. The latch's cross-coupled pairs are 4 um2 and its input pair 16 um by 0.5 um for that
reason (design failure note 30). The comparator loads X with 42 to 58 fF
averaged over the input range (offset bench, the mean of its runs at each corner in run
"CI b90ec20"),
which the compensation fit includes.

**The held input and the comparator.** The held input floats on the 4 pF hold capacitor and
drives the gates of both input pairs, so any change of their channel charge moves it. At the
first trial X is 400 mV, and with the held input near 0.8 V the NMOS pair is steered fully to
the held input's side. Its output also carries the folded PMOS tail and would fall to the tail
node, leaving that NMOS device in triode with its whole channel formed; as X climbs, the
channel would empty onto the hold capacitor, 6.1 mV at ff_hot (design failure note 31). The
catch MCN, an NMOS from VDD to that output with its gate on the held input, holds the output
within about a threshold of the held input, so the device stays in saturation and its charge
changes little. MCP, its twin on the other output, has its gate on the held input too: the
latch sees matched outputs, the two conduct alike where they conduct at all near balance, and
X carries no new gate. Both are off near balance at every corner. Over whole conversions at
ff_hot the held input now moves by at most 2.9 mV (section 5).
