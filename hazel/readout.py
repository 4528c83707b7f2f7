"""Output codes from an ngspice record of the converter's valid and d9..d0 lines."""

import argparse
import sys

import numpy as np

from hazel.records import RecordError, crossings, load_wrdata

BITS = 10
SIGNALS = ["valid"] + [f"d{bit}" for bit in range(BITS - 1, -1, -1)]

# a bit read closer than this fraction of the high level to the threshold is undecided
MARGIN = 0.2


def codes(path, vdd=None):
    """List of (time of the valid rising edge, code) for each valid pulse in the record.

    The data lines are read in the middle of the pulse. The threshold is vdd/2 when
    vdd is given, else half of the highest level found in the record.
    """
    t, lines = load_wrdata(path, SIGNALS)
    high = vdd if vdd is not None else max(float(np.max(level)) for level in lines.values())
    if high <= 0:
        return []
    threshold = high / 2

    valid = lines["valid"]
    if valid[0] >= threshold:
        raise RecordError("record starts inside a valid pulse")
    if valid[-1] >= threshold:
        raise RecordError("record ends inside a valid pulse")

    results = []
    rises = crossings(t, valid, threshold, rising=True)
    falls = crossings(t, valid, threshold, rising=False)
    for rise, fall in zip(rises, falls):
        middle = (rise + fall) / 2
        code = 0
        for name in SIGNALS[1:]:
            level = float(np.interp(middle, t, lines[name]))
            if abs(level - threshold) < MARGIN * high:
                raise RecordError(f"{name} undecided ({level:.3g} V) at {middle:.6g} s")
            code = (code << 1) | int(level >= threshold)
        results.append((float(rise), code))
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
