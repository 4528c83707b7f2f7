"""Output codes from an ngspice record of the converter's valid and d9..d0 lines."""

import argparse
import math
import re
import sys

BITS = 10
SIGNALS = ["valid"] + [f"d{bit}" for bit in range(BITS - 1, -1, -1)]

# a bit read closer than this fraction of the high level to the threshold is undecided
MARGIN = 0.2


class RecordError(ValueError):
    """The record is garbled or truncated."""


def _check_header(names):
    if len(names) != len(SIGNALS) + 1:
        raise RecordError(f"header has {len(names)} names, expected {len(SIGNALS) + 1}")
    if names[0].lower() != "time":
        raise RecordError(f"first column is {names[0]!r}, expected time")
    for name, signal in zip(names[1:], SIGNALS):
        # an instance path in front of the net name is allowed
        if not re.fullmatch(rf"v\((?:\S+\.)?{signal}\)", name.lower()):
            raise RecordError(f"column {name!r} found where v({signal}) was expected")


def read_record(path):
    """Return the rows of a wrdata record as lists of floats (time first)."""
    with open(path, encoding="ascii", errors="replace") as handle:
        text = handle.read()
    if not text.strip():
        raise RecordError("record is empty")
    if not text.endswith("\n"):
        raise RecordError("record ends in the middle of a row")

    lines = [line for line in text.splitlines() if line.strip()]
    _check_header(lines[0].split())

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(SIGNALS) + 1:
            raise RecordError(f"line {number} has {len(fields)} values, expected {len(SIGNALS) + 1}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise RecordError(f"line {number}: {error}") from None
        if not all(math.isfinite(value) for value in row):
            raise RecordError(f"line {number} holds a value that is not finite")
        if rows and row[0] < rows[-1][0]:
            raise RecordError(f"line {number} goes back in time")
        rows.append(row)

    if len(rows) < 2:
        raise RecordError("record has fewer than two rows")
    return rows


def _crossing(rows, index, column, threshold):
    """Time at which column crosses threshold between rows index-1 and index."""
    t0, v0 = rows[index - 1][0], rows[index - 1][column]
    t1, v1 = rows[index][0], rows[index][column]
    if v1 == v0:
        return t1
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def _value_at(rows, time, column):
    for index in range(1, len(rows)):
        if rows[index][0] >= time:
            t0, v0 = rows[index - 1][0], rows[index - 1][column]
            t1, v1 = rows[index][0], rows[index][column]
            if t1 == t0:
                return v1
            return v0 + (time - t0) * (v1 - v0) / (t1 - t0)
    return rows[-1][column]


def codes(path, vdd=None):
    """List of (time of the valid rising edge, code) for each valid pulse in the record.

    The data lines are read in the middle of the pulse. The threshold is vdd/2 when
    vdd is given, else half of the highest level found in the record.
    """
    rows = read_record(path)
    high = vdd if vdd is not None else max(max(row[1:]) for row in rows)
    if high <= 0:
        return []
    threshold = high / 2

    if rows[0][1] >= threshold:
        raise RecordError("record starts inside a valid pulse")
    if rows[-1][1] >= threshold:
        raise RecordError("record ends inside a valid pulse")

    results = []
    rise = None
    for index in range(1, len(rows)):
        before, after = rows[index - 1][1] >= threshold, rows[index][1] >= threshold
        if after and not before:
            rise = _crossing(rows, index, 1, threshold)
        elif before and not after:
            fall = _crossing(rows, index, 1, threshold)
            middle = (rise + fall) / 2
            code = 0
            for column in range(2, len(SIGNALS) + 1):
                level = _value_at(rows, middle, column)
                if abs(level - threshold) < MARGIN * high:
                    raise RecordError(f"{SIGNALS[column - 1]} undecided ({level:.3g} V) at {middle:.6g} s")
                code = (code << 1) | (level >= threshold)
            results.append((rise, code))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata file with time, v(valid), v(d9) .. v(d0)")
    parser.add_argument("--vdd", type=float, help="supply for the logic threshold (default: from the record)")
    arguments = parser.parse_args(argv)

    try:
        found = codes(arguments.record, arguments.vdd)
    except (OSError, RecordError) as error:
        print(f"readout: {arguments.record}: {error}", file=sys.stderr)
        return 1
    if not found:
        print(f"readout: {arguments.record}: no valid pulse", file=sys.stderr)
        return 1
    for time, code in found:
        print(f"{time:.6e} {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
