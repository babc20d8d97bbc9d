#------------------------------------------------------------------------------
# test_supplystep.py  supply-step recovery on synthetic records
#------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from commands import assert_fails, run_module
from ustpa import MeasureError, raw, supplystep

FREQUENCY = 2.44e9
STEP_AT = 20e-9
RISE = 1e-9
SPAN = 170e-9
TIME = np.linspace(0.0, SPAN, int(round(SPAN / 10e-12)) + 1)
AFTER = np.clip(TIME - STEP_AT, 0.0, None)
STEPPED = TIME > STEP_AT

LEVELS = {
    "vdd_chip": 3.0,
    "v(xdut.casg)": 1.9,
    "v(xdut.vb_main)": 0.8,
    "v(xdut.vb_aux)": 0.45,
    "v(xdut.vb_drv)": 0.7,
    "v(rf_out)": 0.0,
}


def ring(amplitude_mv, tau, frequency=100e6, shift_mv=0.0):
    """Shift and a damped (tau > 0) or growing (tau < 0) sine from the step on, in volts."""
    swing = amplitude_mv * np.exp(-AFTER / tau) * np.sin(2 * np.pi * frequency * AFTER)
    return 1e-3 * np.where(STEPPED, shift_mv + swing, 0.0)


def supply(step=0.1):
    return 3.0 + step * np.clip((TIME - STEP_AT) / RISE, 0.0, 1.0)


def columns(responses=None, step=0.1, tone=None, drop=()):
    """Board supply and every node at its level, plus the given responses."""
    board = supply(step)
    table = {"v(vdd_pa)": board}
    for node, level in LEVELS.items():
        table[node] = level + np.zeros_like(TIME)
    table["vdd_chip"] = board + 0.0
    for node, response in (responses or {}).items():
        table[node] = table[node] + response
    if tone is not None:
        table["v(rf_out)"] = table["v(rf_out)"] + tone * np.sin(2 * np.pi * FREQUENCY * TIME)
    return {node: values for node, values in table.items() if node not in drop}


def write(path, *plots):
    """One raw file holding each plot in turn, as ngspice appends them."""
    content = b""
    for number, table in enumerate(plots):
        part = path.with_suffix(f".{number}")
        raw.write(part, ["time", *table], np.column_stack([TIME, *table.values()]))
        content += part.read_bytes()
    path.write_bytes(content)
    return path


def tone_amplitude(start=0.35, final=0.355, tau=3e-9):
    """Output amplitude that moves from start to final exponentially after the step."""
    return np.where(STEPPED, final - (final - start) * np.exp(-AFTER / tau), start)


def record(path, quiescent=None, tone=None, step=0.1):
    return write(path, columns(quiescent, step), columns(tone, step, tone=tone_amplitude()))


def last_outside(amplitude_mv, tau, frequency=100e6, band_mv=2.0):
    """Time after the step of the last sample of a damped sine outside the band."""
    after = np.linspace(0.0, 150e-9, 1500001)
    swing = amplitude_mv * np.exp(-after / tau) * np.sin(2 * np.pi * frequency * after)
    return after[np.flatnonzero(np.abs(swing) > band_mv)[-1]]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_damped_ring_known_answer(tmp_path):
    figures = supplystep.measure(record(
        tmp_path / "a.raw", quiescent={"v(xdut.vb_main)": ring(20.0, 15e-9, shift_mv=3.0)}))
    peak = 20.0 * max(math.exp(-t / 15e-9) * math.sin(2 * math.pi * 100e6 * t)
                      for t in np.linspace(1e-9, 10e-9, 9001))
    assert figures["quiescent_vb_main_peak_mv"] == pytest.approx(peak, rel=0.02)
    assert figures["quiescent_vb_main_shift_mv"] == pytest.approx(3.0, abs=0.05)
    assert figures["quiescent_vb_main_settle_ns"] == pytest.approx(
        1e9 * last_outside(20.0, 15e-9), abs=0.6)
    assert figures["quiescent_vb_main_ring_ratio"] < 0.05


def test_negative_ring_gives_negative_peak(tmp_path):
    figures = supplystep.measure(record(
        tmp_path / "a.raw", quiescent={"v(xdut.casg)": ring(-20.0, 15e-9)}))
    assert figures["quiescent_casg_peak_mv"] < -16.0
    assert figures["quiescent_vb_main_peak_mv"] == pytest.approx(0.0, abs=1e-6)


def test_quiet_node_settles_at_once(tmp_path):
    figures = supplystep.measure(record(tmp_path / "a.raw"))
    assert figures["quiescent_vb_drv_settle_ns"] == 0.0
    assert figures["quiescent_vb_drv_ring_ratio"] < 1e-3
    # the on-chip supply follows the 1 ns ramp exactly
    assert figures["quiescent_vdd_chip_shift_mv"] == pytest.approx(100.0, rel=1e-3)
    assert 0.8 <= figures["quiescent_vdd_chip_settle_ns"] <= 1.3


def test_growing_ring_rings_up(tmp_path):
    figures = supplystep.measure(record(
        tmp_path / "a.raw", tone={"v(xdut.vb_aux)": ring(0.5, -40e-9, frequency=150e6)}))
    # the final value is itself read on the swing, so the ratio is below e ** (75 / 40)
    assert figures["tone_vb_aux_ring_ratio"] > 2.0
    assert figures["ring_ratio"] == figures["tone_vb_aux_ring_ratio"]
    # never back in the band, so settled only at the record's end
    assert figures["tone_vb_aux_settle_ns"] == pytest.approx(150.0, abs=0.5)
    assert figures["settle_ns"] == figures["tone_vb_aux_settle_ns"]
    assert figures["quiescent_vb_aux_ring_ratio"] < 1e-3


def test_slow_drift_is_not_settled(tmp_path):
    # 0.12 mV/ns keeps the last 10 ns in the band around their own mean
    drift = 1e-3 * np.where(STEPPED, -0.12e9 * AFTER, 0.0)
    figures = supplystep.measure(record(tmp_path / "a.raw", quiescent={"v(xdut.vb_drv)": drift}))
    assert figures["quiescent_vb_drv_settle_ns"] == pytest.approx(150.0, abs=0.5)


@pytest.mark.parametrize("slow", ["v(xdut.vb_main)", "v(xdut.vb_aux)"])
def test_worst_node_is_picked_in_both_orders(tmp_path, slow):
    fast = "v(xdut.vb_aux)" if slow == "v(xdut.vb_main)" else "v(xdut.vb_main)"
    responses = {slow: ring(20.0, 20e-9), fast: ring(20.0, 5e-9)}
    figures = supplystep.measure(record(tmp_path / "a.raw", tone=responses))
    slow_name = slow[len("v(xdut."):-1]
    fast_name = fast[len("v(xdut."):-1]
    assert figures[f"tone_{slow_name}_settle_ns"] == pytest.approx(
        1e9 * last_outside(20.0, 20e-9), abs=0.6)
    assert figures[f"tone_{fast_name}_settle_ns"] == pytest.approx(
        1e9 * last_outside(20.0, 5e-9), abs=0.6)
    assert figures["settle_ns"] == figures[f"tone_{slow_name}_settle_ns"]


def test_band_follows_the_step(tmp_path):
    # a 50 mV step gives a 1 mV band, so the same ring settles later
    path = record(tmp_path / "a.raw", quiescent={"v(xdut.vb_main)": ring(20.0, 15e-9)}, step=0.05)
    figures = supplystep.measure(path)
    assert figures["quiescent_vb_main_settle_ns"] == pytest.approx(
        1e9 * last_outside(20.0, 15e-9, band_mv=1.0), abs=0.6)


# ------------------------------------------------------------------------------
# Output phasor
# ------------------------------------------------------------------------------

WINDOW = 10 / FREQUENCY


def test_output_amplitude_settling(tmp_path):
    figures = supplystep.measure(record(tmp_path / "a.raw"))
    assert figures["tone_output_shift_pct"] == pytest.approx(100 * 0.005 / 0.35, rel=1e-3)

    # 10-period means of a 1.41 % shortfall that decays with 3 ns
    error = 0.005 / 0.355
    mean = 3e-9 / WINDOW * (1.0 - math.exp(-WINDOW / 3e-9))
    settle = 3e-9 * math.log(100.0 * error * mean / 0.02) + WINDOW
    assert figures["tone_output_settle_ns"] == pytest.approx(1e9 * settle, abs=0.5)
    assert figures["quiescent_output_mv"] < 1e-6


# ------------------------------------------------------------------------------
# Records that cannot be read
# ------------------------------------------------------------------------------

def test_command_prints_figures(tmp_path):
    result = run_module("ustpa.supplystep", record(tmp_path / "a.raw"))
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names[:2] == ["settle_ns", "ring_ratio"]
    assert "tone_vb_drv_settle_ns" in names
    assert "tone_output_settle_ns" in names


def test_missing_node_fails(tmp_path):
    path = write(tmp_path / "a.raw", columns(), columns(tone=tone_amplitude(),
                                                        drop=["v(xdut.vb_drv)"]))
    assert_fails(run_module("ustpa.supplystep", path), "vb_drv", "tone plot")


def test_record_without_step_fails(tmp_path):
    path = write(tmp_path / "a.raw", columns(step=0.0), columns(step=0.0, tone=tone_amplitude()))
    assert_fails(run_module("ustpa.supplystep", path), "no step")


def test_missing_tone_plot_fails(tmp_path):
    path = write(tmp_path / "a.raw", columns())
    assert_fails(run_module("ustpa.supplystep", path), "1 transient plots")
    result = run_module("ustpa.supplystep", path, "--quiescent-only")
    assert result.returncode == 0, result.stderr


def test_plots_in_the_wrong_order_fail(tmp_path):
    path = write(tmp_path / "a.raw", columns(tone=tone_amplitude()), columns())
    with pytest.raises(MeasureError, match="no output"):
        supplystep.measure(path)


def test_truncated_file_fails(tmp_path):
    path = record(tmp_path / "a.raw")
    content = path.read_bytes()
    path.write_bytes(content[: len(content) * 3 // 4])
    assert_fails(run_module("ustpa.supplystep", path), "truncated")


def test_record_cut_after_the_step_fails(tmp_path):
    cut = TIME <= STEP_AT + 10e-9
    tables = [columns(), columns(tone=tone_amplitude())]
    content = b""
    for number, table in enumerate(tables):
        part = tmp_path / f"cut.{number}"
        raw.write(part, ["time", *table], np.column_stack([TIME, *table.values()])[cut])
        content += part.read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(content)
    assert_fails(run_module("ustpa.supplystep", path), "too short")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(b"supply step\n\x00\x01\x02")
    assert_fails(run_module("ustpa.supplystep", path), "not an ngspice raw file")
