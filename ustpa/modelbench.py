#------------------------------------------------------------------------------
# modelbench.py  model and mismatch command benches
#------------------------------------------------------------------------------
"""Command benches of the model: model, identify and mismatch.

signoff runs them from the project's root with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_CORNER set. Each simulation gets its own folder under
SIGNOFF_DIR and one ngspice thread.
"""

import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ustpa import MeasureError, evm, model, run_command, twotone

ROOT = Path.cwd()
JOBS = 3
TYPICAL = "tt_3v3_27"
AUX_STEP = 0.010

# Full sweep (source emf, V): DENSE_STEPS even steps up to DENSE_REACH times
# the two-tone envelope peak, estimated from the corner's small-signal gain,
# then steps at the same spacing to FULL_MARGIN above the OFDM record's peak.
# A sweep far into compression bends the fit and moved IMD3 by 1.6 dB at
# ff_3v6_m20. The mismatch samples' short sweep is scaled the same way but
# stops at SHORT_REACH; at a fixed 0.16 V top step it was 1.1 dB optimistic at
# ff_3v6_m20. With the 384 um aux section the stage's IMD3 lies near -53 dBc at
# ss_3v0_m20, where a fifth-order fit on four steps read 2.3 dB optimistic and
# a seventh-order fit on six steps 0.66 dB.
FIRST_STEP  = 0.005
DENSE_STEPS = 8
DENSE_REACH = 1.5
FULL_MARGIN = 1.25
SHORT_STEPS = 6
SHORT_REACH = 1.2

# Step lengths (ns) and largest time step. Each step is read once its output
# has settled, which took up to 7 ns at the slow corners; the short sweep's
# larger steps took longer at ss_3v0_m20. On five fixed seeds at tt_3v3_27
# and ss_3v0_85 a 10 ps time step gave the same IMD3 as 5 ps within 0.10 dB
# on the full sweep and 0.16 dB on the short one.
FIRST_NS      = 8.0
STEP_NS       = 8.0
SHORT_STEP_NS = 10.0
TIME_STEP     = "10p"

BIAS = {"vb_main_v": "v(xdut.vb_main)", "vb_aux_v": "v(xdut.vb_aux)"}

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


def signoff_inputs():
    """The sign-off header and netlist, and the includes of the product's levels."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set; run under signoff") from None
    levels = "".join(f".include {ROOT / 'netlist' / name}\n" for name in
                     ("ustpa_bias_level.spice", "ustpa_rf_level.spice", "ustpa_top.spice"))
    return header, netlist, levels


def _deck(title, aux_shift, body):
    """Whole amplifier from its top level, or with the aux gate bias shifted."""
    header, netlist, levels = signoff_inputs()
    benches = ROOT / "benches"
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


def envelope_peak(gain):
    """Two-tone envelope peak (source emf, V) at the target tone power and gain."""
    return 2.0 * 2.0 * model.tone_amplitude(model.TARGET_DBM) / gain


def full_sweep(gain):
    """Step amplitudes (emf, V): dense to DENSE_REACH times the two-tone peak, then on."""
    wave, _ = evm.record()
    peak_over_rms = float(np.max(np.abs(wave)) / np.sqrt(np.mean(np.abs(wave) ** 2)))
    output_peak = model.tone_amplitude(evm.TARGET_DBM) * peak_over_rms
    top = FULL_MARGIN * 2.0 * output_peak / gain
    spacing = DENSE_REACH * envelope_peak(gain) / DENSE_STEPS
    amplitudes = [FIRST_STEP] + [spacing * step for step in range(1, DENSE_STEPS + 1)]
    while amplitudes[-1] + 1.5 * spacing < top:
        amplitudes.append(amplitudes[-1] + spacing)
    if top > amplitudes[-1]:
        amplitudes.append(top)
    return [round(amplitude, 5) for amplitude in amplitudes]


def short_sweep(gain):
    """Step amplitudes (emf, V) of the mismatch samples' sweep."""
    top = SHORT_REACH * envelope_peak(gain)
    return [FIRST_STEP] + [round(top * step / SHORT_STEPS, 5)
                           for step in range(1, SHORT_STEPS + 1)]


def short_deck(aux_shift, gain):
    return sweep_deck(aux_shift, short_sweep(gain), SHORT_STEP_NS)


def small_signal_gain():
    _, log = run_all({"gain": (gain_deck(), "run.log")})["gain"]
    return _logged(log, "s21")


def sweep_deck(aux_shift, amplitudes, step_ns, time_step=TIME_STEP):
    """Stepped 2.44 GHz sweep, the first step FIRST_NS long and the rest step_ns each."""
    times, points = 0.0, []
    for index, amplitude in enumerate(amplitudes):
        length = FIRST_NS if index == 0 else step_ns
        points += [f"{times:g}n {amplitude:g}", f"{times + length:g}n {amplitude:g}"]
        times += length
    recorded = " ".join(model.NODES.values())
    echoes = "".join(f"let {name} = {node}\necho \"{name} = $&{name}\"\n"
                     for name, node in BIAS.items())
    body = (f"Venv env 0 pwl({' '.join(points)})\n"
            "Bsrc src 0 v = v(env)*sin(2*pi*2.44e9*time)\n"
            f".save {recorded} {' '.join(BIAS.values())}\n"
            ".control\n"
            "op\n"
            f"{echoes}"
            "set appendwrite\n"
            "alter @iprobe[acmag] = 1\n"
            "ac lin 1 2.44e9 2.44e9\n"
            f"write sweep.raw {model.NODES['output']}\n"
            "alter @iprobe[acmag] = 0\n"
            f"tran {time_step} {times:g}n 0 {time_step}\n"
            f"write sweep.raw {recorded}\n"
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


def _sweep_figures(identified, predicted):
    """Order, fit and the steps inside DENSE_REACH times the two-tone envelope peak."""
    tone = model.tone_amplitude(predicted["pin_tone_dbm"])
    inside = np.count_nonzero(identified.levels <= DENSE_REACH * 2.0 * tone * (1 + 1e-9))
    return {
        "order": identified.order,
        "fit_residual_pct": 100.0 * identified.residual,
        "steps_in_envelope": inside,
    }


SPLIT_SWEEPS = {"sweep_nominal": 0.0, "sweep_aux_off": -1.0}


def identify_bench():
    """A fresh identification alone, for make model and make evm."""
    amplitudes = full_sweep(small_signal_gain())
    runs = run_all({name: (sweep_deck(shift, amplitudes, STEP_NS), "sweep.raw")
                    for name, shift in SPLIT_SWEEPS.items()})
    identified = _split_model(runs)
    figures = model.predict(identified)
    figures.update(_sweep_figures(identified, figures))
    figures["step_settle_pct"] = identified.settle_pct
    figures["step_read_ns"] = identified.read_ns
    figures.update(_evm(identified))
    return identified, figures


def model_bench():
    """Model against transistors at the corner, from the full and the short sweep.

    The short-sweep case is identified as a mismatch sample is, so it checks
    the identification that the mismatch rows rest on. At tt the aux bias is
    also moved either way and identified from short sweeps.
    """
    cases = {"nominal": 0.0, "short": 0.0}
    if os.environ.get("SIGNOFF_CORNER") == TYPICAL:
        cases.update({"aux_plus": AUX_STEP, "aux_minus": -AUX_STEP})

    gain = small_signal_gain()
    amplitudes = full_sweep(gain)
    jobs = {name: (sweep_deck(shift, amplitudes, STEP_NS), "sweep.raw")
            for name, shift in SPLIT_SWEEPS.items()}
    for case, shift in cases.items():
        if case != "short":
            jobs[f"twotone_{case}"] = (twotone_deck(shift), "twotone.raw")
        if case != "nominal":
            jobs[f"sweep_{case}"] = (short_deck(shift, gain), "sweep.raw")
    runs = run_all(jobs)
    nominal = _split_model(runs)
    two_tones = {case: twotone.measure(runs[f"twotone_{case}"][0], (2.40e9, 2.48e9))
                 for case in cases if case != "short"}
    figures = {}
    errors, settling, reads = [], [nominal.settle_pct], [nominal.read_ns]
    for case in cases:
        if case == "nominal":
            identified = nominal
        else:
            identified = model.identify([model.read_sweep(runs[f"sweep_{case}"][0])])
            settling.append(identified.settle_pct)
            reads.append(identified.read_ns)
        predicted = model.predict(identified)
        transistors = two_tones["nominal" if case == "short" else case]

        # compared at the level that the transistors' level loop reached
        level = 0.5 * (transistors["pout_lo_dbm"] + transistors["pout_hi_dbm"])
        at_level = model.predict(identified, level)
        error = abs(at_level["imd3_dbc"] - transistors["imd3_dbc"])
        errors.append(error)
        suffix = "" if case == "nominal" else f"_{case}"
        figures[f"imd3_dbc{suffix}"] = predicted["imd3_dbc"]
        if case != "short":
            figures[f"imd3_tr_dbc{suffix}"] = transistors["imd3_dbc"]
            figures[f"imd3_tr_lo_dbc{suffix}"] = transistors["imd3_lo_dbc"]
            figures[f"imd3_tr_hi_dbc{suffix}"] = transistors["imd3_hi_dbc"]
            figures[f"pout_tr_dbm{suffix}"] = level
        figures[f"imd3_case_err_db{suffix}"] = error
        figures[f"order{suffix}"] = identified.order
        if case == "nominal":
            figures["imd3_in_dbc"] = predicted["imd3_in_dbc"]
            figures.update(_sweep_figures(identified, predicted))
    figures["imd3_err_db"] = max(errors)
    figures["step_settle_pct"] = max(settling)
    figures["step_read_ns"] = max(reads)
    figures.update(_evm(nominal))
    return nominal, figures


def mismatch_bench():
    """One sample: its own bias and its own identification from one short sweep."""
    runs = run_all({"sweep": (short_deck(0.0, small_signal_gain()), "sweep.raw")})
    path, log = runs["sweep"]
    identified = model.identify([model.read_sweep(path)])
    predicted = model.predict(identified)
    figures = {
        "imd3_dbc": predicted["imd3_dbc"],
        "fit_residual_pct": 100.0 * identified.residual,
        "step_settle_pct": identified.settle_pct,
        "step_read_ns": identified.read_ns,
    }
    figures.update({name: _logged(log, name) for name in BIAS})
    return identified, figures


BENCHES = {"model": model_bench, "identify": identify_bench, "mismatch": mismatch_bench}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python -m ustpa.modelbench {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2

    def measure():
        identified, figures = BENCHES[argv[0]]()
        return model.describe(identified), figures

    return run_command("modelbench", measure)


if __name__ == "__main__":
    sys.exit(main())
