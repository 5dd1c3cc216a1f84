Hutsar model parameters: island charges as the reset opens
* ------------------------------------------------------------------------------------------
* model_release.sp    Charge left on each island by the reset's release
* ------------------------------------------------------------------------------------------

* The model bench puts the corner's header and cells in front of this deck. The controls step
* from the reset cycle to the next cycle's pattern 10 ns in, without the precharge, so that X
* and C1 float as well, and every island is read 20 ns later. The chain nodes carry a few fF
* and take most of their neighbours' channel charge as all switches open at once.
Vsupply  vdd      0        {vdd}
Vref     vref     0        {vref}
Vreset   ctl_reset 0       pwl(0 {vdd} 10n {vdd} 10.2n 0)
Vheld    ctl_high 0        {vdd}

* ---- Array -------------------------------------------------------------------------------
* Reset, top2..6, bottom and bypass switches open 10 ns in; the ground switches and top1 stay
* closed, the precharge and sharing switches open.
*        VREF X  reset     pre gnd1..6 and top1
Xarray   vref x  ctl_reset 0   ctl_high ctl_high ctl_high ctl_high ctl_high ctl_high ctl_high
*        top2..6
+ ctl_reset ctl_reset ctl_reset ctl_reset ctl_reset
*        bottom1..5
+ ctl_reset ctl_reset ctl_reset ctl_reset ctl_reset
*        bypass1..5
+ ctl_reset ctl_reset ctl_reset ctl_reset ctl_reset
*        share1..6
+ 0 0 0 0 0 0 vdd 0 hutsar_array

.control
set num_threads=1
save v(x) v(xarray.t1) v(xarray.t2) v(xarray.t3) v(xarray.t4) v(xarray.t5) v(xarray.t6)
+ v(xarray.t7) v(xarray.b1) v(xarray.b2) v(xarray.b3) v(xarray.b4) v(xarray.b5) v(xarray.b6)
+ v(xarray.n1) v(xarray.n2) v(xarray.n3) v(xarray.n4) v(xarray.n5) v(xarray.s1) v(xarray.s2)
+ v(xarray.s3) v(xarray.s4) v(xarray.s5) v(xarray.s6)
tran 0.05n 30n 0 0.5n
let level = v(x)[length(v(x)) - 1]
echo "release_x = $&level"
foreach node t1 t2 t3 t4 t5 t6 t7 b1 b2 b3 b4 b5 b6 n1 n2 n3 n4 n5 s1 s2 s3 s4 s5 s6
  let level = v(xarray.$node)[length(v(xarray.$node)) - 1]
  echo "release_{$node} = $&level"
end
.endc
.end
