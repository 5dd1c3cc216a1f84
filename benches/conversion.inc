* ------------------------------------------------------------------------------------------
* conversion.inc    Conversions of the whole converter, one input each
* ------------------------------------------------------------------------------------------

* The deck that includes this sets tclk and nconv, the number of conversions, and drives
* vin_src (V) with source Vin: conversion k tracks from t0 + (k-1)*tc to th + (k-1)*tc. The
* input of each conversion is read from vin_src while it is tracked, and its code is compared
* by the bench's script with the code whose range holds that input.

.include $ROOT/spice/hutsar_comp.spice
.include $ROOT/spice/hutsar_adc.spice

* ---- Supplies and reference ----------------------------------------------------------------
* VREF comes from an off-block reference through 200 ohm with no decoupling, so the
* precharge draws its whole charge through the source resistance.
Vsupply  vdd_src  0        {vdd}
Rsupply  vdd_src  vdd      0.5
* The supply is decoupled on chip. Without it the operating point of the comparator's latch
* can fail to converge.
XCdec    vdd      0        cap_cmim w=50u l=50u m=1
Vref     vref_src 0        {vref}
Rref     vref_src vref     200

* ---- Clock and reset -----------------------------------------------------------------------
Vclk     clk_src  0        pulse(0 {vdd} 0 0.2n 0.2n {tclk/2 - 0.2n} {tclk})
Rclk     clk_src  clk      50
Vrst     rst_src  0        pwl(0 0 {1.6*tclk} 0 {1.6*tclk + 0.2n} {vdd})
Rrst     rst_src  rst_n    1k

* ---- Input ---------------------------------------------------------------------------------
* The deck's Vin steps to each input when tracking starts. The source resistance is the largest
* allowed (5 kohm).
.param t0 = {tclk}
.param tc = {16*tclk}
.param th = {t0 + 4*tclk + 10n}
Rin      vin_src  vin      5k

* ---- Converter -----------------------------------------------------------------------------
Xadc     vin vref clk rst_n d5 d4 d3 d2 d1 d0 eoc vdd 0 hutsar_adc
Cd5      d5       0        10f
Cd4      d4       0        10f
Cd3      d3       0        10f
Cd2      d2       0        10f
Cd1      d1       0        10f
Cd0      d0       0        10f
Ceoc     eoc      0        10f

.csparam tclk = {tclk}
.csparam nconv = {nconv}
* Steps of at most 1 ns: at the default of one print step (0.1 ns) the five conversions took
* 70000 time points, and 0.5 ns moved every code-centre figure at every corner by under 0.01 mV
* in half the time (failure note 19). 1 ns against 0.5 ns (`signoff sim` of convert at tt and
* ss_cold, 2026-12-26): the same codes, power within 0.002 uW, held inputs and trial levels
* within 0.009 mV; one conversion at tt took 6074 time points against 7040, 11 % less time.
* Most points fall in the 2 ns after each clock edge, which no step limit sets.
.tran 0.1n {t0 + nconv*tc + 2*tclk} 0 1n

.control
set num_threads=1
save v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xadc.x) v(xadc.vh) v(vin_src) v(vdd) v(vdd_src) v(vref_src) i(vsupply) i(vref)
+ v(xadc.xarray.t1) v(xadc.xarray.t2) v(xadc.xarray.t3) v(xadc.xarray.t4) v(xadc.xarray.t5)
+ v(xadc.xarray.t6) v(xadc.xarray.b1) v(xadc.xarray.b2) v(xadc.xarray.b3) v(xadc.xarray.b4)
+ v(xadc.xarray.b5) v(xadc.xarray.b6)
run

* ---- Codes ---------------------------------------------------------------------------------
* A conversion's code is read in the cycle after its end of conversion edge, its input half
* a clock before tracking ends, and the held input 1.5 clocks after. conversions is printed
* last, so that a cut transcript shows.
let tc = 16*tclk
let pedestals = vector(nconv)
let n = 0
repeat $&nconv
  let t = tclk + (n + 1)*tc + 0.5*tclk
  meas tran level5 find v(d5) at=$&t
  meas tran level4 find v(d4) at=$&t
  meas tran level3 find v(d3) at=$&t
  meas tran level2 find v(d2) at=$&t
  meas tran level1 find v(d1) at=$&t
  meas tran level0 find v(d0) at=$&t
  meas tran supply find v(vdd) at=$&t
  let code = 32*(level5 gt supply/2) + 16*(level4 gt supply/2) + 8*(level3 gt supply/2)
  let code = code + 4*(level2 gt supply/2) + 2*(level1 gt supply/2) + (level0 gt supply/2)
  let index = n + 1
  echo "code$&index = $&code"
  let held_at = (16*n + 6.5)*tclk
  let input_at = (16*n + 4.5)*tclk
  meas tran held find v(xadc.vh) at=$&held_at
  meas tran input find v(vin_src) at=$&input_at
  let input_mv = input*1000
  echo "input{$&index}_mv = $&input_mv"
  let held_error = (held - input)*1000
  echo "held{$&index}_error_mv = $&held_error"
  let pedestals[n] = held_error
  let n = n + 1
end

* The part of the pedestal that moves with the input is a linearity error; the rest is offset.
let pedestal_span = vecmax(pedestals) - vecmin(pedestals)
let pedestal_worst = vecmax(abs(pedestals))
echo "held_pedestal_mv = $&pedestal_worst"
echo "held_pedestal_span_mv = $&pedestal_span"
echo "conversions = $&nconv"

* ---- Power over the third conversion -------------------------------------------------------
let start = tclk + 2*tc
let stop = tclk + 3*tc
meas tran supply_charge integ i(vsupply) from=$&start to=$&stop
meas tran reference_charge integ i(vref) from=$&start to=$&stop
meas tran supply_mean avg v(vdd_src) from=$&start to=$&stop
meas tran reference_mean avg v(vref_src) from=$&start to=$&stop
let power = -(supply_charge*supply_mean + reference_charge*reference_mean)/tc*1e6
echo "power_uw = $&power"

* ---- Trial levels and units of the last conversion ----------------------------------------
* X is read at the end of each hold cycle 5+2k, and trial unit k+1 at the end of the
* cycle before it joins the stack (3+2k) and of the cycle that forms the stack (4+2k).
let begin = tclk + (nconv - 1)*tc
let k = 0
repeat 6
  let index = k + 1
  let t = begin + (6 + 2*k)*tclk - 2n
  meas tran trial find v(xadc.x) at=$&t
  let trial_mv = trial*1000
  echo "last_trial{$&index}_mv = $&trial_mv"
  let before = begin + (4 + 2*k)*tclk - 2n
  let after = begin + (5 + 2*k)*tclk - 2n
  meas tran top_before find v(xadc.xarray.t$&index) at=$&before
  meas tran top_after find v(xadc.xarray.t$&index) at=$&after
  meas tran bottom_before find v(xadc.xarray.b$&index) at=$&before
  meas tran bottom_after find v(xadc.xarray.b$&index) at=$&after
  let unit_before = (top_before - bottom_before)*1000
  let unit_after = (top_after - bottom_after)*1000
  echo "unit{$&index}_before_mv = $&unit_before"
  echo "unit{$&index}_after_mv = $&unit_after"
  let k = k + 1
end
.endc
