Hutsar unit-capacitor array trial levels, node parasitics and leakage
* ------------------------------------------------------------------------------------------
* array.sp    Array trial levels, node parasitics and leakage
* ------------------------------------------------------------------------------------------

.param tclk = 62.5n

* ---- Supplies and reference ----------------------------------------------------------------
Vsupply  vdd_src  0        {vdd}
Rsupply  vdd_src  vdd      0.5
* The supply is decoupled on chip. Without it the operating point of the comparator's latch
* can fail to converge.
XCdec    vdd      0        cap_cmim w=50u l=50u m=1
Vref     vref_src 0        {vref}
Rref     vref_src vref     200

* ---- Clock, reset and decisions -----------------------------------------------------------
* The first conversion drops every bit and the second keeps every bit. The clock stops low
* after its 33rd pulse, which starts cycle 15 of the second conversion. Cycle 15 keeps the
* sixth trial stack.
Vclk     clk_src  0        pulse(0 {vdd} 0 0.2n 0.2n {tclk/2 - 0.2n} {tclk} 33)
Rclk     clk_src  clk      50
Vrst     rst_src  0        pwl(0 0 {1.6*tclk} 0 {1.6*tclk + 0.2n} {vdd})
Rrst     rst_src  rst_n    1k
Vcmp     cmp_src  0        pwl(0 0 {17.5*tclk} 0 {17.5*tclk + 0.2n} {vdd})
Rcmp     cmp_src  cmp      1k

* ---- Array and sequencer -------------------------------------------------------------------
.include array_sequencer.inc

* ---- Array with every switch open, for parasitics and leakage ------------------------------
* Each floating node is held by its own source at its level in the six-unit all-ones stack,
* and the AC runs drive one node at a time with every other node at AC ground.
Xopen    vref x_open 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 hutsar_array
Vx       x_open   0        pwl(0 0.7875 {2*tclk} 0.7875 {2*tclk + 1n} 0 {4*tclk} 0 {6*tclk} 0.8) ac 0
Vt1      xopen.t1 0        0.7875 ac 0
Vt2      xopen.t2 0        0.3875 ac 0
Vt3      xopen.t3 0        0.1875 ac 0
Vt4      xopen.t4 0        0.0875 ac 0
Vt5      xopen.t5 0        0.0375 ac 0
Vt6      xopen.t6 0        0.0125 ac 0
Vt7      xopen.t7 0        0.0125 ac 0
Vb1      xopen.b1 0        0.3875 ac 0
Vb2      xopen.b2 0        0.1875 ac 0
Vb3      xopen.b3 0        0.0875 ac 0
Vb4      xopen.b4 0        0.0375 ac 0
Vb5      xopen.b5 0        0.0125 ac 0
Vb6      xopen.b6 0        0      ac 0
Vn1      xopen.n1 0        0.3875 ac 0
Vn2      xopen.n2 0        0.1875 ac 0
Vn3      xopen.n3 0        0.0875 ac 0
Vn4      xopen.n4 0        0.0375 ac 0
Vn5      xopen.n5 0        0.0125 ac 0

.tran 0.5n {33.5*tclk}

.control
set num_threads=1
save v(x) i(vx) i(vt1) i(vt2) i(vt3) i(vt4) i(vt5) i(vt6) i(vt7) i(vb1) i(vb2)
+ i(vb3) i(vb4) i(vb5) i(vb6) i(vn1) i(vn2) i(vn3) i(vn4) i(vn5)

* ---- Conversions ---------------------------------------------------------------------------
tran 0.5n 2.094u
let tclk = 62.5e-9

* X of the charge ramp on the open array, 0 to 0.8 V
let start = 3.9*tclk
let stop = 6.5*tclk
meas tran x_charge integ i(vx) from=$&start to=$&stop
let x_charge_fc = -x_charge*1e15
echo "x_charge_fc = $&x_charge_fc"

* Trial levels in the second half of each hold cycle 5+2k, which starts (6+2k) clocks into
* the first conversion and 16 clocks later in the second.
compose nominal values 0.4 0.6 0.7 0.75 0.775 0.7875
let ones_error = 0
let settle = 0
let k = 0
repeat 6
  let index = k + 1
  let from = (6.5 + 2*k)*tclk
  let to = (7 + 2*k)*tclk - 2e-9
  let formed = (6 + 2*k)*tclk - 2e-9
  meas tran zeros avg v(x) from=$&from to=$&to
  meas tran zeros_end find v(x) at=$&to
  meas tran zeros_formed find v(x) at=$&formed
  let from = from + 16*tclk
  let to = to + 16*tclk
  let formed = formed + 16*tclk
  meas tran ones avg v(x) from=$&from to=$&to
  meas tran ones_end find v(x) at=$&to
  meas tran ones_formed find v(x) at=$&formed
  let level = ones*1000
  let miss = abs(ones - nominal[k])*1000
  if miss > ones_error
    let ones_error = miss
  end
  let zero = zeros*1000
  echo "level{$&index}_mv = $&level"
  echo "zero{$&index}_mv = $&zero"
  let change = abs(ones_end - ones_formed)*1000
  if change > settle
    let settle = change
  end
  let change = abs(zeros_end - zeros_formed)*1000
  if change > settle
    let settle = change
  end
  let k = k + 1
end
echo "settle_mv = $&settle"
echo "ones_error_mv = $&ones_error"

* ---- Leakage into each stack node ---------------------------------------------------------
op
let leak_x = abs(i(vx) + i(vt1))*1e9
echo "leak_x_na = $&leak_x"
* Each chain node joins the bottom plate of its unit to the top plate of the unit below.
foreach index 1 2 3 4 5
  let below = $index + 1
  set below = "$&below"
  let leak = abs(i(vb$index) + i(vn$index) + i(vt$below))*1e9
  echo "leak_n{$index}_na = $&leak"
end

* ---- Floating node capacitance outside the units ------------------------------------------
* The plates of one floating node are driven together at 1 MHz with every other node at AC
* ground, and the units on either side are taken off. C1 is smaller than the other units by
* X's load, so it is read on its own, and each share is given of a whole unit, read at unit 2.
alter @vt1[acmag] = 1
ac lin 1 1meg 1meg
let c1 = imag(i(vb1))/(2*pi*1e6)
set c1 = "$&c1"
alter @vt1[acmag] = 0
alter @vt2[acmag] = 1
ac lin 1 1meg 1meg
let unit = imag(i(vb2))/(2*pi*1e6)
set unit = "$&unit"
alter @vt2[acmag] = 0
* Floating nodes of a stack: X with T1, and each chain node with the plates it joins.
alter @vx[acmag] = 1
alter @vt1[acmag] = 1
ac lin 1 1meg 1meg
let share = (-imag(i(vx) + i(vt1))/(2*pi*1e6) - $c1)/$unit*100
echo "floating_x_pct = $&share"
alter @vx[acmag] = 0
alter @vt1[acmag] = 0
foreach index 1 2 3 4 5
  let below = $index + 1
  set below = "$&below"
  alter @vn{$index}[acmag] = 1
  alter @vb{$index}[acmag] = 1
  alter @vt{$below}[acmag] = 1
  ac lin 1 1meg 1meg
  if $index = 1
    let units = $c1 + $unit
  else
    let units = 2*$unit
  end
  let share = (-imag(i(vn$index) + i(vb$index) + i(vt$below))/(2*pi*1e6) - units)/$unit*100
  echo "floating_n{$index}_pct = $&share"
  alter @vn{$index}[acmag] = 0
  alter @vb{$index}[acmag] = 0
  alter @vt{$below}[acmag] = 0
end
.endc
.end
