First planted fault was not caught
==================================

The first planted fault tied the gate coupling capacitors to the driver side of the
input transformer instead of its secondary. The tone bench still read 20.8 dB of gain at
tt_3v3_27, because the driver swing alone drives the gates hard enough, so the fault
check failed.

Fix: the fault was replaced by a decimal slip in the driver feed resistor (L 57.6 um for
5.76 um), which starves the driver. The tone bench then reads 5.8 dB and the sp bench
-6.3 dB of S11 at tt_3v3_27, and the fault check passes.
