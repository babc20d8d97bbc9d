#------------------------------------------------------------------------------
# test_mu.py  Edwards-Sinsky mu on known two-ports
#------------------------------------------------------------------------------

import shutil
import subprocess

import numpy as np
import pytest

from commands import assert_fails, run_module
from ustpa import mu


ATTENUATOR_6DB = 10 ** (-6 / 20)

# 6 dB matched attenuator, so mu = 1/|S21|^2 = 3.981
ATTENUATOR = f"""! matched 6 dB attenuator
# Hz S RI R 50
1.0e8   0 0  {ATTENUATOR_6DB} 0  {ATTENUATOR_6DB} 0  0 0
2.44e9  0 0  {ATTENUATOR_6DB} 0  {ATTENUATOR_6DB} 0  0 0
1.0e10  0 0  {ATTENUATOR_6DB} 0  {ATTENUATOR_6DB} 0  0 0
"""

# S11 0.5, S12 0.2, S22 0.2 and S21 of 2, 3, 2.5 give mu of 1.0, 0.7143, 0.8333
UNSTABLE = """! active two-port, potentially unstable near 2 GHz
# GHz S MA R 50
! freq  S11      S21      S12      S22
1.0     0.5 0    2.0 0    0.2 0    0.2 0
2.0     0.5 0    3.0 0    0.2 0    0.2 0
3.0     0.5 0    2.5 0    0.2 0    0.2 0
"""

# S11 = 0.5j makes conj(S11) matter: mu = 0.75/(|0.15 - 0.3j| + 0.6) = 0.801787
ROTATED = """# MHz S DB R 50
2440  -6.020600 90  9.542425 0  -13.979400 0  -13.979400 0
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def run_cli(*arguments):
    return run_module("ustpa.mu", *arguments)



# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_matched_attenuator_is_stable(tmp_path):
    figures = mu.measure(write(tmp_path, "attenuator.s2p", ATTENUATOR))
    assert figures["mu_min"] == pytest.approx(3.981072, rel=1e-6)


def test_unstable_two_port(tmp_path):
    figures = mu.measure(write(tmp_path, "unstable.s2p", UNSTABLE))
    assert figures["mu_min"] == pytest.approx(0.75 / 1.05, rel=1e-6)
    assert figures["mu_min_freq_ghz"] == pytest.approx(2.0)


def test_range_limits(tmp_path):
    path = write(tmp_path, "unstable.s2p", UNSTABLE)
    below = mu.measure(path, fmin=0.5e9, fmax=1.5e9)
    assert below["mu_min"] == pytest.approx(1.0, rel=1e-6)
    assert below["mu_min_freq_ghz"] == pytest.approx(1.0)
    above = mu.measure(path, fmin=2.5e9, fmax=3.0e9)
    assert above["mu_min"] == pytest.approx(0.75 / 0.9, rel=1e-6)
    assert above["mu_min_freq_ghz"] == pytest.approx(3.0)


def test_conjugate_and_port_order(tmp_path):
    figures = mu.measure(write(tmp_path, "rotated.s2p", ROTATED))
    assert figures["mu_min"] == pytest.approx(0.801787, rel=1e-5)
    assert figures["mu_min_freq_ghz"] == pytest.approx(2.44)


def test_cli_prints_figures(tmp_path):
    result = run_cli(write(tmp_path, "unstable.s2p", UNSTABLE))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["mu_min = 0.714286", "mu_min_freq_ghz = 2"]


# ------------------------------------------------------------------------------
# Touchstone written by ngspice
# ------------------------------------------------------------------------------

def test_ngspice_wrs2p(tmp_path):
    executable = shutil.which("ngspice")
    assert executable, "ngspice is not on PATH"

    # Port 1 sees 50 ohm and port 2 sees 100 ohm, with a transconductance from
    # 1 to 2 only: S11 = 0, S21 = 3.333, S12 = 0, S22 = 1/3, so mu = 3.
    deck = """wrs2p check
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
r1 p1 0 50
g1 0 p2 p1 0 0.1
r2 p2 0 100
.csparam Rbase=50
.control
set num_threads=1
sp lin 11 0.1g 10.1g
wrs2p check.s2p
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run([executable, "-b", "deck.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr

    network = mu.read_network(tmp_path / "check.s2p")
    assert network.f.size == 11
    assert np.allclose(network.s[:, 1, 0], 10 / 3, rtol=1e-5)
    assert np.allclose(network.s[:, 0, 1], 0, atol=1e-9)
    assert np.allclose(network.s[:, 1, 1], 1 / 3, rtol=1e-5)

    figures = mu.measure(tmp_path / "check.s2p")
    assert figures["mu_min"] == pytest.approx(3.0, rel=1e-5)
    assert 0.1 <= figures["mu_min_freq_ghz"] <= 10


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_truncated_touchstone_fails(tmp_path):
    path = write(tmp_path, "cut.s2p", UNSTABLE[:-25])
    assert_fails(run_cli(path), "truncated")


def test_garbled_touchstone_fails(tmp_path):
    path = write(tmp_path, "garbled.s2p", UNSTABLE.replace("3.0 0", "3.O 0"))
    assert_fails(run_cli(path), "garbled")


def test_missing_touchstone_fails(tmp_path):
    assert_fails(run_cli(tmp_path / "absent.s2p"), "No such file")


def test_empty_range_fails(tmp_path):
    path = write(tmp_path, "unstable.s2p", UNSTABLE)
    assert_fails(run_cli(path, "--fmin", 4e9, "--fmax", 5e9), "no point")


def test_not_touchstone_fails(tmp_path):
    path = write(tmp_path, "table.s2p", "pin_dbm pout_dbm\n1 2\n")
    assert_fails(run_cli(path), "Touchstone")
