"""Times each bench at one corner and reports CPU seconds per simulated microsecond."""

import re
import resource
import subprocess
import sys

BENCHES = ["comparator", "trim", "offset", "dc", "ripple"]


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    config, corner = sys.argv[1], sys.argv[2]
    failed = False
    print(f"{'bench':12s} {'cpu_s':>8s}  per simulated us")
    for bench in BENCHES:
        start = children_cpu()
        done = subprocess.run(["signoff", "sim", config, bench, "--corner", corner],
                              capture_output=True, text=True)
        cpu = children_cpu() - start
        simulated = re.search(r"simulated_us=([0-9.eE+-]+)", done.stdout)
        per_us = f"{cpu / float(simulated.group(1)):8.1f}" if simulated else ""
        status = "" if done.returncode == 0 else "  (failed)"
        failed |= done.returncode != 0
        print(f"{bench:12s} {cpu:8.1f}  {per_us}{status}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
