#------------------------------------------------------------------------------
# test_compression.py  1 dB compression point and PAE on known ramps
#------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from commands import assert_fails, run_module
from ustpa import compression


# Rapp model in power: Pout = G*Pin / (1 + (G*Pin/Psat)^p)^(1/p)
GAIN_DB = 15.0
PSAT_DBM = 16.0
SMOOTHNESS = 2.0


def rapp_table(path, pin_dbm):
    gain = 10 ** (GAIN_DB / 10)
    psat = 10 ** (PSAT_DBM / 10)
    linear = gain * 10 ** (pin_dbm / 10)
    pout_mw = linear / (1 + (linear / psat) ** SMOOTHNESS) ** (1 / SMOOTHNESS)
    pdc_mw = 30.0 + 4.0 * np.sqrt(pout_mw)
    vds_min = 1.0 - 0.02 * pout_mw
    rows = ["pin_dbm  pout_dbm  pdc_mw  vds_cs_min_v"]
    rows += [f"{a:.6f} {b:.6f} {c:.6f} {d:.6f}"
             for a, b, c, d in zip(pin_dbm, 10 * np.log10(pout_mw), pdc_mw, vds_min)]
    path.write_text("\n".join(rows) + "\n")
    return path


def rapp_answer():
    """Analytic 1 dB point of the Rapp model and the figures there."""
    excess = (10 ** (SMOOTHNESS / 10) - 1) ** (1 / SMOOTHNESS)
    op1db = PSAT_DBM + 10 * math.log10(excess) - 1.0
    pin1db = op1db - GAIN_DB + 1.0
    pout_mw = 10 ** (op1db / 10)
    pdc_mw = 30.0 + 4.0 * math.sqrt(pout_mw)
    pae = 100 * (pout_mw - 10 ** (pin1db / 10)) / pdc_mw
    return op1db, pin1db, pae, 1.0 - 0.02 * pout_mw


def run_cli(*arguments):
    return run_module("ustpa.compression", *arguments)



# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_rapp_eight_steps(tmp_path):
    path = rapp_table(tmp_path / "ramp.txt", np.arange(-12.0, 3.0, 2.0))
    figures = compression.measure(path)
    op1db, pin1db, pae, vds_min = rapp_answer()
    assert op1db == pytest.approx(13.835, abs=0.001)
    assert pae == pytest.approx(46.7, abs=0.1)
    assert figures["op1db_dbm"] == pytest.approx(op1db, abs=0.1)
    assert figures["pin1db_dbm"] == pytest.approx(pin1db, abs=0.1)
    assert figures["pae_pct"] == pytest.approx(pae, rel=0.02)
    assert figures["vds_cs_min_v"] == pytest.approx(vds_min, rel=0.02)


# Gain steps of 20, 20, 19.8, 19.4, 18.6 and 17.6 dB put the 1 dB point halfway
# between the fourth and fifth rows, where every column is the mean of the two.
EXACT = """# pdc_mw pin_dbm pout_dbm id_peak_ma vds_cs_min_v
60   -10   10.0   30   0.70
70    -8   12.0   35   0.60
75    -6   13.8   38   0.55
80    -4   15.4   40   0.50
100   -2   16.6   50   0.30
120    0   17.6   60   0.10
"""


def test_exact_interpolation(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text(EXACT)
    figures = compression.measure(path)
    assert list(figures) == ["op1db_dbm", "pin1db_dbm", "pae_pct", "id_peak_ma", "vds_cs_min_v"]
    assert figures["op1db_dbm"] == pytest.approx(16.0, abs=1e-9)
    assert figures["pin1db_dbm"] == pytest.approx(-3.0, abs=1e-9)
    assert figures["pae_pct"] == pytest.approx(100 * (10 ** 1.6 - 10 ** -0.3) / 90, rel=1e-9)
    assert figures["id_peak_ma"] == pytest.approx(45.0, abs=1e-9)
    assert figures["vds_cs_min_v"] == pytest.approx(0.40, abs=1e-9)


def test_first_crossing_is_taken(tmp_path):
    # gain expands, crosses the 1 dB line, recovers and crosses again
    path = tmp_path / "ramp.txt"
    path.write_text("""pin_dbm pout_dbm pdc_mw
-10  10.0  50
 -5  15.5  50
  0  18.5  50
  5  24.5  50
 10  28.0  50
""")
    figures = compression.measure(path)
    assert figures["pin1db_dbm"] == pytest.approx(-1.25, abs=1e-9)
    assert figures["op1db_dbm"] == pytest.approx(17.75, abs=1e-9)


def test_cli_prints_figures(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text(EXACT)
    result = run_cli(path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "op1db_dbm = 16",
        "pin1db_dbm = -3",
        "pae_pct = 43.6773",
        "id_peak_ma = 45",
        "vds_cs_min_v = 0.4",
    ]


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_uncompressed_ramp_fails(tmp_path):
    path = rapp_table(tmp_path / "ramp.txt", np.arange(-26.0, -10.0, 2.0))
    assert_fails(run_cli(path), "never falls by 1 dB")


def test_two_rows_fail(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text("pin_dbm pout_dbm pdc_mw\n-10 5 50\n0 13 60\n")
    assert_fails(run_cli(path), "at least 3")


def test_unparsable_row_fails(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text(EXACT.replace("15.4", "l5.4"))
    assert_fails(run_cli(path), "line 5")


def test_short_row_fails(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text(EXACT[:-6])
    assert_fails(run_cli(path), "line 7")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text(EXACT.replace("pdc_mw", "pdc_w"))
    assert_fails(run_cli(path), "pdc_mw")


def test_missing_table_fails(tmp_path):
    assert_fails(run_cli(tmp_path / "absent.txt"), "No such file")
