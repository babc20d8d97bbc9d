OP1dB short at ss_3v0_85
========================

With a 256 um main section and a 75 ohm load line, the compression bench gave an OP1dB
of 10.6 dBm at ss_3v0_85 (schematic, stand-in cascode bias), below the 11 dBm row. The
gain fell gently from 21.8 dB while the drain still had 1.35 V of headroom at the 1 dB
point, so the stage ran out of current at the slow, hot corner, not out of swing.

Fix: the main section was widened to 320 um at the same quiescent current, and the output
transformer was retuned from 75 to 91 ohm in parallel form (primary 2.9 nH, secondary
1.6 nH, 1.7 pF tuning cap), which spends the spare swing. With the common-gate drain in
place the drain sees 78 to 86 ohm over the corners. The same bench then gave 11.4 dBm at
ss_3v0_85 and 12.7 to 12.9 dBm at the other corners in the whole sign-off run
(schematic, with the cascode buffer in place).
