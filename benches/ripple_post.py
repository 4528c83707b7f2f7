"""Figures of the ripple bench from the records its deck wrote."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from hazel import frames  # noqa: E402
from hazel.records import RecordError, crossings  # noqa: E402

PROBES = ["vdd", "clk", "rst_n", "en", "smpt", "topp", "topn", "fbp5", "fbn5",
          "inp_src", "inn_src", "t4", "t3", "t2", "t1", "t0", "trim_limit"]
RIPPLE_PERIOD = 1 / 3e6


def main():
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        t, sig, result = frames.converter_run(run, "ripple", PROBES, vdd, expected=6)
    except (RecordError, OSError) as error:
        print(f"ripple_post: {error}")
        return 1

    codes = []
    for k, conv in enumerate(result["conversions"]):
        # ripple phase at the sampling instant, from the next rising crossing:
        # the phase steps at the frame start, so the last one may be stale
        rises = crossings(t, sig["vdd"], vdd, rising=True)
        after = rises[rises > conv["sample_time"]]
        phase = (1 - (after[0] - conv["sample_time"]) / RIPPLE_PERIOD) % 1 if len(after) else np.nan
        codes.append(conv["code"])
        print(f"conversion {k}: code {conv['code']} ripple phase at sampling {phase:.3f}")
        print(f"phase{k} = {phase:.4f}")

    print(f"spread_lsb = {max(codes) - min(codes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
