"""Readers for ngspice wrdata tables and ASCII raw files."""
from pathlib import Path

import numpy as np


class TableError(RuntimeError):
    pass


def read_table(path, names):
    """Reads a wrdata file of len(names) vectors written against time.

    wrdata writes a time and a value column for every vector. A missing file,
    a short or ragged row, a non-numeric field, or time running backwards is an
    error, never an empty result.
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    rows = []
    width = 2 * len(names)
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise TableError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise TableError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise TableError(f"{path}: time runs backwards")
    table = {"time": time}
    for index, name in enumerate(names):
        table[name] = data[:, 2 * index + 1]
    return table


def read_point(path, names):
    """Reads a wrdata file of one operating point: one row, a scale and a value a vector.

    A missing file, a second row, a short row or a field that is not a finite
    number is an error.
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 1:
        raise TableError(f"{path}: {len(lines)} rows, expected the one of an operating point")
    fields = lines[0]
    if len(fields) != 2 * len(names):
        raise TableError(f"{path}: {len(fields)} fields, expected {2 * len(names)}")
    try:
        values = [float(field) for field in fields[1::2]]
    except ValueError as error:
        raise TableError(f"{path}: {error}") from None
    if not np.all(np.isfinite(values)):
        raise TableError(f"{path}: value that is not finite")
    return dict(zip(names, values))


def read_raw_last(path):
    """The last point of an ngspice ASCII raw file, as a map from vector name to value.

    The header's counts of variables and points must match the values, and
    every value must be a finite number.
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such raw file")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            start = index + 1
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise TableError(f"{path}: no Variables section")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise TableError(f"{path}: no count of variables or points") from None
    if count < 1 or points < 1 or start + count >= len(lines) or lines[start + count].strip() != "Values:":
        raise TableError(f"{path}: the variables and their values do not match the header")
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2:
            raise TableError(f"{path}: unreadable variable line {line!r}")
        names.append(fields[1])
    fields = " ".join(lines[start + count + 1:]).split()
    if len(fields) != points * (count + 1):
        raise TableError(f"{path}: {len(fields)} fields, expected {points * (count + 1)}")
    last = fields[-(count + 1):]
    try:
        if int(last[0]) != points - 1:
            raise TableError(f"{path}: the last point is numbered {last[0]}, not {points - 1}")
        values = [float(field) for field in last[1:]]
    except ValueError as error:
        raise TableError(f"{path}: {error}") from None
    if not np.all(np.isfinite(values)):
        raise TableError(f"{path}: value that is not finite")
    return dict(zip(names, values))
