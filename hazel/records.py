"""ngspice wrdata records written with wr_singlescale and wr_vecnames."""

import numpy as np


class RecordError(ValueError):
    """The record is garbled or truncated."""


def load_wrdata(path, names):
    """Returns the time base and a dict of the named columns.

    names are the vectors expected after the time column, in order; they
    are matched against the header without the v( ) wrapper and the
    instance path, so v(xdut.topp) answers to topp.
    """
    with open(path, encoding="ascii", errors="replace") as handle:
        text = handle.read()
    if not text.strip():
        raise RecordError(f"{path}: empty record")
    if not text.endswith("\n"):
        raise RecordError(f"{path}: record ends in the middle of a row")
    lines = [line for line in text.splitlines() if line.strip()]

    header = lines[0].split()
    if len(header) != len(names) + 1:
        raise RecordError(f"{path}: {len(header)} columns, {len(names) + 1} expected")
    if header[0].lower() != "time":
        raise RecordError(f"{path}: first column is {header[0]}, not time")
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
        raise RecordError(f"{path}: fewer than two rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: a value is not finite")
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise RecordError(f"{path}: time runs backwards")
    return t, {name: data[:, i + 1] for i, name in enumerate(names)}


def crossings(t, v, level, rising):
    """Times at which v crosses level, interpolated between samples."""
    above = v >= level
    idx = np.flatnonzero(above[1:] != above[:-1])
    idx = idx[above[idx + 1]] if rising else idx[~above[idx + 1]]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def _short_name(column):
    name = column
    if name.lower().startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.split(".")[-1].lower()
