"""Figures of the vote bench: the first two votes of offset tracking against the start-up search."""

import os
import sys
from collections import Counter

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from hazel import frames  # noqa: E402
from hazel.records import RecordError, load_wrdata  # noqa: E402

PROBES = ["clk", "rst_n", "en", "cmp", "smpt", "cal_done", "t4", "t3", "t2", "t1", "t0", "topp", "topn"]

# the latch decides at the rising edge and resets at the falling one
READ_AFTER = 20e-9
CODE_BEFORE = 5e-9


def votes(t, sig, vdd):
    """Trim code in use, and (probe code, decision, plate difference) for each vote after the search.

    A decision after the search counts as a vote when the trim lines carry a
    code other than the one most decisions use.
    """
    half = vdd / 2
    _, rises = frames.decisions_after_search(t, sig, vdd)
    rises = rises[rises + READ_AFTER < t[-1]]
    if len(rises) == 0:
        raise RecordError("no decision after the start-up search")

    codes = [frames.trim_code(t, sig, x - CODE_BEFORE, vdd) for x in rises]
    trim = Counter(codes).most_common(1)[0][0]
    found = []
    for x, probe in zip(rises, codes):
        if probe != trim:
            decision = int(np.interp(x + READ_AFTER, t, sig["cmp"]) > half)
            plates = float(np.interp(x, t, sig["topp"] - sig["topn"]))
            found.append((probe, decision, plates))
    return trim, found


def agrees(trim, found):
    """Whether the votes on both neighbours point back to the search's code.

    A 1 asks for a higher code, as in the start-up search, so the code above
    the one found must answer 0 and the code below 1.
    """
    up = [decision for probe, decision, _ in found if probe == trim + 1]
    down = [decision for probe, decision, _ in found if probe == trim - 1]
    return len(up) >= 1 and len(down) >= 1 and not any(up) and all(down)


def main():
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        t, sig = load_wrdata(os.path.join(run, "vote_probe.txt"), PROBES)
        trim, found = votes(t, sig, vdd)
    except (RecordError, OSError) as error:
        print(f"vote_post: {error}")
        return 1

    for k, (probe, decision, plates) in enumerate(found):
        print(f"vote {k}: code {probe} decision {decision} plates {1e3 * plates:+.3f} mV")
    print(f"trim_code = {trim}")
    print(f"votes = {len(found)}")
    print(f"vote_agrees = {int(agrees(trim, found))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
