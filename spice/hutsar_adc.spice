* ------------------------------------------------------------------------------------------
* hutsar_adc.spice    Hutsar converter top level
* ------------------------------------------------------------------------------------------

.subckt hutsar_adc VIN VREF CLK RST_N D5 D4 D3 D2 D1 D0 EOC VDD VSS

* ---- Clock and reset input buffers -------------------------------------------------------
* Two inverters each, so the sequencer sees a clean edge whatever the pad's slope.
XMclk1n  clk_b   CLK     VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XMclk1p  clk_b   CLK     VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1
XMclk2n  clk_in  clk_b   VSS VSS sg13_lv_nmos w=2u   l=0.13u ng=2
XMclk2p  clk_in  clk_b   VDD VDD sg13_lv_pmos w=4u   l=0.13u ng=2
XMrst1n  rst_b   RST_N   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMrst1p  rst_b   RST_N   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XMrst2n  rst_in  rst_b   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMrst2p  rst_in  rst_b   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XCclk    clk_in  VSS     cparasitic C=10f
XCrst    rst_in  VSS     cparasitic C=5f

* ---- Analog blocks -----------------------------------------------------------------------
Xth      VIN     VH      track   VDD VSS hutsar_th
Xcomp    VH      X       strobe  en  cmp VDD VSS hutsar_comp
Xarray VREF X ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 ctl9 ctl10 ctl11 ctl12 ctl13
+ ctl14 ctl15 ctl16 ctl17 ctl18 ctl19 ctl20 ctl21 ctl22 ctl23 ctl24 ctl25 ctl26 ctl27 ctl28
+ ctl29 VDD VSS hutsar_array

* ---- Sequencer ---------------------------------------------------------------------------
* The bridges are the sequencer's pins; every block buffers its own controls.
Ain      [cmp rst_in clk_in] [dcmp drst dclk] seq_in
Aseq [dcmp drst dclk] [den dd5 dd4 dd3 dd2 dd1 dd0 deoc dtrack dstrobe dctl29 dctl28 dctl27
+ dctl26 dctl25 dctl24 dctl23 dctl22 dctl21 dctl20 dctl19 dctl18 dctl17 dctl16 dctl15 dctl14
+ dctl13 dctl12 dctl11 dctl10 dctl9 dctl8 dctl7 dctl6 dctl5 dctl4 dctl3 dctl2 dctl1 dctl0] seq
Aout [den dd5 dd4 dd3 dd2 dd1 dd0 deoc dtrack dstrobe dctl29 dctl28 dctl27 dctl26 dctl25
+ dctl24 dctl23 dctl22 dctl21 dctl20 dctl19 dctl18 dctl17 dctl16 dctl15 dctl14 dctl13 dctl12
+ dctl11 dctl10 dctl9 dctl8 dctl7 dctl6 dctl5 dctl4 dctl3 dctl2 dctl1 dctl0] [en D5 D4 D3 D2
+ D1 D0 EOC track strobe ctl29 ctl28 ctl27 ctl26 ctl25 ctl24 ctl23 ctl22 ctl21 ctl20 ctl19
+ ctl18 ctl17 ctl16 ctl15 ctl14 ctl13 ctl12 ctl11 ctl10 ctl9 ctl8 ctl7 ctl6 ctl5 ctl4 ctl3
+ ctl2 ctl1 ctl0] seq_out

.model seq_in  adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
.model seq_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)
.model seq     d_cosim    (simulation="$ROOT/build/hutsar_seq.so" delay=1n)

.ends hutsar_adc
