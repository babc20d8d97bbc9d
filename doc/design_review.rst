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
     - compression bench, whole make signoff run, extracted core: OP1dB 13.5 dBm and PAE 32.3 % at ss_3v0_85, 14.1 dBm and 36.0 % at ss_3v0_m20 (main section at its gm3 null, section 4)
   * - R2
     - The instantaneous current in class AB reaches 36 to 45 mA; a CG sized for the 19 mA
       fundamental leaves the CS drain in triode at every peak.
     - high
     - CS and CG sized for 45 mA (CG 2000 um at L 0.5 um), casg from a thick-oxide CG replica.
     - compression bench, whole make signoff run, extracted core: CS drain at least 0.36 V at the 1 dB point; the peaks there reach 50 to 62 mA, with the CS drain 0.10 to 0.20 V above Vdsat (G1 in section 4); casbuf_dc (schematic) puts the CS drain 0.26 to 0.40 V above Vdsat at a 45 mA DC point at the crossings
   * - R3
     - A 1 to 3 um aux replica has 8 to 20 mV Vth sigma; the worst of 30 samples lies beyond the
       model's bias fit.
     - high
     - Aux replica 16 um (over the 8 um floor), main replica 4 um. The planned bias span
       fell away, because each mismatch sample now identifies its own model on its own
       circuit (B2 in section 5).
     - bias_dc bench, 30 fixed seeds at tt_3v3_27, schematic: vb_aux sigma 3.4 mV, worst offset 8.5 mV (0.6513 to 0.6672 V against 0.6598 V), vb_main sigma 6.0 mV; own row bias_aux_sigma
   * - R4
     - The CI time counted one two-tone record; level search, model sweeps and mismatch refits
       give 90 to 140 minutes on 8 cores.
     - high
     - A CPU budget a bench (minutes set), two records at most in the level loop, one
       stepped-amplitude transient a model sweep, DC transfer curves for bias dependence.
     - signoff sim at tt_3v3_27, extracted core, CPU seconds: tone 77, twotone 187, twotone_ref 447, compression 221, sp 19, quiescent 40; make trim 1030 s; the whole make signoff run took 11.9 minutes and .ci/run in a fresh clone 13.7 minutes on 8 cores (schematic first cut: 71 s)
   * - R5
     - Sections fitted alone lose the shared-node cross terms, the driver and the input
       transformer, so the model misses the trimmed null by far more than 2 dB.
     - high
     - Input block, sections identified in situ under a sum constraint, output block.
     - model bench (B1 in section 5)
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
     - compression bench, whole make signoff run, extracted core: driver drain peak 1.42 V at tt_3v3_27 and 1.57 V at ff_3v6_m20; make crossings: 1.68 V at ss_3v6_85_rlo_d198
   * - R8
     - An offset of iref times R moves about one aux LSB over the res corners, and an aux at
       constant current changes its cubic term with temperature.
     - medium
     - Offsets as the ratio of a trim string to a degeneration resistor, driven by a current
       from the difference of two gate voltages at different densities, so the step tracks
       temperature.
     - bias_dc bench at four corners; make trim-corners, extracted core: best aux code within one step of the held code at eight of ten corners and crossings, two steps at ff_3v6_m20 and ff_3v6_m20_rhi, where the held code costs 0.29 and 0.28 dB (G2 in section 4, crossings record)
   * - R9
     - The CG floor is highest at fast, hot, low supply, and no run covered the crossings of
       the ranges.
     - medium
     - make crossings outside CI.
     - make crossings, extracted core: every binding row holds at the six crossings, worst IMD3 -38.2 dBc (ff_3v6_m20_rhi), OP1dB 13.5 dBm and PAE 34.0 % (ss_3v0_85_rlo), S11 -16.5 dB (ff_3v0_85); crossings record
   * - R10
     - A refitted model follows a circuit slip, so a fault aimed at model agreement can never
       fail.
     - medium
     - The model-moving fault is a circuit slip aimed at a row on the model's own IMD3.
     - fault run of signoff/ustpa.toml (B4 in section 5)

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
     - First fixed by reusing one identification for the 30 seeds. Replaced, because
       sign-off benches share no results: each sample identifies its own model, and the slow
       hot corner has its own 30-sample row (B2 in section 5).
     - mismatch bench (B2)
   * - C2
     - The mismatch identification (one RF sweep plus DC curves) is never held against
       transistors at an offset.
     - high
     - The model bench also compares the mismatch identification with transistor two-tone
       runs at aux offsets of +10 and -10 mV, and the worst error enters imd3_err_db.
     - model bench at tt_3v3_27 (B3 in section 5)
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
     - The fault moved to the main section's bias chain (B4 in section 5).
     - fault run of signoff/ustpa.toml (B4)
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

4 Sections, margins and the drawn core
======================================

This work settled the MGTR sections, built margin on the schematic, drew the power stage and
the cascode buffer, and moved every bench onto their extracted netlists. The items below give
each step with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - case
     - severity
     - action
     - test or run
   * - A1
     - F2: the MGTR improvement over one shared bias at equal current was 2.2 dB against the
       6 dB stretch row. Attempt 1 (first cut) widened the aux section to 256 and 304 um:
       2.7 and 2.8 dB, and S11 -9.07 dB at ss_3v0_85. Attempt 2 mapped IMD3 at tt_3v3_27 over
       the main gate (0.82 to 0.92 V) and the aux gate (0.55 to 0.875 V), with one-bias
       references from 0.76 to 0.89 V. The best low-current point (main 0.82 V, aux 0.675 to
       0.70 V, 7.3 mA) gave -43.2 dBc against -40.4 dBc for one bias at the same current,
       2.8 dB. Attempt 3 took the high-current point of the same map (main 0.92 V, aux
       0.725 V, 16.5 mA): -44.2 dBc against -40.0 dBc for one bias at 15.2 mA, the nearest
       reference run, about 4 dB, with 66 mW of quiescent power and less PAE.
     - stretch
     - Attempt 2 is kept: the main section sits at 21 uA/um, its own gm3 null, and the aux
       section trims the rest of the stage. The one-bias reference at equal current sits near
       its own gm3 null (its best is -41.0 dBc at 6.8 mA), so no bias point reached 6 dB.
       The row stays pending with these records.
     - bias map and reference map, signoff sim on the schematic at tt_3v3_27 (scratch decks,
       not kept); twotone_ref in the whole make signoff run, extracted core: -41.8 against
       -39.6 dBc, 2.15 dB
   * - A2
     - Margin before drawing: OP1dB 11.02 dBm at ss_3v0_85_rlo and PAE 19.2 % at
       ss_3v6_85_rlo_d162 on the schematic, against the 11.8 dBm and 20 % set for drawing. The
       compression bench's drive and stage gains put 0.84 to 0.88 dB of the 1 dB in the power
       stage.
     - high
     - Main section moved from 31 to 21 uA/um (attempt 2 above), which makes the stage expand
       slightly before it compresses and cuts its quiescent current. Compression ramp placed
       around 15.5 dBm.
     - compression, sp, twotone and quiescent on the schematic at the four corners and six
       crossings: OP1dB 13.2 to 16.3 dBm, PAE 30.3 to 39.0 %, S11 -12.8 dB or better,
       quiescent 36.2 mW at tt_3v3_27 (failure note on the margin)
   * - A3
     - The drawn core must hold the sections' matching and carry the stage current.
     - medium
     - Power stage: one common-centroid row of 80 main and 32 aux fingers, the aux fingers
       spread 5:2 among the main ones and mirrored about the centre, two dummies on vss at
       each end; the common gate in two rows of 100 fingers above and below, each joined to
       the row by its own strap of the CS drain node; separate gate buses for g_main and g_aux.
       s, d and vss straps 4 um of met3 or met4 for 25 mA average under the kit's technology
       LEF rule (6.8 mA/um), against about 23 mA at OP1dB at ff_3v6_m20. Buffer: native
       follower and native reference diode interdigitated ABBAABBA between dummies, four
       100 x 110 um MIM plates on casg.
     - signoff run of signoff/ustpa_pa_core.toml and signoff/ustpa_casbuf.toml: zero DRC
       errors, LVS match, core_gm 43.0 mS at ss_3v0_m20 (37 min), casg_zout 23.7 ohm at
       ff_3v6_m20 (30 max); the layout fault (aux gate stubs on the main bus) caught by lvs
   * - A4
     - The drawn core moved the input match from 2.40 to 2.25 GHz at tt_3v3_27 and made the
       drain load inductive; S11 read -10.4 dB at ss_3v0_85.
     - medium
     - T1 secondary 6 to 5.2 nH, T2 primary 2.9 to 2.7 nH, tuning capacitor unchanged.
     - sp in the whole make signoff run, extracted core: S11 -12.8 dB at ss_3v0_85, drain
       load 81 to 92 ohm over the four corners (failure note on the detuning)

The changes to the architecture (the top split into a bias level and an RF level, the main
section moved to its gm3 null, the transformers retuned for the drawn core) were reviewed by
a reviewer who had no part in them, from the requirements, the plan and the netlists, with
runs of the extracted core at the four corners and the six crossings. The section widths did
not change, so the core was drawn before that review. Four findings were made.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - G1
     - At the new OP1dB the stage current peaks at 50 to 62 mA, past the 45 mA that sized the
       common gate and the casg replica. On the extracted core the CS drain stays only 0.097 V
       above Vdsat at the 1 dB point at ff_3v0_85 (0.13 to 0.20 V elsewhere), and 0.055 V one
       dB further. No CI bench shows it, because extracted devices cannot be probed.
     - medium
     - Not changed, with the margin stated. The 1 dB point now lies 2.5 to 4.9 dB above the
       OP1dB row, and the triode entry at the current peak is part of what that point
       measures. A 2.6 um replica (31 uA/um, a 62 mA peak) raised casg by 65 to 87 mV and the
       CS margin by 35 to 40 mV on the schematic, but took 0.1 V of the buffer's pmos stack
       headroom at ss_3v0_85. make stress prints the peaks and the margin on the schematic,
       which reads about 0.1 V lower than the extracted core.
     - the review's probe of one extracted finger at tt_3v3_27, ss_3v0_85, ff_3v6_m20 and ff_3v0_85; make
       stress and casbuf_dc on the schematic with both replica widths
   * - G2
     - The best aux code lies two steps from the held code at ff_3v6_m20 and ff_3v6_m20_rhi,
       against the plan's one-step rule.
     - low
     - Not changed. IMD3 against aux code is flat near its best, so the held code costs 0.29
       and 0.28 dB there, against more than 8 dB of margin to the row. The record gives the
       cost at every corner, which is the figure that matters.
     - make trim-corners, extracted core (crossings record)
   * - G3
     - The README, this table, the pending list and a layout comment still gave the first
       cut's figures (48 mA peaks, 2.7 dB on the schematic for the stretch row).
     - low
     - Records renewed with the extracted figures of the whole make signoff run.
     - this table, README, signoff/pending
   * - G4
     - casbuf_dc and casbuf_block placed the stage at the old 11 mA, the trim comment still
       named 11 mA, and make trim used 18.8 of its 20 minutes on the extracted core.
     - low
     - Quiescent points moved to 7.2 mA, comment corrected, trim budget raised to 30 minutes.
     - casbuf_dc and casbuf_block at the crossings and the four corners

5 Behavioural model, mismatch and the common-gate metal
=======================================================

This work built the behavioural model, its benches and rows, the model-moving fault and
the datasheet, and redrew the common gate's finger metal. The items below give each step
with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - case
     - severity
     - action
     - test or run
   * - B1
     - R5: the model must carry the driver, T1, the real gate load and the shared-node
       terms of both sections.
     - high
     - Input block from the source wave to each gate, one odd polynomial to the 7th order
       per section, and the small-signal transimpedance from the CS drain node s to
       rf_out as the output block. The sections are fitted together on two stepped
       2.44 GHz sweeps of the whole circuit (nominal, and aux gate at about -0.3 V), so
       that their sum reproduces both. The common gate's large-signal terms stay inside
       the in-situ section polynomials.
     - model bench at the four corners, make signoff (2026-12-21): fit residual 0.10 to 0.14 %, model against transistors 1.66, 2.05, 0.39 and 2.55 dB at tt_3v3_27, ss_3v0_m20, ss_3v0_85 and ff_3v6_m20; the last two miss the 2 dB row (pending)
   * - B2
     - C1 reused one identification for all 30 seeds, but sign-off benches share no
       results, and R3 moved the coefficients through DC curves over a +-3 sigma span.
     - high
     - Each mismatch sample identifies its own model from one short sweep of its own
       circuit (five steps up to 0.16 V emf), with the section biases that its replica
       mirrors draw and no offset added, so no span check is needed. The sample prints
       vb_main_v and vb_aux_v from the sweep deck's operating point and its fit residual,
       which the own row model_fit holds. The locked row runs at tt_3v3_27, the own row
       imd3_mismatch_ss_hot at ss_3v0_85, and make mismatch-corners covers ss_3v0_m20 and
       ff_3v6_m20.
     - mismatch bench, 30 samples at each corner: worst -40.2 dBc at tt_3v3_27 and -36.9 dBc at ss_3v0_85 in make signoff, -41.2 and -41.4 dBc at ss_3v0_m20 and ff_3v6_m20 in make mismatch-corners; residual 0.31 % at most
   * - B3
     - C2: the mismatch identification must be held against transistors at an offset.
     - high
     - At tt_3v3_27 the model bench also runs the aux gate bias 10 mV above and below the
       trimmed point, identifies each from the mismatch bench's short sweep and compares
       it with a transistor two-tone run at the same bias. The largest error of all cases
       is imd3_err_db.
     - model bench at tt_3v3_27: errors 0.95 dB at +10 mV and 0.88 dB at -10 mV
   * - B4
     - F1 and R10: slips of the aux section alone leave IMD3 between -35 and -39 dBc, and a
       refitted model follows any slip, so model_agreement cannot catch one.
     - high
     - The model-moving fault reverses the bit order of the main code pins on the bias
       level, which puts the main gate seven steps (about 54 mV) low. It is aimed at the
       own row model_imd3_ss_hot (model IMD3 at ss_3v0_85), the cheapest run of the model
       bench.
     - fault run of signoff/ustpa.toml in make signoff: under the fault the model printed -24.2 dBc at ss_3v0_85 (transistors -25.0 and -25.3 dBc at 0.69 dBm per tone, EVM 7.3 %), so the row fails and the fault is caught
   * - B5
     - On the drawn core the lower and upper IMD3 stood 2.0 to 2.9 dB apart (tt_3v3_27:
       -44.6 and -41.7 dBc), which no memoryless model can follow; the model missed the
       worse product by 3.1 dB.
     - high
     - The coupling between the common gate's source and drain metal 1 strips inside the
       kit's device caused it. The common-gate rows now carry their source and drain
       metal 1 on opposite halves of each finger. The trim search chose the same codes.
     - twotone at the four corners on both layouts, model bench (failure note on the
       asymmetry)

The model, its benches and the rows above were reviewed by a reviewer who had no part in
them, from the requirements, the plan and the code, with refits of recorded sweeps,
synthetic sweeps and deliberately broken copies of the code. Ten findings were made.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - M1
     - The mismatch sweep's 6 ns steps were shorter than the reader's settling rule, so
       every sample and both offset cases would have been refused.
     - high
     - 7 ns steps, and the rule is ten periods plus 2 ns.
     - test_modelbench (the deck's own schedule), mismatch bench
   * - M2
     - The shifted runs used a copy of the top level's wiring, so a slip in ustpa_top did
       not reach them (under the fault the aux-off sweep kept the healthy main bias).
     - medium
     - The shifted top is generated from netlist/ustpa_top.spice by the bench.
     - test_modelbench (shifted top)
   * - M3
     - The aux-off sweep changes no IMD3 figure and costs about 4 CPU minutes a corner.
     - low
     - Kept: the section split is part of the model and shows each section's AM-AM.
     - model bench
   * - M4
     - The CI time estimate lay at or above 30 minutes.
     - medium
     - Sweeps start with an 8 ns step. The wall time is recorded below.
     - .ci/run in a fresh clone 34 minutes and make signoff 35 minutes on 8 cores; bench budgets raised to about twice each bench's CPU time after a run loaded by make mismatch-corners timed out
   * - M5
     - With its top step at 0.2 V emf the short sweep's fifth-order fit moved IMD3 by up to
       1.6 dB with the choice of steps.
     - medium
     - Top step at 0.16 V emf, about 1.5 times the two-tone peak.
     - mismatch bench, model bench offset cases
   * - M6
     - The tests still passed with the tone power computed into R instead of 2R, with the
       worse-product picks reversed, or with the fit weights removed.
     - medium
     - Known-answer test for tone power, a block with memory that makes one product worse
       in either order, and a saturating curve whose small-signal gain only the weighted
       fit keeps.
     - test_model
   * - M7
     - The transistor two-tone was compared at 1.05 dBm even when its level loop ended
       elsewhere (0.74 dBm under the fault).
     - low
     - The model is read at the transistors' own output level for the comparison, and
       that level is printed.
     - model bench (pout_tr_dbm)
   * - M8
     - The first fault run stopped on the EVM range instead of printing, which counts as
       not caught.
     - medium
     - The full sweep reaches 0.27 V emf, and an EVM that cannot be read no longer stops
       the IMD3 figures.
     - fault run in make signoff: under the fault the model printed -24.2 dBc at ss_3v0_85 (transistors -25.0 and -25.3 dBc at 0.69 dBm per tone, EVM 7.3 %), so the row fails and the fault is caught
   * - M9
     - A refused EVM was reported on stderr only.
     - low
     - Reported on stdout beside the figures.
     - model bench
   * - M10
     - The pending list still called the model and mismatch benches unbuilt, and no
       record of make mismatch-corners existed.
     - low
     - Pending list renewed and the run recorded in the datasheet.
     - signoff/pending, datasheet

6 Gate bias settling
====================

The model's stepped identification reads each step a few nanoseconds after an amplitude
step, so the stage's bias must settle within that time. Runs on the landed design showed
that it did not, and this work rebuilt the gate bias feeds. The findings that opened the
work are listed first.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - case
     - severity
     - action
     - test or run
   * - N1
     - A 20 MHz two-tone (2.43 and 2.45 GHz, 150 ns, two beats read) at ff_3v6_m20 gave
       -41.0 and -40.8 dBc at 0.90 dBm per tone against -41.6 and -40.7 dBc at 80 MHz,
       while the model read -43.2 dBc. The transistors' IMD3 hardly moves with the beat,
       so the model's miss is not memory at the beat.
     - high
     - The 20 MHz two-tone is a bench of its own (twotone20) in make memory.
     - make memory (section 6.3)
   * - N2
     - After a step from small signal to the two-tone envelope peak at ff_3v6_m20, the
       output read 4 to 8 ns in was 1.2 % below its value at the step's end, and vb_main
       and vb_aux dipped by about 0.5 mV and recovered over about 20 ns.
     - high
     - The settling bench reads the output phasor after such a step; the gate feeds were
       rebuilt (D1 to D5 below).
     - settling bench, own row settle_error (0.1 % max at ff_3v6_m20 and ss_3v0_m20)
   * - N3
     - The model bench reads each 10 ns step 6 to 10 ns in, and at ff_3v6_m20 the output
       phasor still moved by 0.04 to 0.22 % between the last two windows of a step, a large
       part of the 2.8 % by which the stage compresses at the two-tone peak.
     - high
     - The bias now settles (D1 to D5). The identification itself is rebuilt in later
       work, which prints the worst step's settling.
     - settling bench; model bench in make signoff

6.1 Cause and fix
-----------------

Each step below names the runs behind it. The scratch runs were made on copies of the
design with one element changed, at ff_3v6_m20, with the settling bench as it then stood
(40 ns after the step).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - case
     - severity
     - action
     - test or run
   * - D1
     - Which node is slow. Under drive the kit's BSIM4 model draws a mean gate current: a
       lone 320 um main section at 0.35 V swing drew 63, 149, 256 and 329 nA at time
       steps of 5, 2, 1 and 0.5 ps (ff, -20 C), so at least part of it is the model's
       charge bookkeeping. It flowed through the 5 kohm feeds and into the trim trees
       (about 20 kohm against 5.8 pF).
     - high
     - Located by runs: vb_main and vb_aux held by ideal 1 nF left 0.42 % at 6 ns
       (landed 0.39 %), casg held by 2 nF 0.37 %, 500 ohm feeds 0.23 % (vb then drifted),
       500 ohm feeds with both held 0.026 % at 3 dB less gain.
     - scratch settling runs; failure note on the gate bias
   * - D2
     - A gate feed fast enough through a resistor loads the gate tank: 500 ohm feeds cost
       3 dB of S21 at ss_3v0_85 (20.5 to 17.5 dB).
     - high
     - The main gate takes its bias through the input transformer's secondary, whose cold
       end is a 10 pF RF return fed through 150 ohm from a buffer (ustpa_vbuf). The aux
       gate is fed through 1.15 kohm from a second buffer. Each buffer is a native-pair
       error amplifier with a native follower, 10 pF on its output and a 5 pF dominant
       pole.
     - settling bench, make memory (section 6.3)
   * - D3
     - With 1 pF of aux coupling the aux gate swung 0.78 of the main gate (1.075 before),
       and the trim's 16 aux codes spanned only 1.8 dB of IMD3 (-37.2 to -39.0 dBc).
     - high
     - Aux coupling back to 4 pF. The trim's aux codes now span 2.9 dB.
     - make trim (2026-12-21)
   * - D4
     - The buffers are feedback amplifiers driving RF returns.
     - medium
     - Own rows vbuf_margin_main and vbuf_margin_aux, 45 degrees min, from vbuf_loop, which
       breaks each loop at its sense pin with the RF level's loads in place.
     - vbuf_loop at the four corners and six crossings (section 6.4)
   * - D5
     - casg kept drifting after the step (0.5 to 1.9 mV, about 50 ns, the buffer's 80 uA
       follower against 88 pF). Doubling the cascode buffer's current left 20 mV of stack
       headroom at ss_3v0_m20. A 320 uA sink on casg alone lowered casg by 80 to 95 mV
       and took OP1dB at ss, 3.0 V, 85 C, low passives to 11.8 dBm.
     - high
     - The bias block feeds the cascode buffer 60 uA (was 40 uA), which raises casg by 90
       to 120 mV, and sinks 160 uA from casg through a cascoded mirror, so the follower
       runs at 280 uA. casg ends 48 to 66 mV above its earlier level, with 0.14 V of stack
       headroom at ss_3v0_m20.
     - casbuf_dc and bias_dc at the corners and crossings, settling bench
   * - D6
     - A 620 ohm aux feed (2.7 ns) took 1 dB of drive gain at ss, 3.0 V, 85 C, low
       passives, and OP1dB there to 12.50 dBm, the floor set for this work.
     - medium
     - The aux feed stays at 1.15 kohm (5 ns with the 4 pF); its share of the settling is
       small against casg's.
     - compression at ss_3v0_85_rlo: 13.05 dBm with 1.15 kohm
   * - D7
     - bias_aux_sigma moved from 3.4 to 4.5 mV when the buffer feeds were added in the
       middle of the bias block, and missed 5 mV at the six crossings (5.02 to 5.15 mV).
       The trim tree's own output gave 3.44 and 4.42 mV over the two sets of 30 draws,
       because ngspice hands out the draws in device order, so a 30-sample sigma is only
       good to about that spread.
     - medium
     - The feeds sit at the end of the block, so the earlier draws stay with their devices,
       and the buffer's pair and load grew (W 40, L 4 and W 40, L 2) for 1.26 mV of
       buffer offset sigma.
     - bias_dc with 30 samples (section 6.4)
   * - D8
     - What the new feeds cost. On the extracted core the worse product rose by 0.8 to
       2.1 dB at the six crossings and by 1.6 dB at tt_3v3_27 (-42.2 to -40.6 dBc), and the
       MGTR improvement over one shared bias fell from 2.06 to 0.29 dB (trimmed -40.59 dBc,
       one bias -40.29 dBc), while the model's agreement went from 1.66, 2.05, 0.39 and
       2.55 dB to 0.19, 0.08, 0.15 and 0.52 dB. No run has isolated the cause of the IMD3
       change; the likely one is that the main gate no longer sees the old feed's
       impedance at the beat frequency, which had taken part in the cancellation. A
       twotone run with that impedance put back in series with the cold end would decide it.
     - medium
     - Accepted: every binding row and every floor of this work holds. The MGTR stretch
       row stays pending with the new figure.
     - .ci/run on 2026-12-21 (model and twotone_ref benches), make crossings

6.2 Review of the new bias network
----------------------------------

The first cut of the new network (aux feed 1.15 kohm, no casg sink, buffer pair W 20, L 2 and
loads W 20, L 1, settling bench at 40 ns after the step) was reviewed by a reviewer who had no
part in it, from the requirements, the plan and the netlists, with runs of its own on a copy
of the design. Three findings were made.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - S1
     - casg was still rising at the end of the 40 ns record, and the bench took its final
       value from the last 5 periods and judged the tail over 2 ns. The same deck with a
       240 ns record read 0.125 % at ss_3v0_m20 (0.069 % at 40 ns) and 0.075 % at
       ff_3v6_m20 (0.037 %), so ss_3v0_m20 missed the 0.1 % bar. The model's own 9-step
       sweep at ff_3v6_m20 differed by at most 0.049 % between 10 and 40 ns steps.
     - high
     - D5 (casg settles faster). The bench records 88 ns after the step, takes the final
       value from the last 10 ns, refuses a record whose previous 10 ns differ from it by
       more than 0.005 %, and reads 10-period means, because single periods jitter by
       0.01 to 0.02 %.
     - settling bench (section 6.3); test_settling (a 0.1 % tail with 55 ns is refused)
   * - S2
     - The buffers' offset moved with PVT (-5.0 to +2.3 mV on aux and -5.2 to +2.0 mV on
       main, taken from the tt trim point) because the two load drains sat 0.37 V apart.
     - low
     - Loads at L 2 (W 40), pair at W 40, L 4: at code 8 the offset now spans -1.1 to
       +2.0 mV on aux and -2.1 to +1.3 mV on main over the four corners. The drains are not
       equalised; the spread is held by the trim's flat optimum.
     - bias_dc at the four corners, buffer output against input
   * - S3
     - The loop bench's aux load (2.3 kohm into 1.2 pF to ground) did not match the RF
       level (1.15 kohm into 4 pF to the main gate). A whole-amplifier deck broken at each
       sense pin gave 84.6 to 86.9 degrees against 85.4 to 87.3 from the bench.
     - low
     - The bench now carries the RF level's values.
     - vbuf_loop

The reviewer also worked these cases and found them sound, on the first cut: the gates and
buffers themselves settle after the step (g_main 0.04 to 0.05 mV, g_aux 0.08 to 0.14 mV);
S21 of 19.2 dB or more, mu of 1.010 or more and S11 of -12.7 dB or better at the four
corners and six crossings; buffer start-up from supply ramps of 100 ns and 2 us at
ss_3v0_m20 and ff_3v6_m20, and with vdd_pa 2 us ahead of vdd_drv, monotonic with no
overshoot; and at least 157 mV of saturation margin in every buffer device at codes 0 and 15
for each section at ss_3v0_m20, ss_3v0_85, ff_3v6_m20, ff_3v0_85 and tt_3v3_27. From .noise
at tt_3v3_27 (an estimate, 1 kHz to 1 GHz) the buffers raise the noise on g_main from 97 to
153 uV rms and on g_aux from 69 to 151 uV rms, about -61 dBc of integrated AM at the output
and -145 dBc/Hz at 10 MHz offset. IMD3, the identification sweep at ss_3v0_m20 and PAE at
3.6 V were not run in the review.

6.3 Settling and tone spacing
-----------------------------

``make memory`` on 2026-12-21 (extracted core, trim codes main 8 and aux 10) gave an output
error from 6 ns after the step of 0.032 % at tt_3v3_27, 0.045 % at ss_3v0_m20 and 0.017 % at
ff_3v6_m20 (bar 0.1 %, aim 0.02 %), settling to 0.02 % within 14.8, 23.0 and 9.4 ns. casg
moved by 0.47, 0.90 and 0.37 mV, vb_main and vb_aux by 0.03 mV or less, and the gates by
0.13 mV or less. The worse two-tone product at 80 and 20 MHz spacing agreed within 0.22 dB at
all three corners (-40.60 and -40.58 dBc at tt_3v3_27, -41.53 and -41.61 dBc at ss_3v0_m20,
-38.51 and -38.73 dBc at ff_3v6_m20). The aim of 0.02 % is missed at tt_3v3_27 and
ss_3v0_m20, where casg's remaining drift sets the error.

6.4 Floors, crossings and trim
------------------------------

``make crossings`` on 2026-12-21 held every floor set for this work at the six crossings:
IMD3 -37.6 dBc or better (ss_3v6_85_rlo_d162), S21 19.2 dB or more, OP1dB 13.05 dBm or more
and PAE 29.6 % or more (ss_3v0_85_rlo), S11 -15.6 dB or better and mu 1.010 or more. vb_aux
sigma over 30 seeds with the buffers in place stayed at 4.1 to 4.2 mV (5 mV max), and each
buffer kept more than 81 degrees of phase margin. ``make trim`` kept codes main 8 and aux 10
(stage current 7.32 mA, worse product -40.66 dBc). ``make trim-corners`` on the same day put
the best aux code within one step of the held code at five of ten corners and crossings, two
steps off at slow and hot and at fast and cold, where the held code costs at most 0.24 dB.
The signed corners are in the sign-off run of the README.

7 Model identification and sign-off cost
========================================

The model's identification was rebuilt before the partitioned grounds and a wider aux
section change the circuit under it. Each step of a sweep is now read once it has settled,
the full sweep is dense inside the two-tone envelope, the polynomial order is chosen on
held-back steps, and the mismatch samples' short sweep follows each corner's gain. Figures
below are on the extracted power stage and cascode buffer with trim codes main 8 and aux 10.

7.1 What was built
------------------

The items below give each change with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - case
     - severity
     - action
     - test or run
   * - J1
     - The model bench read fixed 10 ns steps over their last 10 periods, five of its nine
       steps lay inside the two-tone envelope, and no figure showed whether a step had
       settled.
     - high
     - Eight even steps up to 1.5 times the two-tone envelope peak, placed from the
       corner's small-signal gain, then steps at the same spacing to 25 % above the OFDM
       peak. Each 8 ns step is read at the first pair of 4-period windows, 2 ns or more
       after the step, that agree within 0.02 %, or at its end. The worst step's change is
       printed (step_settle_pct) and held by the own rows model_settling and
       mismatch_settling. A step that never settles is read at its end, and the other
       figures are still printed.
     - test_unsettled_sweep_is_flagged_by_its_settling, test_settled_sweep_reads_as_settled,
       test_dense_sweep_fills_the_two_tone_envelope; sign-off run of 2e6b7eb (section 7.3):
       nine steps inside 1.5 times the peak at every corner, settling 0.0167 to 0.0196 %,
       read by 6.8 ns; failure note on the fixed-time read
   * - J2
     - The order was fixed (7 for the full sweep, 5 for the short one).
     - medium
     - Orders 3, 5, 7 and 9 are fitted with every third step held back (never the first or
       last), and the order with the least rms error on the held-back steps is fitted on
       every step. Sweeps of fewer than eight steps keep the fifth order.
     - test_order_is_chosen_on_held_back_steps, test_short_sweep_keeps_the_fixed_order;
       sign-off run of 2e6b7eb: ninth order at every corner, held-back error 0.04 to 0.13 %
       against 0.87 to 1.09 % at the third
   * - J3
     - A sweep whose steps do not rise in order would have been fitted as given.
     - medium
     - read_sweep refuses it with an error.
     - test_sweep_out_of_order_is_refused
   * - J4
     - Model code: the model and model bench commands did not use run_command, two modules
       read each raw file twice, the sweep deck typed its saved nodes by hand and guessed
       its step length, the trim benches kept their own two-tone loops, and the datasheet
       reached private functions.
     - low
     - run_command prints an optional comment ahead of checked figures and serves both
       commands. raw.transient takes plots already read. The sweep deck's save and write
       lists come from model.NODES, and the step length and time step are passed in. The
       two-tone sources, first levels, record and measurement are files of their own that
       twotone.inc, trim.sp, trim_drift.sp and twotone_ref.sp share. twotone.spectrum,
       twotone.tone_bin and mu.read_network are public.
     - 130 tests; twotone, twotone20, trim_drift and twotone_ref at tt_3v3_27 gave the same
       figures before and after the split, and make trim kept codes 8 and 10
   * - J5
     - The short sweep's fixed 0.16 V top step lay 1.12 to 1.93 times the two-tone peak
       over the corners, and CI compared it with the transistors only at tt_3v3_27 (I2).
     - medium
     - Four even steps up to 1.2 times the envelope peak from each sample's own
       small-signal gain, 10 ns each. The model bench identifies a short-sweep case at
       nominal bias at every corner and holds its error in imd3_err_db.
     - test_short_sweep_follows_the_corner_gain; sign-off run of 2e6b7eb: short-sweep error
       0.19, 0.44, 0.03 and 0.20 dB at tt_3v3_27, ss_3v0_m20, ss_3v0_85 and ff_3v6_m20
   * - J6
     - A fresh clone failed the README's first command, because bench and trim did not
       build the layout, and make datasheet did not name the command that makes its run.
     - medium
     - bench and trim depend on layout. make datasheet stops with the name of make signoff
       when build/signoff/ustpa is missing.
     - fresh clone of c28144c, every README target in order (README section 2)

7.2 Review of the identification
--------------------------------

One reviewer with no part in the change read the requirements, the plan, the model and its
benches at c28144c, and worked the cases through with runs of the recorded sweeps and of
mismatch decks at other time steps. The findings and what was done are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - case
     - severity
     - action
     - test or run
   * - I1
     - The order choice takes 9, the highest candidate, at every corner and crossing, and
       the held-back error still falls from 7 to 9 (0.164 to 0.077 % at tt_3v3_27). With 11
       added, 11 wins at three corners. Orders 7 to 13 move IMD3 by at most 0.27 dB
       (ff_3v6_m20), while orders 3 and 5 miss the transistors by 5.4 to 5.9 and 1.1 to
       1.4 dB.
     - low
     - None. The held-back error of every order is printed in each model log.
     - refits of the c28144c model sweeps with fixed orders 3 to 13 and five held-back sets
   * - I2
     - The short sweep (fifth order, top step 0.16 V emf) missed the transistors by +0.52 dB
       at ss_3v0_m20 and -1.10 dB at ff_3v6_m20, optimistic there, and no CI run compared it
       away from tt_3v3_27.
     - medium
     - J5. Scaled to 1.2 times the envelope peak the errors were +0.19, +0.44, +0.04 and
       -0.21 dB (1.5 times gave +0.20, +0.55, +0.09 and -0.18 dB).
     - short sweeps at both reaches and 8 and 10 ns steps at the four corners against the
       c28144c two-tone; sign-off run of 2e6b7eb
   * - I3
     - At ss_3v0_m20 the old short sweep's third step still changed by 0.035 % at the end of
       its 8 ns, so make mismatch-corners would have failed mismatch_settling.
     - medium
     - 10 ns short-sweep steps. At 1.5 times the peak an 8 ns step also failed (0.027 %);
       10 ns steps settled at every corner by 6.7 ns.
     - the scaled short sweeps above; make mismatch-corners at 2e6b7eb (section 7.3)
   * - I4
     - step_settle_pct can exceed 0.02 % only where no window pair of a step agrees, so it
       sits just under the bound (0.0185 to 0.0200 % at c28144c), and the row's text spoke of
       the last two windows. A read at the step's end gave 0.0095 to 0.0177 % on the same
       full sweeps.
     - medium
     - The row texts now say what is read. The first-settled read stays, because the end
       read failed 0.02 % at one crossing sweep (0.0246 %, ss_3v0_m20_rlo) and at 7 ns and
       10 ns steps, where the output wanders by 0.02 to 0.04 % for several nanoseconds after
       a step. The rows catch a step that never settles.
     - end reads of every recorded model and mismatch sweep; failure note on the
       fixed-time read
   * - I5
     - The first-settled read can pass a ring: a synthetic 0.5 % ring of 7.5 ns period was
       read 0.29 % off with a settling of 0.0176 %. A 0.1 % read error moves IMD3 by about
       0.05 dB.
     - low
     - None in the reader. A ring of that size on the circuit fails the settling bench's row
       settle_error (0.1 % at 6 ns after a step to the envelope peak).
     - synthetic sweeps built from the test blocks
   * - I6
     - The first-settled read is 0.004 to 0.009 % low against the end read on average, and
       moves IMD3 by at most 0.019 dB.
     - info
     - None.
     - the c28144c model sweeps and ten mismatch samples
   * - I7
     - Reversed steps and a level repeated later are refused. A step repeated at once reads
       as one longer step and a zero step inside a sweep is dropped, neither giving a wrong
       figure.
     - info
     - None.
     - synthetic sweeps
   * - I8
     - On five seeds at tt_3v3_27 and ss_3v0_85 the 10 ps mismatch settings agreed with the
       old ones within 0.104 dB, above the 0.1 dB of the code's comment. At tt_3v3_27 the
       shift is systematic (+0.08 dB on average, towards worse IMD3) and comes from the
       time step.
     - low
     - The comment gives the final checks: 10 ps against 5 ps within 0.10 dB on the full
       sweep and 0.16 dB on the scaled short sweep, each on five seeds at both corners.
     - five-seed runs of the identify and mismatch benches at 5 and 10 ps (section 7.3)
   * - I9
     - IMD3 does not converge steadily with the time step: ten seeds read 0.05 to 0.28 dB
       lower at 2.5 ps than at 5 ps, and three seeds at 1.25 ps came within 0.024 dB of
       10 ps. The cause of the 2.5 ps departure was not found.
     - low
     - None now. About 0.4 dB of time-step scatter is carried in the margins (7.4 dB on the
       mismatch rows, 1.56 dB on model agreement), and no finer step is chosen before its
       cause is known.
     - mismatch decks at 10, 5, 2.5 and 1.25 ps
   * - I10
     - The EVM power search read the ninth-order model up to a record peak of 27.8 V, where
       it overflowed with warnings on every corner.
     - low
     - The search stops where the record's peak meets the identified range.
     - test_record_above_the_identified_range_is_refused; no overflow warning in the
       sign-off run of 2e6b7eb
   * - I11
     - Rows, corners and samples are all reached, each sample runs its own seeded sweep, and
       no figure can be non-finite. evm_pct is the one figure that the model bench leaves out
       when the record would leave the identified range.
     - low
     - None. The planted fault relies on it to keep its IMD3 figures, and a missing evm_pct
       in a sign-off run fails the stretch row's check as a run with no value.
     - reading of modelbench.py and the sign-off reports
   * - I12
     - The deck tests did not pin the benches' own step lengths and time step.
     - low
     - test_benches_step_lengths_and_time_step and the short-sweep deck test pin 8 ns,
       10 ns and 10 ps.
     - pytest
   * - I13
     - The new mismatch settings took about 8.8 s less CPU a sample than the old ones.
     - info
     - Recorded with the final costs in section 7.3.
     - ten-sample runs at both settings

7.3 Records
-----------

Five fixed seeds at tt_3v3_27 and ss_3v0_85 compared each coarser setting with the 5 ps one,
as the table below lists (model IMD3 in dBc at 1 dBm per tone, each seed identified on its own
circuit, 2026-12-21).

.. list-table::
   :header-rows: 1

   * - sweep
     - run
     - largest change (dB)
     - spread of the changes (dB)
   * - full sweep, 10 ps against 5 ps
     - identify bench, five seeds at each corner
     - 0.100 (tt_3v3_27 seed 5)
     - -0.064 to +0.100
   * - scaled short sweep, 10 ps against 5 ps
     - mismatch bench, five seeds at each corner
     - 0.157 (tt_3v3_27 seed 5)
     - -0.060 to +0.157
   * - scaled short sweep at 10 ps against the landed 5cbaeb2 bench
     - mismatch bench, five seeds at each corner
     - 0.120 (tt_3v3_27 seed 5)
     - -0.024 to +0.120

The command of ``make mismatch-corners`` at 2e6b7eb gave a worst model IMD3 of -39.3 dBc at
ss_3v0_m20 (sample 21, mean -40.9 dBc, sigma 0.79 dB) and -38.4 dBc at ff_3v6_m20 (sample 30,
mean -38.9 dBc, sigma 0.45 dB). Every step of the 60 samples settled (0.0198 % worst), the
latest read came 8.4 ns into a 10 ns step at ss_3v0_m20, and the fit residual stayed at or
below 0.18 %. The model bench at the six crossings is recorded in the crossings record.

``signoff run signoff/ustpa.toml`` at 2e6b7eb took 44.6 CPU minutes (user plus system by
``/usr/bin/time``) and 6.9 minutes of wall time on 8 cores with nothing else running,
against 45.0 and 7.2 minutes for the landed 5cbaeb2 measured the same way. The mismatch samples
took 17.8 CPU minutes (19.4 before) and the model bench 10.9 (11.8 before). The README gives
each bench's share.

8 Package interface
===================

Bonded into a package on one ground pin, the IP oscillated (failure note on the single
ground). The top level now brings out three grounds on eight pads, each loop closes on chip
on its own ground, the supply decoupling is damped, and the whole circuit runs on a harness
of coupled bond wires (``benches/package.inc``). Figures below are on the extracted power
stage and cascode buffer with trim codes main 8 and aux 10.

8.1 What was built
------------------

The items below give each change with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - case
     - severity
     - action
     - test or run
   * - K1
     - The output transformer's secondary, the stage's sources, the driver's source and the
       input's return met on one vss pin, so the output current flowed through the
       inductance that the input returned through (mu -0.40 near 2.55 GHz at ff_3v6_m20
       with 0.5 nH in the ground, runs at 8489225).
     - high
     - Three ground pins: vss_drv (driver, input return, T1 primary's AC ground, vdd_drv
       decoupling), vss_pa (sources, main gate return, aux feed, bias level, casg, vdd_pa
       decoupling) and vss_out (T2 secondary and output capacitor). Two, four and two pads.
     - own rows package_mu and package_s11 at every locked corner; ``signoff run`` at
       cdc8d57: least mu 1.030 (ss_3v0_m20, 9.2 GHz), worst S11 -12.2 dB (ss_3v0_85)
   * - K2
     - The 1 nH supply wires ring with the on-chip decoupling near 0.5 GHz.
     - high
     - A lossy branch on each supply: 200 pF with 2.2 ohm on vdd_pa, 100 pF with 3.2 ohm on
       vdd_drv (kit poly resistors).
     - review case 2 (8.2): pad impedance 3.6 to 4.5 ohm on vdd_pa and 6.8 ohm on vdd_drv,
       against 100 to 111 ohm and 68 to 76 ohm undamped
   * - K3
     - No bench held the IP bonded.
     - high
     - Harness with every ground, supply and bias pad on its own wire (0.5 or 1 nH, DC
       resistance of 25 um gold), coupled in pad order with k 0.3 and 0.15, RF pads as the
       reference planes. Bonded copies of the sp, tone, two-tone and compression benches.
     - ``make package`` (8.3); sp_package at the six crossings
   * - K4
     - A pin-out slip had no fault to show that the rows catch it.
     - medium
     - Planted fault: the RF level's three grounds on vss_pa inside the top level.
     - fault check of ``signoff run`` at cdc8d57: package_mu 0.176 at 2.59 GHz at
       ff_3v6_m20, below 1 at all four corners
   * - K5
     - No bench showed the bias loops after a step on vdd_pa.
     - medium
     - supply_step bench: a 100 mV step on the board side of the vdd_pa wire, quiescent and
       under a 1 dBm tone, each bias node read on whole carrier periods (ustpa.supplystep).
     - test_supplystep (17 cases); ``make package`` (8.3)
   * - K6
     - Bonded, the compression bench read device voltages against the board's ground,
       up to 15 mV optimistic at the CS drain (review finding B4).
     - low
     - Both harnesses name the die's grounds pad_vss_drv, pad_vss_pa and pad_vss_out, and
       the bench reads against them.
     - compression and compression_package benches

8.2 Review of the pin-out
-------------------------

One reviewer with no part in the change read the requirements, the plan and the first
pin-out, and worked the cases through with bonded sp and transient runs. That pin-out had a
vss_pa pad on either side of the output's two vss_out pads, no filter on iref and no
substrate between the grounds. The findings and what was done are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - case
     - severity
     - action
     - test or run
   * - B1
     - A resistive path between vss_drv and vss_out breaks stability: mu 0.566 at 2.96 GHz
       with 10 ohm, 0.958 with 50 ohm and 1.0055 with 70 ohm at ff_3v6_m20, 0.9885 with
       70 ohm at ff_3v6_m20_rhi. A substrate node at 10 ohm to each ground gave 0.956. Only
       the input's return against the load's return matters. Joining vss_drv to vss_pa or
       vss_pa to vss_out alone left mu at 1.020 and 1.037.
     - high
     - vss_out carries no tap, so it meets the substrate only by capacitance. The top level
       holds the estimates Rsub_drv (10 ohm, vss_drv to vss_pa) and Csub_out (0.3 pF,
       vss_out to vss_pa, from the kit's metal 5 capacitance over two pads, the route, half
       the secondary and the output capacitor's plate). No tap, seal ring or ground shield
       may join vss_out to another ground.
     - rerun on the revised pin-out (below): drv-out 100 ohm 1.064, 30 ohm 0.935 at
       ff_3v6_m20_rhi; Rsub_drv 0.1 ohm to open at least 1.010
   * - B2
     - A board capacitor on iref lowers mu to 0.9967 at 3.74 GHz at ff_3v6_m20_rhi (100 pF),
       through the iref wire's coupling to the vdd_drv and vss_pa wires and the reference
       mirror's gate. The harness fed iref from an ideal source.
     - medium
     - 2 kohm and 5 pF between the iref pin and the reference mirror. The harness holds
       100 pF on iref at the board.
     - rerun: 10 pF and 1 nF on iref give 1.0279 at ff_3v6_m20_rhi, as 100 pF does
   * - B3
     - ``make package`` named a supply_step bench that did not exist, so nothing showed
       the 100 mV step.
     - medium
     - supply_step bench and ustpa.supplystep (K5).
     - ``make package`` (8.3)
   * - B4
     - The bonded compression bench read vds_cs_min against the board's ground, 0.489 V
       against 0.479 V on the die's ground at ff_3v6_m20.
     - low
     - K6.
     - compression_package in ``make package``
   * - B5
     - Found in the rerun of B1, not by the reviewer: with the first pad order, 1 to 3 ohm
       of substrate between vss_drv and vss_pa gave mu 0.993 and 0.988 near 2.85 GHz at
       ff_3v6_m20_rhi, because the vss_pa wires beside the output's pads carried 2 to 8 %
       of the load current.
     - high
     - The code pads, which carry no controlled wire, stand on either side of the output's
       pads, so the vss_out wires couple only to each other. The two spare vss_pa pads sit
       beside vdd_pa (failure note on the output return's coupling).
     - rerun: Rsub_drv 0.1, 1, 3, 30 and 100 ohm and open give 1.0103, 1.0124, 1.0168,
       1.0445, 1.0467 and 1.0302 at ff_3v6_m20_rhi

The reviewer found no fault in the cases below, on the first pin-out.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - case
     - result
     - run
   * - current loops
     - The input current returns on the vss_drv wires (0.46 and 0.33 of the port current)
       and the vdd_drv wire (0.27), the load current on the vss_out wires (0.51 and 0.49).
       The gate loop and the drain loop close on chip.
     - DC and 2.44 GHz AC at ff_3v6_m20
   * - supply resonances and the step
     - After the step the on-die vdd_pa deviation in successive 2 ns windows is 23.8, 10.7,
       4.4, 1.0 and 0.45 mV at ff_3v6_m20. Undamped, the ring decays from 79 to 30 mV over
       22 ns and puts -50 dBc sidebands on the output.
     - bonded transients at ff_3v6_m20 and ss_3v0_m20
   * - mode near 0.5 to 1.4 GHz
     - On one common ground of 0.1 or 0.2 nH, mu reaches -0.72 to -0.97 near 1 to 1.4 GHz
       at ff_3v6_m20, damped or not. Split grounds alone give 1.021, so the mode comes from
       the driver's return sharing the stage's ground.
     - sp with one ground wire, damped and undamped
   * - one ground bond missing
     - Each of the eight ground wires removed in turn: mu at least 1.0118, S11 no worse than
       -12.1 dB.
     - sp_package at ff_3v6_m20, tt_3v3_27, ff_3v6_m20_rhi and ss_3v0_85
   * - transformer interwinding capacitance
     - 50 to 300 fF across T1 or T2: mu 1.0196 to 1.078, S11 no worse than -16.6 dB.
     - sp_package at ff_3v6_m20 and tt_3v3_27
   * - RF pads bonded
     - 0.5 or 1 nH on the RF pads, coupled to the flanking grounds: mu at least 1.010.
     - sp_package at the ten corners
   * - mu above 10 GHz
     - At least 1.006 up to 20 GHz.
     - sp_package to 20 GHz at ff_3v6_m20 and tt_3v3_27

The failing cases were run again on the revised pin-out at ff_3v6_m20 and ff_3v6_m20_rhi
(``signoff sim benches/crossings.toml sp_package`` on copies). Removing any one ground wire
leaves mu at 1.021 or more at both. At ff_3v6_m20_rhi, Csub_out at 0.5 and 0.7 pF gives 1.067
and 1.040, while 1 pF gives 0.899 at 5.1 GHz, and 2 pF gives 0.940 at 5.4 GHz at ff_3v6_m20
even with the substrate path to vss_drv open. That bound is the layout's to keep. The reviewer
did not read the revision.

8.3 Records
-----------

``signoff run signoff/ustpa.toml`` at cdc8d57 on 2026-12-21 ended SIGNOFF PASS. On the bare
IP every figure of the README's table for 2e6b7eb came out the same at its printed precision,
except the model agreement at ss_3v0_m20 (0.45 from 0.44 dB, short sweep), the model's worst
step settling at ss_3v0_m20 (0.0196 from 0.0182 %), settle_error (0.044 from 0.045 %) and
mismatch_settling (0.01999 from 0.0198 %). The iref filter is the only change to the bare
circuit, and its pole on the reference mirror is the likely cause, which was not checked by a
run. The bonded rows gave mu 1.030 to 1.041 and S11 -12.2 to -18.6 dB. The run took 50.0 CPU
minutes and 7.6 minutes of wall time on 8 cores, against 44.6 and 6.9 minutes at 2e6b7eb.

``make package`` at cdc8d57 took 14.7 CPU minutes and 5.7 minutes of wall time. Its figures
are given in the datasheet (section 9).

9 Wider aux section
===================

The aux section grew from 128 to 384 um (96 fingers of 4 um) in the drawn common centroid, so
that the stage holds IMD3 at 1 dBm per tone at or below -40 dBc at every locked corner and
range crossing and at or below -45 dBc at tt_3v3_27, within 50 mW of quiescent power. Figures
below are on the extracted power stage and cascode buffer with trim codes main 7 and aux 12,
from ``signoff run`` at 2f150e0 unless named otherwise. Scratch runs were made on copies of
the tree and are named as such.

9.1 What was built
------------------

The items below give each change with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - case
     - severity
     - action
     - test or run
   * - W1
     - The 128 um aux section held IMD3 at -38.5 dBc at ff_3v6_m20 and -39.0 dBc at
       ss_3v0_85, and beat one shared bias by only 0.29 dB at tt_3v3_27.
     - medium
     - 96 aux fingers in the common-centroid row (the layout script's aux range widened to
       32 to 128 fingers). The s straps stand 1.2 um further from the gate buses, which
       took the extracted g_aux to s capacitance from 44.0 to 39.6 fF and 0.2 dB of IMD3.
     - DRC and LVS of ``signoff run signoff/ustpa_pa_core.toml``; twotone -49.6, -52.0,
       -44.8 and -43.5 dBc at tt_3v3_27, ss_3v0_m20, ss_3v0_85 and ff_3v6_m20
   * - W2
     - With 4 pF of coupling the wider section's gate load left the aux gate short of the
       main gate's swing (scratch runs with the 16-finger driver, extracted core: -44.0 dBc
       at tt_3v3_27 against -46.3 dBc with 12 pF).
     - medium
     - 12 pF aux coupling from the main gate, 740 ohm aux feed.
     - twotone (W1); failure note on the lost aux swing for the cause of the earlier 1.6 dB
   * - W3
     - The wider section's gate load pulled the gate tank below the band (S21 17.2 dB and
       S11 -8.1 dB at ss_3v0_85), and every retune of the input transformer toward the
       band cost 1 to 6 dB of IMD3.
     - high
     - Input transformer unchanged. The driver has 25 fingers (9.4 mA) and 129 ohm of shunt
       feedback.
     - sp: S21 21.0 dB and S11 -12.5 dB worst (ss_3v0_85); failure note on the gate tank
   * - W4
     - After the change the settling bench refused the record at ss_3v0_m20, the model's
       steps read 0.0244 % at ss_3v0_85 and the short sweep's model was 2.3 dB optimistic
       at ss_3v0_m20.
     - high
     - Driver gate bias through 200 kohm with a 9.8 pF feedback capacitor, aux feed
       740 ohm. Short sweep of six steps with a seventh-order fit.
     - settle_error 0.057 %, model_settling 0.01994 %, mismatch_settling 0.01986 %, model
       agreement 1.48 dB worst (tt_3v3_27)
   * - W5
     - The wider section and the driver add 8.6 mW of quiescent power, and the trim codes
       set it.
     - medium
     - Own row pq_budget, 50 mW at tt_3v3_27. The reversed main code bits (held code 7
       read as 14) now raise the stage current instead of lowering it, and the fault is
       held by this row in place of model_imd3_ss_hot, which it no longer fails.
     - pq_budget 48.2 mW; fault check: main_code_bits_reversed fails pq_budget
   * - W6
     - No bench gave IMD3 against output power, or the one-bias stage against its current.
     - low
     - ``make linearity`` (ustpa.linearity): both tables, the -30 dBc points by bisection
       to 0.1 dB, and the one-bias sweep below the trim ladder.
     - test_linearity; 9.3

9.2 Review of the new stage
---------------------------

One reviewer with no part in the change read the requirements, the plan and the new stage as
it stood just before 4c5140e, with the driver's feedback capacitor still at 3.2 pF, and worked
the cases below through with runs on a copy of that tree (extracted core where marked,
schematic otherwise). The findings and what was done are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - case
     - severity
     - action
     - test or run
   * - R1
     - The held aux code 12 no longer sits near the IMD3 null at the fast corners. The best
       code is 7 at ff_3v6_m20 (-49.2 against -43.7 dBc at code 12), 8 or lower at
       ff_3v6_m20_rhi (-48.8 against -43.2 dBc) and 14 at ss_3v0_85 (-47.0 against
       -45.2 dBc), and one step near code 12 moves IMD3 by 1.4 dB at ff_3v6_m20 (extracted
       trim_drift runs). The row holds everywhere, worst -43.0 dBc at ff_3v6_m20_rhi.
     - medium
     - None yet. Code 12 gives the best worst case over the corners (code 11 gives
       -43.5 dBc at ss_3v0_85, code 13 -42.4 dBc at ff_3v6_m20), and no single code can
       follow a spread of best codes from 7 to 14 (about 80 mV), a process shift that the
       PTAT ladder does not carry. An aux replica near the section's own density at the
       held code would carry it; it was not tried.
     - ``make trim-corners`` (9.3)
   * - R2
     - No planted circuit fault moved a model figure any more. The reversed main code bits
       give -43.3 dBc at ss_3v0_85 on the transistors, far from the -30 dBc that the model
       row holds.
     - medium
     - New planted fault: the main gate buffer takes its input from the aux tap, a wiring
       slip between neighbouring nets. The reversed code bits stay, held by pq_budget.
     - scratch model run on the patched copy: model IMD3 -19.9 dBc at ss_3v0_85 (row
       -30 max); fault check of ``signoff run`` (9.3)
   * - R3
     - The compression ramp no longer reached 1 dB of compression at three range
       crossings (0.98, 0.94 and 1.00 dB at the top step at ss_3v6_85_rlo_d162,
       ss_3v6_85_rlo_d198 and ff_3v6_m20_rhi, extracted), so ``make crossings`` failed
       there. The ramp expected an OP1dB of 15.5 dBm, and the 25-finger driver moved it to
       16.5 dBm.
     - low
     - The ramp expects 16 dBm and keeps its eight steps.
     - ``signoff run`` and ``make crossings`` (9.3)
   * - R4
     - The supply is switched on with no RF. The 200 kohm driver gate bias settles with a
       time constant of about 4 us, so the gain came within 0.1 dB of its final value
       13.5 us after the supplies at tt_3v3_27 and 18.1 us at ss_3v0_85, against under
       5 us on 089af28. Supply currents never overshoot their final values.
     - medium
     - Stated in the datasheet. With the 9.8 pF feedback capacitor of the final stage the
       same deck gives 22.1 us at tt_3v3_27 and 33.7 us at ss_3v0_85. No row covers
       start-up time. A start-up switch across the bias resistor was not tried.
     - start-up deck (supplies and iref ramped over 1 us, 150 us record), gain mapped from
       the driver gate offset by an sp sweep, at 4c5140e
   * - R5
     - Two benches still held the old sizes: bias_dc judged the 128 um aux stand-in at
       code 8, and vbuf_loop loaded the aux buffer with 1.15 kohm, 4 pF and 0.3 pF. On
       copies with the new sizes both rows pass (vb_aux sigma 3.76 mV at code 12, aux
       phase margin 78.5 degrees worst). The replica feed's comment gave 62.5 uA/um for
       the replica, which runs at 57.5 uA/um.
     - low
     - bias_dc takes the trimmed codes and the new stand-ins, vbuf_loop the new aux load,
       and the comment is corrected.
     - bias_aux_sigma and vbuf_margin_aux of ``signoff run`` (9.3)

The reviewer found no fault in the other cases run: device voltages up to 3 dB past OP1dB
at ff_3v6_m20, ff_3v6_m20_rhi, ss_3v6_85_rlo_d198 and tt_3v3_27 (no thin-oxide terminal
reaches 1.98 V, the aux gate to drain at most 1.80 V and the driver drain at most 1.79 V),
IMD3 at the six crossings (-43.0 to -51.8 dBc, extracted), S-parameters and mu at the four
corners and six crossings (S11 -12.45 dB worst, mu 1.0101 worst), quiescent power (48.2 mW
at tt_3v3_27, 60.1 mW at ff_3v6_m20), the bonded sp bench at tt_3v3_27 and ff_3v6_m20
(mu 1.036 and 1.043) and the supply step (gate biases within 1 mV, casg settled in 49 to
50 ns). The mismatch, model and settling benches were not run in the review.

9.3 Records
-----------

``signoff run`` of the three configurations at 2f150e0 on 2026-12-21 (``make signoff``)
ended SIGNOFF PASS for each. The amplifier's rows are given in the README and the
datasheet. Its four planted faults were caught: the reversed main code bits by pq_budget
(62.4 mW at tt_3v3_27), the main gate buffer on the aux tap by model_imd3_ss_hot
(-19.9 dBc), the feed resistor's decimal slip by function_tt (6.6 dB) and the RF grounds on
the stage ground by package_mu (-0.13 at ff_3v6_m20, below 1 at three of the four corners).
The run took 81.9 CPU minutes and 34 minutes of wall time while five other make targets
shared the machine, so neither figure is a measurement of the run alone.

``make trim`` at 4c5140e kept codes main 7 and aux 12 (-48.8 and -47.8 dBc at code 12 in
its one-record search). ``make crossings``, ``make trim-corners``, ``make package``,
``make mismatch-corners`` and ``make linearity`` ran at 2f150e0 and are recorded in
``doc/crossings.rst``, the README and ``doc/linearity.rst``. ``make crossings`` exits with
status 2 there, because ``signoff sim`` judges the tt_3v3_27 row pq_budget at the crossings
as well (58.7 mW at ff_3v6_m20_rhi). ``make memory`` was not repeated on this stage.
