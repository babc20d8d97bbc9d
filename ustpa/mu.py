#------------------------------------------------------------------------------
# mu.py  Edwards-Sinsky stability factor from a Touchstone file
#------------------------------------------------------------------------------

import argparse
import sys
import warnings

import numpy as np
import skrf

from ustpa import MeasureError, run_command


def _check_lines(path):
    """Reject a version 1 two-port file whose data lines are not nine numbers each.

    scikit-rf reports a line cut short only as a reshape error, so the data
    lines are counted here first to give a readable message.
    """
    with open(path, "r", encoding="latin-1") as handle:
        lines = handle.read().splitlines()
    if any(line.lstrip().startswith("[") for line in lines):
        return
    if not any(line.lstrip().startswith("#") for line in lines):
        raise MeasureError(f"{path}: no option line (not a Touchstone file)")

    rows = 0
    for number, line in enumerate(lines, start=1):
        text = line.split("!", 1)[0].strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        try:
            [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric (garbled file)") from None
        if len(fields) != 9:
            raise MeasureError(f"{path}: line {number} has {len(fields)} of 9 values "
                               f"(truncated or garbled file)")
        rows += 1
    if rows == 0:
        raise MeasureError(f"{path}: no data lines")


def read_network(path):
    _check_lines(path)
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except OSError:
        raise
    except Exception as error:
        raise MeasureError(f"{path}: unreadable Touchstone file ({error})") from None
    if network.nports != 2:
        raise MeasureError(f"{path}: {network.nports}-port data, a two-port is needed")
    return network


def mu_factor(s):
    """Edwards-Sinsky mu for S of shape (points, 2, 2)."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1.0 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def measure(path, fmin=0.1e9, fmax=10e9):
    network = read_network(path)
    frequency = network.f
    inside = (frequency >= fmin * (1 - 1e-9)) & (frequency <= fmax * (1 + 1e-9))
    if not inside.any():
        raise MeasureError(f"{path}: no point between {fmin / 1e9:g} and {fmax / 1e9:g} GHz")

    with np.errstate(divide="ignore", invalid="ignore"):
        mu = mu_factor(network.s[inside])
    if not np.all(np.isfinite(mu)):
        raise MeasureError(f"{path}: mu is undefined at some frequency (zero denominator)")
    worst = int(np.argmin(mu))
    return {
        "mu_min": float(mu[worst]),
        "mu_min_freq_ghz": float(frequency[inside][worst] / 1e9),
    }


def _parse(argv):
    parser = argparse.ArgumentParser(
        prog="python -m ustpa.mu",
        description="Least Edwards-Sinsky mu of a two-port over a frequency range.")
    parser.add_argument("file", help="Touchstone two-port (.s2p)")
    parser.add_argument("--fmin", type=float, default=0.1e9, help="lowest frequency in Hz")
    parser.add_argument("--fmax", type=float, default=10e9, help="highest frequency in Hz")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = _parse(argv)
    return run_command("mu", lambda: measure(arguments.file, arguments.fmin, arguments.fmax))


if __name__ == "__main__":
    sys.exit(main())
