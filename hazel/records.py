"""ngspice wrdata records written with wr_singlescale and wr_vecnames."""

import numpy as np


class RecordError(ValueError):
    pass


def load_wrdata(path, names):
    """Returns the time base and a dict of the named columns.

    names are the vectors expected after the time column, in order; they
    are matched against the header without the v( ) wrapper and the
    instance path, so v(xdut.topp) answers to topp.
    """
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise RecordError(f"{path}: empty record")

    header = lines[0].split()
    if len(header) != len(names) + 1:
        raise RecordError(f"{path}: {len(header)} columns, {len(names) + 1} expected")
    for column, name in zip(header[1:], names):
        if _short_name(column) != name:
            raise RecordError(f"{path}: column {column} where {name} was expected")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise RecordError(f"{path}: line {number} has {len(fields)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"{path}: line {number} is not numeric") from None
    if len(rows) < 2:
        raise RecordError(f"{path}: no data")

    data = np.array(rows)
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise RecordError(f"{path}: time runs backwards")
    return t, {name: data[:, i + 1] for i, name in enumerate(names)}


def _short_name(column):
    name = column
    if name.lower().startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.split(".")[-1].lower()
