Hutsar model parameters: comparator offset and input load at three levels
* ------------------------------------------------------------------------------------------
* model_comp.sp    Comparator offset and INN capacitance against the level
* ------------------------------------------------------------------------------------------

* The model bench puts the corner's header and cells in front of this deck. The search is
* that of the offset bench, with one strobe 5 ns into a 15 ns run.
.include $ROOT/spice/hutsar_comp.spice

* ---- Supply and controls -------------------------------------------------------------------
Vsupply  vdd_src   0         {vdd}
Rsupply  vdd_src   vdd       0.5
XCdec    vdd       0         cap_cmim w=50u l=50u m=1
Ven      en_src    0         {vdd}
Ren      en_src    en        100
Vstrobe  st_src    0         pulse(0 {vdd} 5n 0.2n 0.2n 20n 40n)
Rstrobe  st_src    strobe    100

* ---- Inputs --------------------------------------------------------------------------------
* INP takes the trial offset through the input's source resistance; INN is X, driven
* through the array's. Vsense reads INN's charge in the AC runs.
Vlevel   level     0         0.4
Vtrial   trial     level     dc 0
Rinp     trial     inp       5k
Cinp     inp       0         4p
Rinn     level     inn       200
Cinn     inn       0         4p
Vsense   inn       inn_pin   0        ac 0

* ---- Comparator ----------------------------------------------------------------------------
Xcomp    inp inn_pin strobe en q vdd 0 hutsar_comp
Cq       q         0         5f
.ic v(xcomp.xlatch.qi)=0 v(xcomp.xlatch.qbi)={vdd}

.csparam supply = {vdd}

.control
set num_threads=1
let half = supply/2
set half = $&half

* ---- Offset at each level ------------------------------------------------------------------
* A bracket of +-30 mV that does not hold prints no offset, which fails the bench.
let index = 0
foreach level 0.0125 0.5 0.7875
  alter vlevel dc = $level
  set low = -0.03
  set high = 0.03
  save v(q)
  alter vtrial dc = $high
  tran 0.2n 15n
  let decision = v(q)[length(v(q)) - 1]
  set decision_high = $&decision
  destroy all
  alter vtrial dc = $low
  tran 0.2n 15n
  let decision = v(q)[length(v(q)) - 1]
  set decision_low = $&decision
  destroy all
  if ($decision_high > $half) & ($decision_low < $half)
    repeat 8
      let middle = ($low + $high)/2
      set middle = $&middle
      alter vtrial dc = $middle
      tran 0.2n 15n
      let decision = v(q)[length(v(q)) - 1]
      if decision > $half
        set high = $middle
      else
        set low = $middle
      end
      destroy all
    end
    let offset_mv = ($low + $high)/2*1000
    echo "offset{$&index}_mv = $&offset_mv"
  else
    echo "no bracket at $level V"
  end
  let index = index + 1
end

* ---- INN capacitance at each level ---------------------------------------------------------
* With STROBE low and both inputs at the level, as X is at a decision. The charge over X's
* whole swing from VREF, read by a ramp, put the model's levels further from the transistors'
* at three corners of four (failure note 23).
alter vtrial dc = 0
alter @vsense[acmag] = 1
save i(vsense)
let index = 0
foreach level 0.0125 0.4 0.7875
  alter vlevel dc = $level
  ac lin 1 1meg 1meg
  let load_ff = -imag(i(vsense))/(2*pi*1e6)*1e15
  echo "load{$&index}_ff = $&load_ff"
  destroy all
  let index = index + 1
end
.endc
.end
