Short sweep with a fixed top step
=================================

The mismatch samples identified their models from a short sweep whose steps were the same
at every corner (0.005 to 0.16 V source emf). Against the transistors' two-tone at nominal
bias, its fifth-order model read -1.10 dB at ff_3v6_m20, so it was optimistic there, and
+0.52 dB at ss_3v0_m20. The top step lay 1.93 and 1.46 times the two-tone envelope peak at
those corners, far into compression at fast and cold, and no CI run compared this
identification with the transistors away from tt_3v3_27. When the steps were first read once
settled, its 8 ns steps were also too short at the cold corners: the command of make
mismatch-corners at c28144c failed mismatch_settling at 8 of 60 samples (0.040 % worst).

Fix: the short sweep has four even steps up to 1.2 times the envelope peak, placed from each
sample's own small-signal gain, and 10 ns steps. The model bench identifies a short-sweep
case at nominal bias at every corner and holds its error in the model agreement. At 2e6b7eb
that error was 0.19, 0.44, 0.03 and 0.20 dB at tt_3v3_27, ss_3v0_m20, ss_3v0_85 and
ff_3v6_m20, and every step of the 60 samples of make mismatch-corners settled.
