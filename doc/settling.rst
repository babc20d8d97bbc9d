==============================================
ustpa gate bias settling and two-tone spacing
==============================================

1 Settling after an amplitude step
==================================

The model's stepped identification reads each amplitude step a few nanoseconds after it
starts, so the stage's bias must follow a change of drive within that time. The settling
bench drives a 2.44 GHz carrier from 50 ohm at 5 mV emf for 8 ns, steps it within 0.2 ns to
the two-tone envelope peak (two tones of 1.05 dBm at the output, from the small-signal gain
at the corner) and holds it for 88 ns. ``python -m ustpa.settling`` reads the output phasor
on 10-period means (4.1 ns) against its mean over the last 10 ns, and refuses a record whose
previous 10 ns differ from that by more than 0.005 %. It prints the worst error of windows
that start 6 ns or more after the step (settle_error_pct, own row settle_error, 0.1 % max at
ff_3v6_m20 and ss_3v0_m20), the end of the last window outside 0.02 % (settle_ns), and the
largest move of each bias node from its level before the step, on period means from 2 ns
after the edge, when the tanks have rung up.

The table below comes from ``make memory`` on 2026-12-21 (extracted power stage and cascode
buffer, the rest from its schematic, trim codes main 8 and aux 10). The bias node moves are
the largest after the tanks ring up, in mV.

.. list-table:: make memory, settling bench
   :header-rows: 1

   * - corner
     - step to (V emf)
     - error from 6 ns (%)
     - settled to 0.02 % (ns)
     - vb_main
     - vb_aux
     - casg
     - g_main
     - g_aux
   * - tt_3v3_27
     - 0.111
     - 0.032
     - 14.8
     - -0.029
     - -0.024
     - 0.47
     - 0.042
     - -0.110
   * - ss_3v0_m20
     - 0.105
     - 0.045
     - 23.0
     - -0.027
     - -0.022
     - 0.90
     - 0.051
     - -0.130
   * - ff_3v6_m20
     - 0.080
     - 0.017
     - 9.4
     - 0.016
     - 0.016
     - 0.37
     - 0.036
     - 0.084

The error 6 ns after the step meets the 0.1 % bar at every corner run and the 0.02 % aim at
ff_3v6_m20. What remains at tt_3v3_27 and ss_3v0_m20 is casg, which still moves by 0.5 to
0.9 mV with the cascode buffer's follower at 280 uA against its 88 pF, and the aux gate,
whose 1.15 kohm feed and 4 pF give about 5 ns.

On the landed design (both gates coupled through 4 pF and fed through 5 kohm from the trim
trees) the same step, read then on single periods over a 40 ns hold, left the output 0.39 %
low at ff_3v6_m20 and 0.44 % low at ss_3v0_m20 6 ns after the step, and the output was still
moving at the end of the record. The gates' DC level rose by 0.5 to 0.6 mV over 40 ns.

2 Two-tone at 80 and 20 MHz spacing
===================================

A memory at the two-tone beat would set the products apart with the tone spacing. The
twotone bench (2.40 and 2.48 GHz, 37.5 ns, last beat read) and the twotone20 bench (2.43 and
2.45 GHz, 150 ns, last two beats read, because 2.43 GHz is not a whole number of cycles in
one 50 ns beat) use the same level loop.

The table below comes from the same ``make memory`` run. Each level loop ends within 0.005 dB
of the same output power at both spacings.

.. list-table:: make memory, IMD3 lower and upper (dBc)
   :header-rows: 1

   * - corner
     - tone (dBm)
     - 80 MHz lower
     - 80 MHz upper
     - 20 MHz lower
     - 20 MHz upper
   * - tt_3v3_27
     - 1.040
     - -40.74
     - -40.60
     - -40.61
     - -40.58
   * - ss_3v0_m20
     - 1.042
     - -41.72
     - -41.53
     - -41.63
     - -41.61
   * - ff_3v6_m20
     - 1.032
     - -39.26
     - -38.51
     - -38.91
     - -38.73

The worse product moves by at most 0.22 dB between the spacings at the corners run, so the
memory at the beat moves the products by no more than that. At ff_3v6_m20 the
products stand 0.75 dB apart at 80 MHz and 0.18 dB apart at 20 MHz.
