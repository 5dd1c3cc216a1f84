Hutsar model parameters: array capacitances and switch charges
* ------------------------------------------------------------------------------------------
* model_array.sp    Capacitance matrix and switch charges of the array
* ------------------------------------------------------------------------------------------

* The model bench puts the corner's header and cells in front of this deck. Every island,
* VREF and every step node is held by its own source. A transient closes and opens each set of
* switches with all islands held at 0 V, and the charge through each holding source is what
* that edge puts on its island. The AC runs then drive one island at a time with every other
* node at AC ground, so that the currents give one column of the matrix.

* ---- Switch sets ---------------------------------------------------------------------------
* The held nodes sit at 0 V. In each of four slots a set of controls closes at the start of the
* slot and opens a width later, and no node meets two switches of one set. Reading the charges
* at VREF as well moved the model's largest difference from the transistor levels by at most
* 0.008 LSB at the four corners, so only 0 V is read.
.param slot = 45n
.param period = {5*slot}
.param width = 20n
.param edge = 1n
.param bias = 0.2

* The transient stops now and then on an ss_cold sample with "timestep too small" in the
* bottom1 driver, and the model bench then runs the deck again with the trapezoidal rule
* (failure note 25).

* ---- Supplies and reference ----------------------------------------------------------------
Vsupply  vdd      0        {vdd}
Vheld_vref vref   0        dc {vref} ac 0 pwl(0 0 1 0)

* ---- Controls ------------------------------------------------------------------------------
* The sets of each slot: reset and bottom switches; ground and top; odd bypasses and shares;
* even bypasses and shares with the precharge.
Vreset     ctl_reset      0 dc 0 pulse(0 {vdd} {slot}   {edge} {edge} {width} {period} 1)
Vbot       ctl_bot        0 dc 0 pulse(0 {vdd} {slot}   {edge} {edge} {width} {period} 1)
Vgnd       ctl_gnd        0 dc 0 pulse(0 {vdd} {2*slot} {edge} {edge} {width} {period} 1)
Vtop       ctl_top        0 dc 0 pulse(0 {vdd} {2*slot} {edge} {edge} {width} {period} 1)
Vbyp_odd   ctl_byp_odd    0 dc 0 pulse(0 {vdd} {3*slot} {edge} {edge} {width} {period} 1)
Vshare_odd ctl_share_odd  0 dc 0 pulse(0 {vdd} {3*slot} {edge} {edge} {width} {period} 1)
Vbyp_even  ctl_byp_even   0 dc 0 pulse(0 {vdd} {4*slot} {edge} {edge} {width} {period} 1)
Vshare_even ctl_share_even 0 dc 0 pulse(0 {vdd} {4*slot} {edge} {edge} {width} {period} 1)
Vpre       ctl_pre        0 dc 0 pulse(0 {vdd} {4*slot} {edge} {edge} {width} {period} 1)

* ---- Array ---------------------------------------------------------------------------------
Xarray   vref x ctl_reset ctl_pre ctl_gnd ctl_gnd ctl_gnd ctl_gnd ctl_gnd ctl_gnd
+ ctl_top ctl_top ctl_top ctl_top ctl_top ctl_top ctl_bot ctl_bot ctl_bot ctl_bot ctl_bot
+ ctl_byp_odd ctl_byp_even ctl_byp_odd ctl_byp_even ctl_byp_odd
+ ctl_share_odd ctl_share_even ctl_share_odd ctl_share_even ctl_share_odd ctl_share_even
+ vdd 0 hutsar_array

* ---- Held nodes -----------------------------------------------------------------------------
* For the AC runs every island sits at 0.2 V, so that each open switch's conductance is
* read with its two sides equal; for the transient, at 0 V.
Vheld_x    x          0  dc {bias} ac 0 pwl(0 0 1 0)
Vheld_t1   xarray.t1  0  dc {bias} ac 0 pwl(0 0 1 0)
Vheld_t2   xarray.t2  0  dc {bias} ac 0 pwl(0 0 1 0)
Vheld_t3   xarray.t3  0  dc {bias} ac 0 pwl(0 0 1 0)
Vheld_t4   xarray.t4  0  dc 0.2       ac 0 pwl(0 0 1 0)
Vheld_t5   xarray.t5  0  dc 0.2      ac 0 pwl(0 0 1 0)
Vheld_t6   xarray.t6  0  dc 0.2     ac 0 pwl(0 0 1 0)
Vheld_t7   xarray.t7  0  dc 0.2     ac 0 pwl(0 0 1 0)
Vheld_b1   xarray.b1  0  dc {bias} ac 0 pwl(0 0 1 0)
Vheld_b2   xarray.b2  0  dc {bias} ac 0 pwl(0 0 1 0)
Vheld_b3   xarray.b3  0  dc 0.2       ac 0 pwl(0 0 1 0)
Vheld_b4   xarray.b4  0  dc 0.2      ac 0 pwl(0 0 1 0)
Vheld_b5   xarray.b5  0  dc 0.2     ac 0 pwl(0 0 1 0)
Vheld_b6   xarray.b6  0  dc 0.2          ac 0 pwl(0 0 1 0)
Vheld_n1   xarray.n1  0  dc {bias} ac 0 pwl(0 0 1 0)
Vheld_n2   xarray.n2  0  dc {bias} ac 0 pwl(0 0 1 0)
Vheld_n3   xarray.n3  0  dc 0.2       ac 0 pwl(0 0 1 0)
Vheld_n4   xarray.n4  0  dc 0.2      ac 0 pwl(0 0 1 0)
Vheld_n5   xarray.n5  0  dc 0.2     ac 0 pwl(0 0 1 0)
Vheld_s1   xarray.s1  0  dc 0      ac 0
Vheld_s2   xarray.s2  0  dc 0      ac 0
Vheld_s3   xarray.s3  0  dc 0      ac 0
Vheld_s4   xarray.s4  0  dc 0      ac 0
Vheld_s5   xarray.s5  0  dc 0      ac 0
Vheld_s6   xarray.s6  0  dc 0      ac 0

.csparam period = {period}
.csparam bias = {bias}
.csparam slot = {slot}
.csparam width = {width}

.control
set num_threads=1
set islands = ( x t1 t2 t3 t4 t5 t6 t7 b1 b2 b3 b4 b5 b6 n1 n2 n3 n4 n5 )
set driven = ( vref s1 s2 s3 s4 s5 s6 )

* ---- Switch charges ------------------------------------------------------------------------
* The held currents go to a file, from which the bench integrates each edge's charge.
save i(vheld_x) i(vheld_t1) i(vheld_t2) i(vheld_t3) i(vheld_t4) i(vheld_t5) i(vheld_t6)
+ i(vheld_t7) i(vheld_b1) i(vheld_b2) i(vheld_b3) i(vheld_b4) i(vheld_b5) i(vheld_b6)
+ i(vheld_n1) i(vheld_n2) i(vheld_n3) i(vheld_n4) i(vheld_n5)
let stop = period
tran 0.05n $&stop 0 1n
wrdata switch_currents.dat i(vheld_x) i(vheld_t1) i(vheld_t2) i(vheld_t3) i(vheld_t4)
+ i(vheld_t5) i(vheld_t6) i(vheld_t7) i(vheld_b1) i(vheld_b2) i(vheld_b3) i(vheld_b4)
+ i(vheld_b5) i(vheld_b6) i(vheld_n1) i(vheld_n2) i(vheld_n3) i(vheld_n4) i(vheld_n5)
echo "switches_done = 1"
destroy all
save all

* ---- One column a driven island ----------------------------------------------------------
* cap_A_B is the matrix entry of node A when B is driven: the node's whole capacitance where
* A is B, and minus the capacitance between them elsewhere. cond_A_B is the same for the
* conductance of the open switches.
foreach node $islands
  alter @vheld_{$node}[acmag] = 1
  ac lin 1 1meg 1meg
  foreach other $islands $driven
    let entry = -imag(i(vheld_{$other}))/(2*pi*1e6)
    echo "cap_{$other}_{$node} = $&entry"
    let entry = -real(i(vheld_{$other}))
    echo "cond_{$other}_{$node} = $&entry"
  end
  alter @vheld_{$node}[acmag] = 0
  destroy all
end
echo "capacitances_done = 1"
echo "bias_v = $&bias"
echo "slot_s = $&slot"
echo "width_s = $&width"

.endc
.end
