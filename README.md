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
   ustpa_casbuf   native follower, 88 pF (drawn)                             |
                                                                             v
 [ustpa_rf_level]                                     +-- 4 pF --> g_main --+
 rf_in --> [ustpa_driver] --> [T1 2.5:5.2 nH] --------+                     |
 50 ohm     res-feedback CS                           +-- 4 pF --> g_aux ---+
            nfet_01v8 96 um                           (5 kohm feeds from vb_main, vb_aux)
                                                                            |
   rf_out <-- [T2 2.7:1.6 nH, 1.7 pF] <-- d -- [ustpa_pa_core] main 320 um + aux 128 um
   50 ohm       primary on vdd_pa                  under one CG (2000 um, L 0.5), drawn
```

The transformers are lumped models (k 0.75, Q 12 at 2.44 GHz) outside the drawn core. The bias
level holds the bias block and the cascode buffer; the RF level holds the driver, both
transformers, the gate feeds and the power stage. The reference two-tone bench instantiates
the same RF level with both gate feeds on one bias.

## 1 Results

The table below comes from the whole `make signoff` run on 2026-12-20, with the trim codes of
`benches/trim.inc` (main 8, aux 10) held at every corner. The power stage and the cascode
buffer are simulated from their extracted netlists (Magic, capacitance only), and the driver,
bias block and transformers from their schematics. signoff labels these figures "schematic"
because part of the circuit is still schematic. The run of `signoff/ustpa.toml` ends SIGNOFF
OPEN, because the two model rows are not built yet and stand on the pending list. Every other
binding row is met on the extracted core at the four corners.

| row | limit | tt_3v3_27 | ss_3v0_m20 | ss_3v0_85 | ff_3v6_m20 |
|---|---|---|---|---|---|
| IMD3 at 1 dBm per tone (dBc) | -30 max | -41.7 | -40.2 | -39.6 | -40.5 |
| output power per tone (dBm) | 1.0 to 1.1 | 1.04 | 1.04 | 1.04 | 1.04 |
| S21 at 2.44 GHz (dB) | 13 min | 22.5 | 23.1 | 20.7 | 25.1 |
| OP1dB (dBm) | 11 min | 15.1 | 14.1 | 13.5 | 15.9 |
| PAE at OP1dB (%) | 18 min | 38.1 | 36.0 | 32.3 | 39.2 |
| S11, 2.40 to 2.4835 GHz (dB) | -9 max | -21.2 | -15.0 | -12.8 | -14.1 |
| mu, 0.1 to 10 GHz | above 1 | 1.012 | 1.009 | 1.009 | 1.016 |
| quiescent power (mW) | 70 max | 36.4 | | | |
| transient gain, -20 dBm tone (dB) | 13 min | 22.5 | 22.9 | 20.7 | 24.9 |
| MGTR improvement over one bias (dB, stretch) | 6 min | 2.15 | | | |
| vb_aux sigma over 30 seeds (V, own row, schematic) | 0.005 max | 0.0034 | | | |

The mismatch IMD3 row, the model agreement row and the EVM row are not measured yet, because
the model is not built. The MGTR stretch row stays short after three recorded attempts (see the
design review). These and every other open item stand in `signoff/pending`.

The drawn blocks pass their own configurations (SIGNOFF PASS in the same run): zero DRC errors
and an LVS match for each, and one row on each block's extracted netlist.

| block | area (um2) | extracted wiring (fF) | own row | limit | worst (corner) |
|---|---|---|---|---|---|
| `ustpa_pa_core` | 5064 | 745 | stage transconductance, gates held at the tt levels (mS) | 37 min | 43.0 (ss_3v0_m20) |
| `ustpa_casbuf` | 59358 | 4703 | casg impedance at 80 MHz (ohm) | 30 max | 23.7 (ff_3v6_m20) |

The six range crossings and the trim over corners are recorded in `doc/crossings.rst`.
The benches' CPU times at tt_3v3_27 on the extracted core (one `signoff sim` each, one core)
are: tone 77 s, twotone 187 s, twotone_ref 447 s, compression 221 s, sp 19 s and
quiescent 40 s. The whole `make signoff` took 11.9 minutes on 8 cores, and `.ci/run` in a
fresh clone with an empty HOME took 13.7 minutes.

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
| `make stress` | device currents and voltages near compression, on the schematic core |
| `make bias-mismatch` | the bias block's 30 fixed-seed mismatch samples |

The targets `model`, `evm` and `datasheet` are not built yet and stop with an error.

## 3 Tools

The project needs the sign-off command `signoff`, ngspice 45, Magic and netgen, the SKY130 PDK
under `$PDK_ROOT`, and Python 3.11 with numpy, scipy and scikit-rf (`requirements.txt`). The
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

## 4 Contents

| folder | holds |
|---|---|
| `netlist/` | one SPICE subcircuit a block, the bias and RF levels, and `ustpa_top.spice` |
| `benches/` | ngspice decks, the common harness, the crossing corners and the generated `trim.inc` |
| `ustpa/` | the Python measurements |
| `tests/` | pytest cases (`cases/`) and planted faults (`faults/`) |
| `layout/` | Magic Tcl layout scripts and the layout picture script |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | design review table, crossings record, layout pictures and design failure notes |
