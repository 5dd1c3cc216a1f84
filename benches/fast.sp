Hutsar conversion of the five code-centre inputs at 2 MS/s
* ------------------------------------------------------------------------------------------
* fast.sp    Whole converter at 32 MHz clock
* ------------------------------------------------------------------------------------------

.param tclk = 31.25n
.include acceptance_inputs.inc
.include conversion.inc
.end
