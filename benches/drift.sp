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

* Four copies of the track-and-hold run side by side, so that their tests end while the array
* still holds its stack: holding 0 V, holding 0.8 V, and two that each track three levels.
* Run one after another on one copy, the tests took 4.87 us, and the idle array more than half
* of the run's time.

* ---- Holds ---------------------------------------------------------------------------------
* Both hold from 100 ns for the rest of the run, and their inputs step to the far rail 10 ns
* into the hold.
Vtrack_low  track_low_src  0  pwl(0 {vdd} 100n {vdd} 100.2n 0)
Rtrack_low  track_low_src  track_low  100
Vin_low     vin_low_src    0  pwl(0 0 110n 0 111n 0.8)
Rin_low     vin_low_src    vin_low    5k

Vtrack_high track_high_src 0  pwl(0 {vdd} 100n {vdd} 100.2n 0)
Rtrack_high track_high_src track_high 100
Vin_high    vin_high_src   0  pwl(0 0.8 110n 0.8 111n 0)
Rin_high    vin_high_src   vin_high   5k

* ---- Level tracks --------------------------------------------------------------------------
* Each level takes 430 ns: the far rail tracked for 150 ns and held for 15 ns, then the level
* tracked for 250 ns and held for 15 ns. The input moves to the level 5 ns before its track
* starts and to the next far rail 10 ns into the hold. Levels up to 0.5 V are reached from
* 0.8 V and the higher ones from 0 V, so that each is reached across the weaker half of the
* switch. Level tracks end at 415, 845 and 1275 ns.
Vtrack_a    track_a_src    0  pwl(
+ 0        {vdd}    150n     {vdd}    150.2n   0        165n     0        165.2n   {vdd}
+ 415n     {vdd}    415.2n   0        430n     0        430.2n   {vdd}    580n     {vdd}
+ 580.2n   0        595n     0        595.2n   {vdd}    845n     {vdd}    845.2n   0
+ 860n     0        860.2n   {vdd}    1010n    {vdd}    1010.2n  0        1025n    0
+ 1025.2n  {vdd}    1275n    {vdd}    1275.2n  0 )
Rtrack_a    track_a_src    track_a    100
Vin_a       vin_a_src      0  pwl(
+ 0        0.8      160n     0.8      161n     0.0125   425n     0.0125   426n     0.8
+ 590n     0.8      591n     0.2      855n     0.2      856n     0.8      1020n    0.8
+ 1021n    0.4 )
Rin_a       vin_a_src      vin_a      5k

Vtrack_b    track_b_src    0  pwl(
+ 0        {vdd}    150n     {vdd}    150.2n   0        165n     0        165.2n   {vdd}
+ 415n     {vdd}    415.2n   0        430n     0        430.2n   {vdd}    580n     {vdd}
+ 580.2n   0        595n     0        595.2n   {vdd}    845n     {vdd}    845.2n   0
+ 860n     0        860.2n   {vdd}    1010n    {vdd}    1010.2n  0        1025n    0
+ 1025.2n  {vdd}    1275n    {vdd}    1275.2n  0 )
Rtrack_b    track_b_src    track_b    100
Vin_b       vin_b_src      0  pwl(
+ 0        0.8      160n     0.8      161n     0.5      425n     0.5      426n     0
+ 590n     0        591n     0.6      855n     0.6      856n     0        1020n    0
+ 1021n    0.7875 )
Rin_b       vin_b_src      vin_b      5k

* ---- Track-and-holds and their loads -------------------------------------------------------
* The comparator's positive input (preamplifier gate pairs) is taken as 30 fF.
Xth_low     vin_low   vh_low   track_low   vdd  0  hutsar_th
XCinp_low   vh_low    0        cparasitic C=30f
Xth_high    vin_high  vh_high  track_high  vdd  0  hutsar_th
XCinp_high  vh_high   0        cparasitic C=30f
Xth_a       vin_a     vh_a     track_a     vdd  0  hutsar_th
XCinp_a     vh_a      0        cparasitic C=30f
Xth_b       vin_b     vh_b     track_b     vdd  0  hutsar_th
XCinp_b     vh_b      0        cparasitic C=30f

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
.tran 0.1n 2090n 0 0.5n

.control
set num_threads=1
save v(vh_low) v(vh_high) v(vh_a) v(vh_b)
+ v(vin_low_src) v(vin_high_src) v(vin_a_src) v(vin_b_src) v(x)
run

* ==== Track-and-hold ========================================================================

* ---- Hold drift ----------------------------------------------------------------------------
* Drift runs from 5 ns into the hold, before the input step, to 1 us later. One copy is held
* near 0 V with the input at 0.8 V, the other near 0.8 V with the input at 0 V.
let failed = 0
let drift = vector(2)
let k = 0
foreach side low high
  let held_start = -9
  let held_stop = -9
  meas tran held_start find v(vh_{$side}) at=105n
  meas tran held_stop find v(vh_{$side}) at=1105n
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
* The two holds add pedestals at 0 V and 0.8 V, read before their input steps.
let failed = 0
compose track_ends values 100n 100n 415n 845n 1275n 415n 845n 1275n
let pedestal = vector(8)
let error = vector(6)
let n = 0
foreach copy low high a a a b b b
  let stop = track_ends[n]
  let before = stop - 0.5n
  let after = stop + 5n
  let tracked = -9
  let settled = -9
  let held = -9
  let input = -9
  meas tran tracked find v(vh_{$copy}) at=$&before
  meas tran settled find v(vh_{$copy}) at=$&stop
  meas tran held find v(vh_{$copy}) at=$&after
  meas tran input find v(vin_{$copy}_src) at=$&stop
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
