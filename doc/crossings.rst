===========================================
ustpa range crossings and trim over corners
===========================================

1 Crossings
===========

The four signed corners hold the specification's ranges at their usual extremes. The six
crossings below combine the ranges in the ways that no signed corner covers: fast and hot at
low supply, where the common-gate floor is highest; slow with low passives, where the tuning
capacitors and the bias resistors sit at their other end; slow and hot at high supply, where
PAE is least; and fast and cold with high passives. Their corners live in
``benches/crossings.toml``, outside ``signoff/``, so CI does not run them.

.. list-table:: crossing corners (the trim codes of ``benches/trim.inc`` at every one)
   :header-rows: 1

   * - name
     - process
     - vdd_pa (V)
     - vdd_drv (V)
     - temperature (C)
     - resistors and capacitors
   * - ff_3v0_85
     - ff
     - 3.0
     - 1.62
     - 85
     - typical
   * - ss_3v0_m20_rlo
     - ss
     - 3.0
     - 1.62
     - -20
     - low
   * - ss_3v0_85_rlo
     - ss
     - 3.0
     - 1.62
     - 85
     - low
   * - ss_3v6_85_rlo_d162
     - ss
     - 3.6
     - 1.62
     - 85
     - low
   * - ss_3v6_85_rlo_d198
     - ss
     - 3.6
     - 1.98
     - 85
     - low
   * - ff_3v6_m20_rhi
     - ff
     - 3.6
     - 1.98
     - -20
     - high

2 Whole circuit at the crossings
================================

The table below comes from ``make crossings`` on 2026-12-21 after the gate bias feeds were
rebuilt (the main gate fed through the input transformer, buffered gate biases, the cascode
buffer at 60 uA with a 160 uA load; tone, twotone, compression, sp and quiescent benches on
the extracted power stage and cascode buffer; trim codes main 8 and aux 10). Every binding
row holds at every crossing, and so do the floors set for that work (S21 17 dB, OP1dB
12.5 dBm, PAE 22 %, IMD3 -36 dBc, S11 -10.5 dB, mu above 1). The least margins to those
floors are IMD3 at ss_3v6_85_rlo_d162 (1.6 dB) and OP1dB at ss_3v0_85_rlo (0.55 dB).

.. list-table:: extracted core, make crossings
   :header-rows: 1

   * - crossing
     - IMD3 (dBc)
     - tone (dBm)
     - S21 (dB)
     - S11 (dB)
     - mu
     - OP1dB (dBm)
     - PAE (%)
     - quiescent (mW)
   * - ff_3v0_85
     - -40.2
     - 1.04
     - 20.2
     - -15.6
     - 1.014
     - 13.4
     - 30.8
     - 36.4
   * - ss_3v0_m20_rlo
     - -40.1
     - 1.04
     - 21.4
     - -20.3
     - 1.018
     - 14.0
     - 34.8
     - 32.9
   * - ss_3v0_85_rlo
     - -38.1
     - 1.04
     - 19.2
     - -19.4
     - 1.018
     - 13.1
     - 29.6
     - 34.3
   * - ss_3v6_85_rlo_d162
     - -37.6
     - 1.04
     - 19.4
     - -19.5
     - 1.018
     - 14.5
     - 31.3
     - 39.4
   * - ss_3v6_85_rlo_d198
     - -38.4
     - 1.04
     - 20.2
     - -20.3
     - 1.018
     - 14.8
     - 31.3
     - 44.7
   * - ff_3v6_m20_rhi
     - -38.6
     - 1.03
     - 26.2
     - -21.8
     - 1.010
     - 15.5
     - 34.3
     - 47.3

The device voltages that the compression bench prints at the 1 dB point stay inside the
kit's ratings at every crossing: the CS drain (node s) at least 0.43 V, the driver drain at
most 1.66 V (ss_3v6_85_rlo_d198) and the common-gate gate-drain voltage at most 3.86 V.

Before the gate bias feeds were rebuilt, the same run on the landed design gave IMD3 of
-41.8 to -38.4 dBc, S21 of 19.3 to 25.8 dB and OP1dB of 13.6 to 16.2 dBm over these
crossings. The new feeds give up 0.8 to 2.1 dB of IMD3 and 0.4 to 0.7 dB of OP1dB there.
No run has isolated the cause of the IMD3 change. A likely one is that the main gate now
sees a low impedance through the envelope band, so the baseband voltage that the old 5 kohm
feed let build up at the gate no longer takes part in the cancellation; a twotone run with a
resistor of the old feed's impedance put back in series with the cold end would decide it.

3 Blocks at the crossings
=========================

The bias, buffer and loop benches run on the schematic, because their headroom figures probe
devices (``make crossings``, second step, 30 fixed-seed samples for the bias block with its
gate bias buffers, whose sigma row asks for them). The cascode buffer bench carries the
bias block's 160 uA load on casg and its 60 uA feed. Every block keeps working at every
crossing, and each gate bias buffer keeps more than 81 degrees of phase margin.

.. list-table:: schematic, make crossings
   :header-rows: 1

   * - crossing
     - casg (V)
     - follower headroom (V)
     - pmos stack headroom (V)
     - CS margin at 45 mA (V)
     - casg at 80 MHz (ohm)
     - vb_aux sigma (mV)
     - vb_main sigma (mV)
     - main buffer margin (deg)
     - aux buffer margin (deg)
   * - ff_3v0_85
     - 1.775
     - 0.96
     - 0.52
     - 0.29
     - 22.3
     - 4.1
     - 5.9
     - 82.3
     - 81.5
   * - ss_3v0_m20_rlo
     - 2.047
     - 0.75
     - 0.14
     - 0.42
     - 25.1
     - 4.2
     - 6.3
     - 82.7
     - 82.2
   * - ss_3v0_85_rlo
     - 1.963
     - 0.77
     - 0.23
     - 0.31
     - 25.1
     - 4.2
     - 6.3
     - 82.4
     - 81.9
   * - ss_3v6_85_rlo_d162
     - 2.007
     - 1.33
     - 0.79
     - 0.37
     - 25.2
     - 4.2
     - 6.3
     - 82.4
     - 81.9
   * - ss_3v6_85_rlo_d198
     - 2.007
     - 1.33
     - 0.79
     - 0.37
     - 25.2
     - 4.2
     - 6.3
     - 81.9
     - 81.1
   * - ff_3v6_m20_rhi
     - 1.895
     - 1.51
     - 1.00
     - 0.45
     - 20.0
     - 4.1
     - 5.7
     - 82.6
     - 81.7

4 Trim over corners
===================

One pair of codes is chosen at tt_3v3_27 and held at every corner. ``make trim-corners``
sweeps the aux code four steps either side of the held code at each signed corner and
crossing, with the tone levels set once from the small-signal gain at the held code, and
prints the best code and the IMD3 at both. The table below comes from that run on
2026-12-21 (extracted core, one two-tone record a code), after the gate bias feeds were
rebuilt.

.. list-table:: extracted core, make trim-corners, held aux code 10
   :header-rows: 1

   * - corner
     - best aux code
     - IMD3 at code 10 (dBc)
     - IMD3 at the best code (dBc)
     - cost of the held code (dB)
   * - tt_3v3_27
     - 10
     - -40.84
     - -40.84
     - 0.00
   * - ss_3v0_m20
     - 10
     - -41.65
     - -41.65
     - 0.00
   * - ss_3v0_85
     - 12
     - -39.30
     - -39.42
     - 0.11
   * - ff_3v6_m20
     - 8
     - -38.85
     - -39.05
     - 0.20
   * - ff_3v0_85
     - 11
     - -40.44
     - -40.45
     - 0.01
   * - ss_3v0_m20_rlo
     - 10
     - -40.28
     - -40.28
     - 0.00
   * - ss_3v0_85_rlo
     - 12
     - -38.43
     - -38.52
     - 0.09
   * - ss_3v6_85_rlo_d162
     - 12
     - -38.00
     - -38.09
     - 0.09
   * - ss_3v6_85_rlo_d198
     - 11
     - -38.81
     - -38.86
     - 0.05
   * - ff_3v6_m20_rhi
     - 8
     - -38.96
     - -39.20
     - 0.24

The best code lies within one step of the held code at five of the ten corners and
crossings. It is two steps higher at ss_3v0_85, ss_3v0_85_rlo and ss_3v6_85_rlo_d162 and two
steps lower at ff_3v6_m20 and ff_3v6_m20_rhi, so the trim's aim of one step is missed at
those five. The IMD3 against code is flat near its best, and
the held code costs at most 0.24 dB, against at least 8 dB of margin to the row.

5 Model at the crossings
========================

The model bench runs at the crossings in ``make crossings``. It identifies the model from
the full sweep and from the mismatch samples' short sweep and compares each with the
transistors' two-tone at the same crossing. The run below is the bench alone at commit
2e6b7eb on 2026-12-21, with the extracted core and trim codes main 8 and aux 10.

.. list-table::
   :header-rows: 1

   * - crossing
     - model IMD3 (dBc)
     - transistors, worse product (dBc)
     - error, full sweep (dB)
     - error, short sweep (dB)
     - worst settling (%)
   * - ff_3v0_85
     - -40.38
     - -40.16
     - 0.23
     - 0.02
     - 0.0192
   * - ss_3v0_m20_rlo
     - -40.16
     - -40.06
     - 0.11
     - 0.19
     - 0.0189
   * - ss_3v0_85_rlo
     - -37.95
     - -38.09
     - 0.12
     - 0.34
     - 0.0184
   * - ss_3v6_85_rlo_d162
     - -37.65
     - -37.58
     - 0.09
     - 0.10
     - 0.0179
   * - ss_3v6_85_rlo_d198
     - -38.44
     - -38.42
     - 0.04
     - 0.18
     - 0.0178
   * - ff_3v6_m20_rhi
     - -38.86
     - -38.64
     - 0.24
     - 0.01
     - 0.0188

The worse of the two errors is 0.34 dB at most, against the specification's 2 dB. The ninth
order was chosen at every crossing, every step settled by 6.4 ns, and nine steps lay inside
1.5 times the two-tone envelope peak.
