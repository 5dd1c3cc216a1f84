Hutsar held input drift, tracking, pedestal and generated level drift
* ------------------------------------------------------------------------------------------
* drift.sp    Hold drift, track settling, pedestal and level drift
* ------------------------------------------------------------------------------------------

* ---- Supply --------------------------------------------------------------------------------
Vsupply  vdd_src  0        {vdd}
Rsupply  vdd_src  vdd      0.5
* The supply is decoupled on chip. Without it the operating point of the comparator's latch
* can fail to converge.
XCdec    vdd      0        cap_cmim w=50u l=50u m=1

* ==== Track-and-hold ========================================================================

* ---- Timing ----------------------------------------------------------------------------------
* Hold 0 (100 to 1150 ns) and hold 1 (1400 to 2450 ns) each last 1 us after their input
* step. Every level track is 250 ns and ends at 2700 ns + n*430 ns. Before level n > 0, the
* far rail is tracked for 150 ns and held for 15 ns.
Vtrack   track_src 0       pwl(
+ 0        {vdd}    100n     {vdd}    100.2n   0        1150n    0        1150.2n  {vdd}
+ 1400n    {vdd}    1400.2n  0        2450n    0        2450.2n  {vdd}    2700n    {vdd}
+ 2700.2n  0        2715n    0        2715.2n  {vdd}    2865n    {vdd}    2865.2n  0
+ 2880n    0        2880.2n  {vdd}    3130n    {vdd}    3130.2n  0        3145n    0
+ 3145.2n  {vdd}    3295n    {vdd}    3295.2n  0        3310n    0        3310.2n  {vdd}
+ 3560n    {vdd}    3560.2n  0        3575n    0        3575.2n  {vdd}    3725n    {vdd}
+ 3725.2n  0        3740n    0        3740.2n  {vdd}    3990n    {vdd}    3990.2n  0
+ 4005n    0        4005.2n  {vdd}    4155n    {vdd}    4155.2n  0        4170n    0
+ 4170.2n  {vdd}    4420n    {vdd}    4420.2n  0        4435n    0        4435.2n  {vdd}
+ 4585n    {vdd}    4585.2n  0        4600n    0        4600.2n  {vdd}    4850n    {vdd}
+ 4850.2n  0 )
Rtrack   track_src track   100

* ---- Input -----------------------------------------------------------------------------------
* The input steps to the far rail 10 ns into holds 0 and 1, and moves to each level 5 ns
* before its track starts. Levels up to 0.5 V are reached from 0.8 V and the higher ones from
* 0 V, so that each is reached across the weaker half of the switch.
Vin      vin_src  0        pwl(
+ 0        0        110n     0        111n     0.8      1410n    0.8      1411n    0
+ 2445n    0        2446n    0.0125   2710n    0.0125   2711n    0.8      2875n    0.8
+ 2876n    0.2      3140n    0.2      3141n    0.8      3305n    0.8      3306n    0.4
+ 3570n    0.4      3571n    0.8      3735n    0.8      3736n    0.5      4000n    0.5
+ 4001n    0        4165n    0        4166n    0.6      4430n    0.6      4431n    0
+ 4595n    0        4596n    0.7875 )
Rin      vin_src  vin      5k

* ---- Track-and-hold and its load ----------------------------------------------------------
* The comparator's positive input (preamplifier gate pairs) is taken as 30 fF.
Xth      vin      vh       track    vdd      0        hutsar_th
XCinp    vh       0        cparasitic C=30f

* ==== Array =================================================================================

* ---- Reference, clock and decisions --------------------------------------------------------
* One conversion keeps every bit. The clock stops low after its 17th pulse, which starts
* cycle 15, so the six-unit stack of the last trial is then held for the rest of the run.
.param tclk = 62.5n
Vref     vref_src 0        {vref}
Rref     vref_src vref     200
Vclk     clk_src  0        pulse(0 {vdd} 0 0.2n 0.2n {tclk/2 - 0.2n} {tclk} 17)
Rclk     clk_src  clk      50
Vrst     rst_src  0        pwl(0 0 {1.6*tclk} 0 {1.6*tclk + 0.2n} {vdd})
Rrst     rst_src  rst_n    1k
Vcmp     cmp_src  0        {vdd}
Rcmp     cmp_src  cmp      1k

* ---- Array and sequencer -------------------------------------------------------------------
.include array_sequencer.inc

* Steps of at most 0.5 ns, as in the conversion benches: drift, tracking and pedestal figures
* moved by under 0.01 mV at every corner, in a third of the time (failure note 19).
.tran 0.1n 4870n 0 0.5n

.control
set num_threads=1
save v(vh) v(vin_src) v(x)
run

* ==== Track-and-hold ========================================================================

* ---- Hold drift ----------------------------------------------------------------------------
* Drift runs from 5 ns into the hold, before the input step, to 1 us later. Hold 0 is held
* near 0 V with the input at 0.8 V, hold 1 near 0.8 V with the input at 0 V.
let failed = 0
let drift = vector(2)
compose hold_starts values 100n 1400n
let k = 0
repeat 2
  let start = hold_starts[k] + 5n
  let stop = start + 1u
  let held_start = -9
  let held_stop = -9
  meas tran held_start find v(vh) at=$&start
  meas tran held_stop find v(vh) at=$&stop
  if held_start < -8 or held_stop < -8
    let failed = failed + 1
  end
  let drift[k] = abs(held_stop - held_start)*1000
  let k = k + 1
end
if failed = 0
  let low = drift[0]
  let high = drift[1]
  let worst = vecmax(drift)
  echo "hold_drift_low_mv = $&low"
  echo "hold_drift_high_mv = $&high"
  echo "hold_drift_mv = $&worst"
end

* ---- Tracking and pedestal -----------------------------------------------------------------
* Each level is tracked for 250 ns after a full-scale step. The error is read as TRACK starts
* to fall, and the pedestal is VH 5 ns into the hold less VH 0.5 ns before TRACK falls.
* Holds 0 and 1 add pedestals at 0 V and 0.8 V, read before their input steps.
let failed = 0
compose track_ends values 100n 1400n 2700n 3130n 3560n 3990n 4420n 4850n
let pedestal = vector(8)
let error = vector(6)
let n = 0
repeat 8
  let stop = track_ends[n]
  let before = stop - 0.5n
  let after = stop + 5n
  let tracked = -9
  let settled = -9
  let held = -9
  let input = -9
  meas tran tracked find v(vh) at=$&before
  meas tran settled find v(vh) at=$&stop
  meas tran held find v(vh) at=$&after
  meas tran input find v(vin_src) at=$&stop
  if tracked < -8 or settled < -8 or held < -8 or input < -8
    let failed = failed + 1
  end
  let step = (held - tracked)*1000
  let miss = abs(settled - input)*1000
  let pedestal[n] = step
  if n > 1
    let error[n - 2] = miss
  end
  echo "level $&input V: pedestal $&step mV, track error $&miss mV"
  let n = n + 1
end
if failed = 0
  let span = vecmax(pedestal) - vecmin(pedestal)
  let worst = vecmax(error)
  echo "pedestal_span_mv = $&span"
  echo "track_error_mv = $&worst"
end

* ==== Array =================================================================================

* ---- Level drift, six units stacked for 1 us -----------------------------------------------
* The stack is read 10 ns after cycle 15 starts and 1 us later.
let begin = 17*62.5n + 10n
let end = begin + 1u
let stack_begin = -9
let stack_end = -9
meas tran stack_begin find v(x) at=$&begin
meas tran stack_end find v(x) at=$&end
if stack_begin > -8 and stack_end > -8
  let level_drift = abs(stack_end - stack_begin)*1000
  let level_mv = stack_begin*1000
  echo "level_stacked_mv = $&level_mv"
  echo "level_drift_mv = $&level_drift"
end
.endc

.end
