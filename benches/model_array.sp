Hutsar model parameters: array capacitances and switch charges
* ------------------------------------------------------------------------------------------
* model_array.sp    Capacitance matrix and switch charges of the array
* ------------------------------------------------------------------------------------------

* The model bench puts the corner's header and cells in front of this deck. Every island,
* VREF and every step node is held by its own source. The AC runs drive one island at a time
* with every other node at AC ground, so that the currents give one column of the matrix. The
* transient then closes and opens each group of switches with all islands held at one level,
* and the charge through each holding source is what that edge puts on its island.

* ---- Switch groups -------------------------------------------------------------------------
* The held nodes sit at 0 V and then at VREF, five slots each, and move in the first slot. In
* each of the other four a set of controls closes at the start of the slot and opens a width
* later, and no node meets two switches of one set. The switches to ground pulse at 0 V only,
* the precharge at VREF only.
.param slot = 45n
.param period = {5*slot}
.param width = 20n
.param edge = 0.2n
.param settle = 10n
.param bias = 0.2

* ---- Supplies and reference ----------------------------------------------------------------
Vsupply  vdd      0        {vdd}
Vheld_vref vref   0        dc {vref} ac 0 pwl(0 0 {period} 0 {period + settle} {vref})

* ---- Controls ------------------------------------------------------------------------------
* The sets of each slot, at 0 V and then at VREF:
*   slot 1   reset and bottom        top
*   slot 2   ground and top          bottom, precharge and even shares
*   slot 3   odd bypasses and shares odd bypasses and shares
*   slot 4   even bypasses and shares even bypasses
Vreset     ctl_reset      0 dc 0 pwl(0 0
+ {slot}            0 {slot + edge}            {vdd} {slot + width}            {vdd} {slot + width + edge}            0)
Vpre       ctl_pre        0 dc 0 pwl(0 0
+ {period + 2*slot} 0 {period + 2*slot + edge} {vdd} {period + 2*slot + width} {vdd} {period + 2*slot + width + edge} 0)
Vgnd       ctl_gnd        0 dc 0 pwl(0 0
+ {2*slot}          0 {2*slot + edge}          {vdd} {2*slot + width}          {vdd} {2*slot + width + edge}          0)
Vtop       ctl_top        0 dc 0 pwl(0 0
+ {2*slot}          0 {2*slot + edge}          {vdd} {2*slot + width}          {vdd} {2*slot + width + edge}          0
+ {period + slot}   0 {period + slot + edge}   {vdd} {period + slot + width}   {vdd} {period + slot + width + edge}   0)
Vbot       ctl_bot        0 dc 0 pwl(0 0
+ {slot}            0 {slot + edge}            {vdd} {slot + width}            {vdd} {slot + width + edge}            0
+ {period + 2*slot} 0 {period + 2*slot + edge} {vdd} {period + 2*slot + width} {vdd} {period + 2*slot + width + edge} 0)
Vbyp_odd   ctl_byp_odd    0 dc 0 pulse(0 {vdd} {3*slot} {edge} {edge} {width} {period} 2)
Vbyp_even  ctl_byp_even   0 dc 0 pulse(0 {vdd} {4*slot} {edge} {edge} {width} {period} 2)
Vshare_odd ctl_share_odd  0 dc 0 pulse(0 {vdd} {3*slot} {edge} {edge} {width} {period} 2)
Vshare_even ctl_share_even 0 dc 0 pwl(0 0
+ {4*slot}          0 {4*slot + edge}          {vdd} {4*slot + width}          {vdd} {4*slot + width + edge}          0
+ {period + 2*slot} 0 {period + 2*slot + edge} {vdd} {period + 2*slot + width} {vdd} {period + 2*slot + width + edge} 0)

* ---- Array ---------------------------------------------------------------------------------
Xarray   vref x ctl_reset ctl_pre ctl_gnd ctl_gnd ctl_gnd ctl_gnd ctl_gnd ctl_gnd
+ ctl_top ctl_top ctl_top ctl_top ctl_top ctl_top ctl_bot ctl_bot ctl_bot ctl_bot ctl_bot
+ ctl_byp_odd ctl_byp_even ctl_byp_odd ctl_byp_even ctl_byp_odd
+ ctl_share_odd ctl_share_even ctl_share_odd ctl_share_even ctl_share_odd ctl_share_even
+ vdd 0 hutsar_array

* ---- Held nodes -----------------------------------------------------------------------------
* For the AC runs every island sits at 0.2 V, so that each open switch's conductance is
* read with its two sides equal; for the transient, the level of the slot.
Vheld_x    x          0  dc {bias} ac 0 pwl(0 0 {period} 0 {period + settle} {vref})
Vheld_t1   xarray.t1  0  dc {bias} ac 0 pwl(0 0 {period} 0 {period + settle} {vref})
Vheld_t2   xarray.t2  0  dc {bias} ac 0 pwl(0 0 {period} 0 {period + settle} {vref})
Vheld_t3   xarray.t3  0  dc {bias} ac 0 pwl(0 0 {period} 0 {period + settle} {vref})
Vheld_t4   xarray.t4  0  dc 0.2       ac 0 pwl(0 0 {period} 0 {period + settle} {vref})
Vheld_t5   xarray.t5  0  dc 0.2      ac 0 pwl(0 0 {period} 0 {period + settle} {vref})
Vheld_t6   xarray.t6  0  dc 0.2     ac 0 pwl(0 0 {period} 0 {period + settle} {vref})
Vheld_t7   xarray.t7  0  dc 0.2     ac 0 pwl(0 0 {period} 0 {period + settle} {vref})
Vheld_b1   xarray.b1  0  dc {bias} ac 0 pwl(0 0 {period} 0 {period + settle} {vref})
Vheld_b2   xarray.b2  0  dc {bias} ac 0 pwl(0 0 {period} 0 {period + settle} {vref})
Vheld_b3   xarray.b3  0  dc 0.2       ac 0 pwl(0 0 {period} 0 {period + settle} {vref})
Vheld_b4   xarray.b4  0  dc 0.2      ac 0 pwl(0 0 {period} 0 {period + settle} {vref})
Vheld_b5   xarray.b5  0  dc 0.2     ac 0 pwl(0 0 {period} 0 {period + settle} {vref})
Vheld_b6   xarray.b6  0  dc 0.2          ac 0 pwl(0 0 {period} 0 {period + settle} {vref})
Vheld_n1   xarray.n1  0  dc {bias} ac 0 pwl(0 0 {period} 0 {period + settle} {vref})
Vheld_n2   xarray.n2  0  dc {bias} ac 0 pwl(0 0 {period} 0 {period + settle} {vref})
Vheld_n3   xarray.n3  0  dc 0.2       ac 0 pwl(0 0 {period} 0 {period + settle} {vref})
Vheld_n4   xarray.n4  0  dc 0.2      ac 0 pwl(0 0 {period} 0 {period + settle} {vref})
Vheld_n5   xarray.n5  0  dc 0.2     ac 0 pwl(0 0 {period} 0 {period + settle} {vref})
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

* ---- Switch charges ------------------------------------------------------------------------
* The held currents go to a file, from which the bench integrates each edge's charge.
save i(vheld_x) i(vheld_t1) i(vheld_t2) i(vheld_t3) i(vheld_t4) i(vheld_t5) i(vheld_t6)
+ i(vheld_t7) i(vheld_b1) i(vheld_b2) i(vheld_b3) i(vheld_b4) i(vheld_b5) i(vheld_b6)
+ i(vheld_n1) i(vheld_n2) i(vheld_n3) i(vheld_n4) i(vheld_n5)
let stop = 2*period
tran 0.05n $&stop 0 5n
wrdata switch_currents.dat i(vheld_x) i(vheld_t1) i(vheld_t2) i(vheld_t3) i(vheld_t4)
+ i(vheld_t5) i(vheld_t6) i(vheld_t7) i(vheld_b1) i(vheld_b2) i(vheld_b3) i(vheld_b4)
+ i(vheld_b5) i(vheld_b6) i(vheld_n1) i(vheld_n2) i(vheld_n3) i(vheld_n4) i(vheld_n5)
echo "switches_done = 1"
.endc
.end
