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
 [ustpa_bias_level]                        vb_main, vb_aux, vb_drv, casg
   ustpa_bias     replica mirrors, trim strings  ----------------------------+
   ustpa_vbuf x2  gate bias buffers, 10 pF each                              |
   ustpa_casbuf   native follower, 88 pF (drawn)                             |
                                                                             v
 [ustpa_rf_level]                    vb_main -- 150 ohm --+-- 10 pF
                                                          | (cold end)
 rf_in --> [ustpa_driver] --> [T1 2.5:5.2 nH] ------------+---------> g_main --+
 50 ohm     res-feedback CS                               +-- 4 pF --> g_aux ---+
            nfet_01v8 96 um                      vb_aux -- 1.15 kohm --^        |
                                                                                |
   rf_out <-- [T2 2.7:1.6 nH, 1.7 pF] <-- d -- [ustpa_pa_core] main 320 um + aux 128 um
   50 ohm       primary on vdd_pa                  under one CG (2000 um, L 0.5), drawn
```

The transformers are lumped models (k 0.75, Q 12 at 2.44 GHz) outside the drawn core. The bias
level holds the bias block, the two gate bias buffers and the cascode buffer; the RF level
holds the driver, both transformers, the gate feeds and the power stage. The main gate takes
its bias through the input transformer's secondary, whose cold end is an RF return fed from
the main buffer, so the main gate's DC path holds no resistor. The aux gate is coupled from the
main gate through 4 pF and fed from the aux buffer. Under drive the sections draw a mean gate
current (in the kit's models), and the buffers (native-pair error amplifier, native follower)
hold both gate biases through the envelope band. The reference two-tone bench instantiates the
same RF level with both gate feeds on one bias.

## 1 Results

The table below comes from the whole `make signoff` run on 2026-12-21, with the trim codes of
`benches/trim.inc` (main 8, aux 10) held at every corner. The power stage and the cascode
buffer are simulated from their extracted netlists (Magic, capacitance only), and the driver,
bias block and transformers from their schematics. signoff labels these figures "schematic"
because part of the circuit is still schematic. Rows marked model come from the behavioural
model, identified on the same circuit at the same corner. The run of `signoff/ustpa.toml` ends
SIGNOFF OPEN: every binding row is met at the four corners except the model's agreement at
ss_3v0_m20 and ff_3v6_m20, which stands on the pending list with its three recorded attempts.

| row | limit | tt_3v3_27 | ss_3v0_m20 | ss_3v0_85 | ff_3v6_m20 |
|---|---|---|---|---|---|
| IMD3 at 1 dBm per tone (dBc) | -30 max | -42.2 | -43.2 | -40.3 | -40.7 |
| output power per tone (dBm) | 1.0 to 1.1 | 1.05 | 1.05 | 1.05 | 1.04 |
| S21 at 2.44 GHz (dB) | 13 min | 22.1 | 22.8 | 20.4 | 24.7 |
| OP1dB (dBm) | 11 min | 15.4 | 14.6 | 13.8 | 16.0 |
| PAE at OP1dB (%) | 18 min | 38.5 | 37.5 | 33.0 | 38.3 |
| S11, 2.40 to 2.4835 GHz (dB) | -9 max | -21.7 | -15.4 | -13.0 | -14.2 |
| mu, 0.1 to 10 GHz | above 1 | 1.013 | 1.010 | 1.010 | 1.019 |
| transient gain, -20 dBm tone (dB) | 13 min | 22.0 | 22.7 | 20.4 | 24.5 |
| model IMD3 at 1 dBm per tone (dBc, model) | | -43.9 | -45.2 | -40.7 | -43.2 |
| model against transistors (dB, model) | 2 max | 1.66 | 2.05 | 0.39 | 2.55 |
| EVM, 64-QAM OFDM at 0 dBm (%, model, stretch) | 7.94 max | 0.72 | 0.62 | 1.02 | 0.75 |
| quiescent power (mW) | 70 max | 36.4 | | | |
| MGTR improvement over one bias (dB, stretch) | 6 min | 2.06 | | | |
| vb_aux sigma over 30 seeds (V, own row, schematic) | 0.005 max | 0.0034 | | | |

The mismatch rows identify one model for each of 30 fixed-seed samples on that sample's own
circuit. The table below gives the worst sample at each corner that was run; tt_3v3_27 and
ss_3v0_85 run in CI, and ss_3v0_m20 and ff_3v6_m20 in `make mismatch-corners` on 2026-12-21.

| corner | limit | worst model IMD3 (dBc) | mean (dBc) | sigma (dB) | row |
|---|---|---|---|---|---|
| tt_3v3_27 | -30 max | -40.2 (sample 8) | -42.8 | 0.73 | imd3_mismatch (locked) |
| ss_3v0_85 | -30 max | -36.9 (sample 8) | -40.0 | 0.87 | imd3_mismatch_ss_hot (own) |
| ss_3v0_m20 | -30 max | -41.2 (sample 8) | -43.7 | 0.95 | make mismatch-corners |
| ff_3v6_m20 | -30 max | -41.4 (sample 14) | -42.9 | 0.93 | make mismatch-corners |

The MGTR stretch row stays short after three recorded attempts (see the design review). The
open items stand in `signoff/pending`. The datasheet is `doc/datasheet.rst`.

The drawn blocks pass their own configurations (SIGNOFF PASS in the same run): zero DRC errors
and an LVS match for each, and one row on each block's extracted netlist.

| block | area (um2) | own row | limit | worst (corner) |
|---|---|---|---|---|
| `ustpa_pa_core` | 5064 | stage transconductance, gates held at the tt levels (mS) | 37 min | 43.5 (ss_3v0_m20) |
| `ustpa_casbuf` | 59358 | casg impedance at 80 MHz (ohm) | 30 max | 23.7 (ff_3v6_m20) |

The six range crossings and the trim over corners are recorded in `doc/crossings.rst`.
The whole `make signoff` took 35 minutes on 8 cores with the model benches in place, and
`.ci/run` in a fresh clone with an empty HOME 34 minutes, against the 30 minutes that CI aims
at. The
model bench takes about 25 CPU minutes at tt_3v3_27 (seven simulations, three at a time) and
about 12 elsewhere, and a mismatch sample about 2.3 CPU minutes. The figures above come from
`make signoff` on 2026-12-21; in a run loaded by `make mismatch-corners` at the same time the
compression benches, the reference two-tone and one tone bench ran out of time, and those
were run again by `signoff sim` for these tables, which led to the larger budgets now set.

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
| `make crossings` | the whole circuit and the bias and buffer benches at the six range crossings |
| `make memory` | the settling bench and the two-tone at 80 and 20 MHz spacing at tt_3v3_27, ss_3v0_m20 and ff_3v6_m20 |
| `make stress` | device currents and voltages near compression, on the schematic core |
| `make bias-mismatch` | the bias block's 30 fixed-seed mismatch samples |
| `make model CORNER=...` | a fresh identification of the behavioural model at that corner, with its coefficients and IMD3 |
| `make evm CORNER=...` | the same identification, then the 64-QAM OFDM EVM through the model |
| `make mismatch-corners` | the model's mismatch samples at ss_3v0_m20 and ff_3v6_m20, which CI leaves out |
| `make datasheet` | the datasheet curves in `doc/` from the last `make signoff` in this tree |

The behavioural model is a memoryless complex-baseband model: an input block from the source
wave to each gate, one odd AM-AM and AM-PM polynomial for each section, and the small-signal
transimpedance from the CS drain node to rf_out. It is identified from stepped-amplitude
2.44 GHz sweeps of the whole circuit at one corner, with the sections split by a second sweep
that turns the aux section off, and it predicts two-tone IMD3 at 1 dBm per tone and the EVM of
a seeded 20 MHz 64-QAM OFDM record at 0 dBm average output. In CI the `model` bench compares
it with the transistors' two-tone at every corner, and the `mismatch` bench identifies each
fixed-seed sample's own model from one short sweep of its own circuit.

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
| `python -m ustpa.compression table.txt` | OP1dB and PAE from the eight-step ramp |
| `python -m ustpa.model SWEEP...` | the model's coefficients and its IMD3 at 1 dBm per tone, from sweeps in any order |
| `python -m ustpa.evm model.json` | EVM of the OFDM record through an identified model |
| `python -m ustpa.datasheet RUN DOC` | the datasheet curves from a sign-off run folder |

## 4 Contents

| folder | holds |
|---|---|
| `netlist/` | one SPICE subcircuit a block, the bias and RF levels, and `ustpa_top.spice` |
| `benches/` | ngspice decks, the common harness, the crossing corners and the generated `trim.inc` |
| `ustpa/` | the Python measurements, the behavioural model and the model benches |
| `tests/` | pytest cases (`cases/`) and planted faults (`faults/`) |
| `layout/` | Magic Tcl layout scripts and the layout picture script |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | design review table, crossings record, layout pictures and design failure notes |
