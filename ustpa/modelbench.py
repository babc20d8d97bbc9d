#------------------------------------------------------------------------------
# modelbench.py  model and mismatch command benches
#------------------------------------------------------------------------------
"""Command benches of the model: model, identify and mismatch.

signoff runs them from the project's root with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_CORNER set. Each simulation gets its own folder under
SIGNOFF_DIR and one ngspice thread.
"""

import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ustpa import MeasureError, evm, model, twotone

ROOT = Path.cwd()
JOBS = 3
TYPICAL = "tt_3v3_27"
AUX_STEP = 0.010

# Source emf of each step (V) and step lengths (ns). The full sweep is scaled
# at each corner to end 25 % above the OFDM record's peak, which lies above the
# two-tone peak: a sweep far into compression bends the seventh-order fit and
# moved IMD3 by 1.6 dB at ff_3v6_m20. The short sweep stops near 1.5 times the
# two-tone peak, where a fifth-order fit is steadiest.
FULL_STEPS = [0.02, 0.11, 0.22, 0.33, 0.44, 0.56, 0.70, 0.85, 1.0]
FULL_MARGIN = 1.25
SHORT_SWEEP = [0.005, 0.04, 0.08, 0.12, 0.16]
FIRST_NS = 8.0
FULL_STEP_NS = 10.0
SHORT_STEP_NS = 7.0

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


#==============================================================================
# Decks
#==============================================================================
def _statements(text):
    """SPICE lines with their continuation lines joined."""
    statements = []
    for line in text.splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line)
    return statements


def shifted_top(top, harness, pins):
    """ustpa_top and its harness with a source in the aux gate bias.

    The source sits between the bias level's vb_aux and the RF level's, as a
    mismatch offset would. The wiring is read from the product's own top level,
    so that any change there reaches the shifted runs too.
    """
    lines, moved = [], 0
    for statement in _statements(top):
        tokens = statement.split()
        if tokens[:2] == [".subckt", "ustpa_top"]:
            statement = " ".join([".subckt", "ustpa_top_shifted"] + tokens[2:] + ["aux_shift=0"])
        elif tokens[:2] == [".ends", "ustpa_top"]:
            statement = ".ends ustpa_top_shifted"
        elif tokens and tokens[-1] == "ustpa_bias_level":
            tokens = ["vb_aux_mirror" if token == "vb_aux" else token for token in tokens]
            statement = " ".join(tokens) + "\nVshift vb_aux vb_aux_mirror dc {aux_shift}"
            moved += 1
        lines.append(statement)
    if moved != 1:
        raise MeasureError(f"ustpa_top: {moved} instances of ustpa_bias_level, expected one")

    placed = 0
    for statement in _statements(harness):
        tokens = statement.split()
        if tokens and tokens[0].lower().startswith("x") and tokens[-1] == "ustpa_top":
            statement = " ".join(tokens[:-1] + ["ustpa_top_shifted", "aux_shift={aux_shift}"])
            placed += 1
        elif tokens[:2] == [".include", "pins.inc"]:
            statement = f".include {pins}"
        lines.append(statement)
    if placed != 1:
        raise MeasureError(f"harness: {placed} instances of ustpa_top, expected one")
    return "\n".join(lines) + "\n"


def _deck(title, aux_shift, body):
    """Whole amplifier from its top level, or with the aux gate bias shifted."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set; run under signoff") from None
    benches = ROOT / "benches"
    levels = "".join(f".include {ROOT / 'netlist' / name}\n" for name in
                     ("ustpa_bias_level.spice", "ustpa_rf_level.spice", "ustpa_top.spice"))
    if aux_shift == 0.0:
        circuit = f".include {benches / 'harness.inc'}\n"
    else:
        circuit = (f".param aux_shift={aux_shift:.6g}\n"
                   + shifted_top((ROOT / "netlist" / "ustpa_top.spice").read_text(),
                                 (benches / "harness.inc").read_text(), benches / "pins.inc"))
    return (f"{title}\n"
            f".include {header}\n"
            f".include {netlist}\n"
            f"{levels}"
            f".include {benches / 'trim.inc'}\n"
            f"{circuit}"
            "Rsrc  src    rf_in 50\n"
            "Rload rf_out 0     50\n"
            "* section current probe, 1 A drawn from the CS drains in the ac run\n"
            "Iprobe xdut.xrf.xcore.s 0 dc 0 ac 0\n"
            f"{body}"
            ".end\n")


def gain_deck():
    body = ("Vsrc src 0 dc 0 ac 1\n"
            ".control\n"
            "ac lin 1 2.44e9 2.44e9\n"
            "let s21 = 2*mag(v(rf_out))\n"
            "echo \"s21 = $&s21\"\n"
            ".endc\n")
    return _deck("ustpa model small-signal gain", 0.0, body)


def full_sweep():
    """Step amplitudes (emf, V) that end FULL_MARGIN above the OFDM record's peak."""
    _, log = run_all({"gain": (gain_deck(), "run.log")})["gain"]
    gain = _logged(log, "s21")
    wave, _ = evm.record()
    peak_over_rms = float(np.max(np.abs(wave)) / np.sqrt(np.mean(np.abs(wave) ** 2)))
    output_peak = math.sqrt(2.0 * model.LOAD * 10 ** (evm.TARGET_DBM / 10) * 1e-3) * peak_over_rms
    top = FULL_MARGIN * 2.0 * output_peak / gain
    return [round(fraction * top, 5) for fraction in FULL_STEPS]


def sweep_deck(aux_shift, amplitudes):
    step = FULL_STEP_NS if len(amplitudes) > len(SHORT_SWEEP) else SHORT_STEP_NS
    times, points = 0.0, []
    for index, amplitude in enumerate(amplitudes):
        length = FIRST_NS if index == 0 else step
        points += [f"{times:g}n {amplitude:g}", f"{times + length:g}n {amplitude:g}"]
        times += length
    body = (f"Venv env 0 pwl({' '.join(points)})\n"
            "Bsrc src 0 v = v(env)*sin(2*pi*2.44e9*time)\n"
            ".save v(rf_out) v(src) v(env) v(xdut.xrf.g_main) v(xdut.xrf.g_aux) v(xdut.vb_main) v(xdut.vb_aux)\n"
            ".control\n"
            "op\n"
            "let vb_main_v = v(xdut.vb_main)\n"
            "let vb_aux_v = v(xdut.vb_aux)\n"
            "echo \"vb_main_v = $&vb_main_v\"\n"
            "echo \"vb_aux_v = $&vb_aux_v\"\n"
            "set appendwrite\n"
            "alter @iprobe[acmag] = 1\n"
            "ac lin 1 2.44e9 2.44e9\n"
            "write sweep.raw v(rf_out)\n"
            "alter @iprobe[acmag] = 0\n"
            f"tran 5p {times:g}n 0 5p\n"
            "write sweep.raw v(rf_out) v(src) v(env) v(xdut.xrf.g_main) v(xdut.xrf.g_aux)\n"
            ".endc\n")
    return _deck("ustpa model sweep", aux_shift, body)


def twotone_deck(aux_shift):
    return _deck("ustpa model two-tone", aux_shift,
                 ".param f_lo=2.40e9 f_hi=2.48e9 read_beats=1\n"
                 f".include {ROOT / 'benches' / 'twotone.inc'}\n")


#==============================================================================
# Runs
#==============================================================================
def simulate(name, deck, result):
    """Run one deck in its own folder and return the path of its raw file."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line]
    if status != 0 or failed or not (folder / result).is_file():
        reason = failed[0] if failed else f"exit {status}, {result} written: {(folder / result).is_file()}"
        raise MeasureError(f"{name}: simulation failed ({reason}); see {folder / 'run.log'}")
    return folder / result, text


def run_all(jobs):
    """jobs: {name: (deck, result)} -> {name: (raw path, log text)}, in parallel."""
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {name: pool.submit(simulate, name, deck, result)
                   for name, (deck, result) in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def _logged(text, name):
    for line in text.splitlines():
        if line.strip().startswith(f"{name} ="):
            return float(line.split("=", 1)[1])
    raise MeasureError(f"{name} missing from the simulation log")


#==============================================================================
# Benches
#==============================================================================
def _save(identified):
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "model.json"
    path.write_text(json.dumps(identified.to_dict(), indent=1))


def _evm(identified):
    """EVM, or nothing when the record would leave the identified range.

    The IMD3 figures stand on their own, so a circuit whose gain has fallen
    (a planted fault) still reports them.
    """
    try:
        return {"evm_pct": evm.measure(identified, span=identified.span)["evm_pct"]}
    except MeasureError as error:
        print(f"# no EVM from the model: {error}")
        return {}


def _split_model(runs):
    """Model with its sections split: the nominal and aux-off sweeps."""
    identified = model.identify([model.read_sweep(runs["sweep_nominal"][0]),
                                 model.read_sweep(runs["sweep_aux_off"][0])])
    _save(identified)
    return identified


SPLIT_SWEEPS = {"sweep_nominal": 0.0, "sweep_aux_off": -1.0}


def identify_bench():
    """A fresh identification alone, for make model and make evm."""
    amplitudes = full_sweep()
    runs = run_all({name: (sweep_deck(shift, amplitudes), "sweep.raw")
                    for name, shift in SPLIT_SWEEPS.items()})
    identified = _split_model(runs)
    figures = model.predict(identified)
    figures["fit_residual_pct"] = 100.0 * identified.residual
    figures.update(_evm(identified))
    return identified, figures


def model_bench():
    """Model against transistors at the corner; at tt also with the aux bias moved."""
    cases = {"nominal": 0.0}
    if os.environ.get("SIGNOFF_CORNER") == TYPICAL:
        cases.update({"aux_plus": AUX_STEP, "aux_minus": -AUX_STEP})

    amplitudes = full_sweep()
    jobs = {name: (sweep_deck(shift, amplitudes), "sweep.raw")
            for name, shift in SPLIT_SWEEPS.items()}
    for case, shift in cases.items():
        jobs[f"twotone_{case}"] = (twotone_deck(shift), "twotone.raw")
        if case != "nominal":
            jobs[f"sweep_{case}"] = (sweep_deck(shift, SHORT_SWEEP), "sweep.raw")
    runs = run_all(jobs)
    nominal = _split_model(runs)
    figures = {}
    errors = []
    for case in cases:
        if case == "nominal":
            identified = nominal
        else:
            identified = model.identify([model.read_sweep(runs[f"sweep_{case}"][0])])
        predicted = model.predict(identified)
        transistors = twotone.measure(runs[f"twotone_{case}"][0], (2.40e9, 2.48e9))

        # compared at the level that the transistors' level loop reached
        level = 0.5 * (transistors["pout_lo_dbm"] + transistors["pout_hi_dbm"])
        at_level = model.predict(identified, level)
        error = abs(at_level["imd3_dbc"] - transistors["imd3_dbc"])
        errors.append(error)
        suffix = "" if case == "nominal" else f"_{case}"
        figures[f"imd3_dbc{suffix}"] = predicted["imd3_dbc"]
        figures[f"imd3_tr_dbc{suffix}"] = transistors["imd3_dbc"]
        figures[f"imd3_tr_lo_dbc{suffix}"] = transistors["imd3_lo_dbc"]
        figures[f"imd3_tr_hi_dbc{suffix}"] = transistors["imd3_hi_dbc"]
        figures[f"pout_tr_dbm{suffix}"] = level
        figures[f"imd3_case_err_db{suffix}"] = error
        if case == "nominal":
            figures["imd3_in_dbc"] = predicted["imd3_in_dbc"]
            figures["fit_residual_pct"] = 100.0 * identified.residual
    figures["imd3_err_db"] = max(errors)
    figures.update(_evm(nominal))
    return nominal, figures


def mismatch_bench():
    """One sample: its own bias and its own identification from one short sweep."""
    runs = run_all({"sweep": (sweep_deck(0.0, SHORT_SWEEP), "sweep.raw")})
    path, log = runs["sweep"]
    identified = model.identify([model.read_sweep(path)])
    predicted = model.predict(identified)
    return identified, {
        "imd3_dbc": predicted["imd3_dbc"],
        "fit_residual_pct": 100.0 * identified.residual,
        "vb_main_v": _logged(log, "vb_main_v"),
        "vb_aux_v": _logged(log, "vb_aux_v"),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    benches = {"model": model_bench, "identify": identify_bench,
               "mismatch": mismatch_bench}
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: python -m ustpa.modelbench {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    try:
        identified, figures = benches[argv[0]]()
    except (MeasureError, OSError, ValueError) as error:
        print(f"modelbench: error: {error}", file=sys.stderr)
        return 1
    model.describe(identified, sys.stdout)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
