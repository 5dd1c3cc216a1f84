Hutsar array trial levels of the 63 code transitions, forced decisions
* ------------------------------------------------------------------------------------------
* levels.sp    Array trial levels of forced code transitions
* ------------------------------------------------------------------------------------------

.include $ROOT/build/hutsar_preamp.spice
.include $ROOT/build/hutsar_latch.spice
.include $ROOT/spice/hutsar_comp.spice

.param tclk = 62.5n
.param lsb = {vref/64}
.param code = 1
.param lowest = 1
.param highest = 63

* ---- Forced decisions ----------------------------------------------------------------------
* Trial i keeps bit 5-i of the odd code, so the last trial forms the code's own transition and
* the trial of the lowest set bit of the even code below it forms that one's: the two
* conversions share every decision up to it.
.param b5 = {floor(code/32)}
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b0 = {code - 2*floor(code/2)}

* ---- Supplies and reference ----------------------------------------------------------------
* The supply rises exponentially, with no corner at which a cold start can stall (failure
* note 21).
Vsupply  vdd_src  0        exp(0 {vdd} 0 4n 1 1)
Rsupply  vdd_src  vdd      0.5
XCdec    vdd      0        cap_cmim w=50u l=50u m=1
Vref     vref_src 0        pwl(0 0 10n {vref})
Rref     vref_src vref     200

* ---- Clock, reset and decisions -----------------------------------------------------------
* Cycle c of the conversion starts (c + 1) clocks in, and bit 5-i is taken at the edge that
* ends cycle 5+2i.
Vclk     clk_src  0        pulse(0 {vdd} 0 0.2n 0.2n {tclk/2 - 0.2n} {tclk})
Rclk     clk_src  clk      50
Vrst     rst_src  0        pwl(0 0 {1.6*tclk} 0 {1.6*tclk + 0.2n} {vdd})
Rrst     rst_src  rst_n    1k
Vcmp     cmp_src  0        pwl(0 0
+ {6.5*tclk}  0  {6.5*tclk + 0.2n}  {b5*vdd}  {8.5*tclk}  {b5*vdd}  {8.5*tclk + 0.2n}  {b4*vdd}
+ {10.5*tclk} {b4*vdd} {10.5*tclk + 0.2n} {b3*vdd} {12.5*tclk} {b3*vdd} {12.5*tclk + 0.2n} {b2*vdd}
+ {14.5*tclk} {b2*vdd} {14.5*tclk + 0.2n} {b1*vdd} {16.5*tclk} {b1*vdd} {16.5*tclk + 0.2n} {b0*vdd})
Rcmp     cmp_src  cmp      1k

* ---- Held input ----------------------------------------------------------------------------
* The comparator's other input sits at the centre of the code between the two transitions for
* the whole conversion, as in a real conversion of that input, since X's charge is set at the
* precharge with that input already applied.
Vinp     inp_src  0        {(code - 0.5)*lsb}
Rinp     inp_src  inp      5k
XCinp    inp      0        cap_cmim w=51.6u l=51.6u m=1

* ---- Array, comparator and sequencer -------------------------------------------------------
Xarray   vref x ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 ctl9 ctl10 ctl11 ctl12 ctl13 ctl14
+ ctl15 ctl16 ctl17 ctl18 ctl19 ctl20 ctl21 ctl22 ctl23 ctl24 ctl25 ctl26 ctl27 ctl28 ctl29 vdd 0
+ hutsar_array
Xcomp    inp      x        strobe   en       q        vdd      0        hutsar_comp
XCq      q        0        cparasitic C=5f

Ain      [cmp rst_n clk] [dcmp drst dclk] seq_in
Aseq [dcmp drst dclk] [den dd5 dd4 dd3 dd2 dd1 dd0 deoc dtrack dstrobe dctl29 dctl28 dctl27
+ dctl26 dctl25 dctl24 dctl23 dctl22 dctl21 dctl20 dctl19 dctl18 dctl17 dctl16 dctl15 dctl14
+ dctl13 dctl12 dctl11 dctl10 dctl9 dctl8 dctl7 dctl6 dctl5 dctl4 dctl3 dctl2 dctl1 dctl0] seq
Aout [den dstrobe dctl29 dctl28 dctl27 dctl26 dctl25 dctl24 dctl23 dctl22 dctl21 dctl20 dctl19
+ dctl18 dctl17 dctl16 dctl15 dctl14 dctl13 dctl12 dctl11 dctl10 dctl9 dctl8 dctl7 dctl6 dctl5
+ dctl4 dctl3 dctl2 dctl1 dctl0] [en strobe ctl29 ctl28 ctl27 ctl26 ctl25 ctl24 ctl23 ctl22
+ ctl21 ctl20 ctl19 ctl18 ctl17 ctl16 ctl15 ctl14 ctl13 ctl12 ctl11 ctl10 ctl9 ctl8 ctl7 ctl6
+ ctl5 ctl4 ctl3 ctl2 ctl1 ctl0] seq_out

.model seq_in  adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
.model seq_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)
.model seq     d_cosim    (simulation="$ROOT/build/hutsar_seq.so" delay=1n)

.csparam tclk = {tclk}
.csparam lowest = {lowest}
.csparam highest = {highest}

.control
set num_threads=1
save v(x)

* ---- One forced conversion per odd code ----------------------------------------------------
* Each run starts cold (uic) with the supplies ramping up inside the reset cycle, which costs
* less than an operating point of the whole array and latch. A run reads the transition of
* its odd code at the last trial and that of the even code below it at the trial of its lowest
* set bit, so 32 conversions form all 63 levels.
let done = 0
let code = 2*floor(lowest/2) + 1
while code le highest + 1
  alterparam code = $&code
  reset

  let even = code - 1
  let trial = 5
  let rest = even
  while (rest > 0) & (rest - 2*floor(rest/2) = 0)
    let trial = trial - 1
    let rest = rest/2
  end
  let at_even = (6 + 2*trial)*tclk - 1n
  let at_odd = 16*tclk - 1n
  let stop = at_odd + 1n
  * The largest step is 1 ns: with 2 ns, single conversions of the extracted array at ss_cold
  * stopped with "timestep too small" (failure note 21).
  tran 2n $&stop 0 1n uic

  if (even ge lowest) & (even ge 1)
    meas tran level find v(x) at=$&at_even
    let level_mv = level*1000
    echo "level{$&even}_mv = $&level_mv"
    let done = done + 1
  end
  if code le highest
    meas tran level find v(x) at=$&at_odd
    let level_mv = level*1000
    echo "level{$&code}_mv = $&level_mv"
    let done = done + 1
  end
  destroy all
  let code = code + 2
end
echo "levels_done = $&done"
.endc
.end
