Hutsar comparator decision time at 1 mV overdrive, loaded by the array
* ------------------------------------------------------------------------------------------
* decision.sp    Comparator decision time on the array node
* ------------------------------------------------------------------------------------------

.include $ROOT/spice/hutsar_comp.spice

.param level = 0.5
.param overdrive = 1m

* ---- Supplies ------------------------------------------------------------------------------
* The comparator has its own supply source, so its current is read apart from the array's
* drivers. Both supplies are decoupled on chip; without XCdeca two runs at tt stopped with
* "timestep too small" on vdd 1.5 ns after the operating point.
Vsupply  vdd_src   0         {vdd}
Rsupply  vdd_src   vdd       0.5
XCdeca   vdd       0         cap_cmim w=50u l=50u m=1
Vcomp    comp_src  0         {vdd}
Rcomp    comp_src  vdd_comp  0.5
XCdec    vdd_comp  0         cap_cmim w=50u l=50u m=1

* ---- Array at the level --------------------------------------------------------------------
* top1 and gnd1 put C1 on X from the start; every other control stays off. The bench's level
* source holds X through a 100 kohm kit resistor: it sets X in the operating point, and with
* C1 its time constant is 0.4 us, so X floats on the array during each 1 ns decision. The
* precharge switch is not used: its gates barely conduct near 0.5 V at ss_cold, which left X
* creeping towards the level through the strobe, and in the converter X reaches a level by
* sharing charge, never through it.
Vref     vref_src  0         {level}
Rref     vref_src  vref      200
Vlev     lev_src   0         {level}
XRlev    lev_src   x         0         rppd w=0.5e-6 l=190e-6 m=1 b=0
Rctl1    ctl1      0         1k
Rctl8    ctl8      vdd       1k
Rctl0    ctl0      0         1k
Rctl2    ctl2      vdd       1k
Rctl3    ctl3      vdd       1k
Rctl4    ctl4      vdd       1k
Rctl5    ctl5      vdd       1k
Rctl6    ctl6      vdd       1k
Rctl7    ctl7      vdd       1k
Rctl9    ctl9      0         1k
Rctl10   ctl10     0         1k
Rctl11   ctl11     0         1k
Rctl12   ctl12     0         1k
Rctl13   ctl13     0         1k
Rctl14   ctl14     0         1k
Rctl15   ctl15     0         1k
Rctl16   ctl16     0         1k
Rctl17   ctl17     0         1k
Rctl18   ctl18     0         1k
Rctl19   ctl19     0         1k
Rctl20   ctl20     0         1k
Rctl21   ctl21     0         1k
Rctl22   ctl22     0         1k
Rctl23   ctl23     0         1k
Rctl24   ctl24     0         1k
Rctl25   ctl25     0         1k
Rctl26   ctl26     0         1k
Rctl27   ctl27     0         1k
Rctl28   ctl28     0         1k
Rctl29   ctl29     0         1k
Xarray   vref x ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 ctl9 ctl10 ctl11 ctl12 ctl13 ctl14
+ ctl15 ctl16 ctl17 ctl18 ctl19 ctl20 ctl21 ctl22 ctl23 ctl24 ctl25 ctl26 ctl27 ctl28 ctl29 vdd 0
+ hutsar_array

* ---- Held input ----------------------------------------------------------------------------
* The held input is a hold-sized kit capacitor behind 200 ohm. It first sits 30 mV on the side
* opposite to the coming decision, for a presetting strobe, and steps to the trial value at
* 80 ns. The comparator's enable and the presetting decision move X through the input pairs'
* capacitance, so the bench's input generator adds X's move to the trial value from 80 ns and
* holds it from 128 ns, just before the measured strobe. This sets the 1 mV overdrive in the
* same run, where reading X in a first run doubled the transient. Its sense, switch and hold
* capacitor are ideal parts of the bench's generator, ahead of the 200 ohm source resistance.
.param preset = 0
Vtrial   trial     0         pwl(0 {level + preset} 80n {level + preset} 80.2n {level + overdrive})
Vgate    gate      0         pwl(0 0 80n 0 80.2n 1)
Vsample  sample    0         pwl(0 1 128n 1 128.1n 0)
Esense   sense     0         x         0         1
Shold    sense     held      sample    0         hold
.model hold sw vt=0.5 vh=0.2 ron=1 roff=1e15
Chold    held      0         1p
Binp     inp_src   0         v = v(trial) + v(gate)*(v(held) - {level})
Rinp     inp_src   inp       200
XCinp    inp       0         cap_cmim w=51.6u l=51.6u m=1

* ---- Comparator ----------------------------------------------------------------------------
* EN rises 125 ns before the measured strobe, as in the converter (cycle 3 against cycle 5).
* A presetting strobe from 60 to 75 ns leaves the SR latch in the state opposite to the
* coming decision, so Q always moves (at 20 ns the preamplifier had not yet settled at
* ss_cold). An initial condition on the latch would be lost when the operating point needs
* ngspice's transient fallback. The measured strobe stays high for a whole cycle, and falls
* inside the run that reads power.
Ven      en_src    0         pwl(0 0 5n 0 5.2n {vdd})
Ren      en_src    en        1k
Vstrobe  st_src    0         pwl(0 0 60n 0 60.2n {vdd} 75n {vdd} 75.2n 0 130n 0 130.2n {vdd}
+                                192.5n {vdd} 192.7n 0)
Rstrobe  st_src    strobe    100
Xcomp    inp x strobe en q vdd_comp 0 hutsar_comp
XCq      q         0         cparasitic C=5f

.csparam supply = {vdd}
.tran 0.1n 205n

.control
set num_threads=1
save v(strobe) v(q) v(x) v(inp) i(vcomp)
let half = supply/2
set half = $&half
set worst = 0
set step = 0

* ---- Levels and signs ----------------------------------------------------------------------
foreach level 0.0125 0.3 0.5 0.6 0.7875
  foreach sign 1 -1
    let preset = 0 - 30m*($sign)
    alterparam level = $level
    alterparam preset = $&preset
    let overdrive = $sign*1m
    alterparam overdrive = $&overdrive
    reset

    * Only the run that reads power goes on through the latch's reset. Steps of at most
    * 0.5 ns, where the print step alone held them to 0.1 ns: at tt the worst delay moved from
    * 1.286 to 1.291 ns and the latch's power from 2.012 to 2.009 uW, in 2.1 minutes against
    * 4.3 side by side (`signoff sim` at tt, 2026-12-26); at ss_cold 1.682 against 1.682 ns.
    if ($level = 0.5) & ($sign > 0)
      tran 0.1n 205n 0 0.5n
    else
      tran 0.1n 140n 0 0.5n
    end

    * X before the measured strobe
    meas tran x_read find v(x) at=128n
    meas tran x_before find v(x) at=129n
    meas tran x_strobe find v(x) at=130n
    meas tran inp_strobe find v(inp) at=130n
    let pedestal_mv = (x_read - $level)*1000
    let drift_uv = (x_strobe - x_before)*1e6
    let applied_mv = (inp_strobe - x_strobe)*1000
    if abs(pedestal_mv) > $step
      let step = abs(pedestal_mv)
      set step = $&step
    end

    * Decision
    meas tran strobe_rise when v(strobe)=$half rise=2
    if $sign > 0
      meas tran q_cross when v(q)=$half rise=1 td=129n
    else
      meas tran q_cross when v(q)=$half fall=1 td=129n
    end
    let delay = (q_cross - strobe_rise)*1e9
    if delay > $worst
      set worst = $&delay
    end
    echo "case $level V, sign $sign: pedestal $&pedestal_mv mV, drift $&drift_uv uV in 1 ns, overdrive $&applied_mv mV, delay $&delay ns"

    * Comparator power at 1 MS/s: idle current before the strobe, and the charge of one
    * decision and its reset above idle, six decisions a conversion.
    if ($level = 0.5) & ($sign > 0)
      meas tran idle avg i(vcomp) from=110n to=128n
      meas tran cycle integ i(vcomp) from=129n to=204n
      let preamp_uw = -idle*$half*2e6
      let latch_uw = -(cycle - idle*75n)*$half*2*6*1e6*1e6
      set preamp_uw = $&preamp_uw
      set latch_uw = $&latch_uw
    end
    destroy all
  end
end

echo "t_decision_ns = $worst"
echo "x_pedestal_mv = $step"
echo "comp_preamp_uw = $preamp_uw"
echo "comp_latch_uw = $latch_uw"
.endc
.end
