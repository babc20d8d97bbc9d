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
  [ustpa_bias_level]  on vss_pa             vb_main, vb_aux, vb_drv, casg
    ustpa_bias     replica mirrors, trim strings  ----------------------------+
    ustpa_vbuf x2  gate bias buffers, 10 pF each                              |
    ustpa_casbuf   native follower, 88 pF (drawn)                             |
                                                                              v
  [ustpa_rf_level]                    vb_main -- 150 ohm --+-- 10 pF to vss_pa
                                                           | (cold end)
  rf_in --> [ustpa_driver] --> [T1 2.5:5.2 nH] ------------+---------> g_main --+
  50 ohm     res-feedback CS    T1 AC ground               +-- 4 pF --> g_aux ---+
             nfet_01v8 96 um    on vss_drv        vb_aux -- 1.15 kohm --^        |
             source on vss_drv                                                   |
    rf_out <-- [T2 2.7:1.6 nH, 1.7 pF] <-- d -- [ustpa_pa_core] main 320 um + aux 128 um
    50 ohm       primary on vdd_pa,                 under one CG (2000 um, L 0.5), drawn
                 secondary on vss_out               sources on vss_pa

  vdd_pa  100 pF, and 200 pF with 2.2 ohm, to vss_pa     ground pads: vss_drv 2, vss_pa 4,
  vdd_drv  50 pF, and 100 pF with 3.2 ohm, to vss_drv                 vss_out 2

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

The pins of the top level, ustpa_top, are listed below. Each ground pin closes its own loop on
chip and reaches the board through its own pads, which must not be joined on the die.

.. list-table::
   :header-rows: 1

   * - pin
     - pads
     - type
     - function
   * - rf_in
     - 1
     - RF input
     - 50 ohm input, AC coupled inside
   * - rf_out
     - 1
     - RF output
     - 50 ohm output from the output transformer's secondary
   * - iref
     - 1
     - current input
     - 30 uA bias reference current fed into the pin
   * - code_m0 to code_m3
     - 4
     - static logic
     - main section trim code, 0 or vdd_drv
   * - code_a0 to code_a3
     - 4
     - static logic
     - aux section trim code, 0 or vdd_drv
   * - vdd_pa
     - 1
     - supply
     - power stage, output transformer primary and cascode buffer
   * - vdd_drv
     - 1
     - supply
     - driver and bias block
   * - vss_drv
     - 2
     - ground
     - driver source, input return, input transformer primary and vdd_drv decoupling
   * - vss_pa
     - 4
     - ground
     - power stage sources, main gate RF return, aux feed, bias level, cascode gate and
       vdd_pa decoupling
   * - vss_out
     - 2
     - ground
     - output transformer secondary return and output capacitor (the RF output's ground)

The pads are placed clockwise around the die in the order below. The code pads are static and
need no controlled bond, and they stand on either side of the output's pads so that no other
wire runs beside the output's return.

.. list-table::
   :header-rows: 1

   * - edge
     - positions
     - pads
   * - west
     - 1 to 5
     - vss_drv, rf_in, vss_drv, vdd_drv, iref
   * - south
     - 6 to 14
     - vss_pa, vss_pa, vdd_pa, vss_pa, vss_pa, code_m0 to code_m3
   * - east
     - 15 to 17
     - vss_out, rf_out, vss_out
   * - north
     - 18 to 21
     - code_a0 to code_a3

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

The figures below come from ``signoff run signoff/ustpa.toml`` at commit cdc8d57 on
2026-12-21, on the bare IP with its three ground pins at 0 V, with the power stage and the cascode buffer simulated from their extracted
netlists (Magic, capacitance only) and the rest from schematics. The sign-off table labels
these rows "on the schematic" because part of the circuit is still schematic. Rows marked
model come from the behavioural model identified on the same circuit at the same corner.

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
     - -41.5
     - -39.2
     - -38.9
   * - model against transistors (dB, model)
     - 2 max
     - 0.19
     - 0.45
     - 0.24
     - 0.41
   * - worst step settling of the model sweeps (%, own row)
     - 0.02 max
     - 0.0167
     - 0.0196
     - 0.0196
     - 0.0171
   * - EVM, 64-QAM OFDM at 0 dBm (%, model, stretch)
     - 7.94 max
     - 1.03
     - 0.96
     - 1.22
     - 1.23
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
and AM-PM polynomial for each section, and the small-signal transimpedance from the CS drain
node to rf_out. It is identified at each corner from two stepped-amplitude 2.44 GHz sweeps of
the whole circuit, one as trimmed and one with the aux gate at about -0.3 V, and the two
sections are fitted together so that their sum reproduces both. The model predicts two-tone
IMD3 from the envelope of two equal tones 80 MHz apart. Its own IMD3 is read at 1.05 dBm per
tone, and the comparison with the transistors at the output level that their level loop
reached.

Each sweep has eight even steps up to 1.5 times the two-tone envelope peak, placed from the
corner's small-signal gain, and further steps at the same spacing up to 25 % above the peak
of the OFDM record below. A step lasts 8 ns and is read at the first pair of 4-period windows,
2 ns or more after the step, whose output phasors agree within 0.02 %. The order of the
polynomials (3 to 9) is the one with the least error on every third step, held back from
trial fits, and the model is then fitted on every step at that order. The identification
rules are listed below.

.. list-table::
   :header-rows: 1

   * - rule
     - value
   * - steps up to 1.5 times the two-tone envelope peak
     - 8 or more
   * - step length, time step
     - 8 ns (short sweep 10 ns), 10 ps
   * - read window
     - 4 periods of 2.44 GHz
   * - settled when two windows agree within
     - 0.02 % (own rows model_settling, mismatch_settling)
   * - candidate orders, held-back steps
     - 3, 5, 7, 9; every third step, never the first or last
   * - short sweep
     - four even steps to 1.2 times the envelope peak, fifth order

The table below compares the model with the transistors' two-tone at each corner (model
bench in ``signoff run`` at commit 2e6b7eb, 2026-12-21). The short-sweep column is the same
comparison for a model identified as a mismatch sample is (section 7), and the input block's
own IMD3 shows the driver's share.

.. list-table::
   :header-rows: 1

   * - corner
     - model IMD3 (dBc)
     - transistors, lower and upper (dBc)
     - error, full sweep (dB)
     - error, short sweep (dB)
     - input block IMD3 (dBc)
     - worst settling (%), read by (ns)
   * - tt_3v3_27
     - -40.70
     - -40.74, -40.60
     - 0.11
     - 0.19
     - -46.4
     - 0.0167, 5.95
   * - ss_3v0_m20
     - -41.47
     - -41.72, -41.53
     - 0.05
     - 0.44
     - -45.1
     - 0.0182, 6.36
   * - ss_3v0_85
     - -39.23
     - -39.00, -39.59
     - 0.24
     - 0.03
     - -45.5
     - 0.0196, 6.36
   * - ff_3v6_m20
     - -38.90
     - -39.26, -38.51
     - 0.41
     - 0.20
     - -49.4
     - 0.0170, 6.77

The model follows the transistors within 0.44 dB at every corner, against the
specification's 2 dB and an aim of 1 dB. The error on held-back steps fell with every order,
from 0.87 to 1.09 % at the third to 0.04 to 0.13 % at the ninth, so the ninth order was chosen
at every corner. The fit residual over every step was 0.02 to 0.07 %.

At tt_3v3_27 the bench also moves the aux gate bias by +10 and -10 mV, identifies each from
a short sweep, and compares it with the transistors at the same bias: errors of 0.15 dB
(+10 mV, model -40.49 dBc against -40.65 dBc) and 0.18 dB (-10 mV, model -40.29 dBc against
-40.48 dBc).

The same bench at the six range crossings (``signoff sim benches/crossings.toml model``, as
``make crossings`` runs it, at commit 2e6b7eb on 2026-12-21) gave the errors below, all with
the ninth order and every step settled by 6.4 ns.

.. list-table::
   :header-rows: 1

   * - crossing
     - model IMD3 (dBc)
     - transistors, worse product (dBc)
     - error, full sweep (dB)
     - error, short sweep (dB)
   * - ff_3v0_85
     - -40.38
     - -40.16
     - 0.23
     - 0.02
   * - ss_3v0_m20_rlo
     - -40.16
     - -40.06
     - 0.11
     - 0.19
   * - ss_3v0_85_rlo
     - -37.95
     - -38.09
     - 0.12
     - 0.34
   * - ss_3v6_85_rlo_d162
     - -37.65
     - -37.58
     - 0.09
     - 0.10
   * - ss_3v6_85_rlo_d198
     - -38.44
     - -38.42
     - 0.04
     - 0.18
   * - ff_3v6_m20_rhi
     - -38.86
     - -38.64
     - 0.24
     - 0.01

.. figure:: datasheet_imd3.png

   Figure 4. Model IMD3 against output power per tone at each corner, with the transistors'
   lower and upper products at 1 dBm per tone.

The EVM of a seeded 20 MHz 64-QAM OFDM record (64-point FFT, 52 used carriers, 20
symbols, eight times oversampled) at 0 dBm average output, with the best-fit complex gain
removed, is 0.96 to 1.23 % on the model over the four corners, against the specification's 7.94 %.

.. figure:: datasheet_evm.png

   Figure 5. Received constellation through the model at tt_3v3_27.

7 Mismatch
==========

Each of 30 fixed-seed mismatch samples identifies its own model from one short sweep of its
own circuit, with the section biases that its replica mirrors draw and no offset added. The
short sweep has four even steps up to 1.2 times the two-tone envelope peak, placed from the
sample's own small-signal gain, and a fifth-order fit. The table below gives the model IMD3
over the samples at each corner, from ``signoff run`` at commit 2e6b7eb (tt_3v3_27 and
ss_3v0_85) and from the command of ``make mismatch-corners`` at the same commit (ss_3v0_m20
and ff_3v6_m20), both on 2026-12-21.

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
     - 0.46
     - signoff run, row imd3_mismatch
   * - ss_3v0_85
     - -37.4 (sample 8)
     - -38.8
     - 0.48
     - signoff run, own row imd3_mismatch_ss_hot
   * - ss_3v0_m20
     - -39.3 (sample 21)
     - -40.9
     - 0.79
     - make mismatch-corners
   * - ff_3v6_m20
     - -38.4 (sample 30)
     - -38.9
     - 0.45
     - make mismatch-corners

Every sample at every corner holds the specification's -30 dBc with at least 7.3 dB of
margin, and every step of every sample settled within its 10 ns (0.0198 % worst, read by
8.4 ns at ss_3v0_m20). The fit residual stays at or below 0.18 % (own row model_fit, 1 % max,
judged at tt_3v3_27, where it is 0.10 % at most). The model bench's short-sweep case shows how
far this identification sits from the transistors at nominal bias: 0.19, 0.44, 0.03 and
0.20 dB at tt_3v3_27, ss_3v0_m20, ss_3v0_85 and ff_3v6_m20.

.. figure:: datasheet_mismatch.png

   Figure 6. Model IMD3 of the 30 mismatch samples at tt_3v3_27 and ss_3v0_85.

8 Stability and settling
========================

Mu stays above 1 from 0.1 to 10 GHz at every corner and crossing, bare and bonded (section 9). Its least value, 1.010
(ss_3v0_m20 and ss_3v0_85), falls at the top of the sweep, where the nearly lossless output
network makes mu about 1/|S22|, not where the stage has loop gain. The cascode buffer holds
casg at 20 to 25 ohm at 80 MHz (own row casg_zout, 30 ohm max). Each gate bias buffer keeps
80 to 84 degrees of phase margin into its load at the four corners and more than 81 degrees
at the six crossings (own rows vbuf_margin_main and vbuf_margin_aux, 45 degrees min, from
the vbuf_loop bench). The bias block needs no start-up circuit, because iref drives its PTAT
diode directly and every buffer takes its current from iref.

After a step from small signal to the two-tone envelope peak, the output phasor read from
6 ns on stays within 0.044 % of its final value at ss_3v0_m20 and 0.017 % at ff_3v6_m20
(``signoff run`` at cdc8d57, own row settle_error, 0.1 % max), and within 0.032 % at
tt_3v3_27 (``make memory``). The worse two-tone product moves by at most 0.22 dB between 80
and 20 MHz tone spacing at tt_3v3_27, ss_3v0_m20 and ff_3v6_m20 (``make memory``).

9 Package and bonding
=====================

The IP is meant to be wire-bonded. Each ground pin closes its own loop on chip: the driver's
drain current through the input transformer's primary and its 20 pF return on vss_drv, the
power stage's gate loop through the 10 pF secondary return on vss_pa, its drain loop through
the vdd_pa decoupling on vss_pa, and the load current through the output transformer's
secondary on vss_out. The load current alone returns through the vss_out wires, so no other
wire may run beside them, and the code pads stand on either side of the output's pads for
that reason. Each supply carries a lossy branch beside its decoupling, which holds the pad
impedance under 5 ohm on vdd_pa and 7 ohm on vdd_drv where the wire would otherwise ring with
the decoupling near 0.5 GHz. iref reaches the reference mirror through 2 kohm and 5 pF, so a
board capacitor on iref is allowed.

The harness that the bonded rows and runs use is listed below (``benches/package.inc``).

.. list-table::
   :header-rows: 1

   * - element
     - value
   * - ground pad wire
     - 0.5 nH, 25 mohm
   * - supply and iref pad wire
     - 1 nH, 50 mohm
   * - coupling in pad order
     - k 0.3 to the next pad, 0.15 to the one after, within and across nets
   * - RF pads
     - reference planes, no wire
   * - code pads
     - no wire, tied through 1 kohm at the board
   * - board capacitor on iref
     - 100 pF

The on-chip decoupling and the substrate estimates are listed below. vss_out carries no
substrate tap. Its capacitance to the substrate is estimated from the kit's metal 5
capacitance over its pads, route, half the secondary and the output capacitor's plate.

.. list-table::
   :header-rows: 1

   * - element
     - value
     - between
   * - vdd_pa decoupling
     - 100 pF, and 200 pF in series with 2.2 ohm
     - vdd_pa and vss_pa
   * - vdd_drv decoupling
     - 50 pF, and 100 pF in series with 3.2 ohm
     - vdd_drv and vss_drv
   * - iref filter
     - 2 kohm in series, 5 pF to vss_pa
     - iref and the reference mirror
   * - substrate between tap rings (estimate)
     - 10 ohm
     - vss_drv and vss_pa
   * - vss_out to substrate (estimate)
     - 0.3 pF
     - vss_out and vss_pa

The layout must keep vss_out apart from the other grounds. Bonded at ff_3v6_m20_rhi, mu falls
below 1 with a resistive path under 100 ohm from vss_out to vss_drv (0.935 with 30 ohm) or
with 1 pF from vss_out to the substrate (0.899), while any substrate resistance from 0.1 ohm
to open between vss_drv and vss_pa leaves it at 1.010 or more (copies of the sp_package
bench, design review section 8).

The bonded rows at the four signed corners are listed below (``signoff run`` at commit
cdc8d57, 2026-12-21, extracted core).

.. list-table::
   :header-rows: 1

   * - parameter
     - limit
     - tt_3v3_27
     - ss_3v0_m20
     - ss_3v0_85
     - ff_3v6_m20
   * - mu bonded, 0.1 to 10 GHz (own row package_mu)
     - above 1
     - 1.036
     - 1.030
     - 1.030
     - 1.041
   * - S11 bonded, 2.40 to 2.4835 GHz (dB, own row package_s11)
     - -9 max
     - -18.6
     - -14.1
     - -12.2
     - -17.0
   * - S21 bonded at 2.44 GHz (dB)
     -
     - 22.1
     - 22.6
     - 20.4
     - 24.8

``make package`` at cdc8d57 (2026-12-21, extracted core) ran the whole circuit on the harness,
with the figures below.

.. list-table::
   :header-rows: 1

   * - parameter
     - tt_3v3_27
     - ss_3v0_85
     - ff_3v6_m20
   * - transient gain, -20 dBm tone (dB)
     - 22.0
     - 20.3
     - 24.6
   * - IMD3 at 1 dBm per tone (dBc)
     - -41.0
     - -39.5
     - -38.7
   * - OP1dB (dBm)
     - 15.0
     - 13.5
     - 15.3
   * - PAE at OP1dB (%)
     - 35.6
     - 31.0
     - 34.1

The same run gave mu 1.028 to 1.043 and S11 -15.2 to -24.6 dB at the six range crossings. It
also stepped the board side of vdd_pa by 100 mV in 1 ns, quiescent and under a 1 dBm tone.
The results are listed below. The settling band is 2 mV, and the ring ratio is the largest
deviation in the second half of the 150 ns record over the largest in the first.

.. list-table::
   :header-rows: 1

   * - figure
     - ff_3v6_m20
     - ss_3v0_m20
   * - on-die vdd_pa overshoot, settled within (mV, ns)
     - 43, 6.6
     - 40, 5.3
   * - casg shift, peak deviation, settled within (mV, mV, ns)
     - 5.7, 3.9, 49
     - 10.8, -9.3, 11
   * - worst ring ratio over every node
     - 0.14
     - 0.06
   * - largest gate bias deviation (mV)
     - 0.90
     - 0.81
   * - output amplitude shift, settled within 0.02 % (%, ns)
     - 0.53, 107
     - 0.55, 82

.. figure:: datasheet_package.png

   Figure 7. mu against frequency, bare and bonded, extracted core.

10 Layout
=========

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

   Figure 8. ustpa_pa_core layout (layout/picture.py).

.. figure:: layout_ustpa_casbuf.png

   Figure 9. ustpa_casbuf layout (layout/picture.py).

11 Open items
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
- The pad ring, the ESD devices and the seal ring are not drawn. The substrate between the
  grounds and vss_out's capacitance to it are estimates, not extracted.
- The bond wires carry their DC resistance only. The bonded figures were run with no package
  body, lead frame or board trace beyond the harness.
- ``make crossings``, ``make trim-corners`` and ``make mismatch-corners`` were not repeated
  after the ground pins were split. The bare circuit differs from the one they ran by the iref
  filter alone.
