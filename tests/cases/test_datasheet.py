#------------------------------------------------------------------------------
# test_datasheet.py  datasheet plots from a synthetic run folder
#------------------------------------------------------------------------------

import json

import numpy as np
import pytest

from commands import assert_fails, run_module
from ustpa import MeasureError, datasheet, model, raw

PLOTS = ["datasheet_compression.png", "datasheet_sparameters.png", "datasheet_package.png",
         "datasheet_twotone.png", "datasheet_imd3.png", "datasheet_mismatch.png",
         "datasheet_evm.png"]

# S11 0.2, S21 3, S12 0.01, S22 0.3 give mu of about 2.96 at every point
TOUCHSTONE = "# GHz S RI R 50\n" + "".join(
    f"{frequency:g}  0.2 0  3 0  0.01 0  0.3 0\n"
    for frequency in (0.1, 1.0, 2.0, 2.4, 2.44, 2.5, 2.9, 5.0, 10.0))


#==============================================================================
# Synthetic run folder
#==============================================================================
def stage_model(cubic):
    return model.Model(model.Polynomial(np.array([3 + 0.5j])),
                       model.Polynomial(np.array([3 + 0.5j])),
                       30 - 40j,
                       {"stage": (model.Polynomial(np.array([0.08 - 0.05j, cubic])), "stage")},
                       residual=0.004, sweeps=2, span=0.12)


def write_ramp(path, gain_db):
    pin = np.arange(-20.0, 1.0, 2.0)
    pout = pin + gain_db - 0.02 * (pin + 20.0) ** 2 / 4.0
    pdc = 40.0 + 2.0 * 10 ** (pout / 20.0)
    rows = ["pin_dbm pout_dbm pdc_mw drive_gain_db stage_gain_db"]
    rows += [f"{a:.4f} {b:.4f} {c:.4f} 8.8 13.2" for a, b, c in zip(pin, pout, pdc)]
    path.write_text("\n".join(rows) + "\n")


def write_twotone(path):
    time = np.arange(0.0, 25e-9 + 1e-15, 4e-12)
    drive = 0.1 * (np.cos(2 * np.pi * 2.40e9 * time) + np.cos(2 * np.pi * 2.48e9 * time))
    raw.write(path, ["time", "v(rf_out)"],
              np.column_stack([time, 3.0 * drive - 10.0 * drive ** 3]))


def make_run(root):
    spec = root / "spec"
    for corner, cubic in zip(datasheet.CORNERS, (-0.4, -0.45, -0.5, -0.35)):
        for bench in ("compression", "sp", "sp_package", "model"):
            (spec / bench / corner).mkdir(parents=True)
        write_ramp(spec / "compression" / corner / "compression.txt", 20.0 + 10 * cubic)
        (spec / "sp" / corner / "sp.s2p").write_text(TOUCHSTONE)
        (spec / "sp_package" / corner / "sp.s2p").write_text(TOUCHSTONE)
        (spec / "model" / corner / "model.json").write_text(
            json.dumps(stage_model(cubic + 0.1j).to_dict()))
        (spec / "model" / corner / "command.log").write_text(
            "# figures below come from the behavioural model\n"
            "imd3_dbc = -30.1\nimd3_tr_lo_dbc = -30.5\nimd3_tr_hi_dbc = -28.0\n")

    (spec / "twotone" / datasheet.TYPICAL).mkdir(parents=True)
    write_twotone(spec / "twotone" / datasheet.TYPICAL / "twotone.raw")

    rng = np.random.default_rng(5)
    for corner in datasheet.MISMATCH_CORNERS:
        for number in range(1, datasheet.SAMPLES + 1):
            folder = spec / "mismatch" / f"{corner}_sample_{number}"
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(
                f"imd3_dbc = {-37.0 + rng.standard_normal():.4f}\nfit_residual_pct = 0.3\n")
    return root


def run_cli(*arguments):
    return run_module("ustpa.datasheet", *arguments)


#==============================================================================
# Plots
#==============================================================================
def test_seven_plots_are_written(tmp_path):
    run = make_run(tmp_path / "run")
    out = tmp_path / "doc"
    result = run_cli(run, out)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [str(out / name) for name in PLOTS]
    for name in PLOTS:
        assert (out / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_model_curve_stops_at_the_identified_range(tmp_path):
    run = make_run(tmp_path / "run")
    curves = datasheet.model_curves(run)
    curve = curves[datasheet.TYPICAL]
    assert curve["pout"][0] == datasheet.TONE_RANGE[0]
    assert curve["pout"][-1] < datasheet.TONE_RANGE[1]
    assert np.all(np.diff(curve["imd3"]) > 0.0)
    identified = stage_model(-0.4 + 0.1j)
    with pytest.raises(MeasureError, match="outside"):
        model.level_for(identified, curve["pout"][-1] + datasheet.TONE_STEP,
                        high=0.5 * identified.span)


#==============================================================================
# Inputs that must fail
#==============================================================================
def test_missing_run_folder_fails(tmp_path):
    out = tmp_path / "doc"
    assert_fails(run_cli(tmp_path / "absent", out), "absent", "no such run folder")
    assert not out.exists()


def test_missing_bonded_sweep_fails(tmp_path):
    run = make_run(tmp_path / "run")
    (run / "spec" / "sp_package" / "ff_3v6_m20" / "sp.s2p").unlink()
    out = tmp_path / "doc"
    assert_fails(run_cli(run, out), "sp_package", "ff_3v6_m20")
    assert not out.exists()


def test_missing_mismatch_sample_fails(tmp_path):
    run = make_run(tmp_path / "run")
    (run / "spec" / "mismatch" / "ss_3v0_85_sample_17" / "command.log").unlink()
    out = tmp_path / "doc"
    assert_fails(run_cli(run, out), "ss_3v0_85_sample_17", "30 samples")
    assert not out.exists()
