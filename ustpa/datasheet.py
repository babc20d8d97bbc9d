#------------------------------------------------------------------------------
# datasheet.py  datasheet curves from a sign-off run
#------------------------------------------------------------------------------

import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import numpy as np
from matplotlib.figure import Figure

from ustpa import MeasureError, compression, evm, model, mu, raw, run_command, twotone

CORNERS = {
    "tt_3v3_27":  ("tt, 3.3 V, 27 °C",  "black"),
    "ss_3v0_m20": ("ss, 3.0 V, -20 °C", "tab:blue"),
    "ss_3v0_85":  ("ss, 3.0 V, 85 °C",  "tab:red"),
    "ff_3v6_m20": ("ff, 3.6 V, -20 °C", "tab:green"),
}
TYPICAL          = "tt_3v3_27"
MISMATCH_CORNERS = ("tt_3v3_27", "ss_3v0_85")
SAMPLES          = 30

TONES        = (2.40e9, 2.48e9)
BAND         = (2.40e9, 2.4835e9)
FOCUS        = (2.0e9, 2.9e9)
FULL         = (0.1e9, 10e9)
IMD3_LIMIT   = -30.0          # dBc
MU_RANGE     = (0.9, 2.0)
TONE_RANGE   = (-10.0, 8.0)   # dBm per output tone
TONE_STEP    = 0.5

LINEARITY_RUN = Path("spec") / "linearity" / TYPICAL / "linearity.json"
STAGES        = {
    "trimmed":   ("trimmed, MGTR", "black"),
    "reference": ("one bias, equal current", "tab:orange"),
}

SIZE   = (6.0, 4.0)
DPI    = 100
SOURCE = "make datasheet (ustpa.datasheet) from {run}, {what}"


#==============================================================================
# Inputs
#==============================================================================
def _require_file(path):
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return path


def read_compression(run_dir):
    curves = {}
    for corner in CORNERS:
        path = _require_file(run_dir / "spec" / "compression" / corner / "compression.txt")
        names, table = compression.read_table(path)
        if table.shape[0] < 2:
            raise MeasureError(f"{path}: {table.shape[0]} rows, a curve needs at least 2")
        columns = {name: table[:, index] for index, name in enumerate(names)}
        pin, pout, pdc = columns["pin_dbm"], columns["pout_dbm"], columns["pdc_mw"]
        if np.any(pdc <= 0.0):
            raise MeasureError(f"{path}: pdc_mw is not positive on every row")
        pae = 100.0 * (10.0 ** (pout / 10.0) - 10.0 ** (pin / 10.0)) / pdc
        curves[corner] = {"pin": pin, "pout": pout, "gain": pout - pin, "pae": pae}
    return curves


def read_sparameters(run_dir, bench="sp"):
    curves = {}
    for corner in CORNERS:
        path = _require_file(run_dir / "spec" / bench / corner / "sp.s2p")
        network = mu.read_network(path)
        frequency = network.f
        if frequency[0] > FULL[0] * (1 + 1e-9) or frequency[-1] < FULL[1] * (1 - 1e-9):
            raise MeasureError(f"{path}: covers {frequency[0] / 1e9:g} to "
                               f"{frequency[-1] / 1e9:g} GHz, not {FULL[0] / 1e9:g} to "
                               f"{FULL[1] / 1e9:g} GHz")
        with np.errstate(divide="ignore", invalid="ignore"):
            stability = mu.mu_factor(network.s)
            s11 = 20.0 * np.log10(np.abs(network.s[:, 0, 0]))
            s21 = 20.0 * np.log10(np.abs(network.s[:, 1, 0]))
        for name, values in (("mu", stability), ("S11", s11), ("S21", s21)):
            if not np.all(np.isfinite(values)):
                raise MeasureError(f"{path}: {name} is undefined at some frequency")
        curves[corner] = {"frequency": frequency, "s11": s11, "s21": s21, "mu": stability}
    return curves


def read_twotone(run_dir):
    """Output spectrum in dBm over the last beat, as ustpa.twotone reads it."""
    path = _require_file(run_dir / "spec" / "twotone" / TYPICAL / "twotone.raw")
    time, vectors = raw.transient(path, ["v(rf_out)"])
    record = (time, vectors["v(rf_out)"])
    figures = twotone.measure(path, TONES, record=record)

    lower, upper = TONES
    beat = 1.0 / (upper - lower)
    lines = twotone.spectrum(*record, beat, twotone.tone_bin(2.0 * upper - lower, beat))
    frequency = np.arange(lines.size) / beat
    inside = (frequency >= FOCUS[0] * (1 - 1e-9)) & (frequency <= FOCUS[1] * (1 + 1e-9))
    with np.errstate(divide="ignore"):
        level = 10.0 * np.log10(np.abs(lines[inside]) ** 2 / (2.0 * model.LOAD) / 1e-3)
    return {"frequency": frequency[inside], "level": level, "figures": figures}


def read_log(path, names):
    """Figures from the 'name = value' lines of a command log."""
    values = {}
    with open(path, "r", encoding="latin-1") as handle:
        for line in handle:
            name, equals, value = line.partition("=")
            name = name.strip()
            if equals and name in names:
                try:
                    values[name] = float(value)
                except ValueError:
                    raise MeasureError(f"{path}: {name} is not a number ({value.strip()})") \
                        from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)} line")
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is not finite ({value})")
    return values


def read_model(path):
    with open(path) as stream:
        try:
            data = json.load(stream)
        except json.JSONDecodeError as error:
            raise MeasureError(f"{path}: not a model file ({error})") from None
    try:
        return model.Model.from_dict(data)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def model_curves(run_dir):
    """Model IMD3 against tone power, up to the edge of the identified range."""
    curves = {}
    targets = np.arange(TONE_RANGE[0], TONE_RANGE[1] + 0.5 * TONE_STEP, TONE_STEP)
    for corner in CORNERS:
        folder = run_dir / "spec" / "model" / corner
        identified = read_model(_require_file(folder / "model.json"))
        transistors = read_log(_require_file(folder / "command.log"),
                               ("imd3_tr_lo_dbc", "imd3_tr_hi_dbc"))
        levels, products = [], []
        for target in targets:
            try:
                amplitude = model.level_for(identified, target, high=0.5 * identified.span)
            except MeasureError:
                break
            figures = model.imd3(identified, amplitude)
            levels.append(target)
            products.append(max(figures["lo"], figures["hi"]))
        if not levels:
            raise MeasureError(f"{folder / 'model.json'}: {TONE_RANGE[0]:g} dBm per tone "
                               f"lies outside the model's range")
        curves[corner] = {"pout": np.array(levels), "imd3": np.array(products),
                          "tr_lo": transistors["imd3_tr_lo_dbc"],
                          "tr_hi": transistors["imd3_tr_hi_dbc"]}
    return curves


def read_mismatch(run_dir):
    samples = {}
    for corner in MISMATCH_CORNERS:
        values = []
        for number in range(1, SAMPLES + 1):
            path = run_dir / "spec" / "mismatch" / f"{corner}_sample_{number}" / "command.log"
            if not path.is_file():
                raise MeasureError(f"{path}: no such file ({SAMPLES} samples are needed at "
                                   f"{corner})")
            values.append(read_log(path, ("imd3_dbc",))["imd3_dbc"])
        samples[corner] = np.array(values)
    return samples


def read_linearity(path):
    """IMD3 against output power per tone of both stages, from make linearity."""
    try:
        results = json.loads(_require_file(path).read_text())
        curves = {}
        for stage in STAGES:
            points = results[stage]["points"]
            if len(points) < 2:
                raise MeasureError(f"{path}: {len(points)} {stage} points, a curve needs "
                                   f"at least 2")
            ordered = sorted(points, key=lambda point: point["pout_dbm"])
            crossing = results[stage]["crossing"]
            curves[stage] = {
                "pout": np.array([float(point["pout_dbm"]) for point in ordered]),
                "imd3": np.array([float(point["imd3_dbc"]) for point in ordered]),
                "reached": np.array([bool(point["reached"]) for point in ordered]),
                "crossing": None if crossing is None else float(crossing["pout_dbm"]),
            }
        limit = float(results["imd3_limit_dbc"])
        corner = results["corner"]
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{path}: not a linearity results file ({error!r})") from None
    for stage, curve in curves.items():
        if not (np.all(np.isfinite(curve["pout"])) and np.all(np.isfinite(curve["imd3"]))):
            raise MeasureError(f"{path}: a {stage} point is not finite")
    return {"curves": curves, "limit": limit, "corner": corner}


def constellation(run_dir):
    path = _require_file(run_dir / "spec" / "model" / TYPICAL / "model.json")
    identified = read_model(path)
    return evm.measure(identified, span=identified.span)


#==============================================================================
# Plots
#==============================================================================
def _figure(footer, rows=1, columns=1, **options):
    figure = Figure(figsize=SIZE, dpi=DPI)
    axes = figure.subplots(rows, columns, squeeze=False, **options)
    figure.text(0.01, 0.012, footer, fontsize=6, color="0.4")
    for axis in axes.flat:
        axis.grid(True, color="0.85", linewidth=0.6)
        axis.tick_params(labelsize=8)
    return figure, axes


def _finish(figure):
    figure.tight_layout(rect=(0.0, 0.035, 1.0, 1.0))
    return figure


def plot_compression(curves, footer):
    figure, axes = _figure(footer, 1, 3, sharex=True)
    panels = [("gain", "Gain (dB)"), ("pout", "Output power (dBm)"), ("pae", "PAE (%)")]
    for axis, (key, title) in zip(axes[0], panels):
        for corner, curve in curves.items():
            label, color = CORNERS[corner]
            axis.plot(curve["pin"], curve[key], color=color, linewidth=1.2, marker=".",
                      markersize=3, label=label)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("Input power (dBm)", fontsize=8)
    axes[0][0].legend(fontsize=6, loc="lower left")
    return _finish(figure)


def plot_sparameters(curves, footer):
    figure, axes = _figure(footer, 1, 2)
    focus, stability = axes[0]
    for corner, curve in curves.items():
        label, color = CORNERS[corner]
        frequency = curve["frequency"] / 1e9
        inside = (curve["frequency"] >= FOCUS[0]) & (curve["frequency"] <= FOCUS[1])
        focus.plot(frequency[inside], curve["s21"][inside], color=color, linewidth=1.2,
                   label=label)
        focus.plot(frequency[inside], curve["s11"][inside], color=color, linewidth=1.0,
                   linestyle=(0, (6, 3)))
        stability.semilogx(frequency, curve["mu"], color=color, linewidth=1.0)

    focus.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9", zorder=0)
    for edge in BAND:
        focus.axvline(edge / 1e9, color="0.5", linewidth=0.7, linestyle=":")
    focus.set_xlim(FOCUS[0] / 1e9, FOCUS[1] / 1e9)
    focus.set_xlabel("Frequency (GHz)", fontsize=8)
    focus.set_title("S21 (solid) and S11 (dashed), dB", fontsize=9)
    focus.legend(fontsize=6, loc="center left")

    _stability_axis(stability, curves, "Stability factor mu", "least")
    return _finish(figure)


def _stability_axis(axis, curves, title, note):
    """Least mu of the worst corner, with the axis held near mu = 1.

    The axis is held near 1 so that the margin stays readable beside the
    resonant peaks.
    """
    worst = min(curves, key=lambda corner: curves[corner]["mu"].min())
    index = int(np.argmin(curves[worst]["mu"]))
    axis.axhline(1.0, color="tab:red", linewidth=0.8, linestyle="--")
    axis.annotate(f"{note} {curves[worst]['mu'][index]:.3f} at "
                  f"{curves[worst]['frequency'][index] / 1e9:.2f} GHz, {worst}",
                  (0.03, 0.95), xycoords="axes fraction", va="top", fontsize=7)
    axis.set_xlim(FULL[0] / 1e9, FULL[1] / 1e9)
    axis.set_ylim(MU_RANGE)
    axis.set_xlabel("Frequency (GHz)", fontsize=8)
    axis.set_title(title, fontsize=9)


def plot_package(bare, bonded, footer):
    figure, axes = _figure(footer)
    stability = axes[0][0]
    for corner in CORNERS:
        label, color = CORNERS[corner]
        stability.semilogx(bare[corner]["frequency"] / 1e9, bare[corner]["mu"], color=color,
                           linewidth=1.0, label=label)
        stability.semilogx(bonded[corner]["frequency"] / 1e9, bonded[corner]["mu"], color=color,
                           linewidth=1.0, linestyle=(0, (6, 3)))

    _stability_axis(stability, bonded, "Stability factor mu, bare (solid) and bonded (dashed)",
                    "bonded: least")
    stability.legend(fontsize=6, loc="upper right")
    return _finish(figure)


def plot_twotone(spectrum, footer):
    figure, axes = _figure(footer)
    axis = axes[0][0]
    frequency = spectrum["frequency"] / 1e9
    level = spectrum["level"]
    floor = math.floor(np.min(level[np.isfinite(level)]) / 10.0) * 10.0 - 10.0
    shown = np.maximum(level, floor)
    axis.vlines(frequency, floor, shown, color="tab:blue", linewidth=1.5)
    axis.plot(frequency, shown, "o", color="tab:blue", markersize=3)

    # tone and product labels
    figures = spectrum["figures"]
    lower, upper = TONES
    labels = [
        (lower,             "right", f"f1 {figures['pout_lo_dbm']:.2f} dBm"),
        (upper,             "left",  f"f2 {figures['pout_hi_dbm']:.2f} dBm"),
        (2 * lower - upper, "right", f"2f1-f2 {figures['imd3_lo_dbc']:.1f} dBc"),
        (2 * upper - lower, "left",  f"2f2-f1 {figures['imd3_hi_dbc']:.1f} dBc"),
    ]
    for position, side, text in labels:
        index = int(np.argmin(np.abs(spectrum["frequency"] - position)))
        shift = -4 if side == "right" else 4
        axis.annotate(text, (frequency[index], shown[index]), xytext=(shift, 2),
                      textcoords="offset points", ha=side, va="bottom", fontsize=7)

    top = max(10.0, math.ceil(np.max(shown) / 10.0) * 10.0 + 10.0)
    axis.set_ylim(floor, top)
    axis.set_xlim(FOCUS[0] / 1e9, FOCUS[1] / 1e9)
    axis.set_xlabel("Frequency (GHz)", fontsize=8)
    axis.set_ylabel("Output power (dBm into 50 ohm)", fontsize=8)
    beat = 1e9 / (upper - lower)
    axis.set_title(f"Two-tone output spectrum, {CORNERS[TYPICAL][0]}, last {beat:g} ns beat",
                   fontsize=9)
    return _finish(figure)


def plot_imd3(curves, footer):
    figure, axes = _figure(footer)
    axis = axes[0][0]
    for corner, curve in curves.items():
        label, color = CORNERS[corner]
        axis.plot(curve["pout"], curve["imd3"], color=color, linewidth=1.2, label=label)
        axis.plot(model.TARGET_DBM, curve["tr_lo"], "v", color=color, markersize=5,
                  markerfacecolor="none")
        axis.plot(model.TARGET_DBM, curve["tr_hi"], "^", color=color, markersize=5,
                  markerfacecolor="none")
    axis.axhline(IMD3_LIMIT, color="tab:red", linewidth=0.8, linestyle="--")
    axis.annotate(f"limit {IMD3_LIMIT:g} dBc", (TONE_RANGE[0], IMD3_LIMIT), xytext=(2, 2),
                  textcoords="offset points", fontsize=7, color="tab:red")

    # marker key
    axis.plot([], [], "v", color="0.3", markerfacecolor="none",
              label="transistors, lower product")
    axis.plot([], [], "^", color="0.3", markerfacecolor="none",
              label="transistors, upper product")
    axis.set_xlim(TONE_RANGE)
    axis.set_xlabel("Output power per tone (dBm)", fontsize=8)
    axis.set_ylabel("IMD3 (dBc)", fontsize=8)
    axis.set_title("Model IMD3, tones at 2.40 and 2.48 GHz", fontsize=9)
    axis.legend(fontsize=6, loc="lower right")
    return _finish(figure)


def plot_mismatch(samples, footer):
    figure, axes = _figure(footer)
    axis = axes[0][0]
    every = np.concatenate(list(samples.values()))
    low = math.floor(min(every.min(), IMD3_LIMIT) - 1.0)
    high = math.ceil(max(every.max(), IMD3_LIMIT) + 1.0)
    edges = np.linspace(low, high, 2 * (high - low) + 1)
    for corner, values in samples.items():
        label, color = CORNERS[corner]
        axis.hist(values, bins=edges, color=color, alpha=0.45,
                  label=f"{label}, worst {values.max():.1f} dBc")
    axis.axvline(IMD3_LIMIT, color="tab:red", linewidth=0.8, linestyle="--",
                 label=f"limit {IMD3_LIMIT:g} dBc")
    axis.set_xlabel(f"Model IMD3 at {model.TARGET_DBM:g} dBm per tone (dBc)", fontsize=8)
    axis.set_ylabel("Samples", fontsize=8)
    axis.set_title(f"IMD3 over {SAMPLES} mismatch samples per corner", fontsize=9)
    axis.legend(fontsize=6, loc="upper left")
    return _finish(figure)


def plot_evm(figures, footer):
    figure, axes = _figure(footer)
    axis = axes[0][0]
    received = figures["received"].reshape(-1)
    levels = np.arange(-7, 8, 2) / math.sqrt(42.0)
    ideal_i, ideal_q = np.meshgrid(levels, levels)
    axis.plot(received.real, received.imag, ".", color="tab:blue", markersize=1.5,
              alpha=0.6)
    axis.plot(ideal_i.reshape(-1), ideal_q.reshape(-1), "+", color="tab:red", markersize=6,
              markeredgewidth=0.8)
    limit = 1.35 * levels[-1]
    axis.set_xlim(-limit, limit)
    axis.set_ylim(-limit, limit)
    axis.set_aspect("equal")
    axis.set_xlabel("I", fontsize=8)
    axis.set_ylabel("Q", fontsize=8)
    axis.set_title(f"64-QAM OFDM constellation, {CORNERS[TYPICAL][0]}", fontsize=9)

    # Rounding first keeps a level just below 0 dBm from printing as -0.0.
    power = round(figures["pout_avg_dbm"], 1) + 0.0
    summary = (f"EVM {figures['evm_pct']:.2f} %\n"
               f"{power:.1f} dBm average output\n"
               f"PAPR {figures['papr_db']:.1f} dB\n"
               f"{received.size // evm.USED.size} symbols, {evm.USED.size} carriers\n"
               f"gain removed by best fit")
    axis.text(1.05, 1.0, summary, transform=axis.transAxes, fontsize=7, va="top")
    return _finish(figure)


def plot_linearity(results, footer):
    figure, axes = _figure(footer)
    axis = axes[0][0]
    limit = results["limit"]
    for stage, curve in results["curves"].items():
        label, color = STAGES[stage]
        axis.plot(curve["pout"], curve["imd3"], color=color, linewidth=1.2, marker="o",
                  markersize=3, label=label)

        # levels that the level loop did not reach, at their measured power
        missed = ~curve["reached"]
        if np.any(missed):
            axis.plot(curve["pout"][missed], curve["imd3"][missed], "x", color=color,
                      markersize=6)
        if curve["crossing"] is not None:
            axis.plot(curve["crossing"], limit, "D", color=color, markersize=4,
                      markerfacecolor="none")
            axis.annotate(f"{curve['crossing']:.2f} dBm", (curve["crossing"], limit),
                          xytext=(-4, 4 if stage == "trimmed" else -10),
                          textcoords="offset points", ha="right", fontsize=7, color=color)
    axis.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
    axis.annotate(f"limit {limit:g} dBc", (0.02, limit), xycoords=("axes fraction", "data"),
                  xytext=(0, 2), textcoords="offset points", fontsize=7, color="tab:red")
    axis.set_xlabel("Output power per tone (dBm)", fontsize=8)
    axis.set_ylabel("IMD3, worse product (dBc)", fontsize=8)
    corner = CORNERS.get(results["corner"], (results["corner"],))[0]
    axis.set_title(f"IMD3 against output power, tones at 2.40 and 2.48 GHz, {corner}",
                   fontsize=9)
    axis.legend(fontsize=6, loc="lower right")
    return _finish(figure)


#==============================================================================
# Command line
#==============================================================================
def build(run_dir, out_dir):
    """Read and compute every curve first, so that a bad input leaves no plot behind."""
    run = Path(run_dir)
    if not run.is_dir():
        raise MeasureError(f"{run_dir}: no such run folder")
    circuit = SOURCE.format(run=run_dir, what="extracted core")
    fitted = SOURCE.format(run=run_dir, what="model identified on the extracted core")

    # files first, the slow model sweeps last
    ramps = read_compression(run)
    sparameters = read_sparameters(run)
    bonded = read_sparameters(run, "sp_package")
    spectrum = read_twotone(run)
    samples = read_mismatch(run)
    curves = model_curves(run)
    modulation = constellation(run)

    figures = {
        "datasheet_compression.png": plot_compression(ramps, circuit),
        "datasheet_sparameters.png": plot_sparameters(sparameters, circuit),
        "datasheet_package.png":     plot_package(sparameters, bonded, circuit),
        "datasheet_twotone.png":     plot_twotone(spectrum, circuit),
        "datasheet_imd3.png":        plot_imd3(curves, fitted),
        "datasheet_mismatch.png":    plot_mismatch(samples, fitted),
        "datasheet_evm.png":         plot_evm(modulation, fitted),
    }

    _save(figures, out_dir)

    # The plots are the output, so run_command has no figures to print.
    return {}


def build_linearity(run_dir, out_dir):
    """The linearity figure alone, from the folder that make linearity writes."""
    path = Path(run_dir) / LINEARITY_RUN
    results = read_linearity(path)
    footer = (f"make datasheet-linearity (ustpa.datasheet) from {path}, transistors "
              f"on the extracted core")
    _save({"datasheet_linearity.png": plot_linearity(results, footer)}, out_dir)
    return {}


def _save(figures, out_dir):
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    for name, figure in figures.items():
        figure.savefig(out / name, dpi=DPI, pil_kwargs={"optimize": True})
        print(out / name)


def _parse(argv):
    parser = argparse.ArgumentParser(
        prog="python -m ustpa.datasheet",
        description="Datasheet plots from the spec folders of a sign-off run.")
    parser.add_argument("run_dir", help="sign-off run folder, normally build/signoff/ustpa")
    parser.add_argument("out_dir", help="folder for the PNG files, normally doc")
    parser.add_argument("--linearity", action="store_true",
                        help="only the IMD3 against output power figure, from the run "
                             "folder of make linearity (normally build/linearity)")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = _parse(argv)
    command = build_linearity if arguments.linearity else build
    return run_command("datasheet", lambda: command(arguments.run_dir, arguments.out_dir))


if __name__ == "__main__":
    sys.exit(main())
