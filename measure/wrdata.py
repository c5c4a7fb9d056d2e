"""Reader for ngspice wrdata files."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


class Wave:
    def __init__(self, path, scale_name, scale, vectors):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self.vectors = vectors

    def vector(self, name, kind="real"):
        if name not in self.vectors:
            known = ", ".join(self.vectors) or "none"
            raise MeasureError(f"{self.path}: no vector {name} (vectors: {known})")
        values = self.vectors[name]
        if kind == "complex" and not np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: vector {name} is real, expected complex AC data")
        if kind == "real" and np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: vector {name} is complex, expected real data")
        return values

    def only_vector(self):
        if len(self.vectors) != 1:
            known = ", ".join(self.vectors) or "none"
            raise MeasureError(f"{self.path}: expected exactly one vector, found {known}")
        return next(iter(self.vectors))


def data_path(argument, default):
    """Resolve a data file name against SIGNOFF_DIR."""
    path = Path(argument or default)
    if path.is_absolute():
        return path
    return Path(os.environ.get("SIGNOFF_DIR") or ".") / path


def read(path, scale):
    """Read a file written with wr_singlescale and wr_vecnames set.

    The scale must be "time" or "frequency". In AC data a complex vector fills
    two columns (real, imaginary) under the same name, which is how ngspice
    marks it in the header.
    """
    path = Path(path)

    # Load the text
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: missing") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not text.strip():
        raise MeasureError(f"{path}: empty")
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last row has no line end, the file is truncated")
    lines = text.splitlines()

    # Parse the header
    names = lines[0].split()
    if _is_number(names[0]):
        raise MeasureError(f"{path}: no header of vector names (the deck must set wr_vecnames)")
    if names[0] != scale:
        raise MeasureError(f"{path}: scale is {names[0]}, expected {scale}")
    layout = []
    position = 1
    while position < len(names):
        name = names[position]
        if name == scale:
            raise MeasureError(f"{path}: scale repeated in the header (the deck must set wr_singlescale)")
        if any(name == seen for seen, _ in layout):
            raise MeasureError(f"{path}: vector {name} appears twice")
        pair = position + 1 < len(names) and names[position + 1] == name
        if pair and scale != "frequency":
            raise MeasureError(f"{path}: vector {name} appears twice")
        layout.append((name, 2 if pair else 1))
        position += 2 if pair else 1
    if not layout:
        raise MeasureError(f"{path}: no vectors besides the scale")
    width = len(names)

    # Parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, expected {width}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}: line {number} holds NaN or an infinite value")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    data = np.array(rows)

    # Check the scale
    values = data[:, 0]
    steps = np.diff(values)
    if scale == "frequency":
        if np.any(steps <= 0) or values[0] <= 0:
            raise MeasureError(f"{path}: frequency is not positive and increasing")
    else:
        if np.any(steps < 0):
            raise MeasureError(f"{path}: time decreases")
        # Keep the last of repeated time points, so interpolation stays defined
        keep = np.append(steps > 0, True)
        data = data[keep]
        values = data[:, 0]

    # Split the vectors
    vectors = {}
    column = 1
    for name, count in layout:
        if count == 2:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
        else:
            vectors[name] = data[:, column].copy()
        column += count
    return Wave(path, scale, values, vectors)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def first_fall(frequency, level_db, start, threshold):
    """First frequency above start where level_db falls to threshold.

    Both are interpolated linearly in log frequency. Returns None when the
    level stays above the threshold to the end of the sweep.
    """
    log_f = np.log10(frequency)
    log_start = math.log10(start)
    after = frequency > start
    x = np.concatenate(([log_start], log_f[after]))
    y = np.concatenate(([np.interp(log_start, log_f, level_db)], level_db[after]))
    if y[0] <= threshold:
        return None
    below = np.nonzero(y <= threshold)[0]
    if below.size == 0:
        return None
    index = below[0]
    fraction = (y[index - 1] - threshold) / (y[index - 1] - y[index])
    return 10 ** (x[index - 1] + fraction * (x[index] - x[index - 1]))


def report(figures):
    """Print figures as name = number, after checking every one."""
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def run(main):
    """Run a measurement, turning a failure into a message and exit code 1."""
    try:
        figures = main()
        report(figures)
    except MeasureError as error:
        name = Path(sys.argv[0]).stem
        print(f"{name}: error: {error}", file=sys.stderr)
        sys.exit(1)
