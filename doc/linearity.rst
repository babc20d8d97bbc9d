=====================================================
ustpa IMD3 against output power and stage current
=====================================================

1 IMD3 against output power
===========================

``make linearity`` runs the linearity command bench of ``signoff/ustpa.toml`` at tt_3v3_27.
It drives the trimmed amplifier and the one-bias reference with two tones at 2.40 and
2.48 GHz and reads every record as the two-tone benches do, three 12.5 ns beats from a
fresh operating point with the last beat read by ``ustpa.twotone``. IMD3 is the worse of
the lower and upper products, each against its own tone. The one-bias reference is the
same bias and RF levels as the product, with both gate feeds on the main buffer's output.
Its main code pins take the code whose power-stage current is nearest the trimmed stage's,
chosen as ``benches/twotone_ref.sp`` chooses it, and its aux code pins the aux code of
``benches/trim.inc``. The bench includes the product netlists only, so a change of either
section's width reaches it without an edit.

Each level is reached by correcting each tone's input level until both output tones lie
within 0.05 dB of the target, with five records at most. The first record starts from the
small-signal gain at the lowest level and from the previous level's gain at the others.
The output power per tone below is the measured mean of the two tones. A level that is not
reached within five records is kept at its measured power and marked in the run log, the
results file and the figure.

The table below comes from ``make linearity`` at commit 2f150e0 on 2026-12-21 (extracted
power stage and cascode buffer, the rest from its schematic, trim codes main 7 and aux 12,
aux section 384 um). Reference code 1 draws 8.03 mA in the power stage against
8.26 mA trimmed. Every level was reached.

.. list-table:: make linearity, tt_3v3_27, 2f150e0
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

The level at which IMD3 reaches -30 dBc is bisected on the measured output power from the
first pair of table levels across that value, until the bracket is 0.1 dB wide or less, and
read by linear interpolation in dB inside it. The results are listed below.

.. list-table:: -30 dBc points, tt_3v3_27, 2f150e0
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

At 1 dBm per tone the trimmed stage reads -49.7 dBc against -48.7 dBc on one bias. From
-6 to 8 dBm per tone the trimmed stage is 0.6 to 2.3 dB better, and both curves show a
second null near 8 dBm per tone before they steepen. The trimmed stage's -30 dBc point
lies at 9.65 dBm per tone, 0.45 dB above that of the 128 um aux section below.

.. figure:: datasheet_linearity.png

   IMD3 against output power per tone, trimmed and with one bias, tt_3v3_27, extracted
   core (``make datasheet-linearity`` from the 2f150e0 run).

The same bench was run first on commit 089af28, the stage with the 128 um aux section
(trim codes main 8 and aux 10; reference code 5 at 7.58 mA against 7.45 mA trimmed). Its
figures are listed below.

.. list-table:: make linearity, tt_3v3_27, 089af28 (128 um aux section)
   :header-rows: 1

   * - target (dBm per tone)
     - trimmed, output (dBm per tone)
     - trimmed, IMD3 (dBc)
     - one bias, output (dBm per tone)
     - one bias, IMD3 (dBc)
   * - -15
     - -15.01
     - -68.4
     - -15.01
     - -69.0
   * - -10
     - -10.02
     - -58.7
     - -10.02
     - -59.3
   * - -6
     - -6.04
     - -51.3
     - -6.04
     - -51.8
   * - -3
     - -3.00
     - -46.1
     - -3.00
     - -46.6
   * - 0
     - 0.00
     - -41.7
     - 0.00
     - -41.7
   * - 1
     - 0.96
     - -40.7
     - 0.96
     - -40.4
   * - 3
     - 3.00
     - -38.8
     - 3.00
     - -38.1
   * - 5
     - 5.00
     - -37.2
     - 5.00
     - -36.3
   * - 7
     - 7.00
     - -36.8
     - 6.99
     - -35.4
   * - 8
     - 7.99
     - -36.2
     - 7.99
     - -34.3
   * - 9
     - 8.98
     - -31.3
     - 8.97
     - -30.3
   * - 10
     - 10.00
     - -25.5
     - 10.00
     - -25.1

.. list-table:: -30 dBc points, tt_3v3_27, 089af28
   :header-rows: 1

   * - stage
     - -30 dBc at (dBm per tone)
     - bracket (dBm per tone)
     - IMD3 at its ends (dBc)
     - bisection steps
   * - trimmed
     - 9.19
     - 9.181 to 9.248
     - -30.08, -29.67
     - 4
   * - one bias
     - 9.03
     - 8.973 to 9.042
     - -30.32, -29.96
     - 4


2 IMD3 against stage current with one bias
==========================================

The same bench runs the one-bias reference at 1 dBm per tone with its shared gate bias
moved. The ladder points take codes 15, halfway to the equal-current code, that code,
halfway down from it, and 0 on the main code pins. Below code 0 the bias is lowered by a
DC source (``Vshift``) in series between the main buffer's output and both gate feeds, so
the buffer still holds the gates through the envelope band. The source steps by two mean
ladder steps from code 0. The stage current is the quiescent current of the output
transformer's primary. The points of the 2f150e0 run are listed below. All were reached
within 0.05 dB.

.. list-table:: one-bias stage at 1 dBm per tone, tt_3v3_27, 2f150e0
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

With the 384 um aux section the one-bias stage has its own gm3 null at the equal-current
code (-48.8 dBc at 8.0 mA). One code lower (7.3 mA) and at 15.0 mA it reads 5 dB worse,
and below the ladder it worsens steadily, by 25 dB at 3.7 mA. The trimmed stage at 8.3 mA
is therefore compared with a reference that sits on its own null, and the stretch row's
6 dB at equal current would ask for -54.4 dBc from the trimmed stage (``signoff/pending``).

On 089af28 the sweep took codes 5, 2 and 0 and then steps of 15.4 mV below code 0. Its
points are listed below.

.. list-table:: one-bias stage at 1 dBm per tone, tt_3v3_27, 089af28
   :header-rows: 1

   * - code
     - series source (mV)
     - shared gate bias (V)
     - stage current (mA)
     - output (dBm per tone)
     - IMD3 (dBc)
   * - 5
     - 0
     - 0.797
     - 7.58
     - 0.99
     - -40.4
   * - 2
     - 0
     - 0.773
     - 5.74
     - 1.02
     - -36.6
   * - 0
     - 0
     - 0.758
     - 4.70
     - 1.00
     - -30.6
   * - 0
     - -15.4
     - 0.743
     - 3.80
     - 1.00
     - -26.0
   * - 0
     - -30.8
     - 0.727
     - 3.04
     - 1.00
     - -22.6
   * - 0
     - -46.1
     - 0.712
     - 2.40
     - 0.95
     - -20.1
   * - 0
     - -61.5
     - 0.696
     - 1.88
     - 1.02
     - -18.1


3 Run
=====

The 2f150e0 run took 23.3 CPU minutes and 35.2 minutes of wall time for the whole ``make
linearity`` (``/usr/bin/time``, two simulations at a time, with five other make targets
sharing the machine), in 52 two-tone records. The run on 089af28 took 24.3 CPU minutes and
12.9 minutes of wall time in 72 records. The bench's budget in ``signoff/ustpa.toml`` is 50
minutes. Each run folder holds ``linearity.json``, with every record's levels, the ladder,
the bisection steps and the bias points, and each record's deck, log and raw file.
