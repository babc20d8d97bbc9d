======================================
ustpa 2.4 GHz transmit power amplifier
======================================

1 Description
=============

ustpa is a 2.4 GHz transmit power amplifier IP on SKY130 for the Wi-Fi link of a wearable
patient monitor. A resistive-feedback common-source driver on vdd_drv drives the power stage
through a step-up input transformer. The power stage splits its common-source cell into a main
section in class AB and an auxiliary section biased near threshold, so that their third-order
transconductances cancel (the multi-gate transistor method, MGTR). Both sections sit under one
thick-oxide common-gate device on vdd_pa, whose gate is held by a native source follower. A
replica-mirror bias block sets each section's gate bias from a 4-bit trim code on static pins.
The output transformer carries the drain's DC feed and presents an 81 to 92 ohm load line.

::

  iref, code_m[3:0], code_a[3:0]
    |
  [ustpa_bias_level]                       vb_main, vb_aux, vb_drv, casg
    ustpa_bias    replica mirrors, trim strings  ---------------------------+
    ustpa_vbuf x2 gate bias buffers, 10 pF each                             |
    ustpa_casbuf  native follower, 88 pF (drawn)                            |
                                                                            v
  [ustpa_rf_level]                   vb_main -- 150 ohm --+-- 10 pF
                                                          | (cold end)
  rf_in --> [ustpa_driver] --> [T1 2.5:5.2 nH] -----------+---------> g_main --+
  50 ohm     res-feedback CS                              +-- 4 pF --> g_aux ---+
                                                 vb_aux -- 1.15 kohm --^        |
                                                                                |
    rf_out <-- [T2 2.7:1.6 nH, 1.7 pF] <-- d -- [ustpa_pa_core] main 320 um + aux 128 um
    50 ohm       primary on vdd_pa                  under one CG (2000 um, L 0.5), drawn

The main gate takes its bias through the input transformer's secondary, whose cold end is a
10 pF RF return fed through 150 ohm from the main gate bias buffer. The aux gate is coupled
from the main gate through 4 pF and fed through 1.15 kohm from the aux buffer. Each buffer
(ustpa_vbuf) is a native-pair error amplifier around a native source follower, so the gate
biases stay put after a change of drive level although the sections draw a mean gate current.

The power stage (ustpa_pa_core) and the cascode buffer (ustpa_casbuf) are drawn in Magic from
the kit's device generators and simulated from their extracted netlists (capacitance only). The
driver, the bias block, the gate bias buffers and the two lumped transformers (k 0.75, Q 12) are simulated from their
schematics.

2 Pins
======

The pins of the top level, ustpa_top, are listed below.

.. list-table::
   :header-rows: 1

   * - pin
     - type
     - function
   * - rf_in
     - RF input
     - 50 ohm input, AC coupled inside
   * - rf_out
     - RF output
     - 50 ohm output from the output transformer's secondary
   * - iref
     - current input
     - 30 uA bias reference current fed into the pin
   * - code_m0 to code_m3
     - static logic
     - main section trim code, 0 or vdd_drv
   * - code_a0 to code_a3
     - static logic
     - aux section trim code, 0 or vdd_drv
   * - vdd_pa
     - supply
     - power stage, output transformer primary and cascode buffer
   * - vdd_drv
     - supply
     - driver and bias block
   * - vss
     - ground
     - common ground and substrate

3 Operating conditions
======================

The IP is specified over the ranges below. Every figure of this datasheet holds the trim codes
main 8 and aux 10, chosen at tt_3v3_27, at every corner.

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
     - unit
   * - vdd_pa
     - 3.0
     - 3.3
     - 3.6
     - V
   * - vdd_drv
     - 1.62
     - 1.8
     - 1.98
     - V
   * - temperature
     - -20
     - 27
     - 85
     - C
   * - iref
     -
     - 30
     -
     - uA
   * - carrier frequency
     - 2.40
     - 2.44
     - 2.4835
     - GHz

4 Electrical characteristics
============================

The figures below come from ``.ci/run`` (``make check``) in a fresh clone on 2026-12-21, with
the power stage and the cascode buffer simulated from their extracted netlists (Magic,
capacitance only) and the rest from schematics. The sign-off table labels these rows "on the
schematic" because part of the circuit is still schematic. Rows marked model come from the
behavioural model identified on the same circuit at the same corner.

The electrical characteristics at the four signed corners are listed below.

.. list-table::
   :header-rows: 1

   * - parameter
     - limit
     - tt_3v3_27
     - ss_3v0_m20
     - ss_3v0_85
     - ff_3v6_m20
   * - IMD3 at 1 dBm per tone, worse product (dBc)
     - -30 max
     - -40.6
     - -41.5
     - -39.0
     - -38.5
   * - output power per tone (dBm)
     - 1.0 to 1.1
     - 1.04
     - 1.04
     - 1.04
     - 1.03
   * - S21 at 2.44 GHz (dB)
     - 13 min
     - 22.2
     - 22.6
     - 20.4
     - 25.0
   * - transient gain, -20 dBm tone (dB)
     - 13 min
     - 22.1
     - 22.4
     - 20.2
     - 24.8
   * - OP1dB (dBm)
     - 11 min
     - 14.9
     - 14.3
     - 13.5
     - 15.1
   * - PAE at OP1dB, both supplies (%)
     - 18 min
     - 35.1
     - 35.2
     - 30.5
     - 33.0
   * - S11, 2.40 to 2.4835 GHz (dB)
     - -9 max
     - -19.9
     - -15.1
     - -12.7
     - -15.2
   * - mu, 0.1 to 10 GHz
     - above 1
     - 1.014
     - 1.010
     - 1.010
     - 1.019
   * - quiescent power, both supplies (mW)
     - 70 max (tt)
     - 39.6
     -
     -
     -
   * - IMD3 on the model (dBc, model)
     - -30 max
     - -40.7
     - -41.4
     - -39.1
     - -39.0
   * - model against transistors (dB, model)
     - 2 max
     - 0.19
     - 0.08
     - 0.15
     - 0.52
   * - EVM, 64-QAM OFDM at 0 dBm (%, model, stretch)
     - 7.94 max
     - 1.00
     - 0.93
     - 1.20
     - 1.20
   * - MGTR improvement over one bias (dB, stretch)
     - 6 min (tt)
     - 0.29
     -
     -
     -

The curves of Figure 1 come from the compression bench's eight-step ramp at each corner,
and those of Figure 2 from the sp bench. The output 1 dB compression point lies 2.5 to
4.1 dB above the specification's 11 dBm.

.. figure:: datasheet_compression.png

   Figure 1. Gain, output power and PAE against available input power, extracted core.

.. figure:: datasheet_sparameters.png

   Figure 2. S11, S21 and mu against frequency, extracted core.

Figure 3 shows the output spectrum of the twotone bench at tt_3v3_27, read over the
record's last 12.5 ns beat.

.. figure:: datasheet_twotone.png

   Figure 3. Two-tone output spectrum at 1 dBm per tone, tt_3v3_27, extracted core.

5 Trim
======

Each section's gate bias is set by a 4-bit code on static pins. The code selects one tap of
a resistor string, whose step is the ratio of a string resistor to a degeneration resistor
times the gate difference of two replicas at different densities, so the step tracks
temperature and cancels the resistor corners. The main step is 7.7 mV and the aux step
11.5 mV at 27 C. One pair of codes is chosen at tt_3v3_27 by ``make trim`` (``benches/trim.sp``)
and held at every corner; it is written to ``benches/trim.inc``.

The main code is chosen for a stage current near 7.2 mA, and the aux code for the least
worse-product IMD3. The table below gives that search on the extracted core (``make trim``,
2026-12-21, after the gate bias feeds were rebuilt).

.. list-table::
   :header-rows: 1

   * - code
     - stage current against main code, aux at mid scale (mA)
     - IMD3 lower against aux code, main 8 (dBc)
     - IMD3 upper against aux code, main 8 (dBc)
   * - 0
     - 3.66
     - -37.88
     - -37.79
   * - 1
     - 4.02
     - -38.21
     - -38.12
   * - 2
     - 4.41
     - -38.56
     - -38.47
   * - 3
     - 4.83
     - -38.94
     - -38.82
   * - 4
     - 5.27
     - -39.31
     - -39.20
   * - 5
     - 5.74
     - -39.68
     - -39.56
   * - 6
     - 6.24
     - -40.05
     - -39.91
   * - 7
     - 6.77
     - -40.36
     - -40.19
   * - 8
     - 7.32 (held)
     - -40.61
     - -40.43
   * - 9
     - 7.89
     - -40.76
     - -40.60
   * - 10
     - 8.49
     - -40.81
     - -40.66 (held)
   * - 11
     - 9.11
     - -40.76
     - -40.61
   * - 12
     - 9.76
     - -40.60
     - -40.43
   * - 13
     - 10.43
     - -40.29
     - -40.13
   * - 14
     - 11.13
     - -39.92
     - -39.76
   * - 15
     - 11.84
     - -39.45
     - -39.28

``make trim-corners`` (2026-12-21) found the best aux code within one step of the held code at
five of ten corners and crossings, two steps higher at slow and hot and two steps lower at
fast and cold. The held code costs at most 0.24 dB (ff_3v6_m20_rhi).

6 Behavioural model
===================

The model is a memoryless complex-baseband model in three blocks: an input block from the
source wave to each gate (driver, input transformer and the real gate load), one odd AM-AM
and AM-PM polynomial to the 7th order for each section, and the small-signal transimpedance
from the CS drain node to rf_out. It is identified at each corner from two stepped-amplitude
2.44 GHz sweeps of the whole circuit, one as trimmed and one with the aux gate at about
-0.3 V, and the two sections are fitted together so that their sum reproduces both. The
sweep is scaled from the corner's small-signal gain to end 25 % above the peak of the OFDM
record below. The model predicts two-tone IMD3 from the envelope of two equal tones 80 MHz
apart. Its own IMD3 is read at 1.05 dBm per tone, and the comparison with the transistors
at the output level that their level loop reached.

The table below compares the model with the transistors' two-tone at each corner (model
bench, ``.ci/run`` on 2026-12-21). The input block's own IMD3 shows the driver's share.

.. list-table::
   :header-rows: 1

   * - corner
     - model IMD3 (dBc)
     - transistors, lower and upper (dBc)
     - error (dB)
     - input block IMD3 (dBc)
     - fit residual (%)
   * - tt_3v3_27
     - -40.7
     - -40.7, -40.6
     - 0.13
     - -46.4
     - 0.14
   * - ss_3v0_m20
     - -41.4
     - -41.7, -41.5
     - 0.08
     - -45.1
     - 0.20
   * - ss_3v0_85
     - -39.1
     - -39.0, -39.6
     - 0.15
     - -45.5
     - 0.20
   * - ff_3v6_m20
     - -39.0
     - -39.3, -38.5
     - 0.52
     - -49.4
     - 0.10

The model follows the transistors within 0.52 dB at every corner, against the
specification's 2 dB. Before the main gate took its bias through the input transformer and
the gate biases were buffered, the stage's bias drifted for tens of nanoseconds after a
change of drive, and the same bench missed 2 dB at ss_3v0_m20 (2.05 dB) and ff_3v6_m20
(2.55 dB).

At tt_3v3_27 the bench also moves the aux gate bias by +10 and -10 mV, identifies each from
one short sweep as a mismatch sample does, and compares it with the transistors at the same
bias: errors of 0.10 dB (+10 mV, model -40.53 dBc against -40.65 dBc) and 0.19 dB (-10 mV,
model -40.28 dBc against -40.48 dBc).

.. figure:: datasheet_imd3.png

   Figure 4. Model IMD3 against output power per tone at each corner, with the transistors'
   lower and upper products at 1 dBm per tone.

The EVM of a seeded 20 MHz 64-QAM OFDM record (64-point FFT, 52 used carriers, 20
symbols, eight times oversampled) at 0 dBm average output, with the best-fit complex gain
removed, is 0.93 to 1.20 % on the model over the four corners, against the specification's 7.94 %.

.. figure:: datasheet_evm.png

   Figure 5. Received constellation through the model at tt_3v3_27.

7 Mismatch
==========

Each of 30 fixed-seed mismatch samples identifies its own model from one short sweep of its
own circuit, with the section biases that its replica mirrors draw and no offset added.
The table below gives the model IMD3 over the samples at each corner run (``.ci/run`` on
2026-12-21). ``make mismatch-corners`` (ss_3v0_m20 and ff_3v6_m20) was not run again after the
gate bias feeds changed; on the earlier design its worst samples were -41.2 and -41.4 dBc.

.. list-table::
   :header-rows: 1

   * - corner
     - worst sample (dBc)
     - mean (dBc)
     - sigma (dB)
     - run
   * - tt_3v3_27
     - -39.5 (sample 22)
     - -40.4
     - 0.43
     - .ci/run, row imd3_mismatch
   * - ss_3v0_85
     - -37.3 (sample 8)
     - -38.8
     - 0.48
     - .ci/run, own row imd3_mismatch_ss_hot

Every sample at both corners holds the specification's -30 dBc with at least 7.3 dB of
margin. The fit residual of every sample stays at or below 0.14 % (own row model_fit,
1 % max).

.. figure:: datasheet_mismatch.png

   Figure 6. Model IMD3 of the 30 mismatch samples at tt_3v3_27 and ss_3v0_85.

8 Stability and settling
========================

Mu stays above 1 from 0.1 to 10 GHz at every corner and crossing. Its least value, 1.010
(ss_3v0_m20 and ss_3v0_85), falls at the top of the sweep, where the nearly lossless output
network makes mu about 1/|S22|, not where the stage has loop gain. The cascode buffer holds
casg at 20 to 25 ohm at 80 MHz (own row casg_zout, 30 ohm max). Each gate bias buffer keeps
80 to 84 degrees of phase margin into its load at the four corners and more than 81 degrees
at the six crossings (own rows vbuf_margin_main and vbuf_margin_aux, 45 degrees min, from
the vbuf_loop bench). The bias block needs no start-up circuit, because iref drives its PTAT
diode directly and every buffer takes its current from iref.

After a step from small signal to the two-tone envelope peak, the output phasor read from
6 ns on stays within 0.045 % of its final value at ss_3v0_m20 and 0.017 % at ff_3v6_m20
(``.ci/run`` on 2026-12-21, own row settle_error, 0.1 % max), and within 0.032 % at
tt_3v3_27 (``make memory``). The worse two-tone product moves by at most 0.22 dB between 80
and 20 MHz tone spacing at tt_3v3_27, ss_3v0_m20 and ff_3v6_m20 (``make memory``).

9 Layout
========

The power stage and the cascode buffer are drawn by Magic Tcl scripts from the kit's device
generators. The power stage places 80 main and 32 aux fingers in one common-centroid row,
the aux fingers spread 5:2 among the main ones and mirrored about the centre, with two
dummies at each end. The common gate sits in two rows of 100 fingers above and below, with
its source and drain metal 1 on opposite halves of each finger. The buffer interleaves its
native follower and reference diode ABBAABBA between dummies under four MIM plates on casg.
Both blocks pass DRC with zero errors and LVS with a match (``signoff/ustpa_pa_core.toml``,
``signoff/ustpa_casbuf.toml``).

.. list-table::
   :header-rows: 1

   * - block
     - area (um2)
     - own row
     - worst (corner)
   * - ustpa_pa_core
     - 5064
     - stage transconductance, 37 mS min
     - 43.5 mS (ss_3v0_m20)
   * - ustpa_casbuf
     - 59358
     - casg impedance at 80 MHz, 30 ohm max
     - 23.7 ohm (ff_3v6_m20)

.. figure:: layout_ustpa_pa_core.png

   Figure 7. ustpa_pa_core layout (layout/picture.py).

.. figure:: layout_ustpa_casbuf.png

   Figure 8. ustpa_casbuf layout (layout/picture.py).

10 Open items
=============

The item below stands in ``signoff/pending``.

- The MGTR improvement over one shared bias at equal current is 0.29 dB against the 6 dB
  stretch row, after three recorded attempts (2.06 dB before the gate bias feeds changed).

Further limits of what was run:

- Extraction is capacitance only. A scratch RC extraction gave about 3.6 dB less gain at
  tt_3v3_27 on either common-gate layout, and the li resistance of the half-covered
  common-gate fingers is not in the signed figures.
- No antenna or density rules were run.
- ``make mismatch-corners`` was not repeated after the gate bias feeds changed.
- The new gate bias buffers, their capacitors and the casg load are not drawn.
