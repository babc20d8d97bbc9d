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

The table below comes from ``make crossings`` at commit 2f150e0 on 2026-12-21 (the stage with
the 384 um aux section, the 25-finger driver and the 12 pF aux coupling; tone, twotone,
compression, sp, quiescent and model benches on the extracted power stage and cascode
buffer; trim codes main 7 and aux 12). Every row of the specification holds at every
crossing, and so do the floors held for this stage (IMD3 -40 dBc, S21 19 dB, OP1dB 13 dBm,
PAE 29 %, S11 -12 dB, mu above 1). The least margins are IMD3 at ss_3v6_85_rlo_d162 and
ff_3v6_m20_rhi (3.0 dB to the floor) and the model agreement at ff_3v0_85 (1.76 dB against
2 dB, section 5).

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
     - -46.51
     - 1.05
     - 21.1
     - -15.3
     - 1.014
     - 14.6
     - 32.5
     - 44.2
   * - ss_3v0_m20_rlo
     - -50.60
     - 1.05
     - 22.4
     - -31.4
     - 1.018
     - 15.1
     - 36.4
     - 39.7
   * - ss_3v0_85_rlo
     - -44.38
     - 1.05
     - 20.1
     - -21.6
     - 1.018
     - 14.7
     - 33.4
     - 41.2
   * - ss_3v6_85_rlo_d162
     - -42.96
     - 1.05
     - 20.2
     - -21.7
     - 1.018
     - 16.4
     - 36.7
     - 46.9
   * - ss_3v6_85_rlo_d198
     - -45.46
     - 1.05
     - 21.1
     - -23.6
     - 1.019
     - 16.5
     - 35.7
     - 54.3
   * - ff_3v6_m20_rhi
     - -43.00
     - 1.04
     - 27.6
     - -19.1
     - 1.010
     - 16.5
     - 35.1
     - 58.7

The device voltages that the compression bench prints at the 1 dB point stay inside the
kit's ratings at every crossing: the CS drain (node s) at least 0.30 V, the driver drain at
most 1.62 V (ss_3v6_85_rlo_d198) and the common-gate gate-drain voltage at most 4.50 V.

``make crossings`` exits with status 2 at this commit, because ``signoff sim`` judges every
row at the corners that it is given, and the own row pq_budget, a 50 mW bound set for the
trimmed codes at tt_3v3_27, reads 54.3 mW at ss_3v6_85_rlo_d198 and 58.7 mW at
ff_3v6_m20_rhi. Every other row is met there.

On the stage with the 128 um aux section (the same run at the rebuild of the gate bias
feeds) these crossings gave IMD3 of -40.2 to -37.6 dBc, S21 of 19.2 to 26.2 dB and OP1dB of
13.1 to 15.5 dBm. The 1.6 dB of IMD3 that the rebuild of the gate feeds cost is traced in the
failure note on the lost aux swing.

3 Blocks at the crossings
=========================

The bias, buffer and loop benches run on the schematic, because their headroom figures probe
devices (``make crossings``, second step, 30 fixed-seed samples for the bias block with its
gate bias buffers, whose sigma row asks for them). The cascode buffer bench carries the
bias block's 160 uA load on casg and its 60 uA feed, the bias block bench holds the trimmed
codes (main 7, aux 12) and the buffer loop bench the aux buffer's 740 ohm and 12 pF load.
Every block keeps working at every crossing, and each gate bias buffer keeps more than
78 degrees of phase margin. The figures below are from the run of section 2.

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
     - 0.33
     - 22.3
     - 4.8
     - 5.8
     - 81.5
     - 79.4
   * - ss_3v0_m20_rlo
     - 2.047
     - 0.75
     - 0.14
     - 0.45
     - 25.1
     - 4.8
     - 6.2
     - 81.9
     - 80.1
   * - ss_3v0_85_rlo
     - 1.962
     - 0.77
     - 0.23
     - 0.35
     - 25.1
     - 4.9
     - 6.2
     - 81.6
     - 79.8
   * - ss_3v6_85_rlo_d162
     - 2.007
     - 1.33
     - 0.79
     - 0.40
     - 25.1
     - 4.9
     - 6.2
     - 81.6
     - 79.8
   * - ss_3v6_85_rlo_d198
     - 2.007
     - 1.33
     - 0.79
     - 0.40
     - 25.1
     - 4.9
     - 6.3
     - 81.1
     - 79.0
   * - ff_3v6_m20_rhi
     - 1.895
     - 1.51
     - 1.00
     - 0.47
     - 20.0
     - 4.9
     - 5.7
     - 81.9
     - 79.8

The spread of vb_aux at the held code 12 reaches 4.9 mV at ss_3v6_85_rlo_d198, against the
5 mV of the own row bias_aux_sigma, which holds it at tt_3v3_27 only.

4 Trim over corners
===================

One pair of codes is chosen at tt_3v3_27 and held at every corner. ``make trim-corners``
sweeps the aux code four steps either side of the held code at each signed corner and
crossing, with the tone levels set once from the small-signal gain at the held code, and
prints the best code and the IMD3 at both. The table below comes from that run at commit
2f150e0 on 2026-12-21 (extracted core, one two-tone record a code, held codes main 7 and
aux 12).

.. list-table:: extracted core, make trim-corners, held aux code 12
   :header-rows: 1

   * - corner
     - best aux code
     - IMD3 at code 12 (dBc)
     - IMD3 at the best code (dBc)
     - cost of the held code (dB)
   * - tt_3v3_27
     - 12
     - -49.71
     - -49.71
     - 0.00
   * - ss_3v0_m20
     - 12
     - -52.03
     - -52.03
     - 0.00
   * - ss_3v0_85
     - 14
     - -44.79
     - -46.53
     - 1.74
   * - ff_3v6_m20
     - 8
     - -43.70
     - -48.80
     - 5.10
   * - ff_3v0_85
     - 11
     - -46.64
     - -46.93
     - 0.29
   * - ss_3v0_m20_rlo
     - 13
     - -50.63
     - -50.88
     - 0.25
   * - ss_3v0_85_rlo
     - 14
     - -44.38
     - -46.15
     - 1.78
   * - ss_3v6_85_rlo_d162
     - 15
     - -42.97
     - -44.71
     - 1.75
   * - ss_3v6_85_rlo_d198
     - 14
     - -45.50
     - -46.23
     - 0.72
   * - ff_3v6_m20_rhi
     - 8
     - -43.20
     - -48.83
     - 5.63

With the 384 um aux section the best code follows the process corner. It is the held code
at tt_3v3_27 and ss_3v0_m20, one step away at ff_3v0_85 and ss_3v0_m20_rlo, two or three
steps higher at the slow and hot corners, and at the low end of the sweep (code 8) at
ff_3v6_m20 and ff_3v6_m20_rhi, where the held code costs at least 5.1 and 5.6 dB. Near the
held code one step moves IMD3 by about 1.4 dB at ff_3v6_m20 (design review, finding R1).
The held code still leaves at least 12.9 dB of margin to the specification's -30 dBc and
2.9 dB to the -40 dBc floor held for this stage. The held code gives the best worst case
over the corners, because no single code follows the spread, and the PTAT ladder carries
temperature but not the process shift of the aux threshold.

5 Model at the crossings
========================

The model bench runs at the crossings in ``make crossings``. It identifies the model from
the full sweep and from the mismatch samples' short sweep (six steps, seventh order) and
compares each with the transistors' two-tone at the same crossing. The figures below come
from the run of section 2 (commit 2f150e0, extracted core, trim codes main 7 and aux 12).

.. list-table::
   :header-rows: 1

   * - crossing
     - model IMD3 (dBc)
     - transistors, worse product (dBc)
     - error, full sweep (dB)
     - error, short sweep (dB)
     - worst settling (%)
   * - ff_3v0_85
     - -48.26
     - -46.51
     - 1.76
     - 1.41
     - 0.0198
   * - ss_3v0_m20_rlo
     - -50.63
     - -50.60
     - 0.03
     - 0.58
     - 0.0194
   * - ss_3v0_85_rlo
     - -44.27
     - -44.38
     - 0.10
     - 0.01
     - 0.0198
   * - ss_3v6_85_rlo_d162
     - -43.12
     - -42.96
     - 0.16
     - 0.15
     - 0.0200
   * - ss_3v6_85_rlo_d198
     - -45.67
     - -45.46
     - 0.21
     - 0.06
     - 0.0195
   * - ff_3v6_m20_rhi
     - -43.52
     - -43.00
     - 0.53
     - 0.11
     - 0.0198

The worse of the two errors is 1.76 dB at most (ff_3v0_85), against the specification's
2 dB. There the transistors' lower and upper products stand 2.5 dB apart (-49.0 and
-46.5 dBc), which the memoryless model cannot follow. The ninth order was chosen at every
crossing, every step settled by 7.2 ns, and nine steps lay inside 1.5 times the
two-tone envelope peak.
