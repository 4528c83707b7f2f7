"""Figures of the tracking recovery record: the trim code of every frame after the offset step."""

import os
import sys
from collections import Counter

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from hazel import frames  # noqa: E402
from hazel.records import RecordError, load_wrdata  # noqa: E402

PROBES = ["clk", "rst_n", "en", "cmp", "smpt", "cal_done", "t4", "t3", "t2", "t1", "t0", "topp", "topn"]
FRAME = 1e-6
STEP_FRAME = 2
CODE_BEFORE = 5e-9
# the code must hold this many frames at the end of the record to count as settled
HOLD = 16


def frame_codes(t, sig, vdd):
    """The trim code of each frame's decisions: the code most of its decisions use."""
    start, rises = frames.decisions_after_search(t, sig, vdd)
    codes = []
    while start + FRAME <= t[-1]:
        inside = rises[(rises >= start) & (rises < start + FRAME)]
        if len(inside) == 0:
            raise RecordError(f"no decision in the frame from {start:.4g} s")
        seen = [frames.trim_code(t, sig, x - CODE_BEFORE, vdd) for x in inside]
        codes.append(Counter(seen).most_common(1)[0][0])
        start += FRAME
    return codes


def main():
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        t, sig = load_wrdata(os.path.join(run, "recovery_probe.txt"), PROBES)
        codes = frame_codes(t, sig, vdd)
    except (RecordError, OSError) as error:
        print(f"track_recovery_post: {error}")
        return 1

    for k, code in enumerate(codes):
        print(f"frame {k}: code {code}")
    final = codes[-1]
    after = codes[STEP_FRAME:]
    last_change = max((k for k in range(1, len(after)) if after[k] != after[k - 1]), default=0)
    settled = len(after) - last_change >= HOLD
    print(f"code_before = {codes[STEP_FRAME - 1]}")
    print(f"code_after = {final}")
    print(f"steps = {sum(1 for k in range(1, len(after)) if after[k] != after[k - 1])}")
    print(f"settle_frames = {last_change}")
    print(f"settled = {int(settled)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
