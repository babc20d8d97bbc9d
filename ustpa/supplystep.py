#------------------------------------------------------------------------------
# supplystep.py  bias and output recovery after a supply step
#------------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from ustpa import MeasureError, raw, run_command
from ustpa.settling import FREQUENCY, SMOOTH_PERIODS, TOLERANCE_PCT, periods

SUPPLY = "v(vdd_pa)"
OUTPUT = "v(rf_out)"
NODES = {
    "vdd_chip": "vdd_chip",
    "casg": "v(xdut.casg)",
    "vb_main": "v(xdut.vb_main)",
    "vb_aux": "v(xdut.vb_aux)",
    "vb_drv": "v(xdut.vb_drv)",
    "rf_out": OUTPUT,
}
CASES = ("quiescent", "tone")

BAND_PCT = 2.0
SMALLEST_STEP = 10e-3
FINAL = 5e-9
SHORTEST_RECORD = 30e-9
LEAST_TONE = 10e-3

# A node that hardly moves is read against a tenth of the band, so that
# solver noise in both halves of the record cannot pass for a ring-up.
RING_FLOOR = 0.1


# ------------------------------------------------------------------------------
# Step and windows
# ------------------------------------------------------------------------------

def step_edges(time, supply):
    """Start, end and size of the one step on the board-side supply."""
    low, high = supply[0], supply[-1]
    size = high - low
    if abs(size) < SMALLEST_STEP:
        raise MeasureError(f"the board-side supply holds no step ({1e3 * size:.3g} mV)")
    moved = np.flatnonzero(np.abs(supply - low) > 1e-3 * abs(size))
    if moved[0] == 0:
        raise MeasureError("the supply steps at the first sample, so no level before it")
    arrived = np.flatnonzero(np.abs(supply - high) <= 1e-3 * abs(size))
    top = arrived[np.searchsorted(arrived, moved[0])]
    if np.any(np.abs(supply[top:] - high) > 0.5 * abs(size)):
        raise MeasureError("the supply falls back after its step")
    return time[moved[0] - 1], time[top], size


def window_levels(time, signal, start, before, after):
    """Mean of each whole carrier period, before and after the step."""
    period = 1.0 / FREQUENCY
    phasor, level = periods(time, signal, start - before * period, before + after)
    return phasor[:before], phasor[before:], level[:before], level[before:]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def recovery(before, after, ramp, band, floor):
    """Shift, peak, settling time and ring ratio of one node's window means.

    A node that is still out of the band, or still drifting, in the last
    2 * FINAL of the record has not settled. Its settling time is then the
    whole record after the step, which any row that the record can judge
    (max below that span) fails, and its other figures are still printed.
    """
    period = 1.0 / FREQUENCY
    tail = int(round(FINAL / period))
    final = np.mean(after[-tail:])
    deviation = after - final
    firsts = period * np.arange(after.size)
    ends = firsts + period

    late = firsts >= ramp
    peak = deviation[late][np.argmax(np.abs(deviation[late]))]

    drift = abs(np.mean(after[-2 * tail:-tail]) - final)
    outside = np.flatnonzero(np.abs(deviation) > band)
    if (outside.size and outside[-1] >= after.size - 2 * tail) or drift > 0.25 * band:
        settle = ends[-1]
    else:
        settle = ends[outside[-1]] if outside.size else 0.0

    half = after.size // 2
    first = np.max(np.abs(deviation[:half]))
    second = np.max(np.abs(deviation[half:]))
    return {
        "shift": final - np.mean(before[-tail:]),
        "peak": peak,
        "settle": settle,
        "ring_ratio": second / max(first, floor),
    }


def output_recovery(before, after, ramp, tolerance_pct):
    """Shift, peak error and settling time of the output phasor, in % of its final value."""
    period = 1.0 / FREQUENCY
    tail = int(round(FINAL / period))
    final = np.mean(after[-tail:])
    if abs(final) < LEAST_TONE:
        raise MeasureError(f"the tone run has no output at {FREQUENCY / 1e9:g} GHz "
                           f"({1e3 * abs(final):.3g} mV)")

    # 10-period means, as the settling bench reads its phasor
    kernel = np.ones(SMOOTH_PERIODS) / SMOOTH_PERIODS
    smooth = np.convolve(after, kernel, mode="valid")
    error = 100.0 * np.abs(smooth - final) / abs(final)
    firsts = period * np.arange(smooth.size)
    ends = firsts + SMOOTH_PERIODS * period

    late = firsts >= ramp
    outside = np.flatnonzero(error > tolerance_pct)
    if outside.size and ends[outside[-1]] > ends[-1] - 2 * FINAL:
        settle = ends[-1]
    else:
        settle = ends[outside[-1]] if outside.size else 0.0
    start = abs(np.mean(before[-tail:]))
    return {
        "shift_pct": 100.0 * (abs(final) - start) / start,
        "peak_pct": float(np.max(error[late])),
        "settle_ns": 1e9 * settle,
    }


def measure_plot(time, vectors, case, band_pct, tolerance_pct):
    """Figures of one transient, named after its case."""
    start, top, size = step_edges(time, vectors[SUPPLY])
    period = 1.0 / FREQUENCY
    before = int((start - time[0]) / period)
    after = int((time[-1] - start) / period)
    tail = int(round(FINAL / period))
    if before < tail or after * period < SHORTEST_RECORD:
        raise MeasureError(f"{1e9 * before * period:.3g} ns before the step and "
                           f"{1e9 * after * period:.3g} ns after are too short (truncated record?)")

    band = 0.01 * band_pct * abs(size)
    figures = {}
    worst_settle, worst_ring = 0.0, 0.0
    for name, node in NODES.items():
        phasor_before, phasor_after, level_before, level_after = window_levels(
            time, vectors[node], start, before, after)
        node_figures = recovery(level_before, level_after, top - start, band,
                                RING_FLOOR * band)
        figures[f"{case}_{name}_shift_mv"] = 1e3 * node_figures["shift"]
        figures[f"{case}_{name}_peak_mv"] = 1e3 * node_figures["peak"]
        figures[f"{case}_{name}_settle_ns"] = 1e9 * node_figures["settle"]
        figures[f"{case}_{name}_ring_ratio"] = node_figures["ring_ratio"]
        worst_settle = max(worst_settle, node_figures["settle"])
        worst_ring = max(worst_ring, node_figures["ring_ratio"])

        if case == "tone" and node == OUTPUT:
            output = output_recovery(phasor_before, phasor_after, top - start, tolerance_pct)
            for key, value in output.items():
                figures[f"tone_output_{key}"] = value
        elif case == "quiescent" and node == OUTPUT:
            figures["quiescent_output_mv"] = 1e3 * float(np.max(np.abs(phasor_after[-tail:])))
    return figures, worst_settle, worst_ring


def measure(path, band_pct=BAND_PCT, tolerance_pct=TOLERANCE_PCT, cases=CASES):
    """Figures of every case in the file, the worst node's first."""
    plots = [plot for plot in raw.read(path) if plot.names[0].lower() == "time"]
    if len(plots) != len(cases):
        raise MeasureError(f"{path}: {len(plots)} transient plots where {len(cases)} "
                           f"({', '.join(cases)}) are expected")

    figures = {}
    worst_settle, worst_ring = 0.0, 0.0
    for case, plot in zip(cases, plots):
        try:
            time, vectors = raw.transient(path, [SUPPLY, *NODES.values()], [plot])
            case_figures, settle, ring = measure_plot(time, vectors, case, band_pct,
                                                      tolerance_pct)
        except MeasureError as error:
            message = str(error)
            if not message.startswith(str(path)):
                message = f"{path}: {message}"
            raise MeasureError(f"{message} ({case} plot)") from None
        figures.update(case_figures)
        worst_settle = max(worst_settle, settle)
        worst_ring = max(worst_ring, ring)
    return {"settle_ns": 1e9 * worst_settle, "ring_ratio": worst_ring, **figures}


def _parse(argv):
    parser = argparse.ArgumentParser(
        prog="python -m ustpa.supplystep",
        description="Recovery of the bias nodes and the output after a step on vdd_pa.")
    parser.add_argument("file", help="ngspice raw file with the quiescent and tone transients")
    parser.add_argument("--band", type=float, default=BAND_PCT,
                        help="settling band in %% of the supply step (default 2)")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_PCT,
                        help="band in %% of the final output phasor (default 0.02)")
    parser.add_argument("--quiescent-only", action="store_true",
                        help="the file holds the quiescent transient alone")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = _parse(argv)
    cases = CASES[:1] if arguments.quiescent_only else CASES
    return run_command("supplystep", lambda: measure(
        arguments.file, arguments.band, arguments.tolerance, cases))


if __name__ == "__main__":
    sys.exit(main())
