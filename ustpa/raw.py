#------------------------------------------------------------------------------
# raw.py  ngspice raw file reader and writer
#------------------------------------------------------------------------------
"""ngspice raw files, binary and ascii, real and complex.

This is our own reader, not a package. spicelib 1.6.4 reads the traces of
files written by ngspice 45 correctly, but its get_axis() raised "does not
have an axis" on the binary transient and ac files, and it brings matplotlib
and psutil along. A short reader with strict length checks was preferred.
"""

from dataclasses import dataclass

import numpy as np

from ustpa import MeasureError


class RawError(MeasureError):
    pass


@dataclass
class Plot:
    title: str
    plotname: str
    is_complex: bool
    names: list
    kinds: list
    data: np.ndarray

    @property
    def scale(self):
        return self.data[:, 0]

    @property
    def points(self):
        return self.data.shape[0]

    def index(self, name):
        wanted = name.strip().lower()
        lowered = [item.lower() for item in self.names]
        for candidate in (wanted, f"v({wanted})"):
            if candidate in lowered:
                return lowered.index(candidate)
        raise RawError(f"no vector {name!r} in plot {self.plotname!r} "
                       f"(has {', '.join(self.names)})")

    def vector(self, name):
        return self.data[:, self.index(name)]


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read(path):
    """Return every plot in the file, in file order."""
    with open(path, "rb") as handle:
        content = handle.read()
    if not content.strip():
        raise RawError(f"{path}: empty file")

    plots = []
    position = 0
    while position < len(content):
        plot, position = _read_plot(content, position, path)
        plots.append(plot)
        while position < len(content) and content[position:position + 1] in b" \t\r\n":
            position += 1
    return plots


def _next_line(content, position, path):
    end = content.find(b"\n", position)
    if end < 0:
        raise RawError(f"{path}: header ends early (truncated file)")
    line = content[position:end].decode("latin-1").rstrip("\r")
    return line, end + 1


def _header_int(fields, key, path):
    if key not in fields:
        raise RawError(f"{path}: header has no '{key}' line")
    try:
        value = int(fields[key])
    except ValueError:
        raise RawError(f"{path}: bad '{key}' value {fields[key]!r} (garbled header)") from None
    if value < 0:
        raise RawError(f"{path}: negative '{key}' value (garbled header)")
    return value


def _read_plot(content, position, path):
    line, position = _next_line(content, position, path)
    if not line.startswith("Title:"):
        raise RawError(f"{path}: not an ngspice raw file (starts with {line[:30]!r})")
    fields = {"title": line.partition(":")[2].strip()}
    names, kinds = [], []

    # header
    while True:
        line, position = _next_line(content, position, path)
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or not key or not key.replace(".", "").replace(" ", "").isalnum():
            raise RawError(f"{path}: unexpected header line {line[:40]!r} (garbled header)")
        if key == "variables":
            count = _header_int(fields, "no. variables", path)
            for number in range(count):
                line, position = _next_line(content, position, path)
                tokens = line.split()
                if len(tokens) < 3 or tokens[0] != str(number):
                    raise RawError(f"{path}: bad variable line {line[:40]!r} (garbled header)")
                names.append(tokens[1])
                kinds.append(tokens[2])
        elif key in ("values", "binary"):
            form = key
            break
        else:
            fields[key] = value.strip()

    flags = fields.get("flags", "").lower().split()
    if "complex" not in flags and "real" not in flags:
        raise RawError(f"{path}: flags {fields.get('flags')!r} name neither real nor complex")
    is_complex = "complex" in flags
    variables = _header_int(fields, "no. variables", path)
    points = _header_int(fields, "no. points", path)
    if variables < 1 or len(names) != variables:
        raise RawError(f"{path}: variable list does not match 'No. Variables' (garbled header)")

    if form == "binary":
        data, position = _binary_values(content, position, points, variables, is_complex, path)
    else:
        data, position = _ascii_values(content, position, points, variables, is_complex, path)

    plot = Plot(fields["title"], fields.get("plotname", ""), is_complex, names, kinds, data)
    return plot, position


def _binary_values(content, position, points, variables, is_complex, path):
    width = 16 if is_complex else 8
    size = points * variables * width
    available = len(content) - position
    if available < size:
        held = available // (variables * width)
        raise RawError(f"{path}: holds {held} of the {points} points in its header "
                       f"(truncated file)")

    values = np.frombuffer(content, dtype="<f8", count=size // 8, offset=position)
    if is_complex:
        values = values.view("<c16")
    data = values.reshape(points, variables).copy()

    position += size
    rest = content[position:].lstrip(b" \t\r\n")
    if rest and not rest.startswith(b"Title:"):
        raise RawError(f"{path}: {len(rest)} bytes follow the last point (garbled file)")
    return data, position


def _ascii_values(content, position, points, variables, is_complex, path):
    end = content.find(b"\nTitle:", position)
    end = len(content) if end < 0 else end + 1
    text = content[position:end].decode("latin-1")
    tokens = text.split()

    # Every line that ngspice writes is ended, so a file cut inside the last
    # value is caught by the missing newline.
    width = variables + 1
    if len(tokens) < points * width or (tokens and "\n" not in text[text.rindex(tokens[-1]):]):
        raise RawError(f"{path}: holds {len(tokens) // width} of the {points} points "
                       f"in its header (truncated file)")
    if len(tokens) > points * width:
        raise RawError(f"{path}: more values than the {points} points in its header "
                       f"(garbled file)")

    table = np.array(tokens, dtype=object).reshape(points, width)
    expected = [str(number) for number in range(points)]
    if list(table[:, 0]) != expected:
        raise RawError(f"{path}: point indices out of sequence (garbled file)")

    try:
        if is_complex:
            pairs = [token.split(",") for token in table[:, 1:].ravel()]
            if any(len(pair) != 2 for pair in pairs):
                raise ValueError
            numbers = np.array(pairs, dtype=float)
            data = (numbers[:, 0] + 1j * numbers[:, 1]).reshape(points, variables)
        else:
            data = table[:, 1:].astype(float)
    except ValueError:
        raise RawError(f"{path}: unreadable value in data section (garbled file)") from None
    return data, end


def transient(path, nodes, plots=None):
    """Time and the named vectors of the file's transient plot, checked.

    A caller that has read the file already passes its plots, so that the
    file is read once. Equal time stamps would stop a spline, so only the
    last of each is kept.
    """
    plots = read(path) if plots is None else plots
    plots = [plot for plot in plots if plot.names[0].lower() == "time"]
    if len(plots) != 1:
        raise RawError(f"{path}: expected one transient plot (found {len(plots)})")
    plot = plots[0]
    time = plot.scale.real
    vectors = {node: plot.vector(node).real for node in nodes}
    if time.size < 4:
        raise RawError(f"{path}: only {time.size} time points")
    for name, vector in [("time", time), *vectors.items()]:
        if not np.all(np.isfinite(vector)):
            raise RawError(f"{path}: non-finite samples in {name} (garbled file)")
    steps = np.diff(time)
    if np.any(steps < 0.0):
        raise RawError(f"{path}: time runs backwards (garbled file)")
    keep = np.append(steps > 0.0, True)
    return time[keep], {node: vector[keep] for node, vector in vectors.items()}


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def write(path, names, data, plotname="Transient Analysis", kinds=None,
          binary=True, title="ustpa"):
    """Write one plot in the layout that ngspice 45 uses for 'write'."""
    data = np.asarray(data)
    is_complex = np.iscomplexobj(data)
    points, variables = data.shape
    if kinds is None:
        kinds = [names[0]] + ["voltage"] * (variables - 1)

    lines = [
        f"Title: {title}",
        "Date: -",
        "Command: ustpa.raw",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {variables}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{number}\t{name}\t{kind}" for number, (name, kind) in
              enumerate(zip(names, kinds))]
    lines.append("Binary:" if binary else "Values:")
    header = ("\n".join(lines) + "\n").encode("latin-1")

    if binary:
        body = np.ascontiguousarray(data, dtype="<c16" if is_complex else "<f8").tobytes()
    else:
        def text(value):
            if is_complex:
                return f"{value.real:.15e},{value.imag:.15e}"
            return f"{value:.15e}"
        rows = []
        for number, row in enumerate(data):
            rows.append(f" {number}\t{text(row[0])}\n")
            rows += [f"\t{text(value)}\n" for value in row[1:]]
            rows.append("\n")
        body = "".join(rows).encode("latin-1")

    with open(path, "wb") as handle:
        handle.write(header + body)
