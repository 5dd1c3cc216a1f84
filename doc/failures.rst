.. ------------------------------------------------------------------------------------------
.. failures.rst    Design failures, their causes and fixes
.. ------------------------------------------------------------------------------------------

=======================
Hutsar design failures
=======================

Each failure met while designing is kept here with its cause and its fix.

1. Sequencer outputs above bit 31 mirrored bits 7 to 0
=======================================================

The first cosim wrapper had one 40-bit output vector. In a digital-only ngspice run the end of
conversion and the top data bit were high during reset, where the sequencer holds them low.
ngspice's Verilator shim (vlnggen) builds each bit mask as ``1 << i`` on a 32-bit integer, so
for a vector wider than 32 bits the pins of bits 39 to 32 showed bits 7 to 0. The wrapper now
has two output vectors of 32 and 8 bits. Verilator lists the 8-bit vector first, and the
Makefile stops the build if that order changes, because the d_cosim pin order follows it.
