Hutsar model parameters: track-and-hold pedestal at three inputs
* ------------------------------------------------------------------------------------------
* model_th.sp    Held input less the tracked one
* ------------------------------------------------------------------------------------------

* The model bench puts the corner's header and cells in front of this deck. Each run starts
* settled in track, opens the switch 10 ns in, and reads the held input 30 ns later.
Vsupply  vdd_src  0        {vdd}
Rsupply  vdd_src  vdd      0.5
XCdec    vdd      0        cap_cmim w=50u l=50u m=1
Vtrack   track_src 0       pwl(0 {vdd} 10n {vdd} 10.2n 0)
Rtrack   track_src track   100
Vin      vin_src  0        0
Rin      vin_src  vin      5k

* ---- Track-and-hold, loaded by the comparator's input ------------------------------------
Xth      vin      vh       track    vdd      0        hutsar_th
XCinp    vh       0        cparasitic C=30f

.control
set num_threads=1
save v(vh)
let index = 0
foreach input 0 0.4 0.8
  alter vin dc = $input
  tran 0.1n 40n
  let pedestal_mv = (v(vh)[length(v(vh)) - 1] - $input)*1000
  echo "pedestal{$&index}_mv = $&pedestal_mv"
  destroy all
  let index = index + 1
end
.endc
.end
