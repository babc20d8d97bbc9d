#------------------------------------------------------------------------------
# test_twotone.py  tone power and IMD3 on synthetic records
#------------------------------------------------------------------------------

import math
import shutil
import subprocess

import numpy as np
import pytest

from commands import assert_fails, run_module
from ustpa import MeasureError, raw, twotone

F_LO = 2.40e9
F_HI = 2.48e9
LOAD = 50.0


def record(path, amplitude_lo, amplitude_hi, a1, a3, extra_lo=0.0, extra_hi=0.0,
           binary=True, span=25e-9, seed=1, tones=(F_LO, F_HI)):
    """Two tones through y = a1*x + a3*x^3 on a jittered time grid.

    extra_lo and extra_hi add a tone of that amplitude straight onto the lower
    or upper third-order product, so that the two products differ.
    """
    rng = np.random.default_rng(seed)
    steps = 3e-12 * (0.3 + 1.4 * rng.random(int(span / 3e-12) + 100))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < span]
    time = np.append(time, span)

    lower, upper = tones
    drive = amplitude_lo * np.cos(2 * np.pi * lower * time) \
        + amplitude_hi * np.cos(2 * np.pi * upper * time)
    output = a1 * drive + a3 * drive ** 3 \
        + extra_lo * np.cos(2 * np.pi * (2 * lower - upper) * time) \
        + extra_hi * np.cos(2 * np.pi * (2 * upper - lower) * time)
    raw.write(path, ["time", "v(rf_out)", "v(rf_in)"],
              np.column_stack([time, output, drive]), binary=binary)
    return path


def cubic_answer(amplitude_lo, amplitude_hi, a1, a3, extra_lo=0.0, extra_hi=0.0):
    """Analytic amplitudes of the two tones and the two products."""
    tone_lo = a1 * amplitude_lo + a3 * (0.75 * amplitude_lo ** 3 + 1.5 * amplitude_lo * amplitude_hi ** 2)
    tone_hi = a1 * amplitude_hi + a3 * (0.75 * amplitude_hi ** 3 + 1.5 * amplitude_hi * amplitude_lo ** 2)
    product_lo = 0.75 * a3 * amplitude_lo ** 2 * amplitude_hi + extra_lo
    product_hi = 0.75 * a3 * amplitude_lo * amplitude_hi ** 2 + extra_hi
    return tone_lo, tone_hi, product_lo, product_hi


def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * LOAD) / 1e-3)


def dbc(product, tone):
    return 20 * math.log10(abs(product) / abs(tone))


def amplitude_for(power_dbm):
    return math.sqrt(2 * LOAD * 1e-3 * 10 ** (power_dbm / 10))


def run_cli(*arguments):
    return run_module("ustpa.twotone", *arguments)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        figures[name] = float(value)
    return figures


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("binary", [True, False])
def test_cubic_equal_tones(tmp_path, binary):
    amplitude, a1, a3 = 0.3, 10.0, -2.0
    path = record(tmp_path / "cubic.raw", amplitude, amplitude, a1, a3, binary=binary)
    figures = twotone.measure(path, (F_LO, F_HI))

    fundamental = a1 * amplitude + 2.25 * a3 * amplitude ** 3
    product = 0.75 * a3 * amplitude ** 3
    expected_dbc = dbc(product, fundamental)
    assert expected_dbc == pytest.approx(-37.03, abs=0.01)
    for name in ("imd3_lo_dbc", "imd3_hi_dbc", "imd3_dbc"):
        assert figures[name] == pytest.approx(expected_dbc, abs=0.1)
    for name in ("pout_lo_dbm", "pout_hi_dbm", "pout_tone_dbm"):
        assert figures[name] == pytest.approx(dbm(fundamental), abs=0.01)


def test_cli_prints_figures(tmp_path):
    path = record(tmp_path / "cubic.raw", 0.3, 0.3, 10.0, -2.0, binary=False)
    result = run_cli(path, "--tones", F_LO, F_HI)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == ["pout_lo_dbm", "pout_hi_dbm", "pout_tone_dbm",
                             "imd3_lo_dbc", "imd3_hi_dbc", "imd3_dbc"]
    assert figures["imd3_dbc"] == pytest.approx(-37.03, abs=0.1)


def test_two_beats_at_20_mhz_spacing(tmp_path):
    # 2.43 GHz runs 121.5 cycles in one 50 ns beat, so only two beats fall on bins
    tones = (2.43e9, 2.45e9)
    path = record(tmp_path / "narrow.raw", 0.3, 0.3, 10.0, -2.0, span=150e-9, tones=tones,
                  extra_hi=0.002)
    with pytest.raises(MeasureError, match="whole number of cycles"):
        twotone.measure(path, tones)
    figures = twotone.measure(path, tones, beats=2)
    tone_lo, tone_hi, product_lo, product_hi = cubic_answer(0.3, 0.3, 10.0, -2.0, extra_hi=0.002)
    assert figures["imd3_lo_dbc"] == pytest.approx(dbc(product_lo, tone_lo), abs=0.05)
    assert figures["imd3_hi_dbc"] == pytest.approx(dbc(product_hi, tone_hi), abs=0.05)
    assert figures["imd3_dbc"] == pytest.approx(figures["imd3_lo_dbc"], abs=1e-9)


def test_beats_longer_than_the_record_fail(tmp_path):
    path = record(tmp_path / "short.raw", 0.3, 0.3, 10.0, -2.0, span=20e-9)
    assert_fails(run_cli(path, "--tones", F_LO, F_HI, "--beats", 2), "less than 2 beats")


def test_other_node_and_load(tmp_path):
    path = record(tmp_path / "cubic.raw", 0.3, 0.3, 10.0, -2.0)
    figures = twotone.measure(path, (F_LO, F_HI), node="rf_in", load=100.0)
    assert figures["pout_lo_dbm"] == pytest.approx(dbm(0.3) - 10 * math.log10(2), abs=0.01)
    assert figures["imd3_dbc"] < -150


def test_tone_order_does_not_matter(tmp_path):
    path = record(tmp_path / "cubic.raw", 0.25, 0.35, 8.0, -1.5)
    forward = twotone.measure(path, (F_LO, F_HI))
    reverse = twotone.measure(path, (F_HI, F_LO))
    assert forward == reverse


@pytest.mark.parametrize("worse", ["lo", "hi"])
@pytest.mark.parametrize("tones", [(F_LO, F_HI), (F_HI, F_LO)])
def test_worse_product_is_reported(tmp_path, worse, tones):
    amplitude, a1, a3 = 0.3, 10.0, -2.0
    extra = {"extra_lo": -0.04} if worse == "lo" else {"extra_hi": -0.04}
    path = record(tmp_path / "skew.raw", amplitude, amplitude, a1, a3, **extra)
    figures = twotone.measure(path, tones)

    tone_lo, tone_hi, product_lo, product_hi = cubic_answer(amplitude, amplitude, a1, a3, **extra)
    expected_lo = dbc(product_lo, tone_lo)
    expected_hi = dbc(product_hi, tone_hi)
    assert abs(expected_lo - expected_hi) > 5
    assert figures["imd3_lo_dbc"] == pytest.approx(expected_lo, abs=0.1)
    assert figures["imd3_hi_dbc"] == pytest.approx(expected_hi, abs=0.1)
    assert figures["imd3_dbc"] == pytest.approx(max(expected_lo, expected_hi), abs=0.1)
    assert figures["imd3_dbc"] == figures[f"imd3_{worse}_dbc"]


@pytest.mark.parametrize("tones", [(F_LO, F_HI), (F_HI, F_LO)])
def test_each_product_against_its_own_tone(tmp_path, tones):
    amplitude_lo, amplitude_hi, a1, a3 = 0.2, 0.4, 10.0, -2.0
    path = record(tmp_path / "unequal.raw", amplitude_lo, amplitude_hi, a1, a3)
    figures = twotone.measure(path, tones)

    tone_lo, tone_hi, product_lo, product_hi = cubic_answer(amplitude_lo, amplitude_hi, a1, a3)
    assert figures["pout_lo_dbm"] == pytest.approx(dbm(tone_lo), abs=0.01)
    assert figures["pout_hi_dbm"] == pytest.approx(dbm(tone_hi), abs=0.01)
    assert figures["imd3_lo_dbc"] == pytest.approx(dbc(product_lo, tone_lo), abs=0.1)
    assert figures["imd3_hi_dbc"] == pytest.approx(dbc(product_hi, tone_hi), abs=0.1)


@pytest.mark.parametrize("power_lo, power_hi, pick", [
    (1.00, 1.08, "lo"),
    (1.08, 1.00, "hi"),
    (0.90, 0.96, "lo"),
    (1.20, 1.12, "lo"),
])
@pytest.mark.parametrize("tones", [(F_LO, F_HI), (F_HI, F_LO)])
def test_tone_further_from_target(tmp_path, power_lo, power_hi, pick, tones):
    a1, a3 = 1.0, -0.01
    amplitude_lo = amplitude_for(power_lo)
    amplitude_hi = amplitude_for(power_hi)
    path = record(tmp_path / "level.raw", amplitude_lo, amplitude_hi, a1, a3)
    figures = twotone.measure(path, tones)

    tone_lo, tone_hi, product_lo, product_hi = cubic_answer(amplitude_lo, amplitude_hi, a1, a3)
    assert figures["pout_lo_dbm"] == pytest.approx(dbm(tone_lo), abs=0.005)
    assert figures["pout_hi_dbm"] == pytest.approx(dbm(tone_hi), abs=0.005)
    assert figures["pout_tone_dbm"] == figures[f"pout_{pick}_dbm"]
    assert figures["imd3_lo_dbc"] == pytest.approx(dbc(product_lo, tone_lo), abs=0.1)
    assert figures["imd3_hi_dbc"] == pytest.approx(dbc(product_hi, tone_hi), abs=0.1)


def test_target_moves_the_pick(tmp_path):
    path = record(tmp_path / "level.raw", amplitude_for(1.00), amplitude_for(1.08), 1.0, -0.01)
    low_target = twotone.measure(path, (F_LO, F_HI), target=0.9)
    high_target = twotone.measure(path, (F_LO, F_HI), target=1.2)
    assert low_target["pout_tone_dbm"] == low_target["pout_hi_dbm"]
    assert high_target["pout_tone_dbm"] == high_target["pout_lo_dbm"]


def test_only_last_beat_is_used(tmp_path):
    path = tmp_path / "settling.raw"
    record(path, 0.3, 0.3, 10.0, -2.0, span=40e-9)
    [plot] = raw.read(path)
    data = plot.data.copy()
    early = data[:, 0] < 40e-9 - 12.6e-9
    data[early, 1] += 0.5 * np.cos(2 * np.pi * (2 * F_LO - F_HI) * data[early, 0])
    raw.write(path, plot.names, data)
    figures = twotone.measure(path, (F_LO, F_HI))
    assert figures["imd3_dbc"] == pytest.approx(-37.03, abs=0.1)


# ------------------------------------------------------------------------------
# Real ngspice record
# ------------------------------------------------------------------------------

def test_ngspice_two_tone(tmp_path):
    executable = shutil.which("ngspice")
    assert executable, "ngspice is not on PATH"
    deck = """two-tone check
vlo x 0 dc 0 sin(0 0.3 2.40g)
vhi y x dc 0 sin(0 0.3 2.48g)
bout rf_out 0 v = 10*v(y) - 2*v(y)*v(y)*v(y)
rload rf_out 0 50
.options reltol=1e-6
.control
set num_threads=1
tran 5p 30n 0 8p
write twotone.raw v(rf_out)
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run([executable, "-b", "deck.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr

    # ngspice sin() starts at zero phase, which leaves the cubic's products
    # at the same amplitude as with cosines
    figures = twotone.measure(tmp_path / "twotone.raw", (F_HI, F_LO))
    fundamental = 10 * 0.3 - 2 * 2.25 * 0.3 ** 3
    assert figures["imd3_dbc"] == pytest.approx(dbc(-2 * 0.75 * 0.3 ** 3, fundamental), abs=0.1)
    assert figures["pout_tone_dbm"] == pytest.approx(dbm(fundamental), abs=0.02)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_raw_fails(tmp_path, binary):
    path = record(tmp_path / "cubic.raw", 0.3, 0.3, 10.0, -2.0, binary=binary)
    content = path.read_bytes()
    path.write_bytes(content[:len(content) * 2 // 3])
    assert_fails(run_cli(path, "--tones", F_LO, F_HI), "truncated")


def test_garbled_raw_fails(tmp_path):
    path = record(tmp_path / "cubic.raw", 0.3, 0.3, 10.0, -2.0)
    content = path.read_bytes()
    path.write_bytes(content.replace(b"Flags: real", b"Flags: ?\x00\x13"))
    assert_fails(run_cli(path, "--tones", F_LO, F_HI), "real nor complex")


def test_garbled_samples_fail(tmp_path):
    path = record(tmp_path / "cubic.raw", 0.3, 0.3, 10.0, -2.0)
    content = bytearray(path.read_bytes())
    start = content.index(b"Binary:\n") + 8
    content[start + 4000:start + 4800] = bytes(range(200)) * 4
    path.write_bytes(bytes(content))
    assert_fails(run_cli(path, "--tones", F_LO, F_HI), "garbled")


def test_missing_raw_fails(tmp_path):
    assert_fails(run_cli(tmp_path / "absent.raw", "--tones", F_LO, F_HI), "No such file")


def test_short_record_fails(tmp_path):
    path = record(tmp_path / "short.raw", 0.3, 0.3, 10.0, -2.0, span=12e-9)
    assert_fails(run_cli(path, "--tones", F_LO, F_HI), "less than one beat")


def test_missing_node_fails(tmp_path):
    path = record(tmp_path / "cubic.raw", 0.3, 0.3, 10.0, -2.0)
    assert_fails(run_cli(path, "--tones", F_LO, F_HI, "--node", "v(pa_out)"), "pa_out")


def test_off_bin_tones_fail(tmp_path):
    path = record(tmp_path / "cubic.raw", 0.3, 0.3, 10.0, -2.0)
    assert_fails(run_cli(path, "--tones", 2.41e9, 2.48e9), "whole number of cycles")
