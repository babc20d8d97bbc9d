#------------------------------------------------------------------------------
# test_linearity.py  linearity bench on a synthetic amplifier
#------------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest

from commands import assert_fails, run_module
from ustpa import MeasureError, datasheet, linearity

GAIN = 22.0
SATURATION = 14.0
INTERCEPT = 14.0


def output(pin, gain=GAIN, saturation=SATURATION):
    """Smoothly saturating output power (dBm) of a tone at pin (dBm)."""
    linear = pin + gain
    return linear - 10 * math.log10(1 + 10 ** ((linear - saturation) / 10))


def amplifier(gain_lo=GAIN, gain_hi=GAIN - 0.3, saturation=SATURATION, intercept=INTERCEPT,
              calls=None):
    """run(pins, folder) of a stage whose IMD3 rises 2 dB per dB to intercept."""
    def run(pins, folder):
        if calls is not None:
            calls.append((pins, folder))
        pout_lo = output(pins[0], gain_lo, saturation)
        pout_hi = output(pins[1], gain_hi, saturation)
        imd3_lo = -2 * (intercept - pout_lo)
        imd3_hi = -2 * (intercept - pout_hi) + 0.2
        return {"pout_lo_dbm": pout_lo, "pout_hi_dbm": pout_hi,
                "imd3_lo_dbc": imd3_lo, "imd3_hi_dbc": imd3_hi,
                "imd3_dbc": max(imd3_lo, imd3_hi)}
    return run


def point(pout, imd3, pin=None):
    pin = pout - GAIN if pin is None else pin
    return linearity.Point(pout, pout, pout, pout, imd3, imd3, imd3, pin, pin, True, 1, "x")


#==============================================================================
# Level loop
#==============================================================================
def test_first_correction_assumes_unit_slope():
    pins = linearity.next_pins([((-20.0, -20.5), (0.7, 0.4))], 1.0)
    assert pins == pytest.approx((-19.7, -19.9))


def test_later_corrections_follow_the_secant():
    history = [((-12.0, -12.0), (9.0, 9.0)), ((-11.0, -11.0), (9.5, 9.5))]
    pins = linearity.next_pins(history, 10.0)
    assert pins == pytest.approx((-10.0, -10.0))


def test_correction_in_saturation_is_held():
    history = [((-5.0, -5.0), (13.0, 13.0)), ((-4.0, -4.0), (13.01, 13.01))]
    pins = linearity.next_pins(history, 20.0)
    assert pins == pytest.approx((-4.0 + linearity.MOST_STEP, -4.0 + linearity.MOST_STEP))


@pytest.mark.parametrize("target", [-15.0, 1.0, 8.0, 10.0])
def test_level_is_reached_in_compression(target):
    calls = []
    reached = linearity.reach(amplifier(calls=calls), target, (target - GAIN, target - GAIN),
                              linearity.TOLERANCE, "level")
    assert reached.reached
    assert abs(reached.pout_lo_dbm - target) <= linearity.TOLERANCE
    assert abs(reached.pout_hi_dbm - target) <= linearity.TOLERANCE
    assert reached.records == len(calls) <= linearity.RECORDS
    assert [folder for _, folder in calls] == [f"level/record_{count}"
                                              for count in range(1, len(calls) + 1)]
    assert reached.imd3_dbc == pytest.approx(-2 * (INTERCEPT - reached.pout_hi_dbm) + 0.2)


def test_unreachable_level_is_kept_and_marked():
    calls = []
    point_ = linearity.reach(amplifier(saturation=8.0, calls=calls), 12.0, (-10.0, -10.0),
                             linearity.TOLERANCE, "level")
    assert not point_.reached
    assert point_.records == linearity.RECORDS == len(calls)
    assert point_.pout_dbm < 9.0
    assert point_.target_dbm == 12.0


def test_start_from_gain_or_from_a_point():
    assert linearity.start_pins(1.0, (22.0, 21.5)) == (-21.0, -20.5)
    known = linearity.Point(5.0, 5.0, 5.0, 4.8, -35, -35, -35, -16.0, -16.5, True, 2, "x")
    assert linearity.start_pins(6.0, known) == pytest.approx((-15.0, -15.3))


#==============================================================================
# Bisection
#==============================================================================
def test_bracket_takes_the_first_crossing():
    points = [point(9.0, -28.0), point(1.0, -40.0), point(7.0, -31.0), point(8.0, -29.5),
              point(10.0, -31.0), point(11.0, -27.0)]
    below, above = linearity.bracket(points)
    assert (below.pout_dbm, above.pout_dbm) == (7.0, 8.0)


def test_no_bracket_gives_none():
    assert linearity.bracket([point(1.0, -40.0), point(5.0, -33.0)]) is None
    assert linearity.bracket([point(1.0, -25.0), point(5.0, -20.0)]) is None


def test_crossing_is_linear_in_db():
    assert linearity.crossing(point(7.0, -32.0), point(8.0, -28.0)) == pytest.approx(7.5)


def test_bisection_narrows_to_the_bracket():
    run = amplifier()
    points = [linearity.reach(run, level, (level - GAIN, level - GAIN), linearity.TOLERANCE,
                              f"level_{level}") for level in linearity.LEVELS]
    below, above = linearity.bracket(points)
    below, above, steps = linearity.bisect(run, below, above, "bisection")
    assert above.pout_dbm - below.pout_dbm <= linearity.BRACKET
    assert below.imd3_dbc < -30.0 <= above.imd3_dbc
    assert 1 <= len(steps) <= linearity.BISECTIONS
    assert all(step.folder.startswith("bisection/step_") for step in steps)

    # the worse product is the upper one, 0.2 dB above the lower
    exact = INTERCEPT - 30.2 / 2
    assert linearity.crossing(below, above) == pytest.approx(exact, abs=0.02)


def test_bisection_step_outside_its_bracket_fails():
    def stuck(pins, folder):
        return {"pout_lo_dbm": 3.0, "pout_hi_dbm": 3.0, "imd3_lo_dbc": -35.0,
                "imd3_hi_dbc": -35.0, "imd3_dbc": -35.0}
    with pytest.raises(MeasureError, match="outside its bracket"):
        linearity.bisect(stuck, point(7.0, -32.0), point(8.0, -28.0), "bisection")


def test_missing_crossing_fails_after_the_results():
    summary = {"imd3_limit_dbc": -30.0, "trimmed": {"crossing": {"pout_dbm": 9.1}},
               "reference": {"crossing": None}}
    with pytest.raises(MeasureError, match="reference stage"):
        linearity.check(summary)


#==============================================================================
# Ladder and bias sweep
#==============================================================================
def ladder_log(codes=range(16)):
    return "".join(f"code {code}: stage_ma = {4.7 + 0.75 * code:g}, "
                   f"vb_main_v = {0.758 + 0.0077 * code:g}\n" for code in codes)


def test_ladder_is_read():
    currents, biases = linearity.read_ladder("noise\n" + ladder_log() + "done\n")
    assert currents[0] == pytest.approx(4.7)
    assert biases[15] == pytest.approx(0.758 + 0.0077 * 15)


def test_short_ladder_fails():
    with pytest.raises(MeasureError, match="expected 0 to 15"):
        linearity.read_ladder(ladder_log(range(15)))


def test_unparsed_ladder_value_fails():
    text = ladder_log().replace("stage_ma = 4.7,", "stage_ma = 4.7e,")
    with pytest.raises(MeasureError):
        linearity.read_ladder(text)


def test_equal_current_code_is_the_first_nearest():
    assert linearity.equal_current_code([4.0, 5.0, 6.0, 7.0, 8.0], 6.4) == 2
    assert linearity.equal_current_code([4.0, 5.0, 6.0, 5.0], 5.0) == 1


def test_sweep_extends_below_the_ladder():
    biases = np.linspace(0.758, 0.873, 16)
    points = linearity.sweep_points(5, biases)
    step = (0.873 - 0.758) / 15
    assert [code for code, _ in points[:5]] == [15, 10, 5, 2, 0]
    assert all(shift == 0.0 for _, shift in points[:5])
    shifts = [shift for _, shift in points[5:]]
    assert shifts == pytest.approx([-step * below for below in (2, 4, 6)])
    assert len(points) >= 6


def test_sweep_from_code_0_still_has_six_points():
    biases = np.linspace(0.758, 0.873, 16)
    points = linearity.sweep_points(0, biases)
    assert len(points) >= 6
    assert points[:3] == [(15, 0.0), (8, 0.0), (0, 0.0)]
    assert all(code == 0 and shift < 0 for code, shift in points[3:])
    assert np.all(np.diff([shift for _, shift in points[2:]]) < 0)


def test_ladder_that_does_not_rise_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        linearity.sweep_points(5, np.full(16, 0.8))


#==============================================================================
# Logs and trim codes
#==============================================================================
def test_logged_value_is_read_once():
    assert linearity.logged("x\nstage_ma = 7.45\n", "stage_ma") == 7.45
    with pytest.raises(MeasureError, match="0 lines"):
        linearity.logged("gain_lo_db = 22\n", "stage_ma")
    with pytest.raises(MeasureError, match="2 lines"):
        linearity.logged("stage_ma = 1\nstage_ma = 2\n", "stage_ma")
    with pytest.raises(MeasureError, match="not finite"):
        linearity.logged("stage_ma = nan\n", "stage_ma")
    with pytest.raises(MeasureError, match="unreadable"):
        linearity.logged("stage_ma = 7.4.5\n", "stage_ma")


def test_trim_codes_are_read(tmp_path):
    path = tmp_path / "trim.inc"
    path.write_text("* trim\n.param code_main=8 code_aux=10\n")
    assert linearity.trim_codes(path) == (8, 10)
    assert linearity.trim_codes() == linearity.trim_codes(linearity.BENCHES / "trim.inc")


def test_trim_file_without_codes_fails(tmp_path):
    path = tmp_path / "trim.inc"
    path.write_text("* trim\n.param code_main=8\n")
    with pytest.raises(MeasureError, match="code_main"):
        linearity.trim_codes(path)
    with pytest.raises(OSError):
        linearity.trim_codes(tmp_path / "absent.inc")


#==============================================================================
# Decks
#==============================================================================
@pytest.fixture
def signoff_env(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")


def test_reference_deck_puts_both_gates_on_one_bias(signoff_env):
    deck = linearity.record_deck(linearity.Amplifier("reference", 5, -0.0154), (-20.0, -19.5))
    lines = deck.splitlines()
    assert lines[0] == "ustpa linearity two-tone record"
    _, code_aux = linearity.trim_codes()
    assert f".param code_main=5 code_aux={code_aux}" in lines
    assert ".param bias_shift=-0.0154" in lines
    assert "Vshift     r_vbm r_vbm_set dc {bias_shift}" in lines
    rf = next(line for line in lines if line.endswith("ustpa_rf_level"))
    assert rf.split()[3:5] == ["r_vbm", "r_vbm"]
    assert 'set pin_lo = "-20.0000"' in lines and 'set pin_hi = "-19.5000"' in lines
    assert "harness.inc" not in deck and "pins.inc" in deck
    assert ".include /n.spice" in lines and "write record.raw v(rf_out)" in lines


def test_trimmed_deck_uses_the_harness_and_trim_codes(signoff_env):
    deck = linearity.setup_deck(linearity.Amplifier("trimmed"))
    assert "harness.inc" in deck and "trim.inc" in deck
    assert ".save i(l.xdut.xrf.xt2.lp) v(xdut.vb_main)" in deck
    assert "Vshift" not in deck and "ac lin 3" in deck


def test_decks_hold_no_section_width(signoff_env):
    for amplifier in (linearity.Amplifier("trimmed"), linearity.Amplifier("reference", 5)):
        deck = linearity.record_deck(amplifier, (-20.0, -20.0))
        assert "ustpa_pa_core" not in deck.replace("ustpa_pa_core.spice", "")
        assert " w=" not in deck.lower()


def test_ladder_deck_steps_every_code(signoff_env):
    deck = linearity.ladder_deck(linearity.Amplifier("reference"))
    assert "repeat 16" in deck and "alterparam code_main = $code" in deck
    assert "i(l.xr_rf.xt2.lp)" in deck


def test_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert_fails(run_module("ustpa.linearity"), "SIGNOFF_HEADER")


def test_arguments_are_refused():
    assert run_module("ustpa.linearity", "extra").returncode == 2


#==============================================================================
# Report
#==============================================================================
def summary_with(reached=True):
    points = [dict(vars(point(level, -40 + 2 * (level - 1)))) for level in (1.0, 5.0)]
    points[1]["reached"] = reached
    points[1]["records"] = linearity.RECORDS
    crossing = {"pout_dbm": 6.0, "below": points[1], "above": points[1], "steps": []}
    sweep = {"code": 0, "shift_v": -0.0154, "vb_main_v": 0.742, "stage_ma": 3.9,
             **points[0]}
    return {"code_ref": 5, "code_main": 8, "code_aux": 10, "stage_trimmed_ma": 7.45,
            "stage_reference_ma": 7.58, "imd3_limit_dbc": -30.0,
            "trimmed": {"points": points, "crossing": crossing},
            "reference": {"points": points, "crossing": crossing},
            "bias_sweep": [sweep]}


def test_figures_name_every_level():
    values = linearity.figures(summary_with())
    assert values["pout_trim_p01_dbm"] == 1.0
    assert values["imd3_ref_p05_dbc"] == pytest.approx(-32.0)
    assert values["pout_30dbc_trim_dbm"] == 6.0
    assert values["stage_bias1_ma"] == 3.9
    assert values["levels_unreached"] == 0
    assert linearity._name(-15.0) == "m15"


def test_unreached_level_is_reported():
    summary = summary_with(reached=False)
    assert linearity.figures(summary)["levels_unreached"] == 2
    text = linearity.describe(summary)
    assert f"trimmed not reached after {linearity.RECORDS} records" in text
    assert all(line.startswith("# ") for line in text.splitlines())


#==============================================================================
# Datasheet figure
#==============================================================================
def write_results(run):
    path = run / datasheet.LINEARITY_RUN
    path.parent.mkdir(parents=True)
    summary = summary_with(reached=False)
    summary["corner"] = "tt_3v3_27"
    path.write_text(json.dumps(summary))
    return path


def test_linearity_figure_is_drawn(tmp_path):
    write_results(tmp_path / "run")
    result = run_module("ustpa.datasheet", "--linearity", tmp_path / "run", tmp_path / "doc")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "doc" / "datasheet_linearity.png").stat().st_size > 1000
    assert not (tmp_path / "doc" / "datasheet_imd3.png").exists()


def test_linearity_figure_reads_unreached_levels(tmp_path):
    results = datasheet.read_linearity(write_results(tmp_path / "run"))
    assert list(results["curves"]["trimmed"]["reached"]) == [True, False]
    assert results["curves"]["reference"]["crossing"] == 6.0


def test_linearity_figure_without_results_fails(tmp_path):
    (tmp_path / "run").mkdir()
    assert_fails(run_module("ustpa.datasheet", "--linearity", tmp_path / "run", tmp_path / "doc"),
                 "no such file")
    assert not (tmp_path / "doc").exists()


def test_linearity_figure_from_a_broken_file_fails(tmp_path):
    path = write_results(tmp_path / "run")
    path.write_text(path.read_text().replace('"points"', '"rows"'))
    assert_fails(run_module("ustpa.datasheet", "--linearity", tmp_path / "run", tmp_path / "doc"),
                 "not a linearity results file")
    path.write_text('{"trimmed": ')
    with pytest.raises(MeasureError, match="not a linearity results file"):
        datasheet.read_linearity(path)


def test_bisection_that_cannot_narrow_fails(monkeypatch):
    monkeypatch.setattr(linearity, "BISECTIONS", 2)
    with pytest.raises(MeasureError, match="after 2 steps"):
        linearity.bisect(amplifier(), point(8.0, -34.0, -13.0), point(10.0, -26.0, -10.5),
                         "bisection")
