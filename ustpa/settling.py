#------------------------------------------------------------------------------
# settling.py  output phasor and bias nodes after an amplitude step
#------------------------------------------------------------------------------

import argparse
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from ustpa import MeasureError, raw, run_command

FREQUENCY = 2.44e9
SAMPLES_PER_PERIOD = 32
FINAL_PERIODS = 5
SMOOTH_PERIODS = 10
TAIL = 10e-9
READ_AT = 6e-9
RING_UP = 2e-9
TOLERANCE_PCT = 0.02

OUTPUT = "v(rf_out)"
ENVELOPE = "v(env)"
BIAS_NODES = {
    "vb_main": "v(xdut.vb_main)",
    "vb_aux": "v(xdut.vb_aux)",
    "casg": "v(xdut.casg)",
    "g_main": "v(xdut.xrf.g_main)",
    "g_aux": "v(xdut.xrf.g_aux)",
}


def step_time(time, envelope):
    """Start and top of the one rising step of the envelope."""
    low, high = envelope[0], np.max(envelope)
    if high <= low or high <= 0.0:
        raise MeasureError("the envelope holds no step")
    rising = np.flatnonzero(envelope > low + 1e-3 * (high - low))
    start = time[rising[0] - 1] if rising[0] > 0 else time[0]
    top = np.flatnonzero(envelope >= high - 1e-3 * (high - low))[0]
    if np.any(envelope[top:] < low + 0.5 * (high - low)):
        raise MeasureError("the envelope falls back after its step")
    return start, time[top]


def periods(time, signal, first, count):
    """Phasor and mean of each whole period from first on."""
    period = 1.0 / FREQUENCY
    span = count * period
    begin = max(int(np.searchsorted(time, first, side="right")) - 2, 0)
    end = min(int(np.searchsorted(time, first + span, side="left")) + 2, time.size)
    grid = first + span * np.arange(count * SAMPLES_PER_PERIOD) / (count * SAMPLES_PER_PERIOD)
    values = CubicSpline(time[begin:end], signal[begin:end])(grid).reshape(count, SAMPLES_PER_PERIOD)
    carrier = np.exp(-2j * np.pi * FREQUENCY * grid).reshape(count, SAMPLES_PER_PERIOD)
    return 2.0 * np.mean(values * carrier, axis=1), np.mean(values, axis=1)


def measure(path, read_at=READ_AT, tolerance_pct=TOLERANCE_PCT, bias=True):
    """Settling of the output phasor and the bias excursions after the step."""
    nodes = [OUTPUT, ENVELOPE] + (list(BIAS_NODES.values()) if bias else [])
    time, vectors = raw.transient(path, nodes)
    start, top = step_time(time, vectors[ENVELOPE])
    period = 1.0 / FREQUENCY

    # whole periods before and after the step
    before = int((start - time[0]) / period)
    after = int((time[-1] - start) / period)
    tail = int(round(TAIL / period))
    if before < FINAL_PERIODS or after * period < read_at + 2 * TAIL:
        raise MeasureError(f"{path}: {before} periods before the step and {after} after "
                           f"are too few (truncated file?)")
    phasor, _ = periods(time, vectors[OUTPUT], start, after)
    final = np.mean(phasor[-tail:])
    if final == 0.0:
        raise MeasureError(f"{path}: no output at {FREQUENCY / 1e9:g} GHz")

    # The last 10 ns set the final value. A slow tail (a bias node with a
    # time constant of tens of ns) hides inside it, so the 10 ns before must
    # agree with it to a quarter of the band, or the record is refused.
    drift = 100.0 * abs(np.mean(phasor[-2 * tail:-tail]) - final) / abs(final)
    if drift > 0.25 * tolerance_pct:
        raise MeasureError(f"{path}: the output still drifts by {drift:.3g} % over the last "
                           f"{2e9 * TAIL:g} ns, so the record has not settled")

    # Read on 10-period means (4.1 ns), the model bench's own windows. Single
    # periods jitter by 0.01 to 0.02 % at ss_3v0_m20.
    kernel = np.ones(SMOOTH_PERIODS) / SMOOTH_PERIODS
    smooth = np.convolve(phasor, kernel, mode="valid")
    error = 100.0 * np.abs(smooth - final) / abs(final)
    firsts = start + period * np.arange(smooth.size)
    ends = firsts + SMOOTH_PERIODS * period
    late = firsts >= start + read_at
    outside = np.flatnonzero(error > tolerance_pct)
    settle = ends[outside[-1]] - start if outside.size else 0.0
    if outside.size and ends[outside[-1]] > time[-1] - 2 * TAIL:
        raise MeasureError(f"{path}: the output leaves the {tolerance_pct:g} % band in the last "
                           f"{2e9 * TAIL:g} ns, so the record has not settled")
    figures = {
        "settle_error_pct": float(np.max(error[late])),
        "settle_ns": 1e9 * settle,
        "tail_drift_pct": drift,
    }

    # Bias excursions from the value before the step, ripple averaged out. The
    # tanks ring up for about 2 ns after the edge, and the mean of a growing
    # swing is not its DC level, so those periods are left out.
    skip = before + int(np.ceil((top - start + RING_UP) / period))
    for name, node in (BIAS_NODES.items() if bias else []):
        _, level = periods(time, vectors[node], start - before * period, before + after)
        reference = np.mean(level[before - FINAL_PERIODS:before])
        excursion = level[skip:] - reference
        figures[f"{name}_step_mv"] = 1e3 * float(excursion[np.argmax(np.abs(excursion))])
    return figures


def _parse(argv):
    parser = argparse.ArgumentParser(
        prog="python -m ustpa.settling",
        description="Settling of the 2.44 GHz output phasor after an envelope step.")
    parser.add_argument("file", help="ngspice raw file with the transient")
    parser.add_argument("--read-at", type=float, default=READ_AT,
                        help="time after the step from which settle_error_pct is read (s)")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_PCT,
                        help="band in %% of the final phasor for settle_ns (default 0.02)")
    parser.add_argument("--no-bias", action="store_true",
                        help="read the output only, without the bias nodes")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = _parse(argv)
    return run_command("settling", lambda: measure(
        arguments.file, arguments.read_at, arguments.tolerance, not arguments.no_bias))


if __name__ == "__main__":
    sys.exit(main())
