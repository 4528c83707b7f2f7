"""Figures of the dc bench from the records its deck wrote."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from hazel import frames  # noqa: E402
from hazel.records import RecordError  # noqa: E402

PROBES = ["clk", "rst_n", "en", "smpt", "topp", "topn", "fbp5", "fbn5",
          "inp_src", "inn_src", "t4", "t3", "t2", "t1", "t0", "trim_limit",
          "op", "on"]


def report(run, vdd):
    """Prints the dc bench's figures from its records; returns the first six conversions and
    their trim code.

    The first six frames are the specification's. The seventh is one more frame of
    the same kind, and the six after it repeat the inputs with offset tracking
    on; their figures carry the prefix track_.
    """
    # a tracking fault must not void the specification's figures, so those are
    # read from the first six frames alone when the last six are missing
    try:
        t, sig, result = frames.converter_run(run, "dc", PROBES, vdd, expected=13)
    except RecordError as error:
        print(f"dc_post: tracked frames: {error}")
        t, sig, result = frames.converter_run(run, "dc", PROBES, vdd, expected=6)
    conversions = result["conversions"][:6]
    tracked = result["conversions"][7:]
    for k, conv in enumerate(result["conversions"]):
        print(f"conversion {k}: vin {conv['vin']:+.4f} V code {conv['code']} "
              f"ideal {conv['ideal']} error {conv['code'] - conv['ideal']:+d} "
              f"decisions {conv['decisions']} coarse {conv['coarse']}")
    errors = [abs(c["code"] - c["ideal"]) for c in conversions]

    # the trim code as the sixth conversion sampled, before tracking could move it
    trim = frames.trim_code(t, sig, conversions[-1]["sample_time"], vdd)

    print(f"error_lsb = {max(errors)}")
    print(f"first_code_us = {result['first_code_us']:.4f}")
    print(f"decisions = {max(c['decisions'] for c in conversions)}")
    print(f"coarse_decisions = {max(c['coarse'] for c in conversions)}")
    print(f"topcm_step_mv = {abs(result['topcm_step_mv']):.3f}")
    print(f"settle_fine_lsb = {max(c['settle_lsb'] for c in conversions):.4f}")
    print(f"settle_preamp_lsb = {max(c['settle_preamp_lsb'] for c in conversions):.4f}")
    print(f"trim_code = {trim}")
    print(f"trim_limit = {int(np.interp(conversions[-1]['sample_time'], t, sig['trim_limit']) > vdd / 2)}")

    if len(tracked) == 6:
        print(f"track_error_lsb = {max(abs(c['code'] - c['ideal']) for c in tracked)}")
        print(f"track_code_change = {max(abs(a['code'] - b['code']) for a, b in zip(conversions, tracked))}")
        print(f"track_decisions = {max(c['decisions'] for c in tracked)}")
        print(f"track_trim_code = {frames.trim_code(t, sig, tracked[-1]['sample_time'], vdd)}")
    else:
        print("track_error_lsb = 1000")
    return conversions, trim


def main():
    try:
        report(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
    except (RecordError, OSError) as error:
        print(f"dc_post: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
