#------------------------------------------------------------------------------
# evm.py  64-QAM OFDM EVM through the model
#------------------------------------------------------------------------------

import argparse
import json
import math
import sys

import numpy as np

from ustpa import MeasureError
from ustpa.model import LOAD, Model

FFT_POINTS = 64
USED = np.r_[-26:0, 1:27]         # 52 carriers, DC left empty
PREFIX = 16
OVERSAMPLE = 8
SYMBOLS = 20
SEED = 20
TARGET_DBM = 0.0


def record(symbols=SYMBOLS, seed=SEED):
    """Seeded 64-QAM OFDM record: (time samples, carrier symbols)."""
    rng = np.random.default_rng(seed)
    levels = np.arange(-7, 8, 2)
    carriers = rng.choice(levels, (symbols, USED.size)) \
        + 1j * rng.choice(levels, (symbols, USED.size))
    carriers = carriers / math.sqrt(42.0)          # unit average power
    points = FFT_POINTS * OVERSAMPLE
    spectrum = np.zeros((symbols, points), dtype=complex)
    spectrum[:, USED % points] = carriers
    body = np.fft.ifft(spectrum, axis=1) * points
    prefixed = np.hstack([body[:, -PREFIX * OVERSAMPLE:], body])
    return prefixed.reshape(-1), carriers


def demodulate(samples, symbols):
    points = FFT_POINTS * OVERSAMPLE
    blocks = samples.reshape(symbols, (FFT_POINTS + PREFIX) * OVERSAMPLE)[:, PREFIX * OVERSAMPLE:]
    return (np.fft.fft(blocks, axis=1) / points)[:, USED % points]


def output_dbm(samples, load=LOAD):
    return 10.0 * math.log10(np.mean(np.abs(samples) ** 2) / (2.0 * load) / 1e-3)


def scale_for(block, wave, target_dbm, high=1.0):
    """Input scale up to high that puts the average output power at target_dbm (bisection)."""
    low = 1e-6
    if not output_dbm(block(low * wave)) < target_dbm < output_dbm(block(high * wave)):
        raise MeasureError(f"{target_dbm} dBm average output lies outside the model's range")
    for _ in range(80):
        middle = math.sqrt(low * high)
        if output_dbm(block(middle * wave)) < target_dbm:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def measure(block, target_dbm=TARGET_DBM, symbols=SYMBOLS, seed=SEED, span=None):
    """EVM with the best-fit complex gain removed.

    span, where given, is the largest input the block was identified over; a
    record that peaks above it is refused, because the polynomial would be
    read outside its fit.
    """
    wave, reference = record(symbols, seed)

    # A polynomial read far outside its fit overflows, so the search stops at
    # the scale where the record's peak meets the identified range.
    unit_peak = float(np.max(np.abs(wave)))
    bounded = span is not None and math.isfinite(span)
    high = span / unit_peak if bounded else 1.0
    try:
        wave = wave * scale_for(block, wave, target_dbm, high)
    except MeasureError:
        if not bounded:
            raise
        raise MeasureError(f"the OFDM record at {target_dbm} dBm average output would peak "
                           f"above the identified range of {span:.4g} V") from None
    peak = float(np.max(np.abs(wave)))
    received = demodulate(block(wave), symbols)
    gain = np.vdot(reference, received) / np.vdot(reference, reference)
    error = received - gain * reference
    value = math.sqrt(np.sum(np.abs(error) ** 2) / np.sum(np.abs(gain * reference) ** 2))
    return {
        "evm_pct": 100.0 * value,
        "pout_avg_dbm": output_dbm(block(wave)),
        "pin_avg_v2": float(np.mean(np.abs(wave) ** 2)),
        "papr_db": 20.0 * math.log10(peak / math.sqrt(np.mean(np.abs(wave) ** 2))),
        "received": received / gain,
        "reference": reference,
    }


def _parse(argv):
    parser = argparse.ArgumentParser(
        prog="python -m ustpa.evm",
        description="EVM of a seeded 20 MHz 64-QAM OFDM record through the model.")
    parser.add_argument("model", help="model file written by python -m ustpa.model --save")
    parser.add_argument("--pout", type=float, default=TARGET_DBM,
                        help="average output power in dBm (default 0)")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = _parse(argv)
    try:
        with open(arguments.model) as stream:
            try:
                data = json.load(stream)
            except json.JSONDecodeError as error:
                raise MeasureError(f"{arguments.model}: not a model file ({error})") from None
        identified = Model.from_dict(data)
        figures = measure(identified, arguments.pout, span=identified.span)
    except (MeasureError, OSError, ValueError) as error:
        print(f"evm: error: {error}", file=sys.stderr)
        return 1
    print("# figures below come from the behavioural model")
    for name in ("evm_pct", "pout_avg_dbm", "papr_db"):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
