Compression ramp ended before 1 dB
==================================

The first compression bench placed its seven 1 dB steps around an expected OP1dB of
11.5 dBm. At tt_3v3_27 the gain had fallen only 0.8 dB at the last step (12.7 dBm out),
and the measurement stopped with "gain never falls by 1 dB", as it must.

Fix: the steps are now placed around an expected OP1dB of 13.5 dBm, from the gain of the
first small-signal step, which brackets the 1 dB point from 11.4 to 12.9 dBm over the four
corners.
