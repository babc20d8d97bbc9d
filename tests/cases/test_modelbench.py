#------------------------------------------------------------------------------
# test_modelbench.py  model bench failures
#------------------------------------------------------------------------------

import os

import numpy as np
import pytest

from commands import ROOT, assert_fails, run_module
from ustpa import MeasureError, model, modelbench


def test_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert_fails(run_module("ustpa.modelbench", "mismatch"), "SIGNOFF_HEADER")


def test_unknown_bench_is_refused():
    result = run_module("ustpa.modelbench", "sweep")
    assert result.returncode == 2


def test_deck_shifts_only_when_moved(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    steps = [0.005, 0.04, 0.08, 0.12, 0.16]
    nominal = modelbench.sweep_deck(0.0, steps, 7.0)
    shifted = modelbench.sweep_deck(0.01, steps, 7.0)
    assert "harness.inc" in nominal and "Vshift" not in nominal
    assert "Vshift" in shifted and ".param aux_shift=0.01" in shifted
    assert "0n 0.005 8n 0.005" in nominal and "36n 0.16)" in nominal
    full = modelbench.sweep_deck(0.0, [0.002, 0.011, 0.022, 0.033, 0.044, 0.056, 0.07,
                                       0.085, 0.1], 10.0)
    assert "0n 0.002 8n 0.002" in full and "88n 0.1)" in full


def test_deck_saves_and_writes_the_model_nodes(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    deck = modelbench.sweep_deck(0.0, [0.005, 0.04, 0.08, 0.12, 0.16], 7.0).splitlines()
    saved = next(line for line in deck if line.startswith(".save")).split()[1:]
    written = [line.split()[2:] for line in deck if line.startswith("write sweep.raw")]
    assert set(model.NODES.values()) <= set(saved)
    assert written[0] == [model.NODES["output"]]
    assert written[1] == list(model.NODES.values())
    assert "tran 10p 36n 0 10p" in deck


def test_benches_step_lengths_and_time_step(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    full = modelbench.sweep_deck(0.0, [0.005, 0.01, 0.02, 0.03], modelbench.STEP_NS)
    assert "tran 10p 32n 0 10p" in full.splitlines()
    assert "8n 0.005 8n 0.01 16n 0.01" in full


def test_dense_sweep_fills_the_two_tone_envelope():
    gain = 12.0
    amplitudes = modelbench.full_sweep(gain)
    peak = modelbench.envelope_peak(gain)
    inside = [value for value in amplitudes[1:] if value <= 1.5 * peak * (1 + 1e-4)]
    assert len(inside) >= 8
    assert all(step > 0 for step in np.diff(amplitudes))
    assert amplitudes[-1] > 1.5 * peak


def test_shifted_top_follows_the_product_top():
    top = (ROOT / "netlist" / "ustpa_top.spice").read_text()
    harness = (ROOT / "benches" / "harness.inc").read_text()
    text = modelbench.shifted_top(top, harness, "/pins.inc")
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    bias = next(line for line in lines if line.endswith("ustpa_bias_level"))
    radio = next(line for line in lines if line.endswith("ustpa_rf_level"))
    assert " vb_aux_mirror " in bias and " vb_aux " not in bias
    assert " vb_aux " in radio
    assert "Vshift vb_aux vb_aux_mirror dc {aux_shift}" in lines
    assert any(line.endswith("ustpa_top_shifted aux_shift={aux_shift}") for line in lines)
    assert ".include /pins.inc" in lines
    assert "XCdpa" in text


def test_top_without_bias_level_is_refused():
    top = ".subckt ustpa_top a b\nR1 a b 1k\n.ends ustpa_top\n"
    with pytest.raises(MeasureError, match="ustpa_bias_level"):
        modelbench.shifted_top(top, "Xdut a b ustpa_top\n", "/pins.inc")


def test_failed_simulation_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    deck = "broken deck\nR1 a 0 1k\nV1 a 0 dc 1\n.control\nop\nlet x = v(nowhere)\n.endc\n.end\n"
    with pytest.raises(MeasureError, match="simulation failed"):
        modelbench.simulate("broken", deck, "never.raw")
    assert os.path.isfile(tmp_path / "broken" / "run.log")


def test_short_sweep_follows_the_corner_gain(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    for gain in (10.0, 18.0):
        amplitudes = modelbench.short_sweep(gain)
        top = modelbench.SHORT_REACH * modelbench.envelope_peak(gain)
        assert len(amplitudes) == modelbench.SHORT_STEPS + 1 and amplitudes[0] == modelbench.FIRST_STEP
        assert amplitudes[-1] == pytest.approx(top, rel=1e-4)
        assert all(step > 0 for step in np.diff(amplitudes))
    deck = modelbench.short_deck(0.0, 12.0).splitlines()
    length = modelbench.FIRST_NS + modelbench.SHORT_STEPS * modelbench.SHORT_STEP_NS
    assert f"tran 10p {length:g}n 0 10p" in deck
