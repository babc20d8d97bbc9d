#------------------------------------------------------------------------------
# linearity.py  IMD3 against output power and stage current
#------------------------------------------------------------------------------
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from ustpa import MeasureError, run_command, twotone
from ustpa.modelbench import signoff_inputs, simulate

ROOT    = Path.cwd()
BENCHES = ROOT / "benches"
JOBS    = 2
TONES   = (2.40e9, 2.48e9)

# Output power per tone (dBm) of the table, read as the two-tone benches read
# it: three beats from a fresh operating point, the last one read.
LEVELS     = (-15.0, -10.0, -6.0, -3.0, 0.0, 1.0, 3.0, 5.0, 7.0, 8.0, 9.0, 10.0)

# level loop (dB, records)
TOLERANCE  = 0.05
RECORDS    = 5
SLOPE      = (0.2, 1.2)
MOST_STEP  = 6.0

# bisection (dBc, dB, steps)
IMD3_LIMIT = -30.0
BRACKET    = 0.1
BISECTIONS = 12

# Bias sweep of the reference at SWEEP_LEVEL: ladder codes from the top of
# the ladder through the equal-current code down to code 0, then code 0 with
# the shared bias lowered by SWEEP_SPACING mean ladder steps at a time, for
# SWEEP_BELOW points under the ladder.
SWEEP_LEVEL   = 1.0
SWEEP_SPACING = 2
SWEEP_BELOW   = 3

PROBES = {
    "trimmed":   ("i(l.xdut.xrf.xt2.lp)", "v(xdut.vb_main)"),
    "reference": ("i(l.xr_rf.xt2.lp)", "v(r_vbm)"),
}

SETUP_CONTROL = """.control
setplot const
op
let stage_ma = 1e3*abs({current})
let vb_main_v = {bias}
echo "stage_ma = $&stage_ma"
echo "vb_main_v = $&vb_main_v"
ac lin 3 $&f_lo $&f_hi
let gain = 4*mag(v(rf_out))^2
let gain_lo_db = 10*log10(gain[0])
let gain_hi_db = 10*log10(gain[2])
echo "gain_lo_db = $&gain_lo_db"
echo "gain_hi_db = $&gain_hi_db"
.endc
"""

LADDER_CONTROL = """.control
set code = 0
repeat 16
  alterparam code_main = $code
  reset
  op
  let stage_ma = 1e3*abs({current})
  let vb_main_v = {bias}
  echo "code $code: stage_ma = $&stage_ma, vb_main_v = $&vb_main_v"
  let next = $code + 1
  set code = "$&next"
end
.endc
"""

RECORD_CONTROL = """.control
setplot const
let beat = 1/(f_hi - f_lo)
let record = 3*beat
let window = read_beats*beat
set pin_lo = "{pin_lo:.4f}"
set pin_hi = "{pin_hi:.4f}"
.include {benches}/twotone_record.inc
echo "record: pin $pin_lo $pin_hi dBm, pout $&pout_lo $&pout_hi dBm, imd3 $&imd3 dBc"
write record.raw v(rf_out)
.endc
"""


#==============================================================================
# Decks
#==============================================================================
def trim_codes(path=None):
    """Main and aux codes of benches/trim.inc."""
    path = Path(path or BENCHES / "trim.inc")
    found = re.search(r"^\.param\s+code_main\s*=\s*(\d+)\s+code_aux\s*=\s*(\d+)\s*$",
                      path.read_text(), re.MULTILINE)
    if not found:
        raise MeasureError(f"{path}: no '.param code_main=N code_aux=N' line")
    return int(found.group(1)), int(found.group(2))


@dataclass(frozen=True)
class Amplifier:
    """The trimmed amplifier, or the one-bias reference at a code and bias shift."""
    kind: str
    code: int = 0
    shift: float = 0.0

    def circuit(self, code_aux):
        if self.kind == "trimmed":
            return (f".include {BENCHES / 'trim.inc'}\n"
                    f".include {BENCHES / 'harness.inc'}\n")
        if self.kind != "reference":
            raise MeasureError(f"unknown amplifier {self.kind!r}")
        return (
            "* One-bias reference: the reference code on the main code pins, the\n"
            "* trimmed aux code on the aux pins, and both gate feeds on the main\n"
            "* buffer's output through Vshift.\n"
            f".param code_main={self.code} code_aux={code_aux}\n"
            f".param bias_shift={self.shift:.6g}\n"
            f".include {BENCHES / 'pins.inc'}\n"
            "Xr_biasing iref code_m0 code_m1 code_m2 code_m3 code_a0 code_a1 code_a2 code_a3\n"
            "+          r_vbm_set r_vba r_vbd r_casg vdd_pa vdd_drv 0 ustpa_bias_level\n"
            "Vshift     r_vbm r_vbm_set dc {bias_shift}\n"
            "Xr_rf      rf_in rf_out r_vbm r_vbm r_vbd r_casg vdd_pa vdd_drv 0 0 0 ustpa_rf_level\n")


def deck(title, amplifier, control):
    header, netlist, levels = signoff_inputs()
    _, code_aux = trim_codes()
    current, bias = PROBES[amplifier.kind]
    return (f"{title}\n"
            f".include {header}\n"
            f".include {netlist}\n"
            f"{levels}"
            f"{amplifier.circuit(code_aux)}"
            "\n"
            ".param f_lo=2.40e9 f_hi=2.48e9 read_beats=1\n"
            f".include {BENCHES / 'twotone_sources.inc'}\n"
            "Rsrc  src    rf_in 50\n"
            "Rload rf_out 0     50\n"
            f".save {current} {bias}\n"
            f"{control.format(current=current, bias=bias)}"
            ".end\n")


def setup_deck(amplifier):
    return deck("ustpa linearity operating point and gain", amplifier,
                SETUP_CONTROL)


def ladder_deck(amplifier):
    return deck("ustpa linearity reference code ladder", amplifier, LADDER_CONTROL)


def record_deck(amplifier, pins):
    control = RECORD_CONTROL.format(pin_lo=pins[0], pin_hi=pins[1], benches=BENCHES)
    return deck("ustpa linearity two-tone record", amplifier,
                control.replace("{", "{{").replace("}", "}}"))


#==============================================================================
# Reading
#==============================================================================
def logged(text, name):
    """The value echoed as 'name = value', which must appear exactly once."""
    values = [line.split("=", 1)[1].strip() for line in text.splitlines()
              if line.strip().startswith(f"{name} =")]
    if len(values) != 1:
        raise MeasureError(f"{name}: {len(values)} lines in the simulation log, expected one")
    try:
        value = float(values[0])
    except ValueError:
        raise MeasureError(f"{name}: unreadable value {values[0]!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite ({values[0]})")
    return value


LADDER_LINE = re.compile(r"^code (\d+): stage_ma = (\S+), vb_main_v = (\S+)$")


def read_ladder(text):
    """Stage current (mA) and shared gate bias (V) at every reference code."""
    rows = {}
    for line in text.splitlines():
        found = LADDER_LINE.match(line.strip())
        if found:
            code = int(found.group(1))
            try:
                rows[code] = (float(found.group(2)), float(found.group(3)))
            except ValueError:
                raise MeasureError(f"unreadable ladder line {line.strip()!r}") from None
    if sorted(rows) != list(range(16)):
        raise MeasureError(f"ladder: codes {sorted(rows)} in the log, expected 0 to 15")
    currents = np.array([rows[code][0] for code in range(16)])
    biases = np.array([rows[code][1] for code in range(16)])
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(biases))):
        raise MeasureError("ladder: a stage current or bias is not finite")
    return currents, biases


def equal_current_code(currents, target_ma):
    """The first code whose stage current is nearest target_ma, as twotone_ref.sp picks it."""
    return int(np.argmin(np.abs(np.asarray(currents) - target_ma)))


def sweep_points(code, biases):
    """(code, shift V) pairs, highest stage current first.

    The ladder points are code 15, the codes halfway to the equal-current code
    on either side, that code and code 0; the points below code 0 continue the
    ladder's mean step.
    """
    top = len(biases) - 1
    step = (biases[-1] - biases[0]) / top
    if not step > 0.0:
        raise MeasureError(f"ladder: the shared bias does not rise with the code "
                           f"({biases[0]:.4f} V at code 0, {biases[-1]:.4f} V at {top})")
    codes = [top, int(round((top + code) / 2)), code, int(round(code / 2)), 0]
    points = [(value, 0.0) for value in dict.fromkeys(codes)]
    points += [(0, -step * SWEEP_SPACING * below) for below in range(1, SWEEP_BELOW + 1)]
    return points


#==============================================================================
# Level loop and bisection
#==============================================================================
@dataclass
class Point:
    target_dbm: float
    pout_dbm: float
    pout_lo_dbm: float
    pout_hi_dbm: float
    imd3_dbc: float
    imd3_lo_dbc: float
    imd3_hi_dbc: float
    pin_lo_dbm: float
    pin_hi_dbm: float
    reached: bool
    records: int
    folder: str


def next_pins(history, target):
    """Input levels for the next record, tone by tone.

    The first correction assumes unit slope, as the two-tone benches do; later
    ones use the secant of the last two records, held within SLOPE so that a
    stage in saturation does not throw the drive far out.
    """
    pins = []
    for tone in (0, 1):
        pin, pout = history[-1][0][tone], history[-1][1][tone]
        slope = 1.0
        if len(history) > 1:
            before_pin, before_pout = history[-2][0][tone], history[-2][1][tone]
            if abs(pin - before_pin) > 1e-6:
                slope = (pout - before_pout) / (pin - before_pin)
        slope = min(max(slope, SLOPE[0]), SLOPE[1])
        step = (target - pout) / slope
        pins.append(pin + min(max(step, -MOST_STEP), MOST_STEP))
    return tuple(pins)


def reach(run, target, pins, tolerance, folder):
    """Records at target until both tones lie within tolerance, RECORDS at most.

    run(pins, folder) returns the two-tone figures of one record. A level
    that is not reached keeps its last record, marked as such.
    """
    history = []
    for count in range(1, RECORDS + 1):
        figures = run(pins, f"{folder}/record_{count}")
        history.append((pins, (figures["pout_lo_dbm"], figures["pout_hi_dbm"])))
        errors = [abs(target - value) for value in history[-1][1]]
        if max(errors) <= tolerance:
            break
        if count < RECORDS:
            pins = next_pins(history, target)
    return Point(
        target_dbm=target,
        pout_dbm=0.5 * (figures["pout_lo_dbm"] + figures["pout_hi_dbm"]),
        pout_lo_dbm=figures["pout_lo_dbm"],
        pout_hi_dbm=figures["pout_hi_dbm"],
        imd3_dbc=figures["imd3_dbc"],
        imd3_lo_dbc=figures["imd3_lo_dbc"],
        imd3_hi_dbc=figures["imd3_hi_dbc"],
        pin_lo_dbm=pins[0],
        pin_hi_dbm=pins[1],
        reached=max(errors) <= tolerance,
        records=count,
        folder=folder,
    )


def start_pins(target, known):
    """Input levels from a measured point's gain, or from a pair of small-signal gains (dB)."""
    if isinstance(known, Point):
        return (target - (known.pout_lo_dbm - known.pin_lo_dbm),
                target - (known.pout_hi_dbm - known.pin_hi_dbm))
    return (target - known[0], target - known[1])


def bracket(points, limit=IMD3_LIMIT):
    """The first pair of points, by output power, across which IMD3 reaches limit."""
    ordered = sorted(points, key=lambda point: point.pout_dbm)
    for below, above in zip(ordered, ordered[1:]):
        if below.imd3_dbc < limit <= above.imd3_dbc:
            return below, above
    return None


def crossing(below, above, limit=IMD3_LIMIT):
    """Output power at limit, linear in dB between the bracket's ends."""
    share = (limit - below.imd3_dbc) / (above.imd3_dbc - below.imd3_dbc)
    return below.pout_dbm + share * (above.pout_dbm - below.pout_dbm)


def bisect(run, below, above, folder, limit=IMD3_LIMIT):
    """Bisect on output power until the bracket is BRACKET dB wide at most.

    Each step aims at the bracket's middle, with its input levels interpolated
    from the ends, and is read at its measured output power.
    """
    steps = []
    while above.pout_dbm - below.pout_dbm > BRACKET:
        if len(steps) == BISECTIONS:
            raise MeasureError(f"{folder}: bracket still {above.pout_dbm - below.pout_dbm:.3f} "
                               f"dB wide after {BISECTIONS} steps")
        count = len(steps) + 1
        width = above.pout_dbm - below.pout_dbm
        target = below.pout_dbm + 0.5 * width
        pins = tuple(float(np.interp(target, [below.pout_dbm, above.pout_dbm], [low, high]))
                     for low, high in ((below.pin_lo_dbm, above.pin_lo_dbm),
                                       (below.pin_hi_dbm, above.pin_hi_dbm)))
        point = reach(run, target, pins, min(TOLERANCE, width / 4), f"{folder}/step_{count:02d}")
        steps.append(point)
        if not below.pout_dbm < point.pout_dbm < above.pout_dbm:
            raise MeasureError(f"{folder}: step {count} read {point.pout_dbm:.3f} dBm, outside "
                               f"its bracket {below.pout_dbm:.3f} to {above.pout_dbm:.3f} dBm")
        if point.imd3_dbc < limit:
            below = point
        else:
            above = point
    return below, above, steps


#==============================================================================
# Runs
#==============================================================================
def recorder(amplifier):
    def run(pins, folder):
        path, _ = simulate(folder, record_deck(amplifier, pins), "record.raw")
        return twotone.measure(path, TONES)
    return run


def setup(amplifier, folder):
    _, text = simulate(folder, setup_deck(amplifier), "run.log")
    return {name: logged(text, name)
            for name in ("stage_ma", "vb_main_v", "gain_lo_db", "gain_hi_db")}


def characterise(amplifier, gains, folder):
    """Table of levels, then the bisection to IMD3_LIMIT."""
    run = recorder(amplifier)
    points, known = [], gains
    for level in LEVELS:
        point = reach(run, level, start_pins(level, known), TOLERANCE,
                      f"{folder}/level_{level:+05.1f}")
        points.append(point)
        known = point
    result = {"points": [asdict(point) for point in points]}
    found = bracket(points)
    if found is None:
        result["crossing"] = None
        return result
    below, above, steps = bisect(run, *found, f"{folder}/bisection")
    result["crossing"] = {
        "pout_dbm": crossing(below, above),
        "below": asdict(below),
        "above": asdict(above),
        "steps": [asdict(step) for step in steps],
    }
    return result


def bias_point(amplifier, folder):
    operating = setup(amplifier, f"{folder}/setup")
    point = reach(recorder(amplifier), SWEEP_LEVEL,
                  start_pins(SWEEP_LEVEL, (operating["gain_lo_db"], operating["gain_hi_db"])),
                  TOLERANCE, folder)
    return {"code": amplifier.code, "shift_v": amplifier.shift,
            "vb_main_v": operating["vb_main_v"], "stage_ma": operating["stage_ma"],
            **asdict(point)}


def linearity_bench():
    code_main, code_aux = trim_codes()
    trimmed = Amplifier("trimmed")

    # equal-current reference code
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        trimmed_setup = pool.submit(setup, trimmed, "trimmed/setup")
        ladder_run = pool.submit(simulate, "reference/ladder",
                                 ladder_deck(Amplifier("reference")), "run.log")
        trimmed_operating = trimmed_setup.result()
        currents, biases = read_ladder(ladder_run.result()[1])
    code = equal_current_code(currents, trimmed_operating["stage_ma"])
    reference = Amplifier("reference", code)

    # tables, bisections and the bias sweep, two simulations at a time
    pool = ThreadPoolExecutor(max_workers=JOBS)
    try:
        trimmed_result = pool.submit(characterise, trimmed,
                                     (trimmed_operating["gain_lo_db"],
                                      trimmed_operating["gain_hi_db"]), "trimmed")

        def reference_chain():
            operating = setup(reference, "reference/setup")
            result = characterise(reference, (operating["gain_lo_db"], operating["gain_hi_db"]),
                                  "reference")
            return operating, result

        reference_result = pool.submit(reference_chain)
        sweep = [pool.submit(bias_point, Amplifier("reference", point_code, shift),
                             f"bias/point_{index}")
                 for index, (point_code, shift) in enumerate(sweep_points(code, biases), 1)]
        results = {
            "trimmed": trimmed_result.result(),
            "reference": reference_result.result(),
            "bias_sweep": [future.result() for future in sweep],
        }
    finally:
        # A failed chain stops the runs still queued.
        pool.shutdown(cancel_futures=True)
    reference_operating, results["reference"] = results["reference"]

    summary = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "tones_hz": list(TONES),
        "levels_dbm": list(LEVELS),
        "imd3_limit_dbc": IMD3_LIMIT,
        "sweep_level_dbm": SWEEP_LEVEL,
        "code_main": code_main,
        "code_aux": code_aux,
        "code_ref": code,
        "stage_trimmed_ma": trimmed_operating["stage_ma"],
        "stage_reference_ma": reference_operating["stage_ma"],
        "ladder": [{"code": index, "stage_ma": float(current), "vb_main_v": float(bias)}
                   for index, (current, bias) in enumerate(zip(currents, biases))],
        **results,
    }
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "linearity.json"
    path.write_text(json.dumps(summary, indent=1))
    return summary


#==============================================================================
# Report
#==============================================================================
def _name(level):
    return f"{'m' if level < 0 else 'p'}{abs(level):02.0f}"


def describe(summary):
    """Comment lines of the tables, for the run log."""
    lines = [f"# reference code {summary['code_ref']}: stage current "
             f"{summary['stage_reference_ma']:.3f} mA, trimmed "
             f"{summary['stage_trimmed_ma']:.3f} mA (codes {summary['code_main']} and "
             f"{summary['code_aux']})",
             "# target    trimmed: pout   imd3     one bias: pout   imd3   (dBm per tone, dBc)"]
    for trimmed, reference in zip(summary["trimmed"]["points"], summary["reference"]["points"]):
        marks = []
        for name, point in (("trimmed", trimmed), ("one bias", reference)):
            if not point["reached"]:
                marks.append(f"{name} not reached after {point['records']} records")
        lines.append(f"# {trimmed['target_dbm']:6.1f}   {trimmed['pout_dbm']:8.3f} "
                     f"{trimmed['imd3_dbc']:8.2f}   {reference['pout_dbm']:12.3f} "
                     f"{reference['imd3_dbc']:8.2f}"
                     + (f"   {', '.join(marks)}" if marks else ""))
    for name in ("trimmed", "reference"):
        found = summary[name]["crossing"]
        if found:
            lines.append(f"# {name}: IMD3 reaches {summary['imd3_limit_dbc']:g} dBc at "
                         f"{found['pout_dbm']:.3f} dBm per tone, bracket "
                         f"{found['below']['pout_dbm']:.3f} ({found['below']['imd3_dbc']:.2f} dBc) "
                         f"to {found['above']['pout_dbm']:.3f} dBm "
                         f"({found['above']['imd3_dbc']:.2f} dBc)")
    lines.append("# bias sweep at 1 dBm per tone: code, shift (V), vb_main (V), stage (mA), "
                 "pout (dBm), imd3 (dBc)")
    for point in summary["bias_sweep"]:
        lines.append(f"# {point['code']:4d} {point['shift_v']:8.4f} {point['vb_main_v']:8.4f} "
                     f"{point['stage_ma']:8.3f} {point['pout_dbm']:8.3f} {point['imd3_dbc']:8.2f}"
                     + ("" if point["reached"] else
                        f"   not reached after {point['records']} records"))
    return "\n".join(lines) + "\n"


def figures(summary):
    values = {"code_ref": summary["code_ref"],
              "stage_trim_ma": summary["stage_trimmed_ma"],
              "stage_ref_ma": summary["stage_reference_ma"]}
    for key, name in (("trimmed", "trim"), ("reference", "ref")):
        for point in summary[key]["points"]:
            level = _name(point["target_dbm"])
            values[f"pout_{name}_{level}_dbm"] = point["pout_dbm"]
            values[f"imd3_{name}_{level}_dbc"] = point["imd3_dbc"]
        found = summary[key]["crossing"]
        if found:
            values[f"pout_30dbc_{name}_dbm"] = found["pout_dbm"]
    for index, point in enumerate(summary["bias_sweep"], 1):
        values[f"stage_bias{index}_ma"] = point["stage_ma"]
        values[f"imd3_bias{index}_dbc"] = point["imd3_dbc"]
    unreached = [point for key in ("trimmed", "reference") for point in summary[key]["points"]]
    unreached += summary["bias_sweep"]
    values["levels_unreached"] = sum(not point["reached"] for point in unreached)
    return values


def check(summary):
    """A missing crossing fails the bench once the results are written."""
    missing = [name for name in ("trimmed", "reference") if summary[name]["crossing"] is None]
    if missing:
        raise MeasureError(f"IMD3 does not reach {summary['imd3_limit_dbc']:g} dBc between "
                           f"{LEVELS[0]:g} and {LEVELS[-1]:g} dBm per tone for the "
                           f"{' and '.join(missing)} stage; see linearity.json")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python -m ustpa.linearity", file=sys.stderr)
        return 2

    def measure():
        summary = linearity_bench()
        print(describe(summary), end="")
        check(summary)
        return figures(summary)

    return run_command("linearity", measure)


if __name__ == "__main__":
    sys.exit(main())
