"""Figures of the ends bench from the records its deck wrote."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from hazel import frames  # noqa: E402
from hazel.records import RecordError  # noqa: E402

PROBES = ["clk", "rst_n", "en", "smpt", "topp", "topn", "fbp5", "fbn5",
          "inp_src", "inn_src", "t4", "t3", "t2", "t1", "t0"]
CONVERSIONS = 8


def main():
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        t, sig, result = frames.converter_run(run, "ends", PROBES, vdd, expected=CONVERSIONS)
    except (RecordError, OSError) as error:
        print(f"ends_post: {error}")
        return 1

    conversions = result["conversions"]
    for k, conv in enumerate(conversions):
        print(f"conversion {k}: vin {conv['vin']:+.5f} V code {conv['code']} "
              f"ideal {conv['ideal']} error {conv['code'] - conv['ideal']:+d}")
    print(f"trim_code = {frames.trim_code(t, sig, conversions[0]['sample_time'], vdd)}")
    print(f"error_lsb = {max(abs(c['code'] - c['ideal']) for c in conversions)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
