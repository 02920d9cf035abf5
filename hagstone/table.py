"""Reader for ngspice wrdata tables."""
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
