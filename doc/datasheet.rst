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
  50 ohm     res-feedback CS    T1 AC ground               +-- 12 pF -> g_aux ---+
             nfet_01v8 150 um   on vss_drv        vb_aux --- 740 ohm ---^        |
             source on vss_drv                                                   |
    rf_out <-- [T2 2.7:1.6 nH, 1.7 pF] <-- d -- [ustpa_pa_core] main 320 um + aux 384 um
    50 ohm       primary on vdd_pa,                 under one CG (2000 um, L 0.5), drawn
                 secondary on vss_out               sources on vss_pa

  vdd_pa  100 pF, and 200 pF with 2.2 ohm, to vss_pa     ground pads: vss_drv 2, vss_pa 4,
  vdd_drv  50 pF, and 100 pF with 3.2 ohm, to vss_drv                 vss_out 2

The main gate takes its bias through the input transformer's secondary, whose cold end is a
10 pF RF return fed through 150 ohm from the main gate bias buffer. The aux gate is coupled
from the main gate through 12 pF and fed through 740 ohm from the aux buffer. The main
section is 80 fingers of 4 um and the aux section 96 fingers of 4 um. Each buffer
(ustpa_vbuf) is a native-pair error amplifier around a native source follower, so the gate
biases stay put after a change of drive level although the sections draw a mean gate current.

The driver is 25 fingers of 6 um at 9.4 mA with 129 ohm of shunt feedback. Its 200 kohm gate
bias resistor and 9.8 pF feedback capacitor hold its gate through a change of drive level.
With the aux section's gate load the input transformer's gate tank resonates below the band.
It is not retuned, because a tank tuned to the band raises the impedance into which the
sections' nonlinear gate charge works, and every retune that was run cost 1 to 6 dB of IMD3
(scratch runs, doc/failures/wider-aux-gate-tank.rst). The driver's low output impedance
restores the gain and the match instead.

The power stage (ustpa_pa_core) and the cascode buffer (ustpa_casbuf) are drawn in Magic from
the kit's device generators and simulated from their extracted netlists (capacitance only).
The driver, the bias block, the gate bias buffers and the two lumped transformers (k 0.75, Q
12) are simulated from their schematics.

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
main 7 and aux 12, chosen at tt_3v3_27, at every corner, except the figures named as
those of the 128 um aux stage.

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

The figures below come from ``signoff run signoff/ustpa.toml`` at commit 2f150e0 on
2026-12-21 (as ``make signoff`` runs it, in a fresh clone), on the bare IP with its three
ground pins at 0 V, with the power stage and the cascode buffer simulated from their
extracted netlists (Magic, capacitance only) and the rest from schematics. The sign-off table
labels these rows "on the schematic" because part of the circuit is still schematic. Rows
marked model come from the behavioural model identified on the same circuit at the same
corner. The run ended SIGNOFF PASS for the three configurations. It shared the machine with
five other make targets, so its time (34 minutes of wall time, 81.9 CPU minutes for the
whole ``make signoff``) is no measurement of the run alone. At 4c5140e, whose circuit is the
same, the same command took 12.0 minutes of wall time and 69.0 CPU minutes.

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
     - -49.6
     - -52.0
     - -44.8
     - -43.5
   * - output power per tone (dBm)
     - 1.0 to 1.1
     - 1.05
     - 1.05
     - 1.05
     - 1.04
   * - S21 at 2.44 GHz (dB)
     - 13 min
     - 23.1
     - 23.5
     - 21.0
     - 26.5
   * - transient gain, -20 dBm tone (dB)
     - 13 min
     - 23.1
     - 23.5
     - 21.0
     - 26.3
   * - OP1dB (dBm)
     - 11 min
     - 16.1
     - 15.3
     - 14.9
     - 16.3
   * - PAE at OP1dB, both supplies (%)
     - 18 min
     - 36.6
     - 35.7
     - 32.8
     - 35.1
   * - S11, 2.40 to 2.4835 GHz (dB)
     - -9 max
     - -18.3
     - -14.3
     - -12.5
     - -18.1
   * - mu, 0.1 to 10 GHz
     - above 1
     - 1.014
     - 1.010
     - 1.010
     - 1.019
   * - quiescent power, both supplies (mW)
     - 70 max (tt)
     - 48.2
     -
     -
     -
   * - quiescent power at the trimmed codes (mW, own row pq_budget)
     - 50 max (tt)
     - 48.2
     -
     -
     -
   * - IMD3 on the model (dBc, model)
     - -30 max
     - -51.1
     - -52.7
     - -44.7
     - -44.2
   * - model against transistors (dB, model)
     - 2 max
     - 1.48
     - 0.77
     - 0.30
     - 0.67
   * - worst step settling of the model sweeps (%, own row)
     - 0.02 max
     - 0.0199
     - 0.0199
     - 0.0187
     - 0.0196
   * - EVM, 64-QAM OFDM at 0 dBm (%, model, stretch)
     - 7.94 max
     - 0.34
     - 0.32
     - 0.64
     - 0.67
   * - MGTR improvement over one bias (dB, stretch)
     - 6 min (tt)
     - 1.29
     -
     -
     -

The sign-off row on the model IMD3 is judged at ss_3v0_85 alone (own row model_imd3_ss_hot),
and the model IMD3 at the other three corners is read from the model bench's log. The
quiescent power was 39.6 mW with the 128 um aux section and the 16-finger driver (commit
cdc8d57, codes 8 and 10). Own row pq_budget holds the new stage to 50 mW at the trimmed codes.

At the six range crossings (``make crossings`` at commit 2f150e0, 2026-12-21, extracted
core, codes 7 and 12) the worse product at 1 dBm per tone was -43.0 to -50.6 dBc, S21 20.0
to 27.5 dB, S11 -15.3 to -31.4 dB, OP1dB 14.6 to 16.5 dBm with 32.5 to 36.7 % PAE, and the
quiescent power 39.7 to 58.7 mW.

The quiescent power at the crossings exceeds pq_budget's 50 mW at ss_3v6_85_rlo_d198 (54.3 mW)
and ff_3v6_m20_rhi (58.7 mW). That row is stated at tt_3v3_27 alone, but ``make crossings``
judges it at the crossings too and so ended with an error.

The curves of Figure 1 come from the compression bench's eight-step ramp at each corner,
and those of Figure 2 from the sp bench, both in the same run. The output 1 dB compression
point lies 3.9 to 5.3 dB above the specification's 11 dBm.

.. figure:: datasheet_compression.png

   Figure 1. Gain, output power and PAE against available input power, extracted core.

.. figure:: datasheet_sparameters.png

   Figure 2. S11, S21 and mu against frequency, extracted core.

Figure 3 shows the output spectrum of the same run's twotone bench at tt_3v3_27, read over
the record's last 12.5 ns beat.

.. figure:: datasheet_twotone.png

   Figure 3. Two-tone output spectrum at 1 dBm per tone, tt_3v3_27, extracted core.

5 IMD3 against output power
===========================

``make linearity`` drives the trimmed amplifier and a one-bias reference with two tones at
2.40 and 2.48 GHz at tt_3v3_27 and reads every record as the two-tone benches do (three
12.5 ns beats, the last read). IMD3 is the worse of the lower and upper products, each
against its own tone. The one-bias reference is the same circuit with both gate feeds on the
main buffer's output, its main code pins at the code whose stage current is nearest the
trimmed stage's and its aux code pins at the held aux code. Each level is reached by
correcting each tone's input level until both output tones lie within 0.05 dB of the target,
with five records at most, and the output power below is the measured mean of the two tones.
The level at which IMD3 reaches -30 dBc is bisected on the measured output power until the
bracket is 0.1 dB wide or less, and read by linear interpolation in dB inside it. The bench
is described in doc/linearity.rst.

The tables below come from ``make linearity`` at commit 2f150e0 on 2026-12-21 (extracted
power stage and cascode buffer, the rest from schematics, trim codes main 7 and aux 12).
The one-bias reference takes main code 1, which draws 8.03 mA in the power stage against
8.26 mA trimmed. Every level was reached.

.. list-table:: make linearity, tt_3v3_27
   :header-rows: 1

   * - target (dBm per tone)
     - trimmed, output (dBm per tone)
     - trimmed, IMD3 (dBc)
     - one bias, output (dBm per tone)
     - one bias, IMD3 (dBc)
   * - -15
     - -15.01
     - -79.8
     - -15.01
     - -79.7
   * - -10
     - -10.00
     - -70.2
     - -10.00
     - -69.9
   * - -6
     - -6.01
     - -63.0
     - -6.01
     - -62.1
   * - -3
     - -3.01
     - -57.2
     - -3.01
     - -55.9
   * - 0
     - -0.03
     - -51.2
     - -0.02
     - -50.6
   * - 1
     - 0.99
     - -49.7
     - 1.00
     - -48.7
   * - 3
     - 3.00
     - -46.4
     - 3.01
     - -44.8
   * - 5
     - 5.03
     - -42.7
     - 5.02
     - -41.5
   * - 7
     - 7.03
     - -42.4
     - 7.03
     - -41.7
   * - 8
     - 7.98
     - -46.9
     - 7.98
     - -44.6
   * - 9
     - 8.99
     - -35.5
     - 8.99
     - -35.2
   * - 10
     - 9.95
     - -28.0
     - 9.95
     - -27.9

The trimmed stage is better than the one-bias stage at every level, by 0.3 to 2.3 dB from
-10 to 9 dBm per tone and by 1.0 dB at 1 dBm. Both curves flatten between 5 and 7 dBm, dip at
8 dBm and steepen above it. Their -30 dBc points, listed below, lie within 0.02 dB of each
other.

.. list-table:: -30 dBc points, tt_3v3_27
   :header-rows: 1

   * - stage
     - -30 dBc at (dBm per tone)
     - bracket (dBm per tone)
     - IMD3 at its ends (dBc)
     - bisection steps
   * - trimmed
     - 9.65
     - 9.609 to 9.667
     - -30.26, -29.85
     - 4
   * - one bias
     - 9.63
     - 9.607 to 9.666
     - -30.13, -29.72
     - 4

.. figure:: datasheet_linearity.png

   Figure 4. IMD3 against output power per tone, trimmed and with one bias, tt_3v3_27,
   extracted core (``make datasheet-linearity`` from the run above).

The same bench runs the one-bias reference at 1 dBm per tone with its shared gate bias moved.
The ladder points are code 15, code 8, the equal-current code 1 and code 0. Below code 0 the
bias is lowered by a DC source in series between the main buffer's output and both gate
feeds, in steps of two mean ladder steps (15.4 mV). The stage current is the quiescent
current of the output transformer's primary. The points are listed below, all reached within
0.05 dB.

.. list-table:: one-bias stage at 1 dBm per tone, tt_3v3_27
   :header-rows: 1

   * - code
     - series source (mV)
     - shared gate bias (V)
     - stage current (mA)
     - output (dBm per tone)
     - IMD3 (dBc)
   * - 15
     - 0.0
     - 0.873
     - 24.59
     - 1.00
     - -47.1
   * - 8
     - 0.0
     - 0.820
     - 15.04
     - 0.99
     - -43.4
   * - 1
     - 0.0
     - 0.766
     - 8.03
     - 0.96
     - -48.8
   * - 0
     - 0.0
     - 0.758
     - 7.25
     - 1.00
     - -43.5
   * - 0
     - -15.4
     - 0.743
     - 5.87
     - 0.97
     - -34.1
   * - 0
     - -30.8
     - 0.727
     - 4.70
     - 1.00
     - -28.0
   * - 0
     - -46.1
     - 0.712
     - 3.72
     - 1.00
     - -23.7

The equal-current point is the best of the sweep, -48.8 dBc against -49.7 dBc trimmed at the
same level. Against that point the one-bias stage loses 1.7 dB at 24.6 mA and 5.3 to 5.4 dB at
7.3 and 15.0 mA, and it falls to -23.7 dBc at 3.7 mA, so no one-bias point of the sweep
reaches the trimmed stage. The sharp minimum at the equal-current code places the reference
near its own gm3 null, against which the MGTR improvement of section 4 is measured. The whole
``make linearity`` took 35.2 minutes of wall time and 23.3 CPU minutes (user plus system)
while other runs shared the machine.

6 Trim
======

Each section's gate bias is set by a 4-bit code on static pins. The code selects one tap of a
resistor string, whose step is the ratio of a string resistor to a degeneration resistor times
the gate difference of two replicas at different densities, so the step tracks temperature and
cancels the resistor corners. The main step is 7.7 mV and the aux step 11.5 mV at 27 C. One
pair of codes is chosen at tt_3v3_27 by ``make trim`` (``benches/trim.sp``) and held at every
corner; it is written to ``benches/trim.inc``.

The main code is chosen for a stage current near 7.2 mA with the aux code at mid scale, and
the aux code for the least worse-product IMD3. Each aux code is read from one two-tone record
with the tone levels set from the small-signal gain, so its IMD3 differs from the level-loop
figure of section 4. The table below gives that search on the extracted core (``make trim`` at
commit 4c5140e, 2026-12-21). It kept codes main 7 and aux 12, as ``benches/trim.inc`` holds.

.. list-table::
   :header-rows: 1

   * - code
     - stage current against main code, aux at mid scale (mA)
     - IMD3 lower against aux code, main 7 (dBc)
     - IMD3 upper against aux code, main 7 (dBc)
   * - 0
     - 4.20
     - -42.23
     - -41.45
   * - 1
     - 4.56
     - -42.96
     - -42.11
   * - 2
     - 4.95
     - -43.54
     - -42.70
   * - 3
     - 5.36
     - -43.94
     - -43.18
   * - 4
     - 5.80
     - -44.15
     - -43.48
   * - 5
     - 6.27
     - -44.18
     - -43.68
   * - 6
     - 6.76
     - -44.24
     - -43.89
   * - 7
     - 7.29 (held)
     - -44.32
     - -44.11
   * - 8
     - 7.84
     - -44.62
     - -44.50
   * - 9
     - 8.41
     - -45.24
     - -45.16
   * - 10
     - 9.01
     - -46.17
     - -46.06
   * - 11
     - 9.63
     - -47.48
     - -47.14
   * - 12
     - 10.27
     - -48.84
     - -47.82 (held)
   * - 13
     - 10.94
     - -49.21
     - -47.43
   * - 14
     - 11.63
     - -47.70
     - -45.78
   * - 15
     - 12.34
     - -45.32
     - -43.68

The worse product falls by 6.4 dB from aux code 0 to the held code and rises again by 4.1 dB
over the three codes above it. The whole ``make trim`` took 10.1 minutes of wall time and 6.9
CPU minutes (user).

One pair of codes is held at every corner. ``make trim-corners`` sweeps the aux code four
steps either side of the held code (8 to 15) at each signed corner and crossing, with the tone
levels set once from the small-signal gain at the held code, and reads one two-tone record a
code. The table below comes from that run at commit 2f150e0 on 2026-12-21 (extracted core,
main code 7).

.. list-table::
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

The best code lies within one step of the held code at four of the ten corners and crossings.
It is two or three steps higher at the slow and hot corners and crossings, where the held code
costs up to 1.8 dB. At ff_3v6_m20 and ff_3v6_m20_rhi the best code is the lowest one swept,
so it may lie lower still, and the held code costs 5.1 and 5.6 dB. Every held-code figure
is -42.9 dBc or lower, 12.9 dB inside the specification's -30 dBc. The run took 30.8
minutes of wall time and 42.4 CPU minutes (user).

7 Behavioural model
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
trial fits, and the model is then fitted on every step at that order. A sweep too short to
hold steps back (the short sweep) is fitted at the seventh order. The identification rules
are listed below.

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
     - six even steps to 1.2 times the envelope peak, seventh order

The short sweep had four steps and a fifth-order fit on the 128 um aux stage. With the
384 um section the stage's IMD3 lies near -52 dBc at ss_3v0_m20, where that fit read 2.3 dB
optimistic in scratch runs (doc/failures/wider-aux-gate-tank.rst).

The table below compares the model with the transistors' two-tone at each corner (model
bench in ``signoff run`` at commit 2f150e0, 2026-12-21, read from each corner's
``spec/model/<corner>/command.log``). The short-sweep column is the same comparison for a
model identified as a mismatch sample is (section 8), and the input block's own IMD3 shows
the driver's share.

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
     - -51.11
     - -51.48, -49.63
     - 1.48
     - 0.86
     - -50.6
     - 0.0199, 7.18
   * - ss_3v0_m20
     - -52.70
     - -52.53, -51.95
     - 0.75
     - 0.77
     - -48.9
     - 0.0199, 7.59
   * - ss_3v0_85
     - -44.70
     - -44.79, -44.87
     - 0.08
     - 0.30
     - -51.1
     - 0.0187, 5.95
   * - ff_3v6_m20
     - -44.18
     - -44.38, -43.53
     - 0.67
     - 0.39
     - -52.2
     - 0.0196, 6.77

The model follows the transistors within 1.48 dB at every corner, against the
specification's 2 dB. It misses the aim of 1 dB at tt_3v3_27, where the full sweep's model
reads -51.11 dBc against the upper product's -49.63 dBc and the short sweep's model reads
-50.49 dBc. The error on held-back steps fell with every order, from 0.62 to 0.93 % at the
third to 0.04 to 0.11 % at the ninth, so the ninth order was chosen at every corner. The fit
residual over every step was 0.034 to 0.042 %.

At tt_3v3_27 the bench also moves the aux gate bias by +10 and -10 mV, identifies each from
a short sweep, and compares it with the transistors at the same bias: errors of 1.12 dB
(+10 mV, model -50.28 dBc against -49.15 dBc) and 0.42 dB (-10 mV, model -49.44 dBc against
-49.02 dBc).

The same bench at the six range crossings (``signoff sim benches/crossings.toml model``, as
``make crossings`` runs it, at commit 2f150e0 on 2026-12-21) gave the errors below, all with
the ninth order and every step settled by 7.2 ns (0.01997 % worst, ss_3v6_85_rlo_d162).

.. list-table::
   :header-rows: 1

   * - crossing
     - model IMD3 (dBc)
     - transistors, worse product (dBc)
     - error, full sweep (dB)
     - error, short sweep (dB)
   * - ff_3v0_85
     - -48.26
     - -46.51
     - 1.76
     - 1.41
   * - ss_3v0_m20_rlo
     - -50.63
     - -50.60
     - 0.03
     - 0.58
   * - ss_3v0_85_rlo
     - -44.27
     - -44.38
     - 0.10
     - 0.01
   * - ss_3v6_85_rlo_d162
     - -43.12
     - -42.96
     - 0.16
     - 0.15
   * - ss_3v6_85_rlo_d198
     - -45.67
     - -45.46
     - 0.21
     - 0.06
   * - ff_3v6_m20_rhi
     - -43.52
     - -43.00
     - 0.53
     - 0.11

The full sweep's model misses the 1 dB aim at ff_3v0_85, where it reads 1.76 dB optimistic,
and the short sweep's 1.41 dB. Both stay within the specification's 2 dB.

.. figure:: datasheet_imd3.png

   Figure 5. Model IMD3 against output power per tone at each corner, with the transistors'
   lower and upper products at 1 dBm per tone (``signoff run`` at 2f150e0, model identified
   on the extracted core).

The EVM of a seeded 20 MHz 64-QAM OFDM record (64-point FFT, 52 used carriers, 20
symbols, eight times oversampled) at 0 dBm average output, with the best-fit complex gain
removed, is 0.32 to 0.67 % on the model over the four corners (same run, stretch row evm),
against the specification's 7.94 %.

.. figure:: datasheet_evm.png

   Figure 6. Received constellation through the model at tt_3v3_27 (``signoff run`` at
   2f150e0).

8 Mismatch
==========

Each of 30 fixed-seed mismatch samples identifies its own model from one short sweep of its
own circuit, with the section biases that its replica mirrors draw and no offset added. The
short sweep has six even steps up to 1.2 times the two-tone envelope peak, placed from the
sample's own small-signal gain, and a seventh-order fit. The table below gives the model IMD3
over the samples at each corner, from ``signoff run`` at commit 2f150e0 (tt_3v3_27 and
ss_3v0_85, each sample's ``spec/mismatch/<corner>_sample_N/command.log``) and from
``make mismatch-corners`` at commit 2f150e0 (ss_3v0_m20 and ff_3v6_m20, the same circuit),
both on 2026-12-21. Sigma is the sample standard deviation of the 30 values in dB.

.. list-table::
   :header-rows: 1

   * - corner
     - worst sample (dBc)
     - mean (dBc)
     - sigma (dB)
     - run
   * - tt_3v3_27
     - -45.0 (sample 8)
     - -49.7
     - 1.63
     - signoff run, row imd3_mismatch
   * - ss_3v0_85
     - -39.1 (sample 8)
     - -44.6
     - 2.62
     - signoff run, own row imd3_mismatch_ss_hot
   * - ss_3v0_m20
     - -42.3 (sample 8)
     - -51.7
     - 4.10
     - make mismatch-corners
   * - ff_3v6_m20
     - -43.2 (sample 14)
     - -44.1
     - 0.75
     - make mismatch-corners

Every sample at every corner holds the specification's -30 dBc with at least 9.0 dB of
margin, and every step of every sample settled within its 10 ns (0.0199 % worst, read by
6.3 ns at ss_3v0_85, own row mismatch_settling). The fit residual stays at or below 0.039 %
(own row model_fit, 1 % max, judged at tt_3v3_27, where it is 0.032 % at most). The spread
is widest at ss_3v0_m20, where the nominal stage lies at -52.0 dBc and a sample's bias
offset moves it off the cancellation. The model bench's short-sweep case shows how far this
identification sits from the transistors at nominal bias: 0.86, 0.77, 0.30 and 0.39 dB at
tt_3v3_27, ss_3v0_m20, ss_3v0_85 and ff_3v6_m20.

The aux gate bias itself spreads by 4.85 mV at the held codes (sigma of 30 samples of the
bias block at tt_3v3_27, schematic, own row bias_aux_sigma, 5 mV max, ``signoff run`` at
commit 2f150e0), and by 4.78 to 4.89 mV at the six range crossings (``make crossings`` at the
same commit), close to the row's limit.

.. figure:: datasheet_mismatch.png

   Figure 7. Model IMD3 of the 30 mismatch samples at tt_3v3_27 and ss_3v0_85
   (``signoff run`` at 2f150e0).

9 Stability and settling
========================

Mu stays above 1 from 0.1 to 10 GHz at every signed corner, bare and bonded (section 10). Its
least value, 1.010 (ss_3v0_m20 and ss_3v0_85, ``signoff run`` at 2f150e0), falls at the top of
the sweep, where the nearly lossless output network makes mu about 1/\|S22\|, not where the
stage has loop gain. At the six range crossings mu is 1.010 to 1.019 bare (``make crossings``
at commit 2f150e0) and 1.029 to 1.044 bonded (``make package`` at the same commit).

The cascode buffer holds casg at 19.1 to 23.7 ohm at 80 MHz (own row casg_zout, 30 ohm max,
``signoff run signoff/ustpa_casbuf.toml``), and at 20.0 to 25.2 ohm at the crossings
(casbuf_dc bench in ``make crossings``, schematic). Each gate bias buffer keeps 80.6 to 83.0
degrees (main) and 78.5 to 81.1 degrees (aux) of phase margin into its load at the four
corners (own rows vbuf_margin_main and vbuf_margin_aux, 45 degrees min, ``signoff run`` at
commit 2f150e0, whose vbuf_loop bench loads the aux buffer with the 740 ohm feed and 12 pF),
and 81.1 to 81.9 and 79.0 to 80.1 degrees at the six range crossings (``make crossings`` at
the same commit, schematic). The bias block needs no start-up circuit, because
iref drives its PTAT diode directly and every buffer takes its current from iref.

After a step from small signal to the two-tone envelope peak, the output phasor read from
6 ns on stays within 0.057 % of its final value at ss_3v0_m20 and 0.037 % at ff_3v6_m20
(``signoff run`` at 2f150e0, own row settle_error, 0.1 % max). The record settles within
0.02 % by 30.3 and 12.3 ns after the step, and its tail drift reads 0.0020 and 0.0011 %
(0.005 % allowed). The largest moves after the step are those of casg (0.98 and 0.39 mV) and of
the aux gate (0.22 and 0.15 mV). Every step of the model sweeps settled within 0.02 % (own
row model_settling, 0.0187 to 0.0199 %, section 7), and so did every step of the mismatch
samples (own row mismatch_settling, section 8).

``make memory`` was not repeated on this stage. On the 128 um aux stage with codes 8 and 10
(recorded at commit f96b9dc in doc/settling.rst) the same step settled within 0.032 % at
tt_3v3_27, and the worse two-tone product moved by at most 0.22 dB between 80 and 20 MHz tone
spacing at tt_3v3_27, ss_3v0_m20 and ff_3v6_m20. Neither figure describes the 384 um stage.

10 Package and bonding
======================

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
to open between vss_drv and vss_pa leaves it at 1.010 or more. These figures come from copies
of the sp_package bench on the 128 um aux stage of commit cdc8d57 (design review section 8)
and were not repeated on the 384 um stage.

The bonded rows at the four signed corners are listed below (``signoff run`` at commit
2f150e0, 2026-12-21, extracted core). The S21 row is read from the same sp_package records.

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
     - 1.031
     - 1.030
     - 1.043
   * - S11 bonded, 2.40 to 2.4835 GHz (dB, own row package_s11)
     - -9 max
     - -17.1
     - -13.6
     - -12.1
     - -19.0
   * - S21 bonded at 2.44 GHz (dB)
     -
     - 23.0
     - 23.5
     - 21.0
     - 26.3

``make package`` ran the whole circuit on the harness at commit 2f150e0 on 2026-12-21
(extracted core, codes 7 and 12), with the figures below.

.. list-table::
   :header-rows: 1

   * - parameter
     - tt_3v3_27
     - ss_3v0_85
     - ff_3v6_m20
   * - transient gain, -20 dBm tone (dB)
     - 23.0
     - 21.0
     - 26.1
   * - IMD3 at 1 dBm per tone (dBc)
     - -50.2
     - -45.0
     - -43.7
   * - OP1dB (dBm)
     - 16.0
     - 14.8
     - 16.4
   * - PAE at OP1dB (%)
     - 36.8
     - 33.1
     - 35.4

The same run gave mu 1.029 to 1.044 and S11 -14.9 to -27.2 dB bonded at the six range
crossings (own rows package_mu and package_s11, least mu at ff_3v6_m20_rhi). Its supply step
at ff_3v6_m20 and ss_3v0_m20 did not finish within the bench's 8-minute budget while the
machine ran several make targets at once, and it was run again alone at the same commit with
the same command (``signoff sim signoff/ustpa.toml supply_step --corner
ff_3v6_m20,ss_3v0_m20``). After a 100 mV step in 1 ns on the board side of vdd_pa, the
on-die supply overshoots by 43.2 and 39.5 mV, casg settles within 2 mV in 49.6 ns at
ff_3v6_m20 and 10.7 ns at ss_3v0_m20 with no ring-up (the largest deviation in the second
half of the record is 0.15 and 0.05 of that in the first), and the gate biases move by less
than 1 mV, quiescent and under a 1 dBm tone.

.. figure:: datasheet_package.png

   Figure 8. mu against frequency, bare and bonded, extracted core (``signoff run`` at
   2f150e0).

11 Layout
=========

The power stage and the cascode buffer are drawn by Magic Tcl scripts from the kit's device
generators. The power stage places 80 main and 96 aux fingers of 4 um in one common-centroid
row, the aux fingers spread 6:5 among the main ones in each half and mirrored about the
centre, with two dummies at each end. The s straps stand 1.2 um further from the gate buses
than in the 32-finger aux row, to limit the extracted gate-to-source capacitance of the aux
section. The common gate sits in two rows of 100 fingers above and below, with its source and
drain metal 1 on opposite halves of each finger. The buffer interleaves its native follower
and reference diode ABBAABBA between dummies under four MIM plates on casg. Both blocks pass
DRC with zero errors and LVS with a match (``signoff run signoff/ustpa_pa_core.toml`` and
``signoff run signoff/ustpa_casbuf.toml`` at commit 2f150e0, 2026-12-21, both SIGNOFF PASS).
Each block's own row below is simulated on its extracted netlist. The stage
transconductance comes from ``signoff run signoff/ustpa_pa_core.toml`` at commit 2f150e0,
whose pa_core_block bench holds the gates at this stage's trimmed levels (0.81 and 0.70 V)
and sets the row a fifth under the schematic's figure.

.. list-table::
   :header-rows: 1

   * - block
     - area (um2)
     - own row
     - worst (corner)
   * - ustpa_pa_core
     - 5540.6
     - stage transconductance, 38 mS min
     - 44.3 mS (ss_3v0_m20)
   * - ustpa_casbuf
     - 59358
     - casg impedance at 80 MHz, 30 ohm max
     - 23.7 ohm (ff_3v6_m20)

.. figure:: layout_ustpa_pa_core.png

   Figure 9. ustpa_pa_core layout (layout/picture.py).

.. figure:: layout_ustpa_casbuf.png

   Figure 10. ustpa_casbuf layout (layout/picture.py).

12 Open items
=============

The item below stands in ``signoff/pending``.

- The MGTR improvement over one shared bias at equal current is 1.29 dB against the 6 dB
  stretch row at tt_3v3_27 (``signoff run`` at 2f150e0, trimmed -49.67 dBc against
  -48.38 dBc with both sections on one bias at main code 1, 8.26 against 8.03 mA in the
  stage). It was 0.29 dB on the 128 um aux stage (commit cdc8d57).

Further limits of what was run:

- Extraction is capacitance only. A scratch RC extraction on the 128 um aux stage gave about
  3.6 dB less gain at tt_3v3_27 on either common-gate layout, and it was not repeated on the
  384 um stage. The li resistance of the half-covered common-gate fingers is not in the
  signed figures.
- No antenna or density rules were run.
- The new gate bias buffers, their capacitors, the casg load, the driver and the gate feeds
  are not drawn.
- The pad ring, the ESD devices and the seal ring are not drawn. The substrate between the
  grounds and vss_out's capacitance to it are estimates, not extracted.
- The bond wires carry their DC resistance only. The bonded figures were run with no package
  body, lead frame or board trace beyond the harness.
- ``make memory``, ``make evm``, ``make bias-mismatch`` and ``make stress`` were not repeated
  on the 384 um aux stage. The settling at tt_3v3_27 and the tone-spacing figures of
  section 9 and the ground-path figures of section 10 are from the 128 um aux stage.
- The driver's gate settles through 200 kohm, so the gain comes within 0.1 dB of its final
  value 22.1 us after the supplies at tt_3v3_27 and 33.7 us at ss_3v0_85 (start-up deck of
  the design review, supplies and iref ramped over 1 us, at 4c5140e). No row covers start-up
  time, and a faster start-up path was not tried.

