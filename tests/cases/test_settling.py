#------------------------------------------------------------------------------
# test_settling.py  settling after an envelope step on synthetic records
#------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from commands import assert_fails, run_module
from ustpa import MeasureError, raw, settling

FREQUENCY = 2.44e9
STEP_AT = 8e-9


def record(path, tau, error, dip_mv=0.0, dip_tau=20e-9, span=48e-9, seed=3, phase_error=0.0):
    """A 2.44 GHz output whose amplitude after the step approaches its final value exponentially.

    error is the fractional shortfall at the step, and phase_error the phase
    lag there (rad); vb_main dips by dip_mv at the step and recovers with dip_tau.
    """
    rng = np.random.default_rng(seed)
    steps = 2e-12 * (0.5 + rng.random(int(span / 2e-12) + 100))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.append(time[time < span], span)

    after = np.clip(time - STEP_AT, 0.0, None)
    stepped = time > STEP_AT
    envelope = np.where(stepped, 0.08, 0.005)
    decay = np.exp(-after / tau)
    amplitude = np.where(stepped, 0.7 * (1.0 - error * decay), 0.05)
    phase = np.where(stepped, -phase_error * decay, 0.0)
    output = amplitude * np.sin(2 * np.pi * FREQUENCY * time + phase)

    dip = np.where(stepped, -1e-3 * dip_mv * np.exp(-after / dip_tau), 0.0)
    ripple = 1e-3 * np.sin(2 * np.pi * FREQUENCY * time)
    columns = {
        "v(rf_out)": output,
        "v(env)": envelope,
        "v(xdut.vb_main)": 0.80 + dip + 1e-2 * ripple,
        "v(xdut.vb_aux)": 0.45 + np.zeros_like(time),
        "v(xdut.casg)": 1.90 + np.zeros_like(time),
        "v(xdut.xrf.g_main)": 0.80 + 2 * dip + 100 * ripple,
        "v(xdut.xrf.g_aux)": 0.45 + 100 * ripple,
    }
    raw.write(path, ["time", *columns], np.column_stack([time, *columns.values()]))
    return path


WINDOW = 10 / FREQUENCY


def window_mean(tau, first):
    """Mean of exp(-t/tau) over the 10-period window that starts at first."""
    return tau / WINDOW * (math.exp(-first / tau) - math.exp(-(first + WINDOW) / tau))


def expected_settle(tau, error, tolerance_pct=0.02):
    """End of the last 10-period window whose mean error exceeds the band."""
    first = tau * math.log(100.0 * error * window_mean(tau, 0.0) / tolerance_pct)
    return first + WINDOW


def test_settling_time_of_a_known_exponential(tmp_path):
    figures = settling.measure(record(tmp_path / "a.raw", tau=2e-9, error=0.012))
    assert figures["settle_ns"] == pytest.approx(1e9 * expected_settle(2e-9, 0.012), abs=0.5)
    # the first 10-period window that begins 6 ns or more after the step
    first = math.ceil(6e-9 * FREQUENCY) / FREQUENCY
    assert figures["settle_error_pct"] == pytest.approx(1.2 * window_mean(2e-9, first), rel=0.05)


def test_slow_and_fast_settling_in_both_orders(tmp_path):
    slow = settling.measure(record(tmp_path / "slow.raw", tau=4e-9, error=0.012))
    fast = settling.measure(record(tmp_path / "fast.raw", tau=1e-9, error=0.012))
    assert slow["settle_ns"] == pytest.approx(1e9 * expected_settle(4e-9, 0.012), abs=0.5)
    assert fast["settle_ns"] == pytest.approx(1e9 * expected_settle(1e-9, 0.012), abs=0.5)
    assert slow["settle_ns"] > 2 * fast["settle_ns"]
    assert slow["settle_error_pct"] > 10 * fast["settle_error_pct"]


def test_phase_settling_counts(tmp_path):
    figures = settling.measure(record(tmp_path / "phase.raw", tau=2e-9, error=0.0,
                                      phase_error=0.012))
    assert figures["settle_ns"] == pytest.approx(1e9 * expected_settle(2e-9, 0.012), abs=0.5)


def test_bias_excursion_is_signed_and_ripple_free(tmp_path):
    figures = settling.measure(record(tmp_path / "dip.raw", tau=1e-9, error=0.01, dip_mv=0.5))
    # read from the first whole period after the 2 ns ring-up
    centre = (math.ceil(2e-9 * FREQUENCY) + 0.5) / FREQUENCY
    assert figures["vb_main_step_mv"] == pytest.approx(-0.5 * math.exp(-centre / 20e-9), rel=0.02)
    assert figures["g_main_step_mv"] == pytest.approx(-1.0 * math.exp(-centre / 20e-9), rel=0.02)
    assert abs(figures["vb_aux_step_mv"]) < 1e-6
    assert abs(figures["casg_step_mv"]) < 1e-6


def test_record_that_has_not_settled_fails(tmp_path):
    with pytest.raises(MeasureError, match="not settled"):
        settling.measure(record(tmp_path / "slow.raw", tau=30e-9, error=0.012))


def test_small_slow_tail_is_refused(tmp_path):
    # 0.1 % with 55 ns: within the band at the end, but still drifting
    with pytest.raises(MeasureError, match="still drifts"):
        settling.measure(record(tmp_path / "tail.raw", tau=55e-9, error=0.001))


def test_command_prints_figures(tmp_path):
    result = run_module("ustpa.settling", record(tmp_path / "a.raw", tau=2e-9, error=0.012))
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names[:3] == ["settle_error_pct", "settle_ns", "tail_drift_pct"]
    assert "vb_main_step_mv" in names


def test_missing_file_fails(tmp_path):
    assert_fails(run_module("ustpa.settling", tmp_path / "none.raw"), "settling: error")


def test_truncated_file_fails(tmp_path):
    path = record(tmp_path / "a.raw", tau=2e-9, error=0.012)
    content = path.read_bytes()
    path.write_bytes(content[: len(content) // 2])
    assert_fails(run_module("ustpa.settling", path), "truncated")


def test_record_cut_after_the_step_fails(tmp_path):
    path = record(tmp_path / "short.raw", tau=1e-9, error=0.01, span=STEP_AT + 5e-9)
    assert_fails(run_module("ustpa.settling", path), "too few")


def test_envelope_without_step_fails(tmp_path):
    path = tmp_path / "flat.raw"
    time = np.linspace(0.0, 20e-9, 8001)
    raw.write(path, ["time", "v(rf_out)", "v(env)"],
              np.column_stack([time, np.sin(2 * np.pi * FREQUENCY * time), 0.01 + 0 * time]))
    assert_fails(run_module("ustpa.settling", path, "--no-bias"), "no step")
