* ------------------------------------------------------------------------------------------
* hutsar_comp.spice    Comparator: preamplifier into StrongARM latch
* ------------------------------------------------------------------------------------------

* In the converter INP is the held input and INN the array node X, so Q = 1 keeps the bit.
* The preamplifier outputs run about 0.5 to 0.9 V, inside the latch's NMOS input range.
.subckt hutsar_comp INP INN STROBE EN Q VDD VSS
Xpreamp  INP   INN   outp    outn  EN  VDD  VSS  hutsar_preamp
Xwirep   outp  VSS   cparasitic C=5f
Xwiren   outn  VSS   cparasitic C=5f
Xlatch   outp  outn  STROBE  Q     qb  VDD  VSS  hutsar_latch
.ends hutsar_comp
