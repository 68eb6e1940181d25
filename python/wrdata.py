import math
import os
import sys
from pathlib import Path

import numpy as np


class InputError(Exception):
    pass


REAL = "real"
COMPLEX = "complex"


# READER

class Table:
    def __init__(self, path, scale_name, scale, columns):
        self.path = Path(path)
        self.scale_name = scale_name
        self.scale = scale
        self.columns = columns

    @property
    def names(self):
        return list(self.columns)

    def __getitem__(self, name):
        return self.columns[name]

    def fail(self, message):
        raise InputError(f"{self.path}: {message}")

    def require_span(self, low, high, what=None, rtol=1e-6):
        # ngspice prints nine digits, so a sweep end can miss its nominal value in the last place
        first, last = self.scale[0], self.scale[-1]
        if first > low + rtol * abs(low) or last < high - rtol * abs(high):
            needed = what or f"{low:g} to {high:g}"
            self.fail(f"{self.scale_name} runs from {first:g} to {last:g}, which does not cover {needed}")

    def clip(self, values):
        return np.clip(values, self.scale[0], self.scale[-1])

    def average(self, values, start, stop, what="window", min_samples=10, rtol=1e-6):
        """Time average of a column (a name, or values on the scale) from start to stop.

        The integral is trapezoidal, as in ngspice's meas avg, with both ends interpolated.
        """
        if isinstance(values, str):
            values = self[values]
        scale = self.scale
        if not start < stop:
            self.fail(f"{what} from {start:g} to {stop:g} is empty")
        # ngspice prints nine digits, so the last time stamp can miss the stop time in the last place
        first, last = scale[0], scale[-1]
        if start < first - rtol * abs(first) or stop > last + rtol * abs(last):
            self.fail(f"{what} from {start:g} to {stop:g} lies outside the record ({first:g} to {last:g})")
        start, stop = max(start, first), min(stop, last)
        inside = (scale > start) & (scale < stop)
        if np.count_nonzero(inside) < min_samples:
            self.fail(f"{what} from {start:g} to {stop:g} holds fewer than {min_samples} samples")
        times = np.concatenate(([start], scale[inside], [stop]))
        samples = np.concatenate(([np.interp(start, scale, values)], values[inside], [np.interp(stop, scale, values)]))
        return float(np.trapezoid(samples, times) / (stop - start))


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _group_names(path, names):
    groups = []
    for name in names:
        if groups and groups[-1][0] == name:
            groups[-1][1] += 1
        else:
            groups.append([name, 1])

    kinds = {}
    for name, count in groups:
        if name in kinds:
            raise InputError(f"{path}: column {name} appears twice in the header")
        if count > 2:
            raise InputError(f"{path}: column {name} is repeated {count} times in the header")
        kinds[name] = COMPLEX if count == 2 else REAL
    return kinds


def read(path, scale, columns=None, optional=None, min_rows=2, increasing=True):
    """Read one wrdata file written with wr_singlescale and wr_vecnames.

    columns maps each required vector to REAL or COMPLEX, and optional does the
    same for vectors that may be absent. Any other vector is refused. With
    columns=None every vector is accepted, but each must be real. Frequency
    must rise strictly. A transient may repeat a time stamp at nine printed
    digits, so pass increasing=False to allow equal neighbours.
    """
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: file not found")
    try:
        text = path.read_bytes().decode("ascii")
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a text file")
    if not text.strip():
        raise InputError(f"{path}: file is empty")
    if not text.endswith("\n"):
        raise InputError(f"{path}: last line has no line end, so the file looks truncated")

    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]

    # HEADER
    header_number, header_line = lines[0]
    header = header_line.split()
    if any(_is_number(token) for token in header):
        raise InputError(f"{path}: line {header_number} is not a header of vector names")
    if header[0] != scale:
        raise InputError(f"{path}: first column is {header[0]}, expected {scale}")
    if len(header) < 2:
        raise InputError(f"{path}: header names no vector besides {scale}")
    kinds = _group_names(path, header[1:])

    if columns is None:
        for name, kind in kinds.items():
            if kind != REAL:
                raise InputError(f"{path}: column {name} is complex, expected a real vector")
    else:
        optional = optional or {}
        for name, kind in kinds.items():
            wanted = columns.get(name, optional.get(name))
            if wanted is None:
                raise InputError(f"{path}: unexpected column {name}")
            if wanted != kind:
                raise InputError(f"{path}: column {name} is {kind}, expected {wanted}")
        missing = [name for name in columns if name not in kinds]
        if missing:
            raise InputError(f"{path}: missing column {', '.join(missing)}")

    # ROWS
    rows = lines[1:]
    if len(rows) < min_rows:
        raise InputError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")
    tokens = []
    for number, line in rows:
        fields = line.split()
        if len(fields) != len(header):
            raise InputError(f"{path}: line {number} has {len(fields)} fields, the header has {len(header)}")
        tokens.extend(fields)
    try:
        values = np.array(tokens, dtype=float)
    except ValueError:
        for index, token in enumerate(tokens):
            if not _is_number(token):
                number = rows[index // len(header)][0]
                raise InputError(f"{path}: line {number} holds {token!r}, which is not a number")
        raise
    values = values.reshape(len(rows), len(header))
    bad = ~np.isfinite(values)
    if bad.any():
        number = rows[int(np.argwhere(bad)[0][0])][0]
        raise InputError(f"{path}: line {number} holds a value that is not finite")

    # SCALE
    scale_values = values[:, 0]
    steps = np.diff(scale_values)
    backward = steps <= 0 if increasing else steps < 0
    if backward.any():
        index = int(np.argmax(backward)) + 1
        raise InputError(f"{path}: line {rows[index][0]}: {scale} does not rise")

    # VECTORS
    result = {}
    column = 1
    for name, kind in kinds.items():
        if kind == COMPLEX:
            result[name] = values[:, column] + 1j * values[:, column + 1]
            column += 2
        else:
            result[name] = values[:, column].copy()
            column += 1
    return Table(path, scale, scale_values, result)


# WRITER

def write(path, scale, scale_values, columns):
    """Write a file in the same layout as ngspice wrdata (tests and plots)."""
    names = [scale]
    data = [np.asarray(scale_values, dtype=float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values.astype(float))
    table = np.column_stack(data)
    lines = [" " + "".join(f"{name:<15} " for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")


# COMMAND LINE

def folder_argument(parser):
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding the bench output (default $SIGNOFF_DIR)")


def run_folder(args):
    if not args.folder:
        raise InputError("no run folder given and SIGNOFF_DIR is not set")
    folder = Path(args.folder)
    if not folder.is_dir():
        raise InputError(f"{folder}: run folder not found")
    return folder


def run(measure, argv=None):
    """Call measure(argv) and print its figures, or report why there are none.

    Every figure is checked before the first one is printed, so a run that
    fails part way leaves nothing on stdout that could be read as a result.
    """
    program = Path(sys.argv[0]).name
    try:
        figures = measure(argv)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise InputError(f"figure {name} is not finite ({value})")
    except InputError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.8g}")
    return 0
