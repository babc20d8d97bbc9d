IMD3 lost when the main gate moved onto the secondary
=====================================================

On the extracted core at tt_3v3_27, with main code 8 and each design's best aux code,
the worse two-tone product at 1 dBm per tone was -42.29 dBc at 420dd31 and -40.65 dBc
at 089af28. ``make trim`` kept main 8 and aux 10 on both (-42.17 and -40.66 dBc in its
one-record search), and its 16 aux codes spanned 3.7 dB of IMD3 before and 2.9 dB
after. The same twotone runs gave -40.58 dBc on 22e1e15, -40.62 dBc on 6964c80 and
-40.65 dBc on 9a340d9, so the whole loss came with the gate feeds of 22e1e15.

Cause: the aux gate lost the extra swing that the old coupling gave it. At 420dd31 each
gate was coupled from the secondary's hot end through its own 4 pF, and the larger main
gate pulled its divider further down, so the aux gate swung 1.066 times the main gate
(86.6 and 81.2 mV). Since 22e1e15 the main gate is the secondary's hot end and the aux
gate hangs from it through 4 pF, so the aux gate swings 0.944 times the main gate (76.4
and 80.9 mV). The aux section's third-order current, which cancels the main section's,
goes with the cube of its swing and so fell by about 30 %. The best aux code stayed at
11, so the trim has no more aux product to give. The lower product moved from 143 to 155 degrees
against 2 phi1 - phi2, towards the main section's compressive 180 degrees.

Each run below changed the gate feeds of a copy of 089af28 or 420dd31 as named and was
run at aux codes 9 to 12 with main code 8 held. The table gives the best aux code with its lower
and upper products, and the aux gate's swing against the main gate's where it was read.

.. list-table:: twotone, tt_3v3_27, extracted core
   :header-rows: 1
   :widths: 50 8 12 12 10

   * - design
     - aux
     - lower (dBc)
     - upper (dBc)
     - aux/main
   * - 420dd31
     - 11
     - -43.11
     - -42.29
     - 1.066
   * - 089af28
     - 11
     - -40.82
     - -40.65
     - 0.944
   * - 089af28, main gate coupled through 4 pF and fed through 5 kohm with 4 pF on
       vb_main, aux still coupled from the main gate
     - 11
     - -40.59
     - -40.11
     - 0.944
   * - 089af28, as above with the aux gate coupled from the secondary
     - 11
     - -42.76
     - -41.90
     - 1.066
   * - 089af28, aux feed 5 kohm with 4 pF on vb_aux
     - 11
     - -41.08
     - -41.07
     - 0.944
   * - 089af28, all three feed changes undone, buffers kept
     - 10
     - -43.19
     - -42.46
     -
   * - 089af28, buffers bypassed
     - 11
     - -40.83
     - -40.29
     - 0.944
   * - 089af28, aux coupling 8 pF
     - 11
     - -41.26
     - -41.06
     - 0.971
   * - 089af28, aux coupling 12 pF
     - 11
     - -41.41
     - -41.20
     - 0.981
   * - 420dd31, main gate on the secondary with the cold end on 10 pF and 150 ohm, aux
       coupled from the main gate
     - 12
     - -41.03
     - -40.69
     -
   * - 420dd31, aux feed 1.15 kohm, 4 pF on vb_aux removed
     - 11
     - -42.72
     - -41.69
     -

The main gate's impedance through the envelope band is not the cause, and neither are
the buffers. The 1.15 kohm aux feed costs 0.4 dB on 089af28 and 0.6 dB on 420dd31, but
the fix below does not need it changed. A larger aux coupling capacitor helps little,
because a series capacitor from the main gate can never give the aux gate more swing
than the main gate has.

Fix, as run: the main gate is coupled from the secondary's hot end through 4 pF again,
with 300 ohm across that capacitor (res_high_po, W 5.73, L 4.0) to carry the bias from
the secondary, and the aux gate is coupled from the same hot end through its own 4 pF.
The main gate's DC path still has no resistor to ground. At 2.44 GHz the 300 ohm is 18
times the capacitor's reactance, so the divider acts as at 420dd31 (aux/main 1.067).
1.15 kohm in that place gave -42.32 dBc but missed settle_error at ss_3v0_m20 (0.131 %),
because the gate current through it moved g_main by 0.26 mV after the step.

This fix was run on a copy of 089af28 with the extracted core, main code 8 and aux code
10, and its figures are listed below with the same benches on 089af28.

.. list-table:: extracted core, main 8, aux 10
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - run
     - tt_3v3_27
     - ss_3v0_m20
     - ss_3v0_85
     - ff_3v6_m20
   * - twotone, fix (dBc)
     - -42.57
     - -43.69
     - -39.83
     - -40.46
   * - twotone, 089af28 (dBc)
     - -40.60
     - -41.54
     - -39.00
     - -38.51
   * - sp, S21 at 2.44 GHz, fix (dB)
     - 21.5
     - 22.1
     - 19.9
     - 24.0
   * - sp, S21 at 2.44 GHz, 089af28 (dB)
     - 22.2
     - 22.6
     - 20.4
     - 25.0
   * - settling, settle_error, fix (%)
     -
     - 0.051
     -
     - 0.018
   * - settling, settle_error, 089af28 (%)
     -
     - 0.044
     -
     - 0.017
   * - model, model_agreement, fix (dB)
     - 0.42
     - 0.16
     - 0.50
     - 0.80

The model bench's worst step settling stayed at or below 0.0198 % (0.02 % max), and
the 30 mismatch samples at tt_3v3_27 gave -41.4 dBc at worst (sample 16), -42.5 dBc mean
and 0.01994 % of mismatch_settling. twotone_ref gave an MGTR improvement of 2.45 dB
(-42.61 against -40.17 dBc). mu did not move at the four corners, and OP1dB rose from
14.9 to 15.2 dBm at tt_3v3_27 and from 13.5 to 13.6 dBm at ss_3v0_85 (13.3 dBm at
ss_3v0_85_rlo). At the six crossings the worse product was -38.7 dBc or better and S21
18.4 dB or more. With the fix ``make trim`` chooses aux 9, at which twotone gives
-42.50, -43.65, -39.56 and -40.63 dBc at the four corners.

This fix was not taken into the product. The stage with the 384 um aux section keeps the
aux gate on the main gate and raises the coupling to 12 pF, which gives an aux/main swing
of 0.948 at tt_3v3_27 with the wider section's larger gate load (a probe copy of the
twotone bench at 4c5140e, 66.4 and 62.9 mV), and its IMD3 at 1 dBm per tone is given in
the datasheet. The separate coupling was not run on the wider stage.
