First planted fault was not caught
==================================

The first planted fault tied the gate coupling capacitors to the driver side of the
input transformer instead of its secondary. The tone bench still read 20.8 dB of gain at
tt_3v3_27, because the driver swing alone drives the gates hard enough, so the fault
check failed.

Fix: the fault was replaced by a decimal slip in the driver feed resistor (L 57.6 um for
5.76 um), which starves the driver. The tone bench then reads 5.8 dB and the sp bench
-6.3 dB of S11 at tt_3v3_27, and the fault check passes.

With the 384 um aux section the trim moved to main code 7, so the reversed main code bits
read 14 instead of 1 and raise the stage current. The fault then left the model's IMD3 at
ss_3v0_85 far below -30 dBc (the transistors read -43.3 dBc with main code 14, design
review finding R2), and no other circuit fault moved a model figure. The reversed bits are
now held by the own row pq_budget (62.4 mW against 50 mW at tt_3v3_27), and a new fault
feeds the main gate buffer from the aux tap, which takes the model's IMD3 at ss_3v0_85 to
-19.9 dBc (``signoff run`` at 2f150e0).
