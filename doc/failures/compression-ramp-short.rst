Compression ramp ended before 1 dB
==================================

The first compression bench placed its seven 1 dB steps around an expected OP1dB of
11.5 dBm. At tt_3v3_27 the gain had fallen only 0.8 dB at the last step (12.7 dBm out),
and the measurement stopped with "gain never falls by 1 dB", as it must.

Fix: the steps are now placed around an expected OP1dB of 13.5 dBm, from the gain of the
first small-signal step, which brackets the 1 dB point from 11.4 to 12.9 dBm over the four
corners.

When the main section moved to its gm3 null, OP1dB rose above 15 dBm at tt_3v3_27 and
ff_3v6_m20, and the ramp again stopped short (0.69 dB of compression at its last step at
tt_3v3_27). The steps are now placed around an expected OP1dB of 15.5 dBm.

With the 384 um aux section and the 25-finger driver, OP1dB rose to about 16.5 dBm at the
fast and high-supply crossings. On a copy of the stage before 4c5140e the top step reached
only 0.98, 0.94 and 1.00 dB of compression at ss_3v6_85_rlo_d162, ss_3v6_85_rlo_d198 and
ff_3v6_m20_rhi (extracted core, design review finding R3). The steps are now placed around
an expected OP1dB of 16 dBm, and ``make crossings`` at 2f150e0 read the 1 dB point at every
crossing (14.6 to 16.5 dBm).
