Series trim ladder switched off at the slow, cold corner
=======================================================

The first bias ladder put binary resistor segments in series with the replica and shorted
them with nfet_01v8 switches. At the main level (0.82 to 0.98 V) with a 1.62 V gate, such
a switch is off at ss_3v0_m20 (115 kohm at 10 um with its source at 0.9 V, megohms
above), so the codes did nothing there.

Fix: each section now has a 16-tap res_high_po string with the replica on tap 8, and a
binary switch tree picks the tap. The outputs carry no DC current, so switch resistance
does not matter. In the main tree, leakage through gigaohm nfet_01v8 switches still
squeezed the upper codes to 2.5 mV steps at ss_3v0_m20, so that tree uses native
nfet_05v0_nvt switches (about 15 kohm on at that corner).
