#------------------------------------------------------------------------------
# twotone.py  tone power and IMD3 from a transient
#------------------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from ustpa import MeasureError, raw, run_command

GRID_POINTS = 2048
BIN_TOLERANCE = 1e-6


def tone_bin(frequency, window):
    position = frequency * window
    index = round(position)
    if abs(position - index) > BIN_TOLERANCE * max(1.0, position):
        raise MeasureError(f"{frequency / 1e9:g} GHz is not a whole number of cycles in "
                           f"the window ({window * 1e9:g} ns)")
    return index


def _dbm(amplitude, load):
    return 10.0 * math.log10(amplitude ** 2 / (2.0 * load) / 1e-3)


def spectrum(time, signal, window, highest):
    """One-sided spectrum (peak volts per bin) of the last window of a record.

    The record is resampled by a cubic spline onto a uniform grid fine enough
    for the highest bin of interest and for the simulator's own points.
    """
    start = time[-1] - window
    first = max(int(np.searchsorted(time, start, side="right")) - 2, 0)
    points = GRID_POINTS
    while points < 4 * highest or points < 2 * (time.size - first):
        points *= 2
    grid = start + window * np.arange(points) / points
    return 2.0 * np.fft.rfft(CubicSpline(time[first:], signal[first:])(grid)) / points


def measure(path, tones, node="v(rf_out)", load=50.0, target=1.05, beats=1, record=None):
    """Tone powers and third-order products over the last beats of a transient.

    record, when given, is the (time, signal) pair already read from path.
    """
    lower, upper = sorted(float(tone) for tone in tones)
    if lower <= 0.0 or upper == lower or 2.0 * lower <= upper:
        raise MeasureError(f"tones must be distinct and the lower product above 0 Hz "
                           f"(got {tones[0]:g} and {tones[1]:g})")
    if load <= 0.0:
        raise MeasureError(f"load must be positive (got {load})")
    if beats < 1 or beats != int(beats):
        raise MeasureError(f"beats must be a whole number of 1 or more (got {beats})")
    window = int(beats) / (upper - lower)

    # load and check the record
    if record is None:
        time, vectors = raw.transient(path, [node])
        record = (time, vectors[node])
    time, signal = record

    # last beats, one window
    stop = time[-1]
    if time[0] > stop - window + 1e-9 * window:
        read = "one beat" if beats == 1 else f"{int(beats)} beats"
        raise MeasureError(f"{path}: covers {(stop - time[0]) * 1e9:.4g} ns, "
                           f"less than {read} of {window * 1e9:.4g} ns")
    bins = {
        "lo": tone_bin(lower, window),
        "hi": tone_bin(upper, window),
        "imd_lo": tone_bin(2.0 * lower - upper, window),
        "imd_hi": tone_bin(2.0 * upper - lower, window),
    }
    lines = spectrum(time, signal, window, bins["imd_hi"])
    amplitude = {name: abs(lines[index]) for name, index in bins.items()}
    for name, value in amplitude.items():
        if value == 0.0:
            raise MeasureError(f"{path}: no signal at the {name} bin")

    # figures
    pout_lo = _dbm(amplitude["lo"], load)
    pout_hi = _dbm(amplitude["hi"], load)
    pout_tone = pout_lo if abs(pout_lo - target) >= abs(pout_hi - target) else pout_hi
    imd3_lo = 20.0 * math.log10(amplitude["imd_lo"] / amplitude["lo"])
    imd3_hi = 20.0 * math.log10(amplitude["imd_hi"] / amplitude["hi"])
    return {
        "pout_lo_dbm": pout_lo,
        "pout_hi_dbm": pout_hi,
        "pout_tone_dbm": pout_tone,
        "imd3_lo_dbc": imd3_lo,
        "imd3_hi_dbc": imd3_hi,
        "imd3_dbc": max(imd3_lo, imd3_hi),
    }


def _parse(argv):
    parser = argparse.ArgumentParser(
        prog="python -m ustpa.twotone",
        description="Tone power and IMD3 over the last beat of a two-tone transient.")
    parser.add_argument("file", help="ngspice raw file with the transient")
    parser.add_argument("--tones", nargs=2, type=float, required=True, metavar=("F1", "F2"),
                        help="tone frequencies in Hz, either order")
    parser.add_argument("--node", default="v(rf_out)", help="output vector (default v(rf_out))")
    parser.add_argument("--load", type=float, default=50.0, help="load in ohm (default 50)")
    parser.add_argument("--beats", type=int, default=1,
                        help="beats read at the end of the record (default 1)")
    parser.add_argument("--target", type=float, default=1.05,
                        help="tone power in dBm that pout_tone_dbm is judged against (default 1.05)")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = _parse(argv)
    return run_command("twotone", lambda: measure(
        arguments.file, arguments.tones, arguments.node, arguments.load, arguments.target,
        arguments.beats))


if __name__ == "__main__":
    sys.exit(main())
