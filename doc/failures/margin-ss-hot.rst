OP1dB and PAE margin short at the slow, hot crossings
=====================================================

Before drawing, OP1dB had to reach 11.8 dBm and PAE 20 % on the schematic at every
locked corner and crossing. With the main section at 31 uA/um (about 11 mA), the
compression bench gave 11.02 dBm at ss, 3.0 V, 85 C with low passives and a PAE of
19.2 % at ss, 3.6 V, 85 C with low passives and vdd_drv at 1.62 V. The drive and stage
gains printed by the bench put 0.84 to 0.88 dB of the 1 dB in the power stage and only
0.08 to 0.18 dB in the driver and input transformer. The stage compressed on its
transconductance while the drain still had swing to spare, and its quiescent current
weighed on PAE.

Fix: the main replica feed was cut from 125 to 85 uA, so the main section sits at
21 uA/um, its own gm3 null, and the trim targets 7.2 mA of stage current. The stage now
expands slightly before it compresses. On the schematic the same benches gave OP1dB of
13.2 to 16.3 dBm and PAE of 30.3 to 39.0 % over the four corners and six crossings,
S11 of -12.8 dB or better, and 36.2 mW of quiescent power at tt_3v3_27. The
compression ramp had to move up with it (see the note on the ramp).
