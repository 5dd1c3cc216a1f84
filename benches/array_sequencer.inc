* ------------------------------------------------------------------------------------------
* array_sequencer.inc    Array driven by the sequencer, loaded by the comparator
* ------------------------------------------------------------------------------------------

* Included by the array and drift benches, which drive vref, clk, rst_n and cmp. The
* sequencer runs in d_cosim, and X carries the comparator's input as its load.

.include $ROOT/spice/hutsar_comp.spice

Xarray   vref x ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 ctl9 ctl10 ctl11 ctl12 ctl13 ctl14
+ ctl15 ctl16 ctl17 ctl18 ctl19 ctl20 ctl21 ctl22 ctl23 ctl24 ctl25 ctl26 ctl27 ctl28 ctl29 vdd 0
+ hutsar_array
* The comparator loads X, never strobed. Its input charge depends on the other input, which
* sits at the code-61 input, as in the conversion whose first trials are all kept.
Vinp     inp_top  0        {vref*61.5/64}
Xcomp    inp_top  x        0        vdd      cmp_open vdd 0 hutsar_comp

Ain      [cmp rst_n clk] [dcmp drst dclk] seq_in
Aseq [dcmp drst dclk] [den dd5 dd4 dd3 dd2 dd1 dd0 deoc dtrack dstrobe dctl29 dctl28 dctl27
+ dctl26 dctl25 dctl24 dctl23 dctl22 dctl21 dctl20 dctl19 dctl18 dctl17 dctl16 dctl15 dctl14
+ dctl13 dctl12 dctl11 dctl10 dctl9 dctl8 dctl7 dctl6 dctl5 dctl4 dctl3 dctl2 dctl1 dctl0] seq
Aout [dctl29 dctl28 dctl27 dctl26 dctl25 dctl24 dctl23 dctl22 dctl21 dctl20 dctl19 dctl18
+ dctl17 dctl16 dctl15 dctl14 dctl13 dctl12 dctl11 dctl10 dctl9 dctl8 dctl7 dctl6 dctl5 dctl4
+ dctl3 dctl2 dctl1 dctl0] [ctl29 ctl28 ctl27 ctl26 ctl25 ctl24 ctl23 ctl22 ctl21 ctl20 ctl19
+ ctl18 ctl17 ctl16 ctl15 ctl14 ctl13 ctl12 ctl11 ctl10 ctl9 ctl8 ctl7 ctl6 ctl5 ctl4 ctl3 ctl2
+ ctl1 ctl0] seq_out

.model seq_in  adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
.model seq_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)
.model seq     d_cosim    (simulation="$ROOT/build/hutsar_seq.so" delay=1n)
