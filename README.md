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
 rf_in 50 ohm                                                          vdd_pa
   |                                                                     |
 [ustpa_driver]--[T1]--+--4 pF--> g_main --+                          [T2]--> rf_out 50 ohm
  res-feedback CS  2.5:6 nH |               |  [ustpa_pa_core]    2.9:1.6 nH, 1.7 pF tuning
  nfet_01v8 96 um        +--4 pF--> g_aux ---+  main 320 um + aux 128 um (nfet_01v8, L 0.15)
  feed 100 ohm                ^        ^        under one CG (nfet_g5v0d10v5, 2000 um, L 0.5)
                          5 kohm   5 kohm                ^ casg
 iref -->[ustpa_bias] vb_main, vb_aux, vb_drv, ib_cas --> [ustpa_casbuf] native follower, 88 pF
          code_m[3:0], code_a[3:0]
```

The transformers are lumped models (k 0.75, Q 12 at 2.44 GHz) outside the drawn core.

## 1 Results

The table below comes from the last whole `signoff run signoff/ustpa.toml` on 2026-12-20. Every
figure is from the schematic (no layout is drawn yet), with the trim codes of `benches/trim.inc`
(main 10, aux 11) held at every corner. That run ends SIGNOFF OPEN: every failing item is on
the pending list.

| row | limit | tt_3v3_27 | ss_3v0_m20 | ss_3v0_85 | ff_3v6_m20 |
|---|---|---|---|---|---|
| IMD3 at 1 dBm per tone (dBc) | -30 max | -40.4 | -40.3 | -38.7 | -39.7 |
| output power per tone (dBm) | 1.0 to 1.1 | 1.04 | 1.04 | 1.03 | 1.04 |
| S21 at 2.44 GHz (dB) | 13 min | 24.9 | 25.7 | 23.5 | 27.1 |
| OP1dB (dBm) | 11 min | 12.8 | 12.7 | 11.4 | 12.9 |
| PAE at OP1dB (%) | 18 min | 25.4 | 27.5 | 21.9 | 22.8 |
| S11, 2.40 to 2.4835 GHz (dB) | -9 max | -20.0 | -14.4 | -12.3 | -14.8 |
| mu, 0.1 to 10 GHz | above 1 | 1.019 | 1.014 | 1.014 | 1.025 |
| quiescent power (mW) | 70 max | 50.8 | | | |
| transient gain, -20 dBm tone (dB) | 13 min | 24.7 | 25.4 | 23.3 | 26.8 |
| MGTR improvement over one bias (dB, stretch) | 6 min | 2.2 | | | |
| vb_aux sigma over 30 seeds (V, own row) | 0.005 max | 0.0034 | | | |

The mismatch IMD3 row, the model agreement row and the EVM row are not measured yet, because the
model is not built. Every binding row must finally hold on the extracted core, and the layouts are
not drawn yet. These items and every other open item stand in `signoff/pending`.

## 2 Use

Run one bench at one corner (the main bench at typical here):

    make bench BENCH=twotone CORNER=tt_3v3_27

Run the tests and the whole sign-off, as CI does:

    make check

`make trim` chooses the code pair at tt_3v3_27 and rewrites `benches/trim.inc`. `make
bias-mismatch` runs the bias block's 30 fixed-seed mismatch samples. The targets `layout`,
`extract`, `model`, `evm`, `datasheet`, `crossings` and `trim-corners` are not built yet and stop
with an error.

## 3 Tools

The project needs the sign-off command `signoff`, ngspice 45, the SKY130 PDK under `$PDK_ROOT`,
and Python 3.11 with numpy, scipy and scikit-rf (`requirements.txt`). Only a last line of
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
| `netlist/` | one SPICE subcircuit a block, and `ustpa_top.spice` |
| `benches/` | ngspice decks, the common harness and the generated `trim.inc` |
| `ustpa/` | the Python measurements |
| `tests/` | pytest cases (`cases/`) and planted faults (`faults/`) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review table and design failure notes |
