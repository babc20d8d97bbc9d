# ustpa

ustpa is a 2.4 GHz transmit power amplifier IP on SKY130 for the Wi-Fi link of a wearable
patient monitor. Its main figure is two-tone IMD3 at or below -30 dBc at 1 dBm per tone at every
corner. The common-source power cell is split into a main section in class AB and an auxiliary
section biased near threshold (the multi-gate transistor method, MGTR), so that their third-order
transconductances cancel. Both sections sit under one thick-oxide common-gate device on vdd_pa
(3.0 to 3.6 V). A resistive-feedback driver on vdd_drv (1.62 to 1.98 V) sets the input match, and
a replica-mirror bias with a 4-bit trim string per section sets the two gate biases from static
code pins.

```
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
```

The transformers are lumped models (k 0.75, Q 12 at 2.44 GHz) outside the drawn core. The bias
level holds the bias block, the two gate bias buffers and the cascode buffer; the RF level
holds the driver, both transformers, the gate feeds and the power stage. The main gate takes
its bias through the input transformer's secondary, whose cold end is an RF return fed from
the main buffer, so the main gate's DC path holds no resistor. The aux gate is coupled from the
main gate through 12 pF and fed from the aux buffer through 740 ohm. Under drive the sections draw a mean gate
current (in the kit's models), and the buffers (native-pair error amplifier, native follower)
hold both gate biases through the envelope band. The reference two-tone bench instantiates the
same RF level with both gate feeds on one bias.

## 1 Results

The table below comes from `signoff run signoff/ustpa.toml` on commit 2f150e0 on 2026-12-21,
with the trim codes of `benches/trim.inc` (main 7, aux 12) held at every corner, and it ended
SIGNOFF PASS. The `.ci/run` of this design is recorded at the end of this section. The power
stage and the cascode buffer are simulated from their extracted netlists (Magic, capacitance
only), and the driver, bias block, gate bias buffers and transformers from their schematics. signoff labels these figures "schematic" because part of
the circuit is still schematic. Rows marked model come from the behavioural model, identified
on the same circuit at the same corner. The specification's rows hold the bare IP, with its
three ground pins at the board's 0 V. The rows marked bonded hold it on the package harness of
section 2 (own rows package_mu and package_s11).

| row | limit | tt_3v3_27 | ss_3v0_m20 | ss_3v0_85 | ff_3v6_m20 |
|---|---|---|---|---|---|
| IMD3 at 1 dBm per tone (dBc) | -30 max | -49.6 | -52.0 | -44.8 | -43.5 |
| output power per tone (dBm) | 1.0 to 1.1 | 1.05 | 1.05 | 1.05 | 1.04 |
| S21 at 2.44 GHz (dB) | 13 min | 23.1 | 23.5 | 21.0 | 26.5 |
| OP1dB (dBm) | 11 min | 16.1 | 15.3 | 14.9 | 16.3 |
| PAE at OP1dB (%) | 18 min | 36.6 | 35.7 | 32.8 | 35.1 |
| S11, 2.40 to 2.4835 GHz (dB) | -9 max | -18.3 | -14.3 | -12.5 | -18.1 |
| mu, 0.1 to 10 GHz | above 1 | 1.014 | 1.010 | 1.010 | 1.019 |
| transient gain, -20 dBm tone (dB) | 13 min | 23.1 | 23.5 | 21.0 | 26.3 |
| mu bonded, 0.1 to 10 GHz (own row) | above 1 | 1.036 | 1.030 | 1.030 | 1.043 |
| S11 bonded, 2.40 to 2.4835 GHz (dB, own row) | -9 max | -17.1 | -13.6 | -12.1 | -19.0 |
| model IMD3 at 1 dBm per tone (dBc, model) | | -51.1 | -52.7 | -44.7 | -44.2 |
| model against transistors (dB, model) | 2 max | 1.48 | 0.77 | 0.30 | 0.67 |
| worst step settling of the model sweeps (%, own row) | 0.02 max | 0.0199 | 0.0199 | 0.0187 | 0.0196 |
| EVM, 64-QAM OFDM at 0 dBm (%, model, stretch) | 7.94 max | 0.34 | 0.32 | 0.64 | 0.67 |
| quiescent power (mW, and own row pq_budget 50 max) | 70 max | 48.2 | | | |
| MGTR improvement over one bias (dB, stretch) | 6 min | 1.29 | | | |
| vb_aux sigma over 30 seeds at the held code (V, own row, schematic) | 0.005 max | 0.0049 | | | |
| output error 6 ns after a step (%, own row) | 0.1 max | | 0.057 | | 0.037 |
| main and aux bias buffer phase margin (deg, own rows) | 45 min | 81.7, 79.6 | 83.0, 81.1 | 82.6, 80.8 | 80.6, 78.5 |

The model's agreement is the worst of several cases at each corner: the full sweep (1.48,
0.75, 0.08 and 0.67 dB at the four corners), the mismatch samples' short sweep at nominal bias
(0.86, 0.77, 0.30 and 0.39 dB), and at tt_3v3_27 the aux gate bias moved by +10 and -10 mV
and identified from short sweeps (1.12 and 0.42 dB). The ninth order won on held-back steps at
every corner. The model is memoryless, so it gives one figure for both products, while the
transistors' lower and upper products stand 1.9 dB apart at tt_3v3_27 (-51.5 and -49.6 dBc).
The range crossings are recorded in `doc/crossings.rst`.

The mismatch rows identify one model for each of 30 fixed-seed samples on that sample's own
circuit. The table below gives the worst sample at each corner, from the same sign-off run at
tt_3v3_27 and ss_3v0_85 and from `make mismatch-corners` at 2f150e0 (2026-12-21) at the other
two corners.

| corner | limit | worst model IMD3 (dBc) | mean (dBc) | sigma (dB) | row or run |
|---|---|---|---|---|---|
| tt_3v3_27 | -30 max | -45.0 (sample 8) | -49.7 | 1.63 | imd3_mismatch (locked) |
| ss_3v0_85 | -30 max | -39.1 (sample 8) | -44.6 | 2.62 | imd3_mismatch_ss_hot (own) |
| ss_3v0_m20 | -30 max | -42.3 (sample 8) | -51.7 | 4.09 | make mismatch-corners |
| ff_3v6_m20 | -30 max | -43.2 (sample 14) | -44.1 | 0.75 | make mismatch-corners |

The fit residual of every sample stays at or below 0.032 % (own row model_fit, 1 % max), and
every step of every sample settled (mismatch_settling, 0.0199 % worst, read by 6.3 ns). The
samples spread further than with the 128 um aux section (sigma 0.46 and 0.48 dB at
2e6b7eb). The open items stand in `signoff/pending`. The datasheet is `doc/datasheet.rst`.

`make linearity` at 2f150e0 (tt_3v3_27, extracted core) reads IMD3 against output power per
tone from -15 to 10 dBm with the trimmed codes and with both sections on one bias at equal
current. The trimmed stage reaches -30 dBc at 9.65 dBm per tone (bisected to a 0.06 dB
bracket), against 9.19 dBm with the 128 um aux section at 089af28, and the one-bias stage at
9.63 dBm. At 1 dBm per tone the trimmed stage reads -49.7 dBc against -48.7 dBc on one bias.
The one-bias stage against its current has its own gm3 null at the equal-current code
(-48.8 dBc at 8.0 mA), reads -43.4 and -47.1 dBc at 15.0 and 24.6 mA and worsens steadily
below the ladder, to -23.7 dBc at 3.7 mA. So the MGTR stretch row (1.29 dB against 6 dB, on
twotone_ref) can be won at equal current only by a trimmed stage 6 dB under that null, and it
stays in `signoff/pending` with this sweep. The tables and the curve are in
`doc/linearity.rst`.

The IP has three ground pins on eight pads, which must stay apart on the die: vss_drv
(driver, input return, input transformer's primary, two pads beside rf_in), vss_pa (stage
sources, gate returns, bias level, vdd_pa decoupling, four pads beside vdd_pa) and vss_out
(output transformer's secondary and output capacitor, two pads beside rf_out). The pin table
and the pad order are in the datasheet (sections 2 and 9). `benches/package.inc` bonds every
ground, supply and bias pad through its own wire (0.5 nH a ground pad, 1 nH a supply or bias
pad) coupled to its neighbours in pad order (k 0.3 and 0.15), with 100 pF on iref at the
board. `make package` on 2f150e0 (2026-12-21, extracted core) ran the whole circuit on that
harness, and its figures are listed below. Its supply-step bench ran out of time there, with
five other make targets sharing the machine, and was run again alone with the same command
(`signoff sim signoff/ustpa.toml supply_step --corner ff_3v6_m20,ss_3v0_m20`).

| bonded run | tt_3v3_27 | ss_3v0_85 | ff_3v6_m20 |
|---|---|---|---|
| transient gain, -20 dBm tone (dB) | 23.0 | 21.0 | 26.1 |
| IMD3 at 1 dBm per tone (dBc) | -50.2 | -45.0 | -43.7 |
| OP1dB (dBm) | 16.0 | 14.8 | 16.4 |
| PAE at OP1dB (%) | 36.8 | 33.1 | 35.4 |

The same run gave mu 1.029 to 1.044 and S11 -14.9 to -27.2 dB bonded at the six range
crossings. After a 100 mV step on the board side of vdd_pa, casg settles within 2 mV in 50 ns
at ff_3v6_m20 and 11 ns at ss_3v0_m20 with no ring-up (the largest deviation in the second
half of the record is 0.15 and 0.05 of that in the first), and the gate biases move by less
than 1 mV, quiescent and under a 1 dBm tone.

The drawn blocks pass their own configurations (SIGNOFF PASS in the `.ci/run` below): zero DRC errors
and an LVS match for each, and one row on each block's extracted netlist.

| block | area (um2) | own row | limit | worst (corner) |
|---|---|---|---|---|
| `ustpa_pa_core` | 5541 | stage transconductance, gates held at the tt levels (mS) | 38 min | 44.3 (ss_3v0_m20) |
| `ustpa_casbuf` | 59358 | casg impedance at 80 MHz, 60 uA bias (ohm) | 30 max | 23.7 (ff_3v6_m20) |

The six range crossings and the trim over corners are recorded in `doc/crossings.rst`. The
bias settling and the two-tone at 20 and 80 MHz spacing in `doc/settling.rst` (`make memory`)
were recorded on the stage with the 128 um aux section and were not repeated on this one.
IMD3 against output power per tone, trimmed and with one bias, and the one-bias stage against
its current are recorded in `doc/linearity.rst` (`make linearity`) and summarised below.

The `.ci/run` of commit 04b0a8b (this design, before this record was added) in a fresh clone
with an empty HOME on 2026-12-21 passed 186 tests, ended SIGNOFF PASS for
`signoff/ustpa.toml`, `signoff/ustpa_casbuf.toml` and `signoff/ustpa_pa_core.toml` and exited 0
in 10.8 minutes on 8 cores (65.7 CPU minutes for the whole script). Its sign-off figures are
those of the run above, to the last printed digit. The pending list holds only the MGTR
stretch row, which gates nothing.

The CPU time of `signoff run signoff/ustpa.toml` (user plus system of the whole command by
`/usr/bin/time`, on this 8-core machine with nothing else running) is listed below with the
CPU minutes of each bench, each from its own `signoff sim` run at the corners and samples of
its rows (the smaller benches of 5cbaeb2 ran side by side). The design landed before this work
(5cbaeb2) was measured the same way on the same day.

| run | 5cbaeb2 | 2e6b7eb |
|---|---|---|
| whole `signoff run signoff/ustpa.toml` (CPU min) | 45.0 | 44.6 |
| its wall time (min) | 7.2 | 6.9 |
| mismatch, 60 samples | 19.4 | 17.8 |
| model, four corners | 11.8 | 10.9 |
| compression, four corners | 3.0 | 3.0 |
| twotone, four corners | 2.4 | 2.4 |
| settling, two corners | 1.9 | 1.9 |
| twotone_ref, tt_3v3_27 | 1.5 | 1.5 |
| bias_dc, 30 samples | 1.3 | 1.3 |
| tone, four corners | 0.8 | 0.8 |
| sp, quiescent and vbuf_loop | 0.4 | 0.4 |

The rest of the whole run at 2e6b7eb, 4.6 CPU minutes, is the two planted faults (the model
bench at ss_3v0_85 and the tone bench at tt_3v3_27 under their patches), the extraction of the
two drawn blocks and signoff's own work; it was not measured apart. The
benches other than model and mismatch were measured on 5cbaeb2 only, because their decks did
not change apart from the shared two-tone files, which gave the same records. The whole run
stays far inside the 137 CPU minutes (aim 105) set against a measurement of 172 minutes made
elsewhere, which this machine does not reproduce: the landed design took 45.0 minutes here. The
10 ps time step of the model sweeps and the mismatch samples saved about a third of each
sweep's cost, and the denser full sweep, the longer settled short sweep, its gain run and the
short-sweep case at every corner took most of that back, so the whole run is only 1 % cheaper.

At cdc8d57, with the bonded sp bench at four corners and the planted pin-out fault's four
bonded sp runs added, the whole run took 50.0 CPU minutes and 7.6 minutes of wall time,
measured the same way. At 4c5140e `make signoff` (all three configurations, with the
mismatch samples' longer short sweep) took 69.0 CPU minutes and 12.0 minutes of wall time,
with other runs sharing the machine, so its wall time is not comparable.

## 2 Use

Run one bench at one corner (the main bench at typical here):

    make bench BENCH=twotone CORNER=tt_3v3_27

Run the tests and the whole sign-off, as CI does:

    make check

The power stage and the cascode buffer are drawn by short Magic scripts under `layout/`, which
place the kit's device generators. `make layout` writes their GDS under `build/layout/`, and
`make extract` runs `signoff extract` on each, which checks LVS and writes the extracted netlist
under `build/extracted/`. Every bench of `signoff/ustpa.toml` simulates these two blocks from
their extracted netlists, and each has its own configuration of kind analog
(`signoff/ustpa_pa_core.toml`, `signoff/ustpa_casbuf.toml`) with DRC, LVS and one row on the
block alone. `make pictures` redraws the layout pictures in `doc/`.

The other targets run outside CI.

| target | runs |
|---|---|
| `make trim` | chooses the code pair at tt_3v3_27 and rewrites `benches/trim.inc` |
| `make trim-corners` | the aux code four steps either side of the held code at every corner and crossing |
| `make crossings` | the whole circuit, the model bench and the bias and buffer benches at the six range crossings |
| `make memory` | the settling bench and the two-tone at 80 and 20 MHz spacing at tt_3v3_27, ss_3v0_m20 and ff_3v6_m20 |
| `make package` | the whole circuit bonded: tone, two-tone and compression at tt_3v3_27, ss_3v0_85 and ff_3v6_m20, the 100 mV vdd_pa step at ff_3v6_m20 and ss_3v0_m20, and the bonded sp bench at the six crossings |
| `make stress` | device currents and voltages near compression, on the schematic core |
| `make bias-mismatch` | the bias block's 30 fixed-seed mismatch samples |
| `make model CORNER=...` | a fresh identification of the behavioural model at that corner, with its coefficients and IMD3 |
| `make evm CORNER=...` | the same identification, then the 64-QAM OFDM EVM through the model |
| `make mismatch-corners` | the model's mismatch samples at ss_3v0_m20 and ff_3v6_m20, which CI leaves out |
| `make datasheet` | the datasheet curves in `doc/` from the last `make signoff` in this tree; without one it stops and names `make signoff` |
| `make linearity` | IMD3 against output power per tone from -15 to 10 dBm, trimmed and with one bias, the -30 dBc points by bisection, and the one-bias stage at 1 dBm per tone against its current, at tt_3v3_27 |
| `make datasheet-linearity` | the IMD3 against output power curve in `doc/` from the last `make linearity` |

Every target of this section but `make check` (which `.ci/run` calls, section 1), `make
package` (added later and run at cdc8d57, section 1) and the two linearity targets (added
later and recorded in `doc/linearity.rst`) was run on a
fresh clone of commit c28144c on 2026-12-21, one after another in the order of this section,
starting with `make bench` on an empty `build/`: the bench
built the venv and both layouts first, `make trim` kept codes 8 and 10, `make datasheet`
stopped with the name of `make signoff` before a sign-off run and wrote the six curves after
one, and `make signoff` ended SIGNOFF PASS for all three configurations. `make
mismatch-corners` exited non-zero there, because eight of its 60 samples did not settle
within the 8 ns steps of that commit's short sweep (mismatch_settling, 0.040 % worst). Its
command passed at 2e6b7eb, which has 10 ns short-sweep steps (section 1); the other targets
were not repeated at 2e6b7eb.

On the stage with the 384 um aux section, `make trim` ran at 4c5140e and kept codes 7 and 12,
and `make signoff`, `make crossings`, `make trim-corners`, `make package`, `make
mismatch-corners`, `make linearity`, `make datasheet` and `make datasheet-linearity` ran on a
fresh clone of 2f150e0 on 2026-12-21, the first six side by side. `make crossings` exited
with status 2, because `signoff sim` judges the tt_3v3_27 row pq_budget at the crossings too
(`doc/crossings.rst`), and the supply-step bench of `make package` ran out of time under
that load and passed when run again alone. `make memory`, `make stress`, `make
bias-mismatch`, `make model` and `make evm` were not run on this stage.

The behavioural model is a memoryless complex-baseband model: an input block from the source
wave to each gate, one odd AM-AM and AM-PM polynomial for each section, and the small-signal
transimpedance from the CS drain node to rf_out. It is identified from stepped-amplitude
2.44 GHz sweeps of the whole circuit at one corner, with the sections split by a second sweep
that turns the aux section off, and it predicts two-tone IMD3 at 1 dBm per tone and the EVM of
a seeded 20 MHz 64-QAM OFDM record at 0 dBm average output. In CI the `model` bench compares
it with the transistors' two-tone at every corner, and the `mismatch` bench identifies each
fixed-seed sample's own model from one short sweep of its own circuit.

The model bench's sweep has eight even steps up to 1.5 times the two-tone envelope peak,
placed from the corner's small-signal gain, and further steps at the same spacing up to 25 %
above the OFDM record's peak. Every step lasts 8 ns and is read at the first pair of 4-period
windows, 2 ns or more after the step, whose output phasors agree within 0.02 %. The change at
that pair is the step's settling, and the worst step's settling is printed and held by the
own rows model_settling and mismatch_settling. A step that never settles is read at its end,
so its figure fails the row and the other figures are still printed. The polynomial order
(3 to 9) is the one with the least error on every third step, held back from trial fits, and
the model is then fitted on every step at that order. A sweep of fewer than eight steps,
such as the mismatch samples' seven (six steps to 1.2 times the envelope peak), keeps the
seventh order. With the 384 um aux section the stage's IMD3 lies near -52 dBc at
ss_3v0_m20, where the earlier fifth-order fit on four steps read 2.3 dB optimistic.

## 3 Tools

The project needs the sign-off command `signoff`, ngspice 45, Magic and netgen, the SKY130 PDK
under `$PDK_ROOT`, and Python 3.11 with numpy, scipy, scikit-rf and matplotlib (`requirements.txt`). The
layout pictures are drawn with the KLayout module of the interpreter named by `$PYTHON_EXE`. Only a last line of
SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every failing item is on
the pending list. ngspice raw files are read by the project's own reader (`ustpa/raw.py`),
because the maintained reader that was tried (spicelib 1.6.4) failed to give the axis of
ngspice's binary transient and ac files.

| command | prints |
|---|---|
| `python -m ustpa.twotone out.raw --tones 2.40e9 2.48e9` | power per tone, lower and upper IMD3 |
| `python -m ustpa.mu sp.s2p` | least mu from 0.1 to 10 GHz |
| `python -m ustpa.supplystep step.raw` | settling and ring-up of the bias nodes and the output after a supply step |
| `python -m ustpa.compression table.txt` | OP1dB and PAE from the eight-step ramp |
| `python -m ustpa.model SWEEP...` | the model's coefficients and its IMD3 at 1 dBm per tone, from sweeps in any order |
| `python -m ustpa.evm model.json` | EVM of the OFDM record through an identified model |
| `python -m ustpa.datasheet RUN DOC` | the datasheet curves from a sign-off run folder |
| `python -m ustpa.datasheet --linearity RUN DOC` | the IMD3 against output power curve from the run folder of `make linearity` |

## 4 Contents

| folder | holds |
|---|---|
| `netlist/` | one SPICE subcircuit a block, the bias and RF levels, and `ustpa_top.spice` |
| `benches/` | ngspice decks, the bare and bonded harnesses (`harness.inc`, `package.inc`), the shared bench bodies (`*.inc`), the crossing corners and the generated `trim.inc` |
| `ustpa/` | the Python measurements, the behavioural model, and the model and linearity benches |
| `tests/` | pytest cases (`cases/`) and planted faults (`faults/`) |
| `layout/` | Magic Tcl layout scripts and the layout picture script |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review table, crossings, settling and linearity records, layout pictures and design failure notes |
