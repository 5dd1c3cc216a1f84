Hutsar conversion of the five code-centre inputs at 1 MS/s
* ------------------------------------------------------------------------------------------
* convert.sp    Whole converter at 16 MHz clock
* ------------------------------------------------------------------------------------------

.param tclk = 62.5n
.include acceptance_inputs.inc
.include conversion.inc
.end
