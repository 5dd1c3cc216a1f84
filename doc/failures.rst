.. ------------------------------------------------------------------------------------------
.. failures.rst    Design failures, their causes and fixes
.. ------------------------------------------------------------------------------------------

=======================
Hutsar design failures
=======================

Each failure met while designing is kept here with its cause and its fix.

1. Sequencer outputs above bit 31 mirrored bits 7 to 0
=======================================================

The first cosim wrapper had one 40-bit output vector. In a digital-only ngspice run the end of
conversion and the top data bit were high during reset, where the sequencer holds them low.
ngspice's Verilator shim (vlnggen) builds each bit mask as ``1 << i`` on a 32-bit integer, so
for a vector wider than 32 bits the pins of bits 39 to 32 showed bits 7 to 0. The wrapper now
has two output vectors of 32 and 8 bits. Verilator lists the 8-bit vector first, and the
Makefile stops the build if that order changes, because the d_cosim pin order follows it.

2. Array node shares printed as zero
====================================

The array bench drove each floating node in turn with ``alter @v$node[acmag] = 1``. ngspice
reads ``$node[acmag]`` as an index into the shell variable, so no source was ever excited and
every share came out as zero. The variable is now delimited, ``@v{$node}[acmag]``. Figure names
built with ``"level$&index""_mv"`` failed the same way and printed the quotes; they are now
written ``level{$&index}_mv``.

3. Array bench stopped with "timestep too small" at 1.9375 us
=============================================================

With a 0.1 ns step limit and the open reference array in the deck, the transient stopped at the
edge that forms the sixth all-ones trial stack, naming the branch of a source on that array. The
same transient without the open array, and the whole deck with a 0.5 ns step limit, both ran,
and their sixth trial levels agree within 0.01 mV. The cause was not found. The bench now runs
with a 0.5 ns step limit, and the transient runs before the operating point and AC analyses.

4. Top trial levels compressed by up to 26 mV
=============================================

Without compensation the all-ones trial levels at tt were 402.1, 594.8, 686.3, 729.2 and
748.9 mV against 400 to 775 mV. Each trial lifts the kept floating nodes (1.4 % of Cu each,
most of it the Metal5 plate), and their charge is taken from the units above, so the loss grows
with the number of kept units. Two fixes failed before the one that stands:

- A kit capacitor stepped onto X once the trials begin only added an offset, because the charge
  stays with unit 1 and does not reach the units below.
- A fixed boost of every trial unit as it joins raised the levels where no bit was kept as much
  as the all-ones levels. With the all-ones levels still 17 mV low, the single-unit levels were
  already 6 mV high.

The boost now comes from each kept unit. Its bottom plate carries a kit capacitor that a gate
supplied from VREF steps as the unit's bottom joins the chain, which puts a fixed share of VREF
onto the unit below it. The correction then grows with the number of kept units, as the loss
does.

5. Comparator offset search lost its results
============================================

The offset bisection kept each decision in a vector of the run's plot, which ``destroy all``
removed before the next step read it. Decisions are now copied into shell variables. Without a
decoupling capacitor on the comparator's supply one mismatch sample at tt stopped with
"timestep too small" on vdd, so the bench now has one.

6. Decision time bench decided the wrong way at ss_hot
=======================================================

Opening the precharge switch moves X by up to 2.9 mV at ss_hot, which is more than the 1 mV
overdrive. The bench now reads X just before the strobe and applies the overdrive about that
value.

7. Longer track-and-hold NMOS leaked more
=========================================

A longer switch NMOS was planned against hold leakage. Single-device runs at ff_hot gave 5.1 nA
per um of width at L = 0.13 um, 28 nA at 0.3 um and 36 nA at 0.5 um, so the switch NMOS stays
at minimum length. The track error at ss_cold that remained (7.35 mV at 0.5 V) is failure 11.

8. Level drift of 9.5 mV at ff_hot
==================================

Six stacked units held for 1 us lost 9.5 mV at ff_hot against the 6 mV limit, with 5 to 17 nA
leaking out of each floating node. The chain NMOS had L = 0.3 um for its lower threshold, and
in this kit a longer thin-oxide NMOS leaks more, not less (at 0.4 V and ff_hot, 3.4 nA per um
at L = 0.13 um against 20 nA at 0.3 um). The stacked thin-oxide switches to VSS leaked about
1.2 nA per um. The chain NMOS is now at minimum length, and every switch to VSS is a single
thick-oxide NMOS, which leaks 0.06 nA per um there and keeps its whole gate drive because its
source is at VSS. The drift is now 2.5 mV.

9. Codes 47 and 61 read one LSB off at tt
=========================================

With every all-ones trial level within 0.25 LSB in the array bench, the whole converter still
read codes 46 and 62. The array bench loaded X with a 25 fF capacitor, while the preamplifier's
input charge is 38 to 70 fF and depends on its other input, so the all-ones levels in the
converter sat 3 to 4 mV lower. The array and drift benches now load X with the comparator
itself, its other input at the code-61 input, and the lift boost was sized again on that. Code
61 now converts exactly. Code 47 still reads 46, because its kept units are not contiguous
(unit 2 is dropped) and the boost, sized for the all-ones stack, overcorrects its last trial by
more than the 6.25 mV that a code-centre input allows. This is within the 1 LSB limit and is
left for the model to quantify over all codes.

10. Codes two LSB high at ss_cold and ss_hot
============================================

The first run of every corner read codes 49 and 63 for inputs 47 and 61 at both slow corners.
Every trial level at ss_cold was about 3.7 % low. C1 was precharged from VREF through the
precharge gate and then the top switch of unit 1, two gates in series whose PMOS halves are
weak at 1.08 V and -40 C, so C1 reached only 767 mV in its cycle. The sharing gate of units 1
and 2 then stopped 6 mV short of equal voltages, because at 0.4 V neither of its halves is
strong. The precharge gate now charges C1 directly with a 16 um PMOS, and the first sharing
gate has a 6 um NMOS. A half-size dummy on C1 against the larger PMOS's charge was tried and
dropped: it is on whenever C1 is above its threshold, so it added a voltage-dependent load on X
and lowered the top trial levels by up to 5 mV.

11. Track error of 7 mV at ss_cold
==================================

At 1.08 V and -40 C an input near 0.5 V was still 7.35 mV short after 250 ns of tracking
through 5 kohm, because the switch NMOS has too little gate drive there and the PMOS carries the
body effect of a well at VDD. A wider or longer NMOS leaked past the hold drift limit at ff_hot
(failure 7). The PMOS well now follows VIN while tracking, through a small PMOS, and returns to
VDD for the hold. The track error at ss_cold is 0.56 mV. The well's return adds about 2 mV of
pedestal on VH, which is the same for every input within 2 mV.

12. Level 1 was 3.7 mV high at tt
=================================

After C1 was precharged straight from VREF (failure 10), the all-ones trial levels at tt were
403.7, 602.7, 700.4, 749.9, 774.7 and 786.6 mV, 3.75 mV from nominal at worst against the
0.25 LSB that the review's finding 2 asks for. X hangs on C1's top plate while C1 is
precharged and shares with C2, so X's load (the comparator's input, the X wire and switch
junctions, about 75 fF at tt) takes part in the share and lifts level 1 by Cx/4Cu of VREF.
Each half of C1 is now 36.15 um instead of 36.5 um, smaller by that capacitance, and the five
lift boosts were sized again from one array run per boost at tt, each 0.5 um larger, solved
as a triangular set (levels 2 to 6 depend on boosts 1 to 5 in turn). The all-ones levels are
now within 0.04 mV of nominal at tt. The array bench read its floating-node shares against C1;
with C1 smaller they read about 2 % of Cu too high, so the shares are now taken of a whole
unit, read at unit 2.

13. Decision time bench read no decision at ss_cold
===================================================

Three causes, one after another. The bench set X through the precharge gate with VREF at the
level, and near 0.5 to 0.6 V at 1.08 V and -40 C neither half of that gate conducts, so X was
still creeping by up to 85 mV when the strobe came, and the run that read the pedestal and the
run that decided started from different operating points. Initial conditions on X and C1 did
not help: the operating point needs ngspice's transient fallback here, and that drops them,
as it also dropped the initial state of the SR latch, so Q sometimes already stood where the
decision would put it and never crossed. The bench now holds X at the level through a 100 kohm
kit resistor (0.4 us with C1, so X floats during a 1 ns decision) and does not use the
precharge gate; a presetting strobe with the input 30 mV on the other side puts the SR latch
in the opposite state; and the pedestal is read for each sign with the same presetting
decision. A presetting strobe at 20 ns still failed at ss_cold, because the preamplifier had
not settled 15 ns after its enable; it is now at 60 ns.

14. Offset sigma 4.85 mV at ss_hot and 0.7875 V
===============================================

At the highest decision level only the NMOS input pair works, and the preamplifier's gain is
about 4 at ss_hot, so the latch's offset reaches the input little divided. The latch's input
pair was 2 um2 a device and its cross-coupled pairs 0.13 um2, which the kit's mismatch model
gives about 3.9 mV and 11 mV of threshold sigma. Sixteen samples at ss_hot and 0.7875 V gave
4.14 mV with the latch's input pair at 8 um2 and 3.29 mV with the cross-coupled devices also
at 1 um2 (2 um by 0.5 um). An earlier try, twice the area of the preamplifier's NMOS pair,
had given 4.39 mV at tt on an older design and put more charge on X, and was not kept.

15. Four codes missing at tt
============================

The levels bench, which forms every one of the 63 code transitions once through the sequencer
with forced decisions, showed the landed array at tt with DNL -1.98 and +0.72 LSB, endpoint INL
+1.92 LSB and codes 7, 15, 31 and 47 missing (ss_cold: DNL -2.04, INL +1.92; ff_hot: DNL -1.74,
INL +1.70). The five acceptance inputs still converted within 1 LSB, since they sit in codes
where the lift boost happens to fit. Every trial lifts the floating islands of the stack, and
each island's parasitic takes its charge through all the units below it, so the loss is the
product of two bit-dependent terms and grows quadratically with the code. The lift boost put a
fixed charge onto the unit below each kept unit, which is linear in the bits. Sized on the
all-ones stack it overcorrected every stack without unit 1. The boost was removed. Six step
nodes now rise from 0 to VREF while their unit is in the stack, and 18 kit capacitors from X
and from each kept unit's bottom plate to those nodes put back the island charge as each unit
lifts the stack. Their sizes come from a minimax fit of DNL and INL over tt, ss_cold and ff_hot
together. The fit was first made on the charge model and then corrected twice on the
transistor levels (README, Array linearity).

16. Compensation fitted to a step that the circuit never makes
==============================================================

The first fit of the compensation ran on a charge model in which S1 rose at the first trial.
In the circuit S1 is high from the precharge on, since unit 1's top switch is closed from then.
The capacitor from X to S1 had been sized for a charge kick of about 20 fC that never came, and
the model put every upper-half transition 5 mV higher than the transistors did. The model now
holds S1 high from the precharge, a test checks that every step that the model's switch pattern
raises is one of its driven nodes, and the later fits were corrected on transistor levels.

17. DNL of +0.56 LSB at code 7 at ff_hot
========================================

With the compensation in place the transistor levels at tt and ff_hot still had their worst
DNL at codes 7 and 15 (+0.45 and +0.56 LSB at code 7). Transitions 8 and 16, which keep no unit,
sat 4 to 6 mV above their neighbours 7 and 15, which keep two and three units. Each kept unit's
bottom plate floats as its thick-oxide ground switch (6 um by 0.45 um) opens, and takes about
half of that switch's channel charge, a fixed negative charge per kept unit. Each ground switch
of units 1 to 5 now has a shorted half-size dummy on the plate, turned on by a local inverter
from the switch's own gate, so that the dummy's channel forms only as the switch's channel goes. The
DNL at code 7 fell to +0.28 LSB at tt with the same capacitors.

18. Operating point of the array bench failed after the step nodes were added
=============================================================================

With the step-node gates in the array, the array bench's operating point failed in gmin and
source stepping as before and then in ngspice's transient fallback too ("timestep too small",
every node NaN), so the bench printed no figure. Operating points of that bench were run with
parts of the new array removed: it failed without the dummies and without the compensation
capacitors, and converged with the step-node gates removed. The array alone, every control low,
converged through the fallback. The cause inside the gates was not found. Every floating island
of the open array has no DC path, and a 100 Gohm shunt on every node (``rshunt=1e11`` in both
configurations) gives it one: the operating point then converges directly in about 4 s, where
the failing fallback had taken over 2 minutes. The shunt draws at most 8 pA, under 2 % of the
0.5 nA that a floating node may leak. A shunt of 1e12 ohm still failed. The levels bench starts
each conversion cold (uic) and needs no operating point.

19. The check ran 30 minutes, and a faster truncation tolerance broke the levels bench
======================================================================================

The fresh-clone run of `.ci/run` on the step-node array took 1801 s on 8 cores, at the
30-minute aim. Three changes were tried. KLU in place of ngspice's default sparse solver gave
the same levels to six digits in three quarters of the time on the levels bench, and is kept.
ngspice tightens the truncation error tolerance trtol from 7 to 1 for the whole circuit when
XSPICE devices are present; ``set xtrtol=7`` in the levels bench ran five levels in 73 s
against 95 s, but in the next check the ss_cold run stopped at transition 18 with "timestep
too small" on vdd, and did so again alone, with or without KLU. It was removed. Giving the
converter's configuration every core beside the three levels runs (11 processes on 8 cores)
made each run slower than its share of the cores: a convert run took 18 minutes against 11,
and the check took 28 minutes. The job split went back to a core for each levels run and the
rest for the converter.

What did cut the time was the largest time step. The conversion and drift benches gave
``.tran`` only a print step of 0.1 ns, which ngspice also takes as the largest step, so a
convert run held 70000 time points of which 51000 were set by that limit. With a largest step
of 0.5 ns (convert, fast and drift at all four corners, against the check before): every
code the same, power within 0.003 uW, pedestals, trial levels, drift and tracking figures
within 0.01 mV (0.04 mV on one fast trial level), in 6.4 against 10.7 minutes for convert
and 2.1 against 7 for drift.

20. Offset sigma 4.21 mV at ff devices, 125 C and 1.08 V
=========================================================

The crossing runs put the comparator's offset sigma at 4.21 mV (16 seeds) with ff devices at
125 C and the lowest supply, input at 787.5 mV, against 4 mV; at the four corners it is at most
3.29 mV. Only the NMOS input pair works at that level, as in note 14. Twice the area of the
latch's cross-coupled devices (2 um2) gave 4.18 mV there, and with the latch's input pair also
doubled (16 um2) 3.73 mV, so the latch's input pair sets most of what the preamplifier's gain
does not divide away. That change is not carried through the corners and the whole converter
yet; the case is listed in signoff/pending as crossing_offset.

21. Cold starts of the extracted array stopped with "timestep too small"
========================================================================

The levels bench starts every forced conversion cold (uic) with the supply ramping up. On the
extracted array at ss_cold one of the 63 conversions of a run stopped with "timestep too small,
trouble with node vdd", a different one as the layout or the settings changed: at the corner of
the 10 ns supply ramp (9.66 ns), at the corner of a 20 ns ramp (18.6 ns), and mid-conversion
(441 ns and 816 ns), with KLU and with ngspice's own solver. Each case repeats when its
transition is run alone. A retry inside the deck does not help, since signoff voids a run that
printed any ngspice error. On the failing transitions, a smooth supply (exponential, 4 ns time
constant), a 5 ohm supply resistance, no decoupling capacitor, a largest step of 1 ns and a
relative tolerance of 1e-4 each ran through, with levels within 0.05 mV of one another. Over
whole ss_cold runs of all 63 transitions, the 5 ohm supply and the missing decoupling capacitor
each stopped once more; the smooth supply with a 1 ns largest step ran through (run "ss_cold
step 1n", `signoff sim`, 18 minutes against about 17 with 2 ns). The bench now has both. A
relative tolerance of 1e-4 would cost 70 % more time on the longest runs of the check.

22. The drawn array lost its linearity to island wiring
=======================================================

The first extracted array carried 80 to 110 fF of wiring on each top plate and 80 to 143 fF on
each bottom plate (about 15 fF of each between a unit's own plates), against the schematic's
estimates of 2 fF and 34 fF. At tt its levels gave
DNL 1.03 LSB at code 31, INL 1.13 LSB and a gain error of -3.0 %. Most of the wiring was in the
Metal3 bus between the row of switches and the capacitors: the island tracks had grounded
shields between them, lay far from the capacitors, and were 0.5 um wide. The islands now lie in
chain order next to one another (each track's neighbours are nodes that its switches join to
it), nearest the row, without shields, on 0.4 um tracks, which cut the wiring to ground by about
a third (table in the README, section 6). The charge model then reproduced the extracted levels
within 2.4 mV rms once it took the extracted couplings between islands as capacitors.

Refitting the MIM compensation on that model stalled at 0.44 LSB over the three corners: the MIM
moves by 10 % between them while the wiring it compensates does not. Part of the compensation is
therefore drawn as metal-finger capacitors (Metal3 to Metal5 over a Metal2 plate on the step
node), which do not follow the MIM corner; the model fit then reached 0.28 LSB at every corner.
The finger sizes are in layout/hutsar_array.tcl, and model/fit_compensation.py fits both kinds
together on the extracted netlist and the transistor levels.

23. The model's levels missed the transistors' by a third of an LSB
====================================================================

The model's 63 forced levels were compared with those of the levels bench on the extracted
array (the check's runs at tt, ss_cold and ff_hot, relative tolerance 1e-3), with the model's
parameters from its block decks at the same corner. The largest difference, in LSB at tt,
ss_cold and ff_hot:

- the capacitance matrix of the open array alone: 0.26, 0.25, 0.23;
- with the charge that each switch edge puts on its islands, taken with every island held by a
  source: 0.16, 0.15, 0.34. The chain nodes carry 10 to 15 fF, and as the reset opens, four
  switches open on each of them at once. Held nodes take half of each channel's charge, which
  left the model's chain nodes at -0.27 to -0.30 V, where the transistors' sat at -0.12 V (tt)
  and -0.06 V (ff_hot), held up by subthreshold conduction of the open switches. Each chain node
  then brought its wrong charge into the stack as it joined;
- with the subthreshold law for the open switches, scaled from their conductance with both sides
  at 0.2 V, also to ground: 0.18, 0.70, 1.51. To ground the two sides are not equal, and the
  conductance read there is not the channel's, so the law made the islands leak 10 to 30 nA;
- with that law between islands only, a conductance to ground, and the charges after the reset's
  release taken from the array itself with every island afloat (benches/model_release.sp):
  0.24, 0.19, 0.16. With the conductances read at 0 V in place of 0.2 V: 0.23, 0.24, 0.32.

The model keeps the last but one, with the switch-charge transient at the configuration's
relative tolerance of 1e-4. At 1e-3 the transient took half the time, but edge charges moved by
up to 0.6 fC at tt and 1.2 fC on an ff_hot sample, whose ramp DNL rose from 0.38 to 0.51 LSB.
The transient's later changes are in failure note 25.

`make model-levels` then compared the model with the levels bench in the converter's
configuration (relative tolerance 1e-4) at all four corners (run "model-levels aa79186"):
0.240, 0.194, 0.273 and 0.162 LSB at tt, ss_cold, ss_hot and ff_hot, and 0.271 LSB at ss_hot
again with the array deck of failure note 25 (run "model_levels ss_hot 4c775e3"). ss_hot misses
the 0.25 LSB that marks a model fault, and stands in signoff/pending. There and at tt the model lies 0.13 to 0.17 LSB above the transistors
on average, with 0.05 to 0.07 LSB rms about that mean, so most of the difference is an offset
common to all levels, which moves no DNL or INL. Taking the comparator's load as its charge over
X's swing from VREF to the level (a ramp) in place of its capacitance at balance gave 0.257,
0.147, 0.279 and 0.223 LSB, and was dropped.

24. Verilator unrolled the model into 41 MB of C++
==================================================

The first build of the model took 169 s, 162 of them compiling: Verilator unrolls every loop of
up to 64 passes, and the charge solver's nested loops over 26 nodes became 41 MB of C++. With
``--unroll-count 1`` the program is 0.8 MB of C++, builds in 11 s, runs the ramp in 1.1 s
instead of 1.5 s, and writes the same ramp to the last digit.

25. The switch-charge transient stalled on ss_cold samples
==========================================================

In the first check with the model (run "CI 31a6728", which took 31 minutes) one ss_cold sample
of the model bench stopped with "timestep too small" in the array deck's transient, always at
the output of the bottom1 driver, 2 to 3 ns after another set of switches closed. Over the 16
ss_cold samples, each change tried moved the stall to other samples: 1 ns control edges, a
largest step of 2 ns and then 1 ns, the transient ahead of the AC runs, more iterations a time
point, a 1 Gohm shunt, and the trapezoidal rule. Gear and the trapezoidal rule stall on different
samples, and on a sample that both ran through they gave the same edge charges to 0.1 fC
(0.04 fC rms). The model bench therefore runs the deck again with the trapezoidal rule when a
transient stops on its time step, and fails if that stops too; all 16 ss_cold samples then ran
through, one of them on the second run. The deck keeps 1 ns edges and a 1 ns largest step, and
reads the edge charges at 0 V only: at VREF as well they moved the model's largest difference
from the transistor levels by at most 0.008 LSB, at twice the time.

26. The check ran past the levels bench's time-out on a slower machine
=======================================================================

On a machine of the same kind that ran every bench 1.2 to 2.5 times slower than the one of
run "CI 4c775e3", `.ci/run` on a fresh clone of ac835a6 (run "CI ac835a6", 3198 s) ended with
hutsar_array SIGNOFF FAIL: the three levels runs were each stopped by their 30-minute
time-out after 40 of the 63 transitions, and array_dnl had no value. Each transition was formed
in a conversion of its own from a cold start, 894 clocks in all, and the time-out was only 1.4
times the run of 21.5 minutes on the faster machine. The decision bench took 9.8 minutes a
corner there, most of it in twenty operating points of the extracted array.

The levels bench now forms two transitions in each conversion: the odd code's at the last
trial and the even code's below it at the trial of its lowest set bit, since the two share
every decision up to that trial. The held input sits at the centre of the code between them.
The 32 conversions take 512 clocks. At tt the 63 levels moved by at most 0.006 LSB (0.08 mV,
0.004 LSB rms) from those of the old bench, and the run took 19.9 minutes against 34.3 minutes
beside it on the same machine. Every bench's time-out is now at least twice its longest run in
a check on the slower machine.

27. Offset sigma 4.22 mV at ff devices, 125 C and 1.08 V
========================================================

The crossing of note 20 gave 4.22 mV again (16 seeds, input at 787.5 mV), with the
preamplifier's gain at 3.5 there, because its NMOS pair sits 0.13 to 0.16 V from triode at the
top of the range on a 1.08 V supply. Runs on copies of the design with the kit's mismatch
switched off device by device (its mm_ok instance parameter) put about 2.4 mV on the
preamplifier and 2.5 mV on the latch, most of the latch's share on its cross-coupled pairs.
Larger devices alone did not follow: with the input pair at 16 um2 and the cross-coupled devices
at 4 um2 (4 um by 1 um) the crossing gave 4.19 mV, at 16 and 8 um2 4.40 mV, and at 32 and 4 um2
4.45 mV, each sample moving little from its value in the landed design. Capacitance on the
preamplifier's outputs, where the strobe kicks the latch's input gates, did help: 200 fF more on
each output gave 3.49 mV, and the latch's input pair at 64 um2 3.27 mV.

That 64 um2 pair was carried through the corners (3.27 mV at the crossing, at most 2.98 mV at
the four corners) and then failed the decision bench at ss_cold: at 0.6 V, 48 ns after the held
input stepped from 30 mV on one side to 1 mV on the other, the preamplifier's output still read
+7.1 mV where it should reach about -6 mV, so the comparator decided the old way. Its output
settles through the 82 kohm loads, and the larger gates slowed it from a time constant of 5.6 ns
to 11 ns. At that point the landed design left about 4 mV of the old decision, a 48 um2 pair
about 10 mV and the 64 um2 pair 13 mV. A larger latch is therefore bounded by the preamplifier's
recovery, and a faster recovery (lower loads at more current, or equalising its outputs before
each strobe) is not built.

The latch now has an input pair of 16 um2 (16 um by 1 um) and cross-coupled pairs of 2 um2 (4 um
by 0.5 um), the variant of note 20, which gave 3.73 mV at the crossing and decides right at that
ss_cold case, with 5.4 mV of the old decision left. Cross-coupled devices of 2 um by 1 um gave
4.41 mV with the same input pair. The crossing is kept as the row crossing_offset.

With this latch the six crossings gave at most 3.73 mV (run "crossings comparator 58fb70c"), but
the same setting of 1.08 V and 787.5 mV at ff devices, 125 C and wcs passives gave 4.07 mV. That
point was listed in signoff/pending, since a larger input pair slows the preamplifier's
recovery; note 30 took the latch's mismatch down another way and took it off the list.

28. Redrawn schematics changed every mismatch sample
====================================================

The track-and-hold, the preamplifier and the latch were redrawn as readable schematics with the
same devices, parameters and nets, and their netlists were compared as sets of device lines,
which were equal. xschem writes the devices in the order of the drawing, so the order changed,
and the kit draws each device's mismatch in netlist order under a fixed seed. Every mismatch
sample of the check after the redraw is therefore a new draw of the same circuit: the offset
sigma at the four corners moved from 2.94 to 2.98 mV to 2.57 to 2.80 mV, the row crossing_offset
from 3.73 to 2.98 mV, and the model's worst DNL from 0.389 to 0.386 LSB (runs "CI 58fb70c" and
"CI 9129b96"). No figure of a run without mismatch moved, but for the drift bench's, whose deck
changed. A sigma from 16 samples has a standard error of about 18 %, so both draws are read as
one result, and neither shows the crossing's aim of 3.2 mV met. The netlists are kept in the new
order; a netlist compare must hold the order too where fixed-seed figures are to stay
comparable.

29. Offset bench stopped on its input-charge transient at one crossing
======================================================================

At the crossing ss_cold_hv (slow devices, -40 C, 1.32 V, wcs passives) with the input at 500 mV,
sample 4 of the offset bench stopped with "timestep too small" on the supply node at 9.2 ns
(run "crossings offset 9129b96"). The bisection had already printed the offset (1.65 mV), so
the stop came in one of the two transients that read the input charge with the strobe held low.
signoff voids a run on any ngspice error, so that level has 15 samples at that crossing. The
four corners of the check are not affected in run "CI 9129b96". The cause was not found. With
the latch of note 30 the same 384 runs at the six crossings all ran through (run "crossings
latch", 2026-12-26), that case included; the case is no longer seen, but as its cause is not
known it is not counted as mended.

30. The latch held most of the offset at ff devices, 125 C and 1.08 V
======================================================================

At ff devices, wcs passives, 125 C and 1.08 V with the input at 787.5 mV the offset sigma was
3.21 mV (run "crossings offset 9129b96"), and 4.07 mV on the draw before note 28: the point had
no margin to the 4 mV of the offset row. Copies of the design with the kit's mismatch switched
off (mm_ok=0) on all devices but one group, 16 samples each at that point, gave 1.37 mV for the
latch's input pair, 2.38 mV for its NMOS cross-coupled pair, 0.76 mV for its PMOS pair, 0.12 mV
for its reset devices and 0.18 mV for its SR latch, 2.86 mV for the latch in quadrature, against
1.21 mV for the preamplifier's NMOS pair, 0.52 mV for its fold mirrors, 0.35 mV for its loads,
0.27 mV for the steering device, 0.15 mV for its PMOS pair and 0.13 mV for its bias, 1.40 mV
for the preamplifier. The sum in quadrature, 3.18 mV, is close to the whole. So the latch's own
offset was divided by far less than the preamplifier's DC gain of about 3 there: its input pair
alone came to the input at 1.37 mV where its 1.38 mV of threshold mismatch divided by 3 would
give 0.46 mV.

Variants of the latch at that point, each on the same draw as the landed design (16 samples):
cross-coupled NMOS pair at 4 um2 (8 um by 0.5 um) 2.68 mV; both cross-coupled pairs at 4 um2
2.58 mV; the same with the input pair at 16 um by 0.5 um in place of 16 um by 1 um 2.49 mV;
the input pair at 24 um by 1 um with the NMOS cross-coupled pair at 4 um2 2.46 mV; the input
pair at 32 um by 1 um alone 2.90 mV; both cross-coupled pairs at 4 um2 with the input pair at
8 um by 1 um 2.85 mV; the cross-coupled NMOS pair at 0.13 um length 5.12 mV. The
preamplifier's NMOS pair at 24 um by 0.5 um gave 4.17 mV and at 12 um by 1 um 3.00 mV, and both
added about 20 fF to the load on X, so it was left as it is.

The latch now has cross-coupled pairs of 4 um2 (8 um by 0.5 um in two fingers) and an input
pair of 16 um by 0.5 um (8 um2, W/L 32). The input pair's gate area is half of what it was, so
the preamplifier's outputs, whose recovery bounds the latch (note 27), carry less. At the four
corners the offset sigma is 1.79 to 2.71 mV and the row crossing_offset 2.34 mV (`signoff sim`
of the offset bench, 16 samples), and the decision time 1.25 to 1.80 ns against 1.29 to
1.88 ns (the decision bench with steps of at most 0.5 ns against 0.1 ns, which alone moves it
by about 5 ps). At the six crossings (run "crossings latch") the offset sigma is at most 2.75 mV at the
three levels and 2.05 to 2.49 mV at 1.08 V and 787.5 mV, where ff devices, wcs passives and
125 C give the 2.49 mV; the decision time is 1.33 to 1.62 ns.

31. The comparator pulled the held input 6.1 mV over a conversion at ff_hot
============================================================================

The drift bench loaded each track-and-hold copy with 30 fF in place of the comparator and read
the held input once, 1 us into the hold, so X never reached it; it gave 4.09 mV at ff_hot. Read
before each strobe of a real conversion at ff_hot (drift bench in whole conversions), the held
input moved by 6.10 mV with VIN held at 800 mV and by 6.04 mV at 793.75 mV, over the 6 mV of
the row hold_drift. With the track-and-hold and the comparator alone and X stepped through the
six all-ones trial levels, the movement was 6.14 mV, and 0.29 mV with 30 fF in place of the
comparator.

The cause was the preamplifier's NMOS input on the held input's side. At the first trial X is
400 mV below a held input of 800 mV, the pair is steered fully and its output, which also
carries the folded PMOS tail, falls to the tail node (0.26 V at ff_hot, 1.32 V). That device
then sits in triode with its whole channel formed. As X climbs towards the held input the tail
node rises by 0.34 V and the channel empties onto the 4 pF hold capacitor. A bench clamp that
kept the output above 0.6 V cut the movement to 1.3 mV. The same channel charge, drawn as the
tails come up one clock before the hold, left the track error after a full-scale step through
5 kohm at 1.17 to 1.98 mV (track bench with the comparator enabled as the sequencer enables it).

Variants, each with the track-and-hold, the comparator and X stepped as in a conversion: a
diode clamp between the two outputs 4.96 mV, since it does not hold up their common level;
catch devices (an NMOS from VDD to each output, its gate on the input that pulls that output
down) of 2, 3, 4 and 8 um at 0.13 um 3.47, 3.13, 2.91 and 2.52 mV at 800 mV; catches whose
gate follows the tail node through a PMOS level shift 1.0 to 4.2 mV, but where they caught
enough they cut the preamplifier's gain at ff devices, 1.08 V and 787.5 mV from 3.53 to 2.70.
A larger hold capacitor was not taken: scaled from the time constant of the 4 pF runs, 6 pF
would leave about 6 mV of track error after a full-scale step at ss_cold (an estimate, not
simulated).

The catches with a gate on X (4 um by 0.15 um) went through a whole check (run "CI 12b6e82"):
the held input moved by at most 2.72 mV at ff_hot, but the levels bench stopped with
"timestep too small" at ss_cold at transition 31, and the model's input capacitance at X,
read at balance, grew by 9 to 12 fF. The catch's overlap to its output is multiplied by the
preamplifier's gain there, which the transistors' levels, formed near balance from charge set
with the comparator off, do not see: the model's INL at tt rose from 0.49 to 0.58 LSB (the
stretch row missed) and its levels moved 0.297 LSB from the transistors' at ss_hot, against
0.271. Catches of 4 um at 0.13 um had stopped the decision bench at ss_cold on its time step.

The preamplifier now has MCN, which holds OUTN within about a threshold of INP, and MCP on
OUTP, both 4 um by 0.15 um with their gates on INP, the held input. MCP loads OUTP as MCN
loads OUTN, so the latch sees matched outputs, and where both conduct a little near balance
(ff devices, 1.08 V, 787.5 mV) their currents are alike, so they add no offset. X sees no new
gate: the comparator's load at X is as before (51 fF at balance at that crossing), and with
transition 31 at ss_cold the levels came within 0.003 mV of those without catches. With the
track-and-hold and the comparator alone, X stepped as an ideal conversion of each input, the
held input moves by at most 2.5 mV at ff_hot over inputs from 12.5 to 800 mV (6.1 mV before),
and by at most 2.2 mV at inputs up to 600 mV (3.2 mV before). Gain at balance moved by
under 1 % (3.53 to 3.49 at that crossing, the lowest). On the drift bench at ff_hot the held
input moves by at most 2.90 mV, most of it leakage in the case held near 0 V with VIN at
0.8 V (`signoff sim`, 2026-12-27). With the comparator enabled before the hold the track
error is 0.77, 1.01, 0.97 and 0.42 mV at tt, ss_cold, ss_hot and ff_hot, so the row
track_settling, which the specification does not set, is still listed at ss_cold.
