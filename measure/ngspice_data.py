import os
import re
import sys

import numpy as np


NUMBER = re.compile(r"-?\d\.\d+e[+-]\d\d\d?$")  # wrdata writes %e, so a cut field is caught


class MeasureError(Exception):
    pass


class Table:
    def __init__(self, path, scale_name, scale, columns):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self.columns = columns  # (name, values) in file order, names may repeat

    @property
    def names(self):
        return [name for name, _ in self.columns]

    def vector(self, name):
        found = [values for column, values in self.columns if column == name.lower()]
        if not found:
            raise MeasureError(f"{self.path}: no vector {name} (found: {', '.join(self.names)})")
        if len(found) > 1:
            raise MeasureError(f"{self.path}: vector {name} appears {len(found)} times")
        return found[0]

    def only_vector(self):
        if len(self.columns) != 1:
            raise MeasureError(f"{self.path}: expected one vector besides {self.scale_name}, "
                               f"found {len(self.columns)}")
        return self.columns[0]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read(path, pairs=False, starts=None):
    """A wrdata file written with wr_singlescale and wr_vecnames, whose first column is the
    scale. pairs joins repeated names into complex vectors (AC plots), and starts gives the
    prefixes that begin a name where names hold spaces (noise plots)."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    if len(lines) < 2:
        raise MeasureError(f"{path}: needs a header line and at least one data row")

    # HEADER
    # wrdata pads a name to 15 characters but follows a longer one by a single space, and
    # some noise vectors have spaces in their names, so those are joined by their prefixes
    tokens = lines[0].split()
    if _is_number(tokens[0]):
        raise MeasureError(f"{path}: no header line (write it with set wr_vecnames)")
    if starts:
        names = tokens[:1]
        for token in tokens[1:]:
            if token.startswith(starts):
                names.append(token)
            else:
                names[-1] += " " + token
    else:
        names = tokens
    names = [name.lower() for name in names]

    # DATA ROWS
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, the header names {len(names)}")
        bad = [field for field in fields if not NUMBER.match(field)]
        if bad:
            raise MeasureError(f"{path}:{number}: {bad[0]} is not a number as wrdata writes it")
        rows.append([float(field) for field in fields])
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds NaN or infinite values")
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: {names[0]} does not increase from row to row")

    # COLUMNS
    # ngspice 45 writes a complex vector as two columns of one name, real part first. A later
    # column named like the scale (wrdata FILE all, or wr_singlescale off) must equal it and is
    # dropped.
    columns = []
    index = 1
    while index < len(names):
        name = names[index]
        if name == names[0]:
            if not np.allclose(data[:, index], scale, rtol=1e-9, atol=0):
                raise MeasureError(f"{path}: a column named {name} differs from the scale")
            index += 1
        elif pairs and index + 1 < len(names) and names[index + 1] == name:
            columns.append((name, data[:, index] + 1j * data[:, index + 1]))
            index += 2
        else:
            columns.append((name, data[:, index]))
            index += 1
    if not columns:
        raise MeasureError(f"{path}: holds no vector besides {names[0]}")
    return Table(path, names[0], scale, columns)


def write(path, scale_name, scale, vectors):
    """Write vectors (name to values) as ngspice 45 does, complex values as two columns."""
    header = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            header += [name, name]
            columns += [values.real, values.imag]
        else:
            header.append(name)
            columns.append(values.astype(float))
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in header) + "\n")
        for row in np.column_stack(columns):
            handle.write("".join(f"{value: .8e} " for value in row) + "\n")


def data_path(argument, default_name):
    if argument:
        return argument
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError(f"no file given and SIGNOFF_DIR is not set (looking for {default_name})")
    return os.path.join(folder, default_name)


def interpolate_log(frequency, values, target, what):
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{what}: {target:g} Hz is outside the sweep "
                           f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return np.interp(np.log(target), np.log(frequency), values)


def print_figures(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(main):
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
