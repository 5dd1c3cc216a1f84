Hutsar track-and-hold settling and pedestal with the comparator enabled before the hold
* ------------------------------------------------------------------------------------------
* track.sp    Track settling and pedestal into the comparator
* ------------------------------------------------------------------------------------------

.include $ROOT/spice/hutsar_comp.spice

* ---- Supply --------------------------------------------------------------------------------
Vsupply  vdd_src  0        {vdd}
Rsupply  vdd_src  vdd      0.5
* The supply is decoupled on chip. Without it the operating point of the comparator's latch
* can fail to converge.
XCdec    vdd      0        cap_cmim w=50u l=50u m=1

* ---- Level tracks --------------------------------------------------------------------------
* Two track-and-hold copies each track three levels. Each level takes 430 ns: the far rail
* tracked for 150 ns and held for 15 ns, then the level tracked for 250 ns and held for 15 ns.
* The input moves to the level 5 ns before its track starts and to the next far rail 10 ns
* into the hold. Levels up to 0.5 V are reached from 0.8 V and the higher ones from 0 V, so
* that each is reached across the weaker half of the switch. Level tracks end at 415, 845 and
* 1275 ns.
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

* ---- Comparators ---------------------------------------------------------------------------
* As in a conversion, EN rises one clock (62.5 ns) before each level's hold and falls when
* the next track starts, and no strobe comes before the hold. X sits at VREF/2 on unit 1
* in that cycle, so the comparator's other input is held there on a unit-sized kit capacitor.
Ven         en_src         0  pwl(
+ 0        0        352.5n   0        352.7n   {vdd}    430n     {vdd}    430.2n   0
+ 782.5n   0        782.7n   {vdd}    860n     {vdd}    860.2n   0        1212.5n  0
+ 1212.7n  {vdd} )
Ren         en_src         en         100
Vstrobe     strobe_src     0  0
Rstrobe     strobe_src     strobe     100
Vhalf       half_src       0  {vref/2}
Rhalf       half_src       half       200
XChalf      half           0          cap_cmim w=51.6u l=51.6u m=1

* ---- Track-and-holds and their comparators -------------------------------------------------
Xth_a       vin_a    vh_a    track_a  vdd  0  hutsar_th
Xcomp_a     vh_a     half    strobe   en   q_a  vdd  0  hutsar_comp
XCq_a       q_a      0       cparasitic C=5f
Xth_b       vin_b    vh_b    track_b  vdd  0  hutsar_th
Xcomp_b     vh_b     half    strobe   en   q_b  vdd  0  hutsar_comp
XCq_b       q_b      0       cparasitic C=5f

* Steps of at most 0.5 ns, as in the earlier drift bench that held these copies.
.tran 0.1n 1290n 0 0.5n

.control
set num_threads=1
save v(vh_a) v(vh_b) v(vin_a_src) v(vin_b_src)
run

* ---- Tracking and pedestal -----------------------------------------------------------------
* Each level is tracked for 250 ns after a full-scale step. The error is read as TRACK starts
* to fall, and the pedestal is VH 5 ns into the hold less VH 0.5 ns before TRACK falls.
let failed = 0
compose track_ends values 415n 845n 1275n 415n 845n 1275n
let pedestal = vector(6)
let error = vector(6)
let n = 0
foreach copy a a a b b b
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
  let error[n] = miss
  echo "level $&input V: pedestal $&step mV, track error $&miss mV"
  let n = n + 1
end
if failed = 0
  let span = vecmax(pedestal) - vecmin(pedestal)
  let worst = vecmax(error)
  echo "pedestal_span_mv = $&span"
  echo "track_error_mv = $&worst"
end
.endc

.end
