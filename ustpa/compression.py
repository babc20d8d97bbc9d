#------------------------------------------------------------------------------
# compression.py  output 1 dB compression point and PAE
#------------------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np

from ustpa import MeasureError, run_command

REQUIRED = ("pin_dbm", "pout_dbm", "pdc_mw")
COMPRESSION_DB = 1.0


def read_table(path):
    """Column names and a (rows, columns) array from a whitespace table."""
    with open(path, "r", encoding="latin-1") as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty table")

    names = " ".join(lines[0][1]).lstrip("#").split()
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in header")
    missing = [name for name in REQUIRED if name not in names]
    if missing:
        raise MeasureError(f"{path}: header lacks {', '.join(missing)}")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} of "
                               f"{len(names)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: line {number} holds a non-finite value")
        rows.append(values)
    return names, np.array(rows, dtype=float).reshape(len(rows), len(names))


def compression_point(names, table):
    """Interpolate every column at the step where gain has fallen by 1 dB."""
    if table.shape[0] < 3:
        raise MeasureError(f"the ramp has {table.shape[0]} steps, at least 3 are needed")
    columns = {name: table[:, index] for index, name in enumerate(names)}
    pin = columns["pin_dbm"]
    if np.any(np.diff(pin) <= 0.0):
        raise MeasureError("pin_dbm does not rise from step to step")

    # first crossing of the 1 dB line
    gain = columns["pout_dbm"] - pin
    compression = gain[0] - gain
    crossed = np.nonzero(compression >= COMPRESSION_DB)[0]
    crossed = crossed[crossed > 0]
    if crossed.size == 0:
        raise MeasureError(f"gain never falls by 1 dB (least gain {gain.min():.3f} dB "
                           f"against {gain[0]:.3f} dB small-signal)")
    upper = int(crossed[0])
    lower = upper - 1
    fraction = (COMPRESSION_DB - compression[lower]) / (compression[upper] - compression[lower])

    def at_point(name):
        column = columns[name]
        return float(column[lower] + fraction * (column[upper] - column[lower]))

    pin_point = at_point("pin_dbm")
    pout_point = at_point("pout_dbm")
    pdc_point = at_point("pdc_mw")
    if pdc_point <= 0.0:
        raise MeasureError(f"pdc_mw is {pdc_point:g} at the compression point")
    pae = 100.0 * (10.0 ** (pout_point / 10.0) - 10.0 ** (pin_point / 10.0)) / pdc_point

    figures = {"op1db_dbm": pout_point, "pin1db_dbm": pin_point, "pae_pct": pae}
    for name in names:
        if name in REQUIRED:
            continue
        if name in figures:
            raise MeasureError(f"extra column {name} clashes with a computed figure")
        figures[name] = at_point(name)
    return figures


def measure(path):
    names, table = read_table(path)
    try:
        return compression_point(names, table)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def _parse(argv):
    parser = argparse.ArgumentParser(
        prog="python -m ustpa.compression",
        description="Output 1 dB compression point and PAE from a power ramp table.")
    parser.add_argument("table", help="whitespace table with pin_dbm, pout_dbm and pdc_mw")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = _parse(argv)
    return run_command("compression", lambda: measure(arguments.table))


if __name__ == "__main__":
    sys.exit(main())
