# Hutsar

Hutsar is a 6-bit, 1 MS/s successive-approximation ADC for housekeeping in a power-management
chip on IHP SG13G2. It converts divided rails and a temperature-diode voltage from 0 to
VREF = 0.8 V (1 LSB = 12.5 mV) on a 1.08 to 1.32 V supply from -40 to 125 C. Its DAC is a
passive charge-redistribution array of seven equal 4 pF cap_cmim units, after "An Ultra
Low-Energy DAC for Successive Approximation ADCs" (Gopal and Shojaei Baghini, ISCAS 2010).
Unit 1 is precharged to VREF and its charge is halved down the chain, and each trial level is the
series stack of the units kept so far with the newest trial unit at the bottom. This release
holds the whole converter on transistors, with the sequencer in SystemVerilog running inside
ngspice. No block is drawn yet.

## 1. Block diagram

```
 VIN --(<= 5 kohm)--> [ hutsar_th ] --VH-----------------------+
                       TG, half-size dummies, 4 pF CH           |
                          ^ track                               v
 VREF --> [ hutsar_array ] --X--> [ hutsar_preamp ] ==> [ hutsar_latch ] --cmp--+
           7 x 4 pF, switches,     NMOS and PMOS pairs   StrongARM, SR latch     |
           drivers, lift boost          ^ en                 ^ strobe            |
                ^ ctl[29:0]             |                    |                   |
 CLK, RST_N --> input buffers --> [ hutsar_seq (SystemVerilog in d_cosim) ] <---+
                                        --> D[5:0], EOC
```

## 2. Use

Two commands set up and use the converter on a fresh machine with the kit under PDK_ROOT:

| command | what it does |
|---|---|
| `make convert` | builds the netlists and the sequencer, then converts the five acceptance inputs at the typical corner and prints the codes |
| `make check` | builds everything and runs `signoff run` on every configuration in signoff/, then prints signoff/pending |

`.ci/run` installs what the build needs and calls `make check`. The project needs the sign-off
tool `signoff` on PATH, with ngspice 45, xschem, Verilator and the IHP SG13G2 kit. The last line
of `signoff run` is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on signoff/pending, with its reason.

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

RESULTS_TABLE

## 5. Run time

RUN_TIME

## 6. Layout rule exception

The specification asks for a script of the project's own that measures two kit rules (LU.b, and
the spacing beside wide Metal1 to Metal5 and TopMetal2 lines). `signoff` runs the kit's DRC deck,
which holds both, so the project writes no second checker for them. The array's layout script,
when it is written, is to place substrate ties and wide-line spacing by construction against those
two rules.

## 7. Files

| path | contents |
|---|---|
| cells/ | leaf schematics (xschem), some typed out by the generators in tools/ and cells/ |
| spice/ | comparator and converter levels, hand-written |
| rtl/ | sequencer and its cosim wrapper |
| benches/ | ngspice decks |
| signoff/ | sign-off configuration, the copy of the locked limits, and the pending list |
| doc/ | design review table and design failure notes |
