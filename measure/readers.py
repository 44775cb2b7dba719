# ---------------------------------------------------------------------------
# readers.py        ngspice raw files and wrdata tables
# ---------------------------------------------------------------------------

import os

import numpy as np

from measure import MeasureError


# ---------------------------------------------------------------------------
# raw files
# ---------------------------------------------------------------------------

class Plot:
    """One plot of a raw file, with vectors looked up by name."""

    def __init__(self, title, name, flags, vectors):
        self.title = title
        self.name = name
        self.flags = flags
        self.vectors = vectors

    def __contains__(self, key):
        return key.lower() in self.vectors

    def __getitem__(self, key):
        try:
            return self.vectors[key.lower()]
        except KeyError:
            known = ", ".join(self.vectors)
            raise MeasureError(f"no vector '{key}' in plot '{self.name}' (has {known})") from None

    @property
    def scale(self):
        return next(iter(self.vectors.values()))


def _header_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise MeasureError(f"{path}: header ends early at byte {position}")
    try:
        line = data[position:end].decode("ascii")
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: header holds non-text bytes at byte {position}") from None
    return line.rstrip("\r"), end + 1


def _read_plot(data, position, path):
    fields = {}
    names = []

    # header fields
    while True:
        line, position = _header_line(data, position, path)
        if not line.strip():
            continue
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            break
        if key in ("binary", "values"):
            raise MeasureError(f"{path}: data starts before the variable list")
        if not _:
            raise MeasureError(f"{path}: unreadable header line '{line[:60]}'")
        fields[key] = value.strip()

    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks a valid variable or point count") from None
    if count < 1 or points < 0:
        raise MeasureError(f"{path}: header counts {count} variables and {points} points")
    flags = fields.get("flags", "real").lower()
    complex_data = "complex" in flags

    # variable list
    for index in range(count):
        line, position = _header_line(data, position, path)
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(index):
            raise MeasureError(f"{path}: variable {index} is garbled ('{line[:60]}')")
        names.append(parts[1].lower())

    line, position = _header_line(data, position, path)
    marker = line.strip().lower()
    width = 2 if complex_data else 1

    # binary data
    if marker == "binary:":
        size = points * count * width * 8
        if len(data) - position < size:
            raise MeasureError(
                f"{path}: truncated, {len(data) - position} data bytes of {size} expected")
        values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
        position += size
        values = values.reshape(points, count, width)
        if complex_data:
            table = values[:, :, 0] + 1j * values[:, :, 1]
        else:
            table = values[:, :, 0]

    # ascii data
    elif marker == "values:":
        table = np.empty((points, count), dtype=complex if complex_data else float)
        for point in range(points):
            for index in range(count):
                line, position = _values_line(data, position, path, point, index)
                parts = line.split()
                if index == 0:
                    if len(parts) != 2 or parts[0] != str(point):
                        raise MeasureError(f"{path}: point {point} is garbled ('{line[:60]}')")
                    text = parts[1]
                else:
                    if len(parts) != 1:
                        raise MeasureError(f"{path}: point {point} is garbled ('{line[:60]}')")
                    text = parts[0]
                table[point, index] = _number(text, complex_data, path, point)
    else:
        raise MeasureError(f"{path}: expected 'Binary:' or 'Values:', found '{line[:60]}'")

    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: plot '{fields.get('plotname', '')}' holds NaN or infinite values")
    vectors = {name: table[:, index] for index, name in enumerate(names)}
    plot = Plot(fields.get("title", ""), fields.get("plotname", ""), flags, vectors)
    return plot, position


def _values_line(data, position, path, point, index):
    while True:
        if data.find(b"\n", position) < 0:
            raise MeasureError(f"{path}: truncated at point {point}, variable {index}")
        line, position = _header_line(data, position, path)
        if line.strip():
            return line, position


def _number(text, complex_data, path, point):
    try:
        if complex_data:
            real, imag = text.split(",")
            return complex(float(real), float(imag))
        return float(text)
    except ValueError:
        raise MeasureError(f"{path}: value '{text}' at point {point} is not a number") from None


def read_raw(path):
    """Read every plot of an ngspice raw file, ascii or binary."""
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except OSError as error:
        raise MeasureError(f"cannot read raw file {path}: {error.strerror}") from None
    if not data.strip():
        raise MeasureError(f"{path}: file is empty")

    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        if not data[position:].lstrip().lower().startswith(b"title:"):
            raise MeasureError(f"{path}: expected 'Title:' at byte {position}")
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    return plots


def read_plot(path, kind=None):
    """Return the last plot of a raw file, or the last one whose name contains kind."""
    plots = read_raw(path)
    if kind is not None:
        plots = [plot for plot in plots if kind.lower() in plot.name.lower()]
        if not plots:
            raise MeasureError(f"{path}: no '{kind}' plot")
    return plots[-1]


# ---------------------------------------------------------------------------
# wrdata tables
# ---------------------------------------------------------------------------

def read_table(path, columns, min_rows=2):
    """Read a wrdata table written with wr_vecnames and wr_singlescale set."""
    try:
        with open(path, "r", encoding="ascii") as stream:
            text = stream.read()
    except OSError as error:
        raise MeasureError(f"cannot read table {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: table holds non-text bytes") from None

    # A table cut short usually stops inside a line, so the last line must be whole.
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: truncated, the last line is incomplete")
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: table is empty")

    header = [name.lower() for name in lines[0].split()]
    missing = [name for name in columns if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (header is '{lines[0][:80]}')")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        parts = line.split()
        if len(parts) != len(header):
            raise MeasureError(
                f"{path}: line {number} has {len(parts)} fields, the header has {len(header)}")
        try:
            rows.append([float(part) for part in parts])
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds a field that is not a number") from None
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {min_rows} expected")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: table holds NaN or infinite values")
    return {name: table[:, header.index(name.lower())] for name in columns}


def bench_file(name):
    """Path of a file that the bench wrote into its run folder."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so the run folder is unknown")
    return os.path.join(folder, name)
