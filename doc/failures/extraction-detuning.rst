Input match and drain load detuned by the drawn core
====================================================

The first whole-circuit runs on the extracted power stage moved the input match from
2.40 to 2.25 GHz at tt_3v3_27 and to 2.15 GHz at ss_3v0_85, where S11 read -10.4 dB at
the band edge. The drawn gate buses carry 57 to 63 fF each against the 10 fF estimates,
and the CS drain node carries 456 fF of wiring, part of which the gates see through
their drain capacitance. The drain load also turned inductive by about 22 ohm, because
the drawn drain bus and the common-gate device's extracted junctions differ from the
schematic's.

Fix: the input transformer's secondary went from 6 to 5.2 nH and the output
transformer's primary from 2.9 to 2.7 nH, with the tuning capacitor unchanged. On the
extracted core the match minimum sits at 2.40 GHz at tt_3v3_27, the worst in-band S11
is -12.5 dB (ss_3v0_85), and the drain sees 81 to 92 ohm over the four corners.

The compression bench also ran out of its 2 minute budget on the extracted core, where
each finger is its own device. The benches' budgets were raised to their measured CPU
times with room to spare.
