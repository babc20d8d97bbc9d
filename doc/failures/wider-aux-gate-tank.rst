Gain and match lost to the wider aux section's gate load
========================================================

With the aux section at 384 um (96 fingers) and 12 pF of coupling, and the input network
as it was (T1 2.5 to 5.2 nH, 1 pF on the primary, 16-finger driver), the sp bench gave
S21 17.2 dB and S11 -8.1 dB at ss_3v0_85, below the 19 dB and -12 dB that the stage had
held at every corner. The extra gate capacitance had pulled the gate tank below the band.
At tt_3v3_27 it gave 19.8 dB and -10.5 dB. These and the runs below were scratch runs on
copies of the tree, with the extracted core and main code 7 or 8.

Retuning T1 toward the band restored the match but not the IMD3. With the secondary at
4.4 nH and the primary's capacitor at 0.3 pF, ss_3v0_85 read 20.0 dB and -13.1 dB, but at
aux code 14, with the levels corrected to 1 dBm per tone, the two-tone products at the
output were -41.0 and -41.9 dBc against -46.8 and -43.0 dBc untuned at its best code 10.
Probes on the gate nodes put the rise at the gates. The main gate's own IM3 rose from
-47.7 and -46.7 dBc of its tone to -44.9 and -45.4 dBc, while the driver output and the
drain carried the same tone levels. The likely cause, which no run has isolated, is the
nonlinear gate charge of the two sections working into the gate tank's impedance, which a
tank tuned to the band raises. A retuned scratch run with the aux gate driven from an
ideal copy of the main gate's voltage, so that its charge no longer loads the tank, would
decide it. Every
T1 retune that was run (secondary 4.0 to 5.2 nH, primary 2.1 to 2.5 nH, primary capacitor
0.13 to 0.65 pF) cost 1 to 6 dB of IMD3 at tt_3v3_27 or ss_3v0_85.

Fix: T1 and its primary capacitor were left as they were, and the gain and the match came
from the driver, at 25 fingers of 6 um (9.4 mA at the same density). With the shunt
feedback at 129 ohm it gave S21 20.1 dB and S11 -12.6 dB at ss_3v0_85 and 19.5 dB and
-19.3 dB at ss_3v0_85_rlo in the same scratch runs. The stiffer driver also lowered IMD3.
At main code 8 and aux code 10 a 22-finger driver read -50.7 dBc at tt_3v3_27 and
-46.7 dBc at ss_3v0_85 against -46.0 and -42.7 dBc with 16 fingers. The cost is 3.4 mA
from vdd_drv.

Settling after the change
-------------------------

The new stage missed the settling rows at first. The settling bench at ss_3v0_m20 read
0.093 % 6 ns after the step with codes 7 and 9, and the record did not settle in its last
20 ns with codes 7 and 12. The model's steps read 0.0244 % at ss_3v0_85 (model_settling)
and 0.0235 % on one mismatch sample there (mismatch_settling). A probe copy of the
settling bench read each node over whole carrier periods after the step.

- The driver's gate moved 0.17 mV and crept back over more than 100 ns. Its 3.2 pF
  feedback capacitor is Miller-multiplied by the drain's gain at low frequency, so
  19.5 kohm of bias resistor gave a time constant of hundreds of nanoseconds. At 2 kohm
  the gate moved 0.47 mV and vb_drv moved with it. At 200 kohm it moved 0.09 mV and held,
  the tail drift fell to 0.0008 %, and model_settling read 0.0198 % at ss_3v0_85.
- The aux gate moved 0.45 mV through 1.15 kohm, because the 384 um section draws three
  times the mean gate current under drive. At 740 ohm the output's deviation 6 ns after
  the step fell from about 0.14 % to 0.076 %, for 0.2 dB of gain at ss_3v0_85.
- casg dipped 1.1 mV and recovered in about 25 ns. Holding it with an ideal 10 nF lowered
  settle_error only from 0.117 % to 0.095 %, so the cascode buffer was left as it was.
- With 200 kohm and 740 ohm the whole sign-off run still refused the settling record at
  ss_3v0_m20, because the output drifted 0.0067 % over its last 20 ns (0.005 % allowed).
  The driver's mean gate current ramped its gate by about 0.1 mV over the record, at a
  rate set by the gate's total capacitance, most of it the Miller-multiplied feedback
  capacitor. With 9.8 pF of feedback capacitor in place of 3.2 pF the tail drift read
  0.0020 % and settle_error 0.057 %, and S21 and S11 at ss_3v0_m20 did not move.

Fix: XRb is 200 kohm, XCf 9.8 pF and XRba 740 ohm. The short sweep of the model and mismatch benches
also missed model_agreement at ss_3v0_m20 (2.32 dB), where the stage's IMD3 lies near
-53 dBc. Its fifth-order fit on four steps read 2.3 dB optimistic there, and a
seventh-order fit on six steps read 0.66 dB. At fifth order, six and eight steps
read 2.06 and 2.01 dB and six steps to 1.4 times the envelope peak 2.32 dB, and a top step
at 1.0 times the peak left 1 dBm per tone outside the model's range.
