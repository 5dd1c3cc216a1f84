# Hutsar

Hutsar is a 6-bit, 1 MS/s successive-approximation ADC for housekeeping in a power-management
chip on IHP SG13G2. It converts divided rails and a temperature-diode voltage from 0 to
VREF = 0.8 V (1 LSB = 12.5 mV) on a 1.08 to 1.32 V supply from -40 to 125 C. Its DAC is a
passive charge-redistribution array of seven equal 4 pF cap_cmim units, after "An Ultra
Low-Energy DAC for Successive Approximation ADCs" (Gopal and Shojaei Baghini, ISCAS 2010).
Unit 1 is precharged to VREF and its charge is halved down the chain, and each trial level is the
series stack of the units kept so far with the newest trial unit at the bottom. Six step nodes,
each driven from VREF while its unit is in the stack, return through small capacitors the charge
that the floating islands' parasitics take as the stack is lifted: MIM capacitors in the
schematic, which follow the MIM corner, and metal-finger capacitors drawn in the layout, which
follow the wiring. The array with its switches and drivers is drawn in Magic, common-centroid
with dummies, and every bench simulates its extracted netlist; the track-and-hold and the
comparator stay schematic. The sequencer is SystemVerilog running inside ngspice. A
real-number model of the analog blocks, whose parameters come from block simulations at each
corner and mismatch sample, runs under the same sequencer for the linearity that the check
cannot afford on transistors (section 10).

## 1. Block diagram

```
 VIN --(<= 5 kohm)--> [ hutsar_th ] --VH-----------------------+
                       TG, half-size dummies, 4 pF CH           |
                          ^ track                               v
 VREF --> [ hutsar_array ] --X--> [ hutsar_preamp ] ==> [ hutsar_latch ] --cmp--+
           7 x 4 pF, switches,     NMOS and PMOS pairs   StrongARM, SR latch     |
           drivers, step nodes          ^ en                 ^ strobe            |
           S1..S6, compensation         |                    |                   |
                ^ ctl[29:0]             |                    |                   |
 CLK, RST_N --> input buffers --> [ hutsar_seq (SystemVerilog in d_cosim) ] <---+
                                        --> D[5:0], EOC
```

## 2. Use

Two commands set up and use the converter on a fresh machine with the kit under PDK_ROOT:

| command | what it does |
|---|---|
| `make convert` | builds the netlists, the array's layout and the sequencer, then converts the five acceptance inputs at the typical corner and ends with a table of each input, its code, the code it should read, and the power |
| `make check` | builds everything, runs the measurement code's tests, runs `signoff run` on every configuration in signoff/ (both at once), then prints the core time of each bench and signoff/pending |

`make convert` ends with a table like the one below, which it printed in a fresh clone of commit
6eacbfa with an empty home folder (schematic comparator and track-and-hold, extracted array,
2026-12-26); the run "CI 58fb70c" gave the same codes and power at tt:

```
input (mV)  code  expected  error (LSB)
     31.25     2         2           +0
    206.25    16        16           +0
    406.25    32        32           +0
    593.75    47        47           +0
    768.75    62        61           +1
largest code error 1 LSB, power 37.2 uW
```

Both install numpy and pytest from PyPI where they are missing. `.ci/run` installs the rest
that the build needs and calls `make check`. The project needs the sign-off tool `signoff` on
PATH, with ngspice 45, xschem, Verilator, Magic and the IHP SG13G2 kit. The last line of `signoff run` is the verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on signoff/pending,
with its reason. These targets run outside CI, and their results are recorded in section 4:

| command | what it runs |
|---|---|
| `make levels` | the levels bench at all four corners (ss_hot through the converter's configuration, which has that corner) |
| `make crossings` | each block's shortest bench at the six crossings of the ranges in benches/crossings.toml, then the levels bench and a whole-converter run at the two worst of them |
| `make mismatch` | the levels bench at tt under seeds 1 to 4, and the whole converter at the five acceptance inputs under seeds 1 and 2 |
| `make transitions` | the whole converter at tt on the codes beside the array's three worst transitions |
| `make model-levels` | the model's 63 transition levels against the levels bench's, each from its own parameters, at all four corners (about 30 minutes on 4 cores with the earlier levels bench; not run in this release) |
| `make test` | the tests alone |
| `make layout` | the array's GDS from layout/hutsar_array.tcl, into build/layout/ (part of every build) |
| `make layout-png` | the picture of the layout in doc/, from that GDS |
| `make model` | the real-number model under the sequencer, as one Verilator program in build/model/ (part of every build) |

## 3. Ports

The converter is the subcircuit `hutsar_adc` in spice/hutsar_adc.spice.

| port | direction | function |
|---|---|---|
| VIN | in | input, 0 to VREF, source resistance at most 5 kohm |
| VREF | in | reference, 0.8 V |
| CLK | in | 16 MHz clock, 16 clocks a conversion |
| RST_N | in | asynchronous reset, low active |
| D5..D0 | out | code of the last conversion, loaded with EOC |
| EOC | out | high for the first cycle of each conversion, when D is loaded |
| VDD, VSS | supply | 1.08 to 1.32 V |

The input is tracked for four clocks (250 ns) onto the 4 pF hold capacitor. A source
resistance of up to 5 kohm settles a full-scale step within that window, so a channel
multiplexer can switch just before tracking starts. The acceptance bench uses exactly this
resistance.

## 4. Results

The rows of sections 4.1 to 4.5, 4.9 and 4.10 come from the run "CI 58fb70c": `.ci/run` in a
fresh clone of commit 58fb70c with the shared lock beside it, on 2026-12-26, 3628 s on 8 cores,
both configurations at once. hutsar_array ended SIGNOFF PASS (DRC, LVS, array_dnl and the
layout fault), hutsar SIGNOFF OPEN with only the rows listed in signoff/pending failing (the
sequencer's bench, reset test and flow, which are not built). Every bench that holds the array
simulated its extracted netlist (capacitance only); the track-and-hold and the comparator are
schematics, and the offset bench holds no array. The commit carries the latch of design failure
note 27, so every row that holds the comparator was simulated again. The fresh-clone run of
`.ci/run` on commit 6eacbfa, which differs from 58fb70c in documents and pending reasons alone,
with nothing beside it, is run "CI 6eacbfa alone" (section 7). Sections 4.7 and 4.8 are runs of
the schematic array from before it was drawn, and the lower table of section 4.6 a run with the
earlier latch, none of them repeated in this release.

### 4.1 Converter rows

The rows of signoff/hutsar.toml. A blank cell was not measured at that corner (the row names
fewer corners, or its bench is not built). Offset sigma is the worst of the three levels over 16
fixed-seed mismatch samples. The row crossing_offset is the same figure at ff devices, bcs
passives, 125 C and 1.08 V with the input at 787.5 mV, which the table shows under ff_hot. The
table was generated by tools/results_table.py from the run's report and pasted here; "from"
says whether the row's bench simulated the extracted array.

| row | limit | unit | tt | ss_cold | ss_hot | ff_hot | from | status |
|---|---|---|---|---|---|---|---|---|
| converts_tt | <= 1 | LSB | 1 |  |  |  | extracted array | met |
| code_centres | <= 1 | LSB | 1 | 0 | 1 | 1 | extracted array | met |
| offset_sigma | <= 4 | mV | 2.94 | 2.97 | 2.981 | 2.968 | schematic | met |
| decision_time | <= 10 | ns | 1.286 | 1.682 | 1.885 | 1.551 | extracted array | met |
| hold_drift | <= 6 | mV |  |  |  | 4.093 | extracted array | met |
| level_drift | <= 6 | mV |  |  |  | 0.8912 | extracted array | met |
| power | <= 60 | uW | 37.2 |  |  |  | extracted array | met |
| model_dnl | <= 0.5 | LSB | 0.3744 | 0.3731 | 0.3725 | 0.389 | extracted array | met |
| model_inl | <= 0.75 | LSB | 0.4914 | 0.4914 | 0.4146 | 0.4494 | extracted array | met |
| agreement | <= 1 | LSB | 1 | 0 | 1 | 1 | extracted array | met |
| sequencer_bench | <= 0 |  |  |  |  |  | not measured | pending |
| sequencer_reset | <= 0 |  |  |  |  |  | not measured | pending |
| flow_violations | <= 0 |  |  |  |  |  | not measured | pending |
| flow_setup_slack | >= 0 | ns |  |  |  |  | not measured | pending |
| flow_hold_slack | >= 0 | ns |  |  |  |  | not measured | pending |
| flow_derate | >= 5 | % |  |  |  |  | not measured | pending |
| model_inl_stretch | <= 0.5 | LSB | 0.4914 | 0.4914 | 0.4146 | 0.4494 | extracted array | met (stretch, printed only) |
| fast_convert | <= 1 | LSB | 1 |  |  |  | extracted array | met (stretch, printed only) |
| all_ones_levels | <= 3.125 | mV | 2.15 |  |  |  | extracted array | met |
| crossing_offset | <= 4 | mV |  |  |  | 3.734 | schematic | met |
| track_settling | <= 1 | mV | 0.0308 | 0.5811 | 0.1825 | 0.09961 | extracted array | met |

### 4.2 Array rows

The array's own configuration, signoff/hutsar_array.toml, holds the row array_dnl on the levels
bench, judged on the extracted layout.

| row | limit | unit | tt | ss_cold | ss_hot | ff_hot | from | status |
|---|---|---|---|---|---|---|---|---|
| array_dnl | <= 0.5 | LSB | 0.2922 | 0.2966 |  | 0.3339 | extracted array | met |

### 4.3 Array linearity by corner

The levels bench (benches/levels.sp) forms the 63 code transitions through the real sequencer
with forced decisions, two in each conversion: the odd code's transition at the last trial and
the transition of the even code below it at the trial of its lowest set bit, since the two
conversions share every decision up to there. It reads X at the end of the cycle that forms each
trial stack. The comparator loads X with its other input held at the centre of the code between
the two transitions for the whole conversion. The post script tools/measure.py gives DNL over
codes 1 to 62 and INL against the line through the first and last transitions; absolute INL is
against the ideal transitions at m LSB. The tt, ss_cold and ff_hot rows come from the run "CI
58fb70c" (extracted array, relative tolerance 1e-3). ss_hot is not a corner of the array's
configuration; its row comes from the run "levels ss_hot 96ec22d": the bench of one conversion a
transition on the extracted array through the converter's configuration (relative tolerance
1e-4), by `signoff sim`, 2026-12-25, with the earlier latch, not run again in this release. At tt
the two benches gave levels within 0.006 LSB of each other side by side, and the latch's change
moved no level by more than 0.004 LSB (runs "levels tt one a conversion", "levels tt two a
conversion" and "levels tt changed latch", `signoff sim`, 2026-12-26, 34.3, 19.9 and 23.1
minutes).

| corner | DNL min (LSB) | DNL max (LSB) | INL min (LSB) | INL max (LSB) | absolute INL (LSB) | gain error (%) | missing codes |
|---|---|---|---|---|---|---|---|
| tt | -0.292 | +0.277 | -0.352 | +0.272 | 0.399 | -0.41 | 0 |
| ss_cold | -0.284 | +0.297 | -0.363 | +0.231 | 0.441 | -0.43 | 0 |
| ss_hot | -0.271 | +0.250 | -0.376 | +0.209 | 0.527 | -0.60 | 0 |
| ff_hot | -0.300 | +0.334 | -0.365 | +0.258 | 0.433 | -0.31 | 0 |

No code is missing. The DNL is within the row's 0.5 LSB everywhere and within the plan's budget
of 0.3 LSB at tt and ss_cold, but 0.33 LSB at ff_hot misses that budget; the INL is within the
budget of 0.5 LSB at every corner. The all-ones trial levels at tt are 402.15, 600.08, 699.49,
749.17, 773.98 and 786.13 mV (array bench), within 2.15 mV of 400 to 787.5 mV against the own
row's 3.125 mV.

### 4.4 Codes and power by corner

From the same run, the five acceptance inputs at the centres of codes 2, 16, 32, 47 and 61,
driven through 5 kohm with a full-scale step just before each track:

| corner | codes | power (uW) | held input pedestal (mV) | its change over the five inputs (mV) |
|---|---|---|---|---|
| tt | 2 16 32 47 62 | 37.2 | 3.39 | 2.14 |
| ss_cold | 2 16 32 47 61 | 24.9 | 2.91 | 2.27 |
| ss_hot | 2 16 32 47 62 | 27.4 | 3.16 | 2.49 |
| ff_hot | 2 16 32 48 62 | 57.0 | 5.54 | 2.17 |

Every code is within the 1 LSB of the code-centre rows, and ss_cold reads all five exactly. The
input at the centre of code 61 reads one code high at three corners. It lies 6.25 mV below the
next transition, and two offsets of the same sign add up to about that: the held input sits 1.3
to 3.4 mV above VIN at tt (the track-and-hold pedestal), and the upper transitions lie low by the
array's gain error. The input-dependent part of the pedestal, about 2.2 mV over the five inputs,
counts against the linearity budget's 2 mV and is printed by the convert bench as
held_pedestal_span_mv. The power at tt is 37.2 uW, against 36.4 uW with the earlier latch (run
"CI 4c775e3"): the latch's larger input and cross-coupled pairs draw more charge at each
decision. The power row holds at tt alone; at ff_hot the converter draws 57.0 uW.

### 4.5 Trial levels of the code-61 input

From the same run at tt (bench convert): the six trial levels of X for the code-61 input, and
each trial unit just before and after it joins the stack.

| trial | level (mV) | nominal (mV) | unit before (mV) | unit after (mV) |
|---|---|---|---|---|
| 1 | 402.13 | 400 | 402.51 | 402.15 |
| 2 | 599.90 | 600 | 200.50 | 206.86 |
| 3 | 699.29 | 700 | 99.57 | 103.42 |
| 4 | 748.96 | 750 | 48.94 | 51.22 |
| 5 | 773.77 | 775 | 23.75 | 27.30 |
| 6 | 785.91 | 787.5 | 11.67 | 15.79 |

### 4.6 Crossings of the ranges

The four corners leave out crossings that the specification's ranges allow. benches/crossings.toml
adds six of them to the converter's configuration. `make crossings` ran each block's shortest
bench once at each (run "crossings blocks", `signoff sim` on the benches of release 4c775e3,
2026-12-25): the array bench for the array, the drift bench for the track-and-hold, the offset
bench (16 fixed seeds at each of its three levels) for the preamplifier and the decision bench
for the latch. After the latch was changed (design failure note 27), the offset and decision
benches ran again at the six crossings (run "crossings comparator 58fb70c", `signoff sim
benches/crossings.toml offset decision`, 2026-12-26), and their columns below come from that run.
The drift and array columns come from the earlier run. Those benches never strobe the latch,
which sits behind the preamplifier, so the change does not reach them. Figures from the
schematic comparator and track-and-hold, with the extracted array.

| crossing | devices, temperature, supply, passives | offset sigma (mV), worst level | decision time (ns) | hold drift (mV) | level drift (mV) | track error (mV) | all-ones error (mV) |
|---|---|---|---|---|---|---|---|
| ss_cold_hv | ss, -40 C, 1.32 V, wcs | 3.03 at 12.5 mV | 1.39 | 0.009 | 0.088 | 0.070 | 2.14 |
| ff_hot_lv | ff, 125 C, 1.08 V, bcs | 3.73 at 787.5 mV | 1.61 | 3.82 | 0.119 | 0.085 | 3.57 |
| tt_cold | tt, -40 C, 1.2 V, typical | 3.04 at 12.5 mV | 1.31 | 0.018 | 0.147 | 0.034 | 3.29 |
| tt_hot | tt, 125 C, 1.2 V, typical | 2.96 at 787.5 mV | 1.60 | 1.61 | 1.56 | 0.054 | 1.50 |
| ss_cold_bcs | ss, -40 C, 1.08 V, bcs | 3.04 at 12.5 mV | 1.62 | 0.011 | 0.237 | 0.138 | 6.17 |
| ff_hot_wcs | ff, 125 C, 1.32 V, wcs | 2.98 at 787.5 mV | 1.71 | 3.42 | 1.67 | 0.126 | 1.10 |
| limit | | 4 | 10 | 6 | 6 | 1 | 3.125 at tt |

Every block works at every crossing, and the offset is within 4 mV at each. The case that the
earlier latch missed, ff devices at 125 C and 1.08 V with the input at 787.5 mV, gives 3.73 mV
against 4.21 mV before. It is the row crossing_offset of the converter's configuration, which the
check runs at ff_hot with the supply at 1.08 V, and which misses the aim of 3.2 mV (20 % of
margin). The same run also took that row's setting (1.08 V, input at 787.5 mV) to the
process, temperature and passives of each crossing. At ff devices, 125 C and wcs passives it gave
4.07 mV, over the 4 mV. That point is listed in signoff/pending (offset_ff_wcs_low_supply) and
is not mended in this release (design failure note 27). The others gave 2.60 to 3.20 mV. The
all-ones error is the all_ones_levels row's figure, whose limit holds at tt alone; away from tt
the all-ones stack carries the array's gain error, which the levels bench below weighs as DNL and
INL.

The two crossings with the least margin in the earlier run, ff_hot_lv (offset, hold drift) and
ss_cold_bcs (the largest all-ones error, decision time and track error), then got the levels
bench and one whole-converter run (run "crossings worst", 2026-12-25, with the earlier latch
and the levels bench of one conversion a transition, neither run again since):

| crossing | DNL min (LSB) | DNL max (LSB) | INL min (LSB) | INL max (LSB) | absolute INL (LSB) | gain error (%) | missing codes | codes of the five inputs | power (uW) |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot_lv | -0.239 | +0.389 | -0.268 | +0.273 | 0.409 | -0.67 | 0 | 2 16 32 48 62 | 33.6 |
| ss_cold_bcs | -0.268 | +0.384 | -0.167 | +0.299 | 0.590 | -0.91 | 0 | 2 16 32 47 62 | 25.2 |

The levels bench ran through the converter's configuration (relative tolerance 1e-4). No code is
missing, the DNL is within the 0.5 LSB of array_dnl, and every code within the 1 LSB of the
code-centre rows. The DNL of +0.39 LSB at both crossings is over the plan's budget of 0.3 LSB for
the array, which the four corners meet: the compensation was fitted at tt, ss_cold with wcs
passives and ff_hot with bcs passives, and these crossings put the other passives, or the other
supply, against the same transistors.

### 4.7 Mismatch

`make mismatch` ran the levels bench at tt under seeds 1 to 4, and the whole converter at the
five acceptance inputs under seeds 1 and 2, each beside its nominal run (run "mismatch",
2026-12-25, schematic). The seeds are signoff's fixed sample numbers.

Levels bench at tt (hutsar_array configuration, relative tolerance 1e-3):

| sample | DNL min (LSB) | DNL max (LSB) | INL min (LSB) | INL max (LSB) | absolute INL (LSB) | gain error (%) | missing codes |
|---|---|---|---|---|---|---|---|
| nominal | -0.256 | +0.219 | -0.180 | +0.255 | 0.389 | -0.55 | 0 |
| seed 1 | -0.255 | +0.214 | -0.186 | +0.254 | 0.375 | -0.53 | 0 |
| seed 2 | -0.258 | +0.219 | -0.180 | +0.259 | 0.390 | -0.55 | 0 |
| seed 3 | -0.255 | +0.216 | -0.175 | +0.254 | 0.381 | -0.54 | 0 |
| seed 4 | -0.253 | +0.214 | -0.181 | +0.254 | 0.373 | -0.52 | 0 |

The worst are DNL 0.258 and INL 0.259 LSB, both under seed 2. No level moved by more than
0.21 mV (0.017 LSB) from its nominal value under any seed. The kit's MIM capacitors vary by 1 %
over the square root of their area in um2 (its mismatch library), under 0.02 % for a unit.

Whole converter at the five acceptance inputs, tt:

| sample | codes | code error (LSB) | power (uW) | held input pedestal (mV) |
|---|---|---|---|---|
| nominal | 2 16 32 48 62 | 1 | 34.5 | 3.53 |
| seed 1 | 2 16 33 48 62 | 1 | 36.2 | 3.50 |
| seed 2 | 2 16 32 47 61 | 0 | 34.8 | 3.52 |

The worst code error is 1 LSB (nominal and seed 1), within the 1 LSB of the code-centre rows.

### 4.8 Codes beside the worst transitions

The levels bench at tt puts the array's three largest INL errors at transitions 21 (+0.255 LSB),
8 (+0.251) and 9 (+0.250). `make transitions` converted the centres of the codes on both sides
of them, 7, 8, 9, 20 and 21, through the whole converter at tt with 5 kohm of source resistance
(benches/transitions.sp, run "transitions", 2026-12-25, schematic): they read 7, 8, 9, 20 and 21,
no code error.

### 4.9 Planted faults

Each planted fault is a patch in tests/faults/ whose first lines say that it is a deliberate test
bug; `signoff run` applies it to a copy of the project and checks that a passing item fails.

| fault | configuration | slip | caught by |
|---|---|---|---|
| compensation_wrong_step | hutsar | X's largest compensation capacitor labelled to step node S2 in place of S1 in the schematic, which the layout follows | row all_ones_levels (array bench, tt, extracted array): 96.5 mV against 3.125 mV, with trial levels 2 to 6 about 96 mV high |
| compensation_wrong_size | hutsar | X's compensation capacitor to step node S2 drawn at a side of 3.47 um (18.6 fF) in place of 11.08 um (185.8 fF) in the schematic, which the layout follows | row model_dnl (model bench, every corner and sample, parameters from the copy's extracted array): 1.89 to 2.23 LSB over all 64 runs against 0.5 LSB |
| layout_wrong_island | hutsar_array | every pair's top-plate down-wire named after the unit of its column's lower pair, so that six units' upper pairs join their mirror unit's top plate | LVS of hutsar_array |

In the run "CI 58fb70c" the three faults checks passed (the converter's two in 1299 s together,
the layout's in 5 s), with the figures above from the faulty copies: 96.5 mV for the wrong step
node, and 1.89 to 2.23 LSB of model DNL over the 64 runs for the wrong size. The converter's
faults ran in the last nine minutes beside the start of run "CI 6eacbfa alone" and a `make
convert`, which stretched their time. The fault in the logic that
the specification asks for is not built yet and stands in signoff/pending.

### 4.10 Model

The model rows at every corner, each the worst of 16 fixed-seed mismatch samples, with the
model's parameters from its block decks at that corner and sample (section 10), and the codes of
the agree bench, which converts the five acceptance inputs on transistors (extracted array) and in
the model from its own parameters, without mismatch.

| corner | model DNL (LSB) | model INL (LSB) | transistor codes | model codes |
|---|---|---|---|---|
| tt | 0.374 | 0.491 | 2 16 32 47 62 | 2 16 32 47 61 |
| ss_cold | 0.373 | 0.491 | 2 16 32 47 61 | 2 16 32 47 61 |
| ss_hot | 0.373 | 0.415 | 2 16 32 47 62 | 2 16 32 47 61 |
| ff_hot | 0.389 | 0.449 | 2 16 32 48 62 | 2 16 32 47 62 |

The model's DNL and INL lie within the rows' 0.5 and 0.75 LSB everywhere, and its INL within
the stretch row's 0.5 LSB. In the model the five inputs convert to their own codes at tt, ss_cold
and ss_hot, and at ff_hot the code-61 input reads 62. On transistors the code-61 input reads 62
at three corners and the code-47 input 48 at ff_hot (section 4.4). No code differs by more than
1 LSB between the two. One ss_cold sample's array deck stopped on its time step and ran again with the
trapezoidal rule (failure note 25).

The comparison below was made before the latch changed and before the levels bench took its
held input at the centre of the code between two transitions (the model's forced levels now do
the same), and was not made again in this release.

The model's 63 forced levels were compared with the levels bench's on transistors (extracted
array, relative tolerance 1e-4), each from its own parameters at the same corner without
mismatch, by `make model-levels` on the tree of commit aa79186 (run "model-levels aa79186",
2026-12-25, about 30 minutes a corner on 4 cores). The largest differences, model less
transistors:

| corner | largest difference (LSB) | at transition | mean difference (LSB) | rms about the mean (LSB) |
|---|---|---|---|---|
| tt | 0.240 | 23 | +0.128 | 0.071 |
| ss_cold | 0.194 | 17 | +0.081 | 0.067 |
| ss_hot | 0.273 | 31 | +0.165 | 0.052 |
| ff_hot | 0.162 | 32 | +0.022 | 0.085 |

ss_hot misses the 0.25 LSB beyond which a difference is a model fault to mend, and stands in
signoff/pending; most of it is an offset common to all levels, which moves no DNL or INL
(failure note 23). Commit 4c775e3 then changed the array deck (edge charges at 0 V only, 1 ns
edges, failure note 25). Against the same transistor levels, the model's levels with those
changes gave largest differences of 0.243, 0.186, 0.273 and 0.155 LSB (model bench's
characterisation alone by `signoff sim`, without mismatch, 2026-12-25, with a largest step of
5 ns in the array deck's transient where 4c775e3 has 1 ns, which moved no level by more than
0.005 LSB). On 4c775e3 the bench model_levels ran again at ss_hot alone (run "model_levels
ss_hot 4c775e3", `signoff sim`, 2026-12-25): 0.271 LSB at transition 31, a mean of +0.161 and
0.051 LSB rms about it. The other three corners were not run again on 4c775e3.

## 5. Array linearity

### 5.1 Compensation

A trial lifts every floating island of the stack (X, and each kept unit's bottom plate with the
chain node and the top plate below it), and an island's parasitic takes its charge through all
the units below it. The loss is the product of the island's voltage change and the number of
units beneath, both set by the bits, so it is quadratic in the code, and the lift boost of the
first release (a fixed charge per kept unit) left codes 7, 15, 31 and 47 missing (design failure
note 15). Step node S_w rises from 0 to VREF as unit w's top switch closes and falls as its
bypass or the reset closes, so that every edge falls in the make phase of the drivers, after the
old paths have opened; the raw bypass control holds S_w high in between. Capacitors from X and
from the bottom plates B1 to B5 to the step nodes put the lost charge back. A bottom plate floats
only while its unit is kept, so its capacitors act in the upper codes alone. Each ground switch
of units 1 to 5 has a half-size shorted dummy against the channel charge that it leaves on a
kept unit's plate (design failure note 17). C1 is smaller than the other units, so that the
first share, with X's load and compensation on it, still gives VREF/2.

The compensation comes in two kinds. MIM capacitors (cells/gen_array.py, in the schematic)
follow the MIM corner, which moves them by 10 % between ss_cold and ff_hot. Metal-finger
capacitors (layout/hutsar_array.tcl, drawn in the layout alone, since no device of the kit stands
for them) follow the wiring and the junctions that they compensate, which the MIM corner does not
move (design failure note 22). The sizes in fF follow; they add 702 fF of MIM and 465 fF of
fingers. C1 is four quarters of 23.04 um (3.20 pF), the other units four of 25.79 um (4.01 pF).

| island | S1 | S2 | S3 | S4 | S5 | S6 |
|---|---|---|---|---|---|---|
| X | 336.15 MIM, 45.5 fingers | 185.82 MIM | 93.22 MIM, 1.6 fingers | 43.41 MIM, 10.0 fingers | 17.96 MIM | 14.6 fingers |
| B1 |  | 161.5 fingers | 78.9 fingers | 31.0 fingers | 2.17 MIM, 18.9 fingers | 2.44 MIM |
| B2 |  |  | 31.7 fingers | 17.0 fingers | 10.6 fingers |  |
| B3 |  |  |  | 13.3 fingers | 14.9 fingers | 5.9 fingers |
| B4 |  |  |  |  | 9.7 fingers | 7.46 MIM |
| B5 |  |  |  |  |  | 13.85 MIM |

### 5.2 Sizing and its record

The sizes were first fitted on the charge model (model/array_levels.py, ideal switches, island
parasitics from an AC run of the open array at each corner), by a minimax of DNL, INL and half of
the absolute INL over tt, ss_cold with wcs passives and ff_hot with bcs passives together. That
model reproduces the transistor levels of the landed array within about 1 mV rms, but it holds no
switch charge injection and no dependence of the comparator's input charge on its other input,
so the later sizes were corrected on the transistor levels themselves: model/fit_compensation.py
takes the levels of the present design at the three corners, uses the model only for how each
level moves with each capacitor, and takes a minimax step within a trust region. The design runs
of the levels bench behind the table below ran at a relative tolerance of 1e-4, split over
parallel ngspice processes by a driver that is not part of the project (DNL min / max, INL min /
max, LSB):

| design run | array | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| before | as landed, lift boost | -1.98 / +0.72, -0.14 / +1.92 | -2.04 / +0.75, -0.22 / +1.92 | -1.74 / +0.68, -0.09 / +1.70 |
| 1 | step nodes, sizes from the model | -0.33 / +0.45, -0.46 / +0.32 | -0.31 / +0.40, -0.55 / +0.24 | -0.35 / +0.56, -0.42 / +0.43 |
| 2 | run 1 with the ground-switch dummies | -0.29 / +0.28, -0.49 / +0.30 | -0.25 / +0.28, -0.60 / +0.23 | -0.24 / +0.31, -0.46 / +0.35 |
| 3 | sizes corrected on the levels of run 2 | -0.25 / +0.24, -0.22 / +0.27 | -0.25 / +0.25, -0.29 / +0.20 | -0.23 / +0.28, -0.28 / +0.26 |
| 4 | corrected on run 3, all-ones levels and C1 in the fit | -0.26 / +0.22, -0.18 / +0.26 | -0.25 / +0.24, -0.25 / +0.21 | -0.24 / +0.27, -0.25 / +0.26 |
| 5 | drawn, extracted, with the sizes of run 4 | -0.40 / +1.03, -0.24 / +1.13 | stopped (failure note 21) | -0.40 / +1.21, -0.29 / +1.33 |
| 6 | islands' bus reordered, metal fingers, sizes from the model on the extraction | -0.28 / +0.31, -0.50 / +0.18 | -0.28 / +0.35, -0.49 / +0.14 | -0.27 / +0.31, -0.62 / +0.22 |
| 7 | corrected on the levels of run 6 | -0.26 / +0.26, -0.25 / +0.29 | -0.23 / +0.24, -0.26 / +0.23 | -0.28 / +0.26, -0.29 / +0.30 |
| 8 | corrected on the levels of run 7, the all-ones levels weighted 2.5 times | see section 4.3 | see section 4.3 | see section 4.3 |

Runs 1 to 4 are of the schematic, with the wire loads that it estimated; runs 5 to 8 of the
extracted layout (`signoff sim signoff/hutsar_array.toml levels`, relative tolerance 1e-3, runs
"levels extracted 5" to "levels extracted 8", 2026-12-25). Run 5's islands carried two to three
times the schematic's parasitics (section 6), which the sizes of run 4 could not cover. The fit
of runs 6 to 8 takes both kinds of capacitor and C1 (model/fit_compensation.py with the extracted
netlist). Run 7 met the DNL budget everywhere but put the first all-ones level 3.79 mV high on
the array bench, over the all_ones_levels row's 3.125 mV, so run 8 weighs those levels more. Run 8
is the array of this release; the plan's DNL budget of 0.3 LSB is missed by it at ff_hot (section
4.3), where the row's 0.5 LSB is met.

## 6. Layout

layout/hutsar_array.tcl draws the array, its switches, drivers, step-node gates and compensation
in Magic, with the kit's own device generators for every MOS and cap_cmim; make builds the GDS
into build/layout/, which is never committed. The picture below (doc/hutsar_array_layout.png,
written from that GDS by tools/layout_png.py through `make layout-png`) shows the array on top,
the strip of compensation capacitors under it, the Metal3 bus, and the row of switches and
drivers at the bottom.

![Layout of hutsar_array](doc/hutsar_array_layout.png)

The capacitors are quarters, since the generator stops at 30 um a side. The core is 4 rows by 7
columns: rows 0 and 1 of column c hold unit c + 1, rows 2 and 3 hold unit 7 - c, so that every
unit's centroid is the core's centre. A ring of 26 dummy quarters, both plates on VSS, surrounds
it. The two quarters of a pair are strapped across the row gap, and each pair comes down on
Metal4 in the gaps between columns. The row below is 80 tiles of 16 um height that abut: a driver
beside the switch that it drives, grouped unit by unit along the chain. Each tile's VSS rail
carries a continuous substrate tie and its VDD rail an n tap, so no N+ area lies more than 8 um
from a tie (LU.b), and the wide plates keep at least 1.2 um from other metal on their layer. Every pin rises on
Metal2 from the row, or falls on Metal4 from the capacitors, to its own Metal3 track, and each
track runs only between the stubs that it joins. The floating islands' tracks lie in chain
order, so that a track's neighbours are nodes that its switches join to it.

The block is 375.8 um by 265.3 um, 99,704 um2 (signoff's figure hutsar_array.area_um2). In the
run "CI 4c775e3" the kit's KLayout DRC deck found no error in it and LVS (Magic and netgen,
through signoff) matched it to the schematic.
The islands' wiring, as estimated in the schematic before the array was drawn and as extracted
(capacitance only, build/extracted/hutsar_array.spice of this release, by tools/island_table.py)
follows. "To ground" holds VSS, VDD and the control lines; the step nodes' column holds the
metal fingers, which are compensation by design; a unit's own top-to-bottom coupling, about
15 to 25 fF, adds to the unit and is left out.

| island | schematic estimate (fF) | extracted to ground (fF) | to step nodes and VREF (fF) | to other islands (fF) |
|---|---|---|---|---|
| X | 5.5 | 36.2 | 75.6 | 16.9 |
| T1 | 2.5 | 39.5 | 4.8 | 21.8 |
| T2 | 1.9 | 34.6 | 0.9 | 23.6 |
| T3 | 1.9 | 30.2 | 0.9 | 21.9 |
| T4 | 1.9 | 30.0 | 0.9 | 19.0 |
| T5 | 1.9 | 32.0 | 1.0 | 21.5 |
| T6 | 1.9 | 34.1 | 1.1 | 20.5 |
| T7 | 2.5 | 48.3 | 13.6 | 17.4 |
| B1 | 33.7 | 66.3 | 302.5 | 14.2 |
| B2 | 32.1 | 60.9 | 57.4 | 16.6 |
| B3 | 31.5 | 60.6 | 31.9 | 16.5 |
| B4 | 31.5 | 57.2 | 10.5 | 12.0 |
| B5 | 31.0 | 53.0 | 2.1 | 12.7 |
| B6 | 30.4 | 46.2 | 1.4 | 15.6 |
| N1 | 1.1 | 12.9 | 0.6 | 21.9 |
| N2 | 1.1 | 12.0 | 0.5 | 21.8 |
| N3 | 1.1 | 10.9 | 0.5 | 20.9 |
| N4 | 1.1 | 10.3 | 0.4 | 18.8 |
| N5 | 1.1 | 6.5 | 0.8 | 11.2 |

The top plates carry 15 to 20 times the estimate and the bottom plates about twice, most of it
in the bus and the down-wires; the compensation was refitted on these figures (section 5).

## 7. Run time

The run "CI 58fb70c" took 3628 s (60.5 minutes) on 8 cores, build and tests included. The
converter's configuration ran 5 processes and the array's 3, one a core. The array's three
levels runs took 23.1 to 23.9 minutes each against their time-out of 60 minutes. The converter's
rows took 2288 s and its two planted faults 1299 s after them, the last nine minutes of which ran
beside the start of run "CI 6eacbfa alone" and a `make convert`; no row's run overlapped those.
The core time of each bench, as `make check` prints it, beside the same check of release ac835a6
on the same machine (run "CI ac835a6", 3198 s, 2026-12-26), which ran 6 and 3 processes:

| configuration | bench | runs | core-minutes | minutes a run | core-minutes in "CI ac835a6" | minutes a run there |
|---|---|---|---|---|---|---|
| hutsar | agree | 4 | 40.8 | 10.20 | 42.4 | 10.59 |
| hutsar | array | 1 | 4.6 | 4.57 | 4.9 | 4.94 |
| hutsar | convert | 4 | 44.1 | 11.03 | 52.7 | 13.18 |
| hutsar | decision | 4 | 18.3 | 4.59 | 37.1 | 9.28 |
| hutsar | drift | 4 | 12.7 | 3.16 | 12.7 | 3.17 |
| hutsar | fast | 1 | 9.0 | 8.96 | 9.3 | 9.32 |
| hutsar | model | 64 | 37.2 | 0.58 | 44.4 | 0.69 |
| hutsar | offset | 208 | 20.1 | 0.10 | 25.6 | 0.13 |
| hutsar_array | levels | 3 | 70.4 | 23.48 | 89.1 | 29.69 |
| all | | 290 | 257.2 | | 318.3 | |

The total is 19.2 % below that of run "CI ac835a6", short of a fifth. That run's levels runs
were stopped by their 30-minute time-out after 40 of 63 transitions (design failure note 26), so
its 89.1 core-minutes count them short: side by side at tt the earlier bench took 34.3 minutes
where the present one took 19.9, and at that ratio its three runs would have come to about 121
core-minutes and its check to about 350, against which the present check is 26 % less. The
savings are in three benches. The levels bench forms two transitions in each conversion, 512
clocks in place of 894. The decision bench sets its overdrive about X in the run of each case,
where a first run read X, and the offset bench strobes at 8 ns in place of 20 ns, with every
offset the same to the printed digit. The other benches did the same work and ran up to 16 %
shorter with one process a core in place of nine processes on eight. The offset bench's 16 more
runs are the new row crossing_offset.

This machine ran the benches of run "CI ac835a6" 1.6 to 2.5 times longer than the one of run
"CI 4c775e3" (180.9 core-minutes, 1698 s), which is why its levels runs outgrew their time-out.
Every bench's time-out is now at least twice its longest run here (signoff/hutsar.toml and
signoff/hutsar_array.toml). The planted faults took 46.6 core-minutes more (42.5 of them the 64
model runs of compensation_wrong_size), so the whole check is about 304 core-minutes: a 2-core
machine as fast as this one would need about two and a half hours, more than the two hours that
a check may take. That is listed in signoff/pending (check_two_cores). The model bench and its
fault, and the agree bench, whose transistor half repeats the convert deck, are the largest costs
left.

The fresh-clone run of `.ci/run` on commit 6eacbfa with nothing beside it (run "CI 6eacbfa
alone", 2026-12-26) took 3487 s and ended the same way, lock not applicable, hutsar_array
SIGNOFF PASS and hutsar SIGNOFF OPEN with only the listed rows, every one of the 230 figures of
both configurations equal to run "CI 58fb70c" and the same faults caught (in 974 s). Its first
nine minutes ran beside the faults of run "CI 58fb70c" and a `make convert`, so its core time
reads higher: agree 40.3, array 4.1, convert 55.4, decision 18.7, drift 11.8, fast 8.8, model
39.7, offset 21.7 and levels 79.9 core-minutes, 280.5 in all, the convert and levels runs 13.9
and 26.6 minutes each.

The earlier history: the first check with the model (run "CI 31a6728") took 1860 s, 31 minutes,
and failed on one ss_cold sample of the model bench (failure note 25). The check first took 30
minutes before the model; a largest time step of 0.5 ns in the conversion and drift benches and
the KLU solver brought it down, and a looser truncation tolerance and far more processes than
cores were tried and dropped (failure note 19).

## 8. Layout rule exception

The specification asks for a script of the project's own that measures two kit rules (LU.b, and
the spacing beside wide Metal1 to Metal5 and TopMetal2 lines). `signoff` runs the kit's DRC deck,
which holds both, so the project writes no second checker for them. The array's layout script
places the substrate ties and the wide-line spacing by construction against those two rules
(section 6), and the deck is what checks them.

## 9. Files

The project's folders hold the following.

| path | contents |
|---|---|
| cells/ | leaf schematics (xschem), typed out by the generators beside them (gen_th.py, gen_array.py, comparator_cells.py, with kit_sheet.py) |
| spice/ | comparator and converter levels, hand-written |
| layout/ | the array's layout script for Magic (hutsar_array.tcl) |
| rtl/ | sequencer and its cosim wrapper |
| benches/ | ngspice decks; crossings.toml, the configuration of the crossing runs |
| model/ | the real-number model and its testbench (hutsar_model.sv, hutsar_model_tb.sv), the model bench (model_bench.py), the array's levels from the model for the sizing (array_levels.py), and the minimax sizing of the compensation (fit_compensation.py) |
| tools/ | measurement code (measure.py: DNL, INL and code errors from transcripts), convert_table.py (the table of `make convert`), bench_times.py, results_table.py, levels_table.py and island_table.py (the tables above), layout_png.py (the layout's picture) |
| tests/ | tests of the measurement code, of the model bench's arithmetic and of the model's levels; their inputs in tests/cases/, with the scripts that wrote the levels transcripts and the variants of the convert transcript; the planted faults in tests/faults/ |
| signoff/ | sign-off configurations of the converter and of the array, the copies of the locked limits, and the pending list |
| doc/ | design review table, design failure notes, and the layout's picture (written by tools/layout_png.py) |

## 10. Model

model/hutsar_model.sv is a real-number model of the analog blocks with their own ports: ctl[29:0],
track, en and strobe in, vin and vref as reals, cmp out. model/hutsar_model_tb.sv runs it under
the real sequencer, rtl/hutsar_seq.sv, and Verilator builds both into one program
(build/model/hutsar_model, `make model`). The array is a nodal capacitance matrix over its 19
islands, VREF and the six step nodes. Closed switches join islands into groups; a group that
holds ground, VREF or a step node takes its voltage, and every other group keeps its charge, so
that its voltage solves C u = q. Each control edge is two such solves, as the drivers make it:
the switches whose control fell open first, then those whose control rose close, with the step
nodes as their gates set them. Each edge adds the charge that the opening or closing switch
puts on its islands, between the open switches the subthreshold law moves charge, and the
track-and-hold holds its input plus the pedestal. The comparator decides 2 ns after the strobe
rises, with its offset at that level, and loads X with its input capacitance at the held input.

The parameters come from the blocks at the run's corner and mismatch sample, through the
configuration's header and netlists, the array's being its extraction. model/model_bench.py
runs four decks and writes the parameter file in the run's folder.

| deck | block | gives |
|---|---|---|
| benches/model_array.sp | array, every island held by a source | the charge of each switch edge, from a transient of four sets of switches at 0 V (each node on one switch of its set), then the capacitance matrix and the open-switch conductances from 19 AC runs at 1 MHz with the islands at 0.2 V |
| benches/model_release.sp | array, islands afloat | the charge on each island after the reset opens, which the chain nodes of a few fF cannot take as a held node would (failure note 23) |
| benches/model_comp.sp | comparator | offset by bisection at 12.5, 500 and 787.5 mV, and the input capacitance at INN at 12.5, 400 and 787.5 mV |
| benches/model_th.sp | track-and-hold | pedestal at 0, 0.4 and 0.8 V |

The model bench then converts a ramp from -1 to 65 LSB at 16 points per LSB and prints the
linearity through tools/measure.py (rows model_dnl, model_inl and model_inl_stretch, 16 samples
at every corner). The agree bench converts the five acceptance inputs on transistors (the
convert deck) and in the model from its own parameters, and prints the largest code difference
(row agreement). A model run took 22 s on average in the run "CI 4c775e3". Where the array
deck's transient stops on its time step, as Gear integration does now and then at ss_cold, the
bench runs the deck again with the trapezoidal rule (failure note 25).
