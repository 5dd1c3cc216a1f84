Hutsar conversion of the codes beside the array's three worst transitions at 1 MS/s
* ------------------------------------------------------------------------------------------
* transitions.sp    Whole converter on both sides of the array's worst transitions
* ------------------------------------------------------------------------------------------

* The levels bench at tt puts the array's three largest INL errors at transitions 21, 8 and 9
* (README, Array linearity). The codes on both sides of them are 7, 8, 9, 20 and 21; each
* input is that code's centre, and steps from the far rail (0.8 V) when tracking starts.
.param tclk = 62.5n
.param nconv = 5
Vin      vin_src  0        pwl(
+ 0             0.8
+ {t0}          0.8      {t0 + 1n}          0.09375  {th}          0.09375  {th + 1n}          0.8
+ {t0 + tc}     0.8      {t0 + tc + 1n}     0.10625  {th + tc}     0.10625  {th + tc + 1n}     0.8
+ {t0 + 2*tc}   0.8      {t0 + 2*tc + 1n}   0.11875  {th + 2*tc}   0.11875  {th + 2*tc + 1n}   0.8
+ {t0 + 3*tc}   0.8      {t0 + 3*tc + 1n}   0.25625  {th + 3*tc}   0.25625  {th + 3*tc + 1n}   0.8
+ {t0 + 4*tc}   0.8      {t0 + 4*tc + 1n}   0.26875  {th + 4*tc}   0.26875  {th + 4*tc + 1n}   0.8 )
.include conversion.inc
.end
