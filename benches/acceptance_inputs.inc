* ------------------------------------------------------------------------------------------
* acceptance_inputs.inc    The five acceptance inputs, at the centres of codes 2, 16, 32, 47, 61
* ------------------------------------------------------------------------------------------

* Each input steps from the far rail when tracking starts, and steps to the next input's far
* rail once it is held, as a channel multiplexer would (Hutsar specification, Requirements).
.param nconv = 5
Vin      vin_src  0        pwl(
+ 0             0.8
+ {t0}          0.8      {t0 + 1n}          0.03125  {th}          0.03125  {th + 1n}          0.8
+ {t0 + tc}     0.8      {t0 + tc + 1n}     0.20625  {th + tc}     0.20625  {th + tc + 1n}     0.8
+ {t0 + 2*tc}   0.8      {t0 + 2*tc + 1n}   0.40625  {th + 2*tc}   0.40625  {th + 2*tc + 1n}   0
+ {t0 + 3*tc}   0        {t0 + 3*tc + 1n}   0.59375  {th + 3*tc}   0.59375  {th + 3*tc + 1n}   0
+ {t0 + 4*tc}   0        {t0 + 4*tc + 1n}   0.76875  {th + 4*tc}   0.76875  {th + 4*tc + 1n}   0 )
