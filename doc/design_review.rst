=====================
ustpa design review
=====================

1 Method
========

The plan was reviewed before any circuit work by reading, with hand calculation from the
kit's model files, in three hunts: ordinary operation, limits and mode changes, and budgets.
No circuit was simulated in that review. A second review of the plan was made later, also by
reading alone. Each finding below gives its failing case, its severity, the fix or the reason
for none, and the test or run that covers it. Figures in the last column name their run and
say whether they come from the schematic, an extracted layout or the model.

2 Findings
==========

The findings of the first review are listed by severity, highest first.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - 11 dBm after a 1.2 dB output transformer needs 16.6 mW at the drain; a 90 ohm load
       with a 1.65 V peak gave 10.6 dBm at the slow corners, and 13 dBm at tt was out of reach.
     - high
     - Output transformer secondary tuned by a MIM cap, loss near 1 dB. The first cut used a
       75 ohm load line; the compression bench then showed a current limit, not a swing limit,
       at ss_3v0_85, so the transformer now gives 91 ohm (78 to 86 ohm at the drain with the
       CG in place) with a 320 um main section.
     - compression bench, whole sign-off run, schematic: OP1dB 11.4 dBm and PAE 21.9 % at ss_3v0_85, 12.7 dBm and 27.5 % at ss_3v0_m20
   * - R2
     - The instantaneous current in class AB reaches 36 to 45 mA; a CG sized for the 19 mA
       fundamental leaves the CS drain in triode at every peak.
     - high
     - CS and CG sized for 45 mA (CG 2000 um at L 0.5 um), casg from a thick-oxide CG replica.
     - compression bench, whole sign-off run, schematic: CS drain at least 0.53 V at ss_3v0_m20 and 0.55 V at ff_3v6_m20 with 48 mA peaks; casbuf_dc puts the CS drain 0.34 V above Vdsat + 0.1 V at 45 mA at both corners
   * - R3
     - A 1 to 3 um aux replica has 8 to 20 mV Vth sigma; the worst of 30 samples lies beyond the
       model's bias fit.
     - high
     - Aux replica 16 um (over the 8 um floor), main replica 4 um, model bias span +-3 sigma,
       mismatch bench fails outside the span.
     - bias_dc bench, 30 fixed seeds at tt_3v3_27, schematic: vb_aux sigma 3.4 mV, worst offset 8.5 mV (0.6513 to 0.6672 V against 0.6598 V), vb_main sigma 6.0 mV; own row bias_aux_sigma
   * - R4
     - The CI time counted one two-tone record; level search, model sweeps and mismatch refits
       give 90 to 140 minutes on 8 cores.
     - high
     - A CPU budget a bench (minutes set), two records at most in the level loop, one
       stepped-amplitude transient a model sweep, DC transfer curves for bias dependence.
     - signoff sim at tt_3v3_27, schematic, CPU seconds: tone 7, twotone 19, twotone_ref 41, compression 21, sp 3, quiescent 3.5, bias_dc 94 (31 runs), trim 126; the whole sign-off run took 71 s on 8 cores
   * - R5
     - Sections fitted alone lose the shared-node cross terms, the driver and the input
       transformer, so the model misses the trimmed null by far more than 2 dB.
     - high
     - Input block, sections identified in situ under a sum constraint, output block.
     - model bench, not built yet (pending)
   * - R6
     - A substrate-tied thick-oxide nfet follower cannot make casg from a 3.0 V supply at
       ss_3v0_m20, and nothing supplied its bias current.
     - medium
     - Native or own-well follower, reference from a CG replica, ib_cas from a thick-oxide
       mirror in the bias block, 66 pF or more on casg.
     - casbuf_dc bench, schematic: casg 2.00 V, follower headroom 0.88 V, CS drain 0.81 V at 11 mA and 0.66 V at 45 mA at ss_3v0_m20; casg 1.84 V, headroom 1.59 V, CS drain 0.79 and 0.65 V at ff_3v6_m20
   * - R7
     - Fed through the input transformer from vdd_drv, the driver's nfet_01v8 drain reaches 2.1
       to 2.6 V at ff_3v6_m20.
     - medium
     - The primary is fed from vdd_drv through a 100 ohm res_high_po, which puts the drain near
       1.15 V, and the driver swing stays small behind the step-up.
     - compression bench, whole sign-off run, schematic: driver drain peak 1.33 V at tt_3v3_27 and 1.47 V at ff_3v6_m20
   * - R8
     - An offset of iref times R moves about one aux LSB over the res corners, and an aux at
       constant current changes its cubic term with temperature.
     - medium
     - Offsets as the ratio of a trim string to a degeneration resistor, driven by a current
       from the difference of two gate voltages at different densities, so the step tracks
       temperature.
     - bias_dc bench at four corners; make trim-corners not built yet (pending)
   * - R9
     - The CG floor is highest at fast, hot, low supply, and no run covered the crossings of
       the ranges.
     - medium
     - make crossings outside CI.
     - not built yet (pending)
   * - R10
     - A refitted model follows a circuit slip, so a fault aimed at model agreement can never
       fail.
     - medium
     - The model-moving fault is a circuit slip aimed at imd3_mismatch.
     - not built yet (pending)

The second review added three cases.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - The mismatch samples run at tt only, where the trim code is best; a 2-sigma aux offset
       at ss_3v0_85 can move IMD3 by 4 dB.
     - high
     - The model is identified once a corner and reused for the 30 seeds, each seed needing
       only its DC bias run; every sample at every corner must pass.
     - mismatch bench, not built yet (pending, rule written there)
   * - C2
     - The mismatch identification (one RF sweep plus DC curves) is never held against
       transistors at an offset.
     - high
     - The model bench also compares the mismatch identification with transistor two-tone
       runs at aux offsets of +10 and -10 mV, and the worst error enters imd3_err_db.
     - model bench, not built yet (pending, rule written there)
   * - C3
     - One level figure for two unequal tones lets one tone sit below 1 dBm.
     - medium
     - Each source tone is corrected on its own, and pout_tone_dbm is the output tone further
       from 1.05 dBm.
     - twotone bench, whole sign-off run, schematic: lower and upper tones 1.038 and 1.038 dBm at tt_3v3_27, 1.031 and 1.032 dBm at ss_3v0_85

3 Review of the first-cut changes
=================================

The first cut moved the plan in five places: a 91 ohm output transformer and a 320 um main
section, a resistor-fed driver drain, string-and-tree trim ladders in the bias block, and a
native follower in the cascode buffer. These changes were reviewed by a reviewer who had no
part in them, from the requirements, the plan and the netlists, with hand calculation and
private schematic runs. The headroom, device voltages, PAE at 3.6 V, quiescent power, gain,
S11 and mu held at the four corners and at ff with 3.0 V and 85 C. Three findings were made.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - F1
     - The planned model-moving fault (a reversed aux ladder) cannot fail imd3_mismatch. At
       tt the whole aux code range spans -37.0 to -40.0 dBc, a reversed code reads about
       -38.7 dBc, and grounding the aux gate gives -35.4 dBc.
     - high
     - Open. The fault is not built yet; its pending row carries the finding.
     - signoff/pending (fault_model)
   * - F2
     - The aux section is too small for the MGTR method to work well. Its largest positive gm3
       (+0.59 A/V3 at 128 um) is below the main section's -1.05 A/V3, so the shared-bias
       reference at equal current is only 2.2 dB worse than the trimmed circuit, and the IMD3
       against code curve is flat near its best.
     - medium
     - Not changed in this cut. Re-trimmed trials with a 256 um and a 304 um aux improved
       IMD3 by 2 to 3 dB at every corner but left the improvement over the reference at 2.7 and
       2.8 dB, because the reference gains as much from its lower density, and the 256 um aux
       pushed S11 at ss_3v0_85 to -9.07 dB. The binding IMD3 row holds with 8.7 dB margin.
     - twotone and twotone_ref benches on the 256 and 304 um trials (schematic, outside the
       repository), stretch row mgtr_improvement
   * - F3
     - The drain load is 78 to 86 ohm over the corners, not 91 ohm, once the CG drain
       capacitance and output conductance are added, so OP1dB at ss_3v0_85 has only about
       0.4 dB of margin before extraction. Two netlist comments were stale.
     - low
     - Load line stated as measured at the drain, comments corrected; OP1dB at ss_3v0_85 is
       to be watched after extraction.
     - compression bench, whole sign-off run, schematic: 11.4 dBm at ss_3v0_85
