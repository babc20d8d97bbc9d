#------------------------------------------------------------------------------
# model.py  complex-baseband model of the amplifier
#------------------------------------------------------------------------------
"""Memoryless complex-baseband model identified from stepped-amplitude sweeps.

    u_main = G_main(x)                 input block: source wave to the gates
    u_aux  = G_aux(x)
    i      = P_main(u_main) + P_aux(u_aux)   sections, current drawn from s
    y      = z_out * i                 output block: CG, T2 and the 50 ohm load

Every block is an odd complex polynomial, P(u) = sum_k c_k u |u|^(2k), so its
AM-AM and AM-PM follow from one set of coefficients. x, u and y are phasors
(peak volts) at 2.44 GHz, i is in amperes. The common gate and its shared
source node are carried inside the in-situ section polynomials, so the output
block is the small-signal transimpedance from s to rf_out.
"""

import argparse
import json
import math
import sys
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import CubicSpline

from ustpa import MeasureError, raw, run_command

FREQUENCY          = 2.44e9
LOAD               = 50.0
PERIODS            = 4        # periods in each read window
SETTLE             = 2e-9     # least time after a step before its first window
SETTLED_PCT        = 0.02     # window-to-window change at which a step is read
SAMPLES_PER_PERIOD = 64
AUX_OFF_V          = 0.3      # an aux gate below this carries no section current
TONE_SPACING       = 80e6
TARGET_DBM         = 1.05
ORDERS             = (3, 5, 7, 9)
HOLD_EVERY         = 3        # every third step is held back to choose the order
SHORT_ORDER        = 7        # fixed order for sweeps too short to hold steps back
CHOICE_STEPS       = 8        # least steps for the order to be chosen

NODES = {
    "source": "v(src)",
    "envelope": "v(env)",
    "gate_main": "v(xdut.xrf.g_main)",
    "gate_aux": "v(xdut.xrf.g_aux)",
    "output": "v(rf_out)",
}


#==============================================================================
# Odd complex polynomial
#==============================================================================
@dataclass
class Polynomial:
    coefficients: np.ndarray

    @classmethod
    def fit(cls, inputs, outputs, order):
        matrix = basis(inputs, order)
        weights = 1.0 / np.abs(outputs)
        solution, *_ = np.linalg.lstsq(matrix * weights[:, None], outputs * weights,
                                       rcond=None)
        return cls(solution)

    @property
    def order(self):
        return 2 * len(self.coefficients) - 1

    def __call__(self, signal):
        return basis(signal, self.order) @ self.coefficients

    def to_list(self):
        return [[value.real, value.imag] for value in self.coefficients]

    @classmethod
    def from_list(cls, values):
        return cls(np.array([complex(real, imag) for real, imag in values]))


def basis(signal, order):
    """Columns u |u|^(2k) for k = 0 .. (order - 1) / 2."""
    if order < 1 or order % 2 == 0:
        raise MeasureError(f"polynomial order must be odd and positive (got {order})")
    signal = np.asarray(signal, dtype=complex)
    magnitude = np.abs(signal) ** 2
    return np.column_stack([signal * magnitude ** k for k in range((order + 1) // 2)])


#==============================================================================
# Sweeps
#==============================================================================
@dataclass
class Sweep:
    path: str
    source: np.ndarray       # incident wave phasor, volts (source emf / 2)
    gate_main: np.ndarray
    gate_aux: np.ndarray
    output: np.ndarray
    settling: np.ndarray     # output change between the two windows each step is read at, %
    read_at: np.ndarray      # end of each step's read window after the step's start, s
    aux_gate_dc: float
    z_out: complex

    @property
    def aux_on(self):
        return self.aux_gate_dc >= AUX_OFF_V

    @property
    def steps(self):
        return self.source.size

    @property
    def settle_pct(self):
        return float(np.max(self.settling))

    @property
    def read_ns(self):
        return float(np.max(self.read_at)) * 1e9


def _periods(time, signal, stop, count):
    """Fundamental phasor of each of the count whole periods that end at stop.

    No point after stop is used, so the next step's edge cannot reach back.
    """
    period = 1.0 / FREQUENCY
    start = stop - count * period
    first = max(int(np.searchsorted(time, start, side="right")) - 2, 0)
    last = int(np.searchsorted(time, stop, side="right"))
    grid = start + period * np.arange(count * SAMPLES_PER_PERIOD) / SAMPLES_PER_PERIOD
    values = CubicSpline(time[first:last], signal[first:last])(grid)
    carrier = np.exp(-2j * np.pi * FREQUENCY * grid)
    return 2.0 * np.mean((values * carrier).reshape(count, SAMPLES_PER_PERIOD), axis=1)


def _windows(phasors):
    """Mean over the PERIODS periods that end at each period, from the PERIODS-th on."""
    sums = np.concatenate([[0.0], np.cumsum(phasors)])
    return (sums[PERIODS:] - sums[:-PERIODS]) / PERIODS


def _plateaus(time, envelope):
    """(start, stop, level) of every step of the stepped envelope, in time order."""
    change = np.flatnonzero(np.abs(np.diff(envelope)) > 1e-9 * max(np.max(np.abs(envelope)), 1e-12))
    edges = [0] + list(change + 1) + [time.size]
    plateaus = []
    for begin, end in zip(edges[:-1], edges[1:]):
        if end - begin >= 2:
            plateaus.append((time[begin], time[end - 1], float(np.mean(envelope[begin:end]))))
    return plateaus


def read_sweep(path):
    plots = raw.read(path)
    small_signal = [plot for plot in plots if plot.names[0].lower() == "frequency"]
    if len(small_signal) != 1:
        raise MeasureError(f"{path}: a sweep holds one ac plot and one transient plot "
                           f"(found {len(small_signal)} ac plots)")
    probe = small_signal[0]
    frequency = probe.scale.real
    index = int(np.argmin(np.abs(frequency - FREQUENCY)))
    if abs(frequency[index] - FREQUENCY) > 1e-6 * FREQUENCY:
        raise MeasureError(f"{path}: the ac plot has no point at {FREQUENCY / 1e9:g} GHz")
    z_out = complex(probe.vector(NODES["output"])[index])

    time, saved = raw.transient(path, list(NODES.values()), plots)
    vectors = {name: saved[node] for name, node in NODES.items()}

    # steps long enough for two windows after the least settling time
    period = 1.0 / FREQUENCY
    earliest = 2 * PERIODS + int(math.ceil(SETTLE / period))
    plateaus = [p for p in _plateaus(time, vectors["envelope"]) if p[2] > 0.0]
    short = [p for p in plateaus if p[1] - p[0] < earliest * period]
    if short or len(plateaus) < 4:
        raise MeasureError(f"{path}: needs at least 4 steps of {earliest * period * 1e9:.3g} "
                           f"ns or more (found {len(plateaus)}, {len(short)} short); "
                           f"truncated file?")
    amplitudes = np.array([p[2] for p in plateaus])
    if np.any(np.diff(amplitudes) <= 0.0):
        raise MeasureError(f"{path}: steps out of order (each step must rise above the "
                           f"one before)")

    # Each step is read at the first window that agrees with the window before
    # it within SETTLED_PCT, or at its end; its settling is that change.
    names = ("source", "gate_main", "gate_aux", "output")
    phasors = {name: [] for name in names}
    settling, read_at = [], []
    for begin, stop, _ in plateaus:
        count = int((stop - begin) * FREQUENCY * (1 + 1e-9))
        windows = {name: _windows(_periods(time, vectors[name], stop, count)) for name in names}
        output = windows["output"]
        if np.any(output == 0.0):
            raise MeasureError(f"{path}: no output at {FREQUENCY / 1e9:g} GHz")
        change = 100.0 * np.abs(output[PERIODS:] - output[:-PERIODS]) / np.abs(output[PERIODS:])
        candidates = np.arange(earliest - 2 * PERIODS, change.size)
        settled = candidates[change[candidates] <= SETTLED_PCT]
        read = settled[0] if settled.size else change.size - 1
        settling.append(change[read])
        read_at.append(stop - begin - (change.size - 1 - read) * period)
        for name in names:
            phasors[name].append(windows[name][read + PERIODS])
    phasors = {name: np.array(values) for name, values in phasors.items()}
    settling, read_at = np.array(settling), np.array(read_at)

    start = time < plateaus[0][0] + 0.5 * (plateaus[0][1] - plateaus[0][0])
    aux_gate_dc = float(np.mean(vectors["gate_aux"][start]))
    return Sweep(path, phasors["source"] / 2.0, phasors["gate_main"], phasors["gate_aux"],
                 phasors["output"], settling, read_at, aux_gate_dc, z_out)


#==============================================================================
# Model
#==============================================================================
@dataclass
class Model:
    input_main: Polynomial
    input_aux: Polynomial
    z_out: complex
    sections: dict = field(default_factory=dict)   # name -> (Polynomial, gate)
    residual: float = 0.0                          # rms relative error at the sweep points
    sweeps: int = 1
    span: float = math.inf                         # largest identified input wave (V)
    held_back: dict = field(default_factory=dict)  # order -> rms error on held-back steps
    settle_pct: float = 0.0                        # worst step's settling over the sweeps
    read_ns: float = 0.0                           # latest read after a step's start
    levels: np.ndarray = field(default_factory=lambda: np.zeros(0))  # nominal steps' |wave| (V)

    @property
    def order(self):
        return self.input_main.order

    def gates(self, wave):
        return self.input_main(wave), self.input_aux(wave)

    def current(self, wave):
        gates = dict(zip(("main", "aux"), self.gates(wave)))
        gates["stage"] = gates["main"]
        return sum(polynomial(gates[gate]) for polynomial, gate in self.sections.values())

    def __call__(self, wave):
        return self.z_out * self.current(np.asarray(wave, dtype=complex))

    def to_dict(self):
        return {
            "input_main": self.input_main.to_list(),
            "input_aux": self.input_aux.to_list(),
            "z_out": [self.z_out.real, self.z_out.imag],
            "sections": {name: {"gate": gate, "coefficients": polynomial.to_list()}
                         for name, (polynomial, gate) in self.sections.items()},
            "residual": self.residual,
            "sweeps": self.sweeps,
            "span": self.span,
            "held_back": {str(order): error for order, error in self.held_back.items()},
            "settle_pct": self.settle_pct,
            "read_ns": self.read_ns,
            "levels": list(self.levels),
        }

    @classmethod
    def from_dict(cls, data):
        try:
            return cls(Polynomial.from_list(data["input_main"]),
                       Polynomial.from_list(data["input_aux"]),
                       complex(*data["z_out"]),
                       {name: (Polynomial.from_list(entry["coefficients"]), entry["gate"])
                        for name, entry in data["sections"].items()},
                       float(data["residual"]), int(data["sweeps"]), float(data["span"]),
                       {int(order): float(error) for order, error in data["held_back"].items()},
                       float(data["settle_pct"]), float(data["read_ns"]),
                       np.array(data["levels"], dtype=float))
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise MeasureError(f"not a model file ({error})") from None


def held_back(steps):
    """Step indices left out of the order's trial fits: every third, never an end."""
    return np.array([index for index in range(1, steps - 1) if index % HOLD_EVERY == 1], dtype=int)


def _fit(sweeps, order, keep):
    """Input blocks on the nominal sweep and sections over every sweep, at keep's steps.

    An aux section at zero bias is taken to pass no current; its small gate
    coupling would be collinear with the main section's linear term.
    """
    nominal = sweeps[0]
    used = keep(nominal)
    input_main = Polynomial.fit(nominal.source[used], nominal.gate_main[used], order)
    input_aux = Polynomial.fit(nominal.source[used], nominal.gate_aux[used], order)

    # sections: one weighted least-squares problem over every sweep
    terms = (order + 1) // 2
    split = len(sweeps) > 1
    rows, targets = [], []
    for sweep in sweeps:
        used = keep(sweep)
        current = sweep.output[used] / sweep.z_out
        block = basis(sweep.gate_main[used], order)
        if split:
            aux = basis(sweep.gate_aux[used], order) if sweep.aux_on else np.zeros_like(block)
            block = np.hstack([block, aux])
        weights = 1.0 / np.abs(current)
        rows.append(block * weights[:, None])
        targets.append(current * weights)
    solution, *_ = np.linalg.lstsq(np.vstack(rows), np.concatenate(targets), rcond=None)
    if split:
        sections = {"main": (Polynomial(solution[:terms]), "main"),
                    "aux": (Polynomial(solution[terms:]), "aux")}
    else:
        sections = {"stage": (Polynomial(solution), "stage")}
    return Model(input_main, input_aux, nominal.z_out, sections, sweeps=len(sweeps),
                 span=float(np.max(np.abs(nominal.source))))


def _errors(fitted, sweeps, chosen):
    """Relative errors of each block at the chosen steps of every sweep."""
    nominal = sweeps[0]
    used = chosen(nominal)
    errors = [fitted.input_main(nominal.source[used]) / nominal.gate_main[used] - 1.0,
              fitted.input_aux(nominal.source[used]) / nominal.gate_aux[used] - 1.0]
    for sweep in sweeps:
        used = chosen(sweep)
        current = sum(polynomial(sweep.gate_aux[used] if gate == "aux" else sweep.gate_main[used])
                      for name, (polynomial, gate) in fitted.sections.items()
                      if gate != "aux" or sweep.aux_on)
        errors.append(current * sweep.z_out / sweep.output[used] - 1.0)
    return np.concatenate(errors)


def choose_order(sweeps):
    """{order: rms error on the held-back steps} for every order the rest can fit."""
    def training(sweep):
        return np.setdiff1d(np.arange(sweep.steps), held_back(sweep.steps))

    def testing(sweep):
        return held_back(sweep.steps)

    fewest = min(training(sweep).size for sweep in sweeps)
    errors = {}
    for order in ORDERS:
        if (order + 1) // 2 >= fewest:
            continue
        trial = _fit(sweeps, order, training)
        errors[order] = float(np.sqrt(np.mean(np.abs(_errors(trial, sweeps, testing)) ** 2)))
    return errors


def identify(sweeps, order=None):
    """Fit the blocks. With sweeps at aux off, the stage is split into its sections.

    Unless given, the order is the one with the least error on steps held back
    from trial fits; the model is then fitted on every step at that order.
    """
    sweeps = sorted(sweeps, key=lambda sweep: (not sweep.aux_on, sweep.path))
    on = [sweep for sweep in sweeps if sweep.aux_on]
    if len(on) != 1:
        raise MeasureError(f"exactly one sweep must have the aux section biased "
                           f"(found {len(on)} of {len(sweeps)})")
    nominal = on[0]
    errors = {}
    if order is None:
        if min(sweep.steps for sweep in sweeps) >= CHOICE_STEPS:
            errors = choose_order(sweeps)
            order = min(errors, key=errors.get)
        else:
            order = SHORT_ORDER
    if nominal.steps < (order + 1) // 2 + 2:
        raise MeasureError(f"{nominal.path}: {nominal.steps} steps are too few for order {order}")

    model = _fit(sweeps, order, lambda sweep: np.arange(sweep.steps))
    model.held_back = errors
    model.settle_pct = max(sweep.settle_pct for sweep in sweeps)
    model.read_ns = max(sweep.read_ns for sweep in sweeps)
    model.levels = np.abs(nominal.source)
    predicted = model(nominal.source)
    model.residual = float(np.sqrt(np.mean(np.abs(predicted / nominal.output - 1.0) ** 2)))
    return model


#==============================================================================
# Two-tone prediction
#==============================================================================
def _two_tone(block, amplitude, points=256):
    """Tone and third-order product phasors of block() for two equal tones.

    The envelope 2 A cos(pi df t) repeats every 2/df, so the tones fall on
    bins -1 and +1 and the products on bins -3 and +3.
    """
    phase = 2.0 * np.pi * np.arange(points) / points
    envelope = 2.0 * amplitude * np.cos(phase)
    spectrum = np.fft.fft(block(envelope.astype(complex))) / points
    return {"lo": spectrum[-1], "hi": spectrum[1], "imd_lo": spectrum[-3], "imd_hi": spectrum[3]}


def tone_dbm(phasor, load=LOAD):
    return 10.0 * math.log10(abs(phasor) ** 2 / (2.0 * load) / 1e-3)


def tone_amplitude(dbm, load=LOAD):
    """Peak volts of a tone of dbm into load, the inverse of tone_dbm."""
    return math.sqrt(2.0 * load * 10 ** (dbm / 10) * 1e-3)


def level_for(block, target_dbm, low=1e-6, high=1.0):
    """Source wave per tone that gives target_dbm per output tone (bisection)."""
    def power(amplitude):
        tones = _two_tone(block, amplitude)
        return min(tone_dbm(tones["lo"]), tone_dbm(tones["hi"]))

    if not power(low) < target_dbm < power(high):
        raise MeasureError(f"{target_dbm} dBm per tone lies outside the model's range")
    for _ in range(80):
        middle = math.sqrt(low * high)
        if power(middle) < target_dbm:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def imd3(block, amplitude):
    tones = _two_tone(block, amplitude)
    return {
        "lo": 20.0 * math.log10(abs(tones["imd_lo"]) / abs(tones["lo"])),
        "hi": 20.0 * math.log10(abs(tones["imd_hi"]) / abs(tones["hi"])),
        "pout_dbm": tone_dbm(tones["lo"]),
    }


def predict(model, target_dbm=TARGET_DBM):
    """Model IMD3 at target_dbm per output tone, and the input block's own."""
    # the two-tone envelope peaks at twice the tone amplitude
    amplitude = level_for(model, target_dbm, high=0.5 * model.span)
    stage = imd3(model, amplitude)
    gate = imd3(model.input_main, amplitude)
    return {
        "imd3_dbc": max(stage["lo"], stage["hi"]),
        "imd3_in_dbc": max(gate["lo"], gate["hi"]),
        "pout_tone_dbm": stage["pout_dbm"],
        "pin_tone_dbm": tone_dbm(amplitude),
    }


#==============================================================================
# Command line
#==============================================================================
def describe(model):
    """The model's coefficients, order, fit and settling as comment lines."""
    lines = ["# figures below come from the behavioural model",
             f"# z_out = {model.z_out.real:.4g} {model.z_out.imag:+.4g}j ohm"]
    blocks = [("input_main", model.input_main), ("input_aux", model.input_aux)]
    blocks += [(name, polynomial) for name, (polynomial, _) in model.sections.items()]
    for name, polynomial in blocks:
        terms = "  ".join(f"c{2 * k + 1}={value.real:+.5g}{value.imag:+.5g}j"
                          for k, value in enumerate(polynomial.coefficients))
        lines.append(f"# {name:<10} {terms}")
    if model.held_back:
        trials = "  ".join(f"{order}: {100 * error:.3g} %"
                           for order, error in sorted(model.held_back.items()))
        lines.append(f"# held-back error by order  {trials}")
    lines.append(f"# order {model.order}, fit residual {100 * model.residual:.3g} % rms over "
                 f"{model.sweeps} sweep(s), worst step settling {model.settle_pct:.3g} %, "
                 f"read by {model.read_ns:.3g} ns")
    return "\n".join(lines) + "\n"


def _parse(argv):
    parser = argparse.ArgumentParser(
        prog="python -m ustpa.model",
        description="Identify the complex-baseband model from stepped-amplitude sweeps "
                    "and print its IMD3 at 1 dBm per tone.")
    parser.add_argument("sweeps", nargs="+", help="ngspice raw files, one per sweep, any order")
    parser.add_argument("--order", type=int, help="odd polynomial order (default: chosen on "
                                                  "held-back steps, or 5 for sweeps of fewer "
                                                  "than 8 steps)")
    parser.add_argument("--save", help="write the identified model to this JSON file")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = _parse(argv)

    def measure():
        model = identify([read_sweep(path) for path in arguments.sweeps], arguments.order)
        figures = predict(model)
        figures["step_settle_pct"] = model.settle_pct
        figures["step_read_ns"] = model.read_ns
        if arguments.save:
            with open(arguments.save, "w") as stream:
                json.dump(model.to_dict(), stream, indent=1)
        return describe(model), figures

    return run_command("model", measure)


if __name__ == "__main__":
    sys.exit(main())
