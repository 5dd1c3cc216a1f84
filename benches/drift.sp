Hutsar held input and generated level over whole conversions
* ------------------------------------------------------------------------------------------
* drift.sp    Hold drift in conversion and level drift
* ------------------------------------------------------------------------------------------

.include $ROOT/spice/hutsar_comp.spice
.include $ROOT/spice/hutsar_adc.spice

* ---- Supplies and reference ----------------------------------------------------------------
Vsupply  vdd_src  0        {vdd}
Rsupply  vdd_src  vdd      0.5
* The supply is decoupled on chip. Without it the operating point of the comparator's latch
* can fail to converge.
XCdec    vdd      0        cap_cmim w=50u l=50u m=1
Vref     vref_src 0        {vref}
Rref     vref_src vref     200

* ---- Clock and reset -----------------------------------------------------------------------
* Conversion k starts its cycle 0 at start_k. Two clock sources in series: the first stops low
* after the edge that starts cycle 15 of conversion 1, which is so held for 1 us after the
* hold; the second runs conversions 2 to 4 and stops low in cycle 15 of conversion 4, which
* then holds its six-unit stack.
.param tclk = 62.5n
.param start1 = {tclk}
.param start2 = {22*tclk}
.param start3 = {start2 + 16*tclk}
.param start4 = {start2 + 32*tclk}
Vclk1    clk_src  clk_mid  pulse(0 {vdd} 0 0.2n 0.2n {tclk/2 - 0.2n} {tclk} 17)
Vclk2    clk_mid  0        pulse(0 {vdd} {start2} 0.2n 0.2n {tclk/2 - 0.2n} {tclk} 48)
Rclk     clk_src  clk      50
Vrst     rst_src  0        pwl(0 0 {1.6*tclk} 0 {1.6*tclk + 0.2n} {vdd})
Rrst     rst_src  rst_n    1k

* ---- Input ---------------------------------------------------------------------------------
* Conversion 1 tracks 0 V from 0.8 V and sees the input go to 0.8 V 10 ns into its hold;
* conversion 2 tracks 0.8 V from there and holds it; conversion 3 holds 793.75 mV; conversion
* 4 tracks 0.8 V and sees the input go to 0 V 10 ns into its hold. The source resistance is
* the largest allowed (5 kohm).
Vin      vin_src  0        pwl(
+ 0                 0.8       {start1}          0.8       {start1 + 1n}     0
+ {start1 + 4*tclk + 10n} 0   {start1 + 4*tclk + 11n}     0.8
+ {start3}          0.8       {start3 + 1n}     0.79375   {start4}          0.79375
+ {start4 + 1n}     0.8       {start4 + 4*tclk + 10n}     0.8
+ {start4 + 4*tclk + 11n}     0 )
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
.csparam start1 = {start1}
.csparam start2 = {start2}
.csparam start3 = {start3}
.csparam start4 = {start4}
* Steps of at most 1 ns, as in the convert bench.
.tran 0.1n {start4 + 15*tclk + 1.02u} 0 1n

.control
set num_threads=1
save v(xadc.vh) v(xadc.x) v(vin_src)
run

* ---- Held input ----------------------------------------------------------------------------
* Each conversion's held input is read 5 ns into its hold, after the pedestal, and against it
* 1 ns before each of the six strobes. Conversions 1 and 4, whose input goes to the far rail,
* are also read 1 us after that first reading. Each input is read 0.5 ns before the hold to
* give its track error.
let failed = 0
let starts = vector(4)
let starts[0] = start1
let starts[1] = start2
let starts[2] = start3
let starts[3] = start4
let drift = vector(4)
let k = 0
foreach case low_far top below_top high_far
  let start = starts[k]
  let hold = start + 4*tclk
  let first = hold + 5n
  let held = -9
  meas tran held find v(xadc.vh) at=$&first
  if held < -8
    let failed = failed + 1
  end
  let worst = 0
  let j = 0
  repeat 7
    let read = start + (5 + 2*j)*tclk - 1n
    if j = 6
      let read = first + 1u
    end
    if j < 6 or k = 0 or k = 3
      let later = -9
      meas tran later find v(xadc.vh) at=$&read
      if later < -8
        let failed = failed + 1
      end
      let moved = abs(later - held)*1000
      if moved > worst
        let worst = moved
      end
    end
    let j = j + 1
  end
  let drift[k] = worst
  echo "hold_drift_{$case}_mv = $&worst"
  let before = hold - 0.5n
  let tracked = -9
  let input = -9
  meas tran tracked find v(xadc.vh) at=$&before
  meas tran input find v(vin_src) at=$&before
  if tracked < -8 or input < -8
    let failed = failed + 1
  end
  let miss = abs(tracked - input)*1000
  echo "track_error_{$case}_mv = $&miss"
  let k = k + 1
end
if failed = 0
  let worst = vecmax(drift)
  echo "hold_drift_mv = $&worst"
end

* ---- Level drift, six units stacked for 1 us -----------------------------------------------
* Conversion 4 keeps every bit. Its stack is read 10 ns after cycle 15 starts and 1 us later.
let begin = start4 + 15*tclk + 10n
let end = begin + 1u
let stack_begin = -9
let stack_end = -9
meas tran stack_begin find v(xadc.x) at=$&begin
meas tran stack_end find v(xadc.x) at=$&end
if stack_begin > -8 and stack_end > -8
  let level_drift = abs(stack_end - stack_begin)*1000
  let level_mv = stack_begin*1000
  echo "level_stacked_mv = $&level_mv"
  echo "level_drift_mv = $&level_drift"
end
.endc

.end
