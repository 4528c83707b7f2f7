"""Figures of the request bench from the records its deck wrote."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from hazel import frames  # noqa: E402
from hazel.records import RecordError, crossings  # noqa: E402

PROBES = ["clk", "rst_n", "en", "smpt", "topp", "topn", "fbp5", "fbn5",
          "inp_src", "inn_src", "t4", "t3", "t2", "t1", "t0", "trim_limit",
          "busy", "start", "pd"]
REQUESTS = 3


def request_figures(t, sig, conversions, vdd):
    """Latency of each request and the busy and power-down levels around it."""
    half = vdd / 2
    starts = crossings(t, sig["start"], half, rising=True)
    if len(starts) != REQUESTS:
        raise RecordError(f"{len(starts)} start edges found, {REQUESTS} expected")

    # busy is also high through the start-up search, before the first request
    busy_rises = crossings(t, sig["busy"], half, rising=True)
    busy_falls = crossings(t, sig["busy"], half, rising=False)
    busy_rises = busy_rises[busy_rises > starts[0]]
    busy_falls = busy_falls[busy_falls > starts[0]]
    if len(busy_rises) != REQUESTS or len(busy_falls) != REQUESTS:
        raise RecordError(f"busy rose {len(busy_rises)} and fell {len(busy_falls)} times, "
                          f"{REQUESTS} expected")

    latencies = []
    for start, conv in zip(starts, conversions):
        if conv["strobe_time"] <= start:
            raise RecordError(f"the code strobed at {conv['strobe_time']:.4g} s comes before its start")
        latencies.append(conv["strobe_time"] - start)

    # powered down between requests: pd high and the comparator idle half-way to the next start
    idle_checks = [(busy_falls[k] + starts[k + 1]) / 2 for k in range(REQUESTS - 1)]
    pd_idle = [float(np.interp(x, t, sig["pd"])) > half for x in idle_checks]
    en_idle = [float(np.interp(x, t, sig["en"])) < half for x in idle_checks]
    return np.array(latencies), all(pd_idle) and all(en_idle)


def main():
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        t, sig, result = frames.converter_run(run, "request", PROBES, vdd, expected=REQUESTS)
        conversions = result["conversions"]
        latencies, powered_down = request_figures(t, sig, conversions, vdd)
    except (RecordError, OSError) as error:
        print(f"request_post: {error}")
        return 1

    for k, (conv, latency) in enumerate(zip(conversions, latencies)):
        print(f"request {k}: vin {conv['vin']:+.4f} V code {conv['code']} ideal {conv['ideal']} "
              f"error {conv['code'] - conv['ideal']:+d} after {1e6 * latency:.3f} us")
    print(f"error_lsb = {max(abs(c['code'] - c['ideal']) for c in conversions)}")
    print(f"first_code_us = {1e6 * latencies.max():.4f}")
    print(f"powered_down = {int(powered_down)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
