Hutsar comparator input offset, preamplifier gain and input charge at one level
* ------------------------------------------------------------------------------------------
* offset.sp    Comparator offset by bisection at one level
* ------------------------------------------------------------------------------------------

.include $ROOT/spice/hutsar_comp.spice

* ---- Supply and controls -------------------------------------------------------------------
* The supply is decoupled on chip. Without XCdec the gear integrator stalled at the strobe
* edge on one tt mismatch sample ("timestep too small" on vdd).
* EN is high from the operating point on, so the preamplifier has settled before the one
* strobe of a trial and each trial costs 18 ns of transient.
Vsupply  vdd_src   0         {vdd}
Rsupply  vdd_src   vdd       0.5
XCdec    vdd       0         cap_cmim w=50u l=50u m=1
Ven      en_src    0         {vdd}
Ren      en_src    en        100
Vstrobe  st_src    0         pulse(0 {vdd} 8n 0.2n 0.2n 62.3n 125n)
Rstrobe  st_src    strobe    100

* ---- Inputs --------------------------------------------------------------------------------
* INP is the held input and takes the trial offset. INN is the array node X, driven through
* the array's source resistance onto a unit-sized capacitor. Vsweep stays at zero during the
* search and ramps INN over the input range for the charge run.
Vlevel   level     0         {vcm}
Vtrial   trial     level     dc 0
Rinp     trial     inp       5k
Cinp     inp       0         4p
Vsweep   inn_drive level     pwl(0 0 1n 0)
Rinn     inn_drive inn       200
Cinn     inn       0         4p
Vsense   inn       inn_pin   0

* ---- Comparator ----------------------------------------------------------------------------
Xcomp    inp inn_pin strobe en q vdd 0 hutsar_comp
Cq       q         0         5f

* The SR latch starts low so that no run begins at its metastable point.
.ic v(xcomp.xlatch.qi)=0 v(xcomp.xlatch.qbi)={vdd}

.csparam supply = {vdd}
.csparam level = {vcm}
.tran 0.2n 18n

.control
set num_threads=1
save v(q) i(vsupply)

* Plots and their vectors go with each destroy, so whatever outlives a run is kept in shell
* variables. Each decision is Q at the end of the run, 10 ns after the strobe rises. Against runs
* of 72 ns at 0.1 ns steps, the offset sigma at ss_hot and ff_hot (16 samples, three levels)
* moved by at most 0.001 mV, in half the time. Moving the strobe from 20 ns to 8 ns left every
* offset of 96 runs at tt and ff_hot equal to the printed digit.
let half = supply/2
set half = $&half
set level = $&level
set low = -0.03
set high = 0.03

* ---- Bracket -------------------------------------------------------------------------------
alter vtrial dc = $high
run
let decision = v(q)[length(v(q)) - 1]
set decision_high = $&decision

* Idle current is read from the transient before the strobe, because the operating point
* leaves the SR latch at its metastable point.
meas tran idle avg i(vsupply) from=3n to=7.5n
let preamp_uw = -idle*$half*2e6
echo "preamp_uw = $&preamp_uw"
destroy all
save v(q)
alter vtrial dc = $low
run
let decision = v(q)[length(v(q)) - 1]
set decision_low = $&decision
destroy all

* ---- Bisection -----------------------------------------------------------------------------
* A bracket that does not hold prints no offset, which voids the run.
set centre = 0
if ($decision_high > $half) & ($decision_low < $half)
  repeat 12
    let middle = ($low + $high)/2
    set middle = $&middle
    alter vtrial dc = $middle
    run
    let decision = v(q)[length(v(q)) - 1]
    if decision > $half
      set high = $middle
    else
      set low = $middle
    end
    destroy all
  end
  let offset = ($low + $high)/2
  set centre = $&offset
  let offset_mv = offset*1000
  echo "offset_mv = $&offset_mv"
else
  echo "no bracket: Q was $decision_high V at +30 mV and $decision_low V at -30 mV"
end

* ---- Gain ----------------------------------------------------------------------------------
* The gain is read around the offset just found, over the whole input range, with STROBE low.
save v(xcomp.outp) v(xcomp.outn)
let upper = $centre + 1m
alter vtrial dc = $&upper
dc vlevel 0.0125 0.7875 0.025
set upper_plot = $curplot
let lower = $centre - 1m
alter vtrial dc = $&lower
dc vlevel 0.0125 0.7875 0.025
let gain = ({$upper_plot}.v(xcomp.outp) - {$upper_plot}.v(xcomp.outn) - v(xcomp.outp) + v(xcomp.outn))/2m
let gain_min = vecmin(gain)
echo "gain_min = $&gain_min"
destroy all

* ---- Charge on INN -------------------------------------------------------------------------
* INN is ramped with INP at the level and STROBE low, and the charge drawn through Vsense is
* read as a mean capacitance: once over the whole input range and once over 20 mV about the
* level, where the pairs are near balance. The strobe's pulse is held low for these runs.
alter vtrial dc = 0
alter @vstrobe[pulse] = [ 0 0 8n 0.2n 0.2n 62.3n 125n ]
save i(vsense)
let begin = 0.0125 - $level
let end = 0.7875 - $level
alter @vsweep[pwl] = [ 0 $&begin 2n $&begin 12n $&end 18n $&end ]
tran 0.05n 18n
meas tran inn_charge integ i(vsense) from=0 to=18n
let inn_range_ff = inn_charge/0.775*1e15
echo "inn_range_ff = $&inn_range_ff"
destroy all
alter @vsweep[pwl] = [ 0 -10m 2n -10m 12n 10m 18n 10m ]
tran 0.05n 18n
meas tran inn_charge integ i(vsense) from=0 to=18n
let inn_balance_ff = inn_charge/20m*1e15
echo "inn_balance_ff = $&inn_balance_ff"
.endc
.end
