"""Controller logic bench and reset test in Icarus, or a power workload's VCD with --vcd."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH_DIR = ROOT / "tests" / "logic"

SHOWN_FAILURES = 20

LOGIC_SUMMARY = re.compile(
    r"^summary conversions (?P<conversions>\d+) calibrations (?P<calibrations>\d+) "
    r"checks (?P<checks>\d+) failures (?P<failures>\d+)$", re.M)
RESET_SUMMARY = re.compile(
    r"^summary resets (?P<resets>\d+) observations (?P<observations>\d+) bits (?P<bits>\d+) "
    r"unknown_bits (?P<unknown>\d+) value_failures (?P<values>\d+) "
    r"missed_points (?P<missed>\d+)$", re.M)
VCD_WINDOW = re.compile(
    r"^vcd window (?P<start>[0-9.]+) ns to (?P<end>[0-9.]+) ns, (?P<conversions>\d+) conversions$", re.M)
TIMESCALE_S = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class RunError(Exception):
    pass


def rtl_sources():
    """Every SystemVerilog file of the controller. The d_cosim wrapper is plain Verilog and stays out."""
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise RunError("no rtl/*.sv file")
    return sources


def compile_bench(folder, top, bench_files):
    image = folder / f"{top}.vvp"
    sources = rtl_sources() + [BENCH_DIR / name for name in bench_files]
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(source) for source in sources]
    done = run(command, folder, f"{top}_compile.log")
    if done.returncode != 0 or not image.exists():
        raise RunError(f"iverilog failed on {top}:\n{tail(done)}")
    return image


def run(command, folder, log_name):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log_name).write_text(done.stdout + done.stderr)
    return done


def tail(done, lines=30):
    return "\n".join((done.stdout + done.stderr).splitlines()[-lines:])


def simulate(image, folder, log_name, plusargs=()):
    done = run(["vvp", "-n", str(image), *plusargs], folder, log_name)
    # vvp reports runtime errors on its own and carries on
    if done.returncode != 0 or "VVP ERROR" in done.stdout + done.stderr:
        raise RunError(f"vvp failed on {image.name}:\n{tail(done)}")
    return done.stdout


def summary(pattern, text, bench):
    found = pattern.findall(text)
    if len(found) != 1:
        raise RunError(f"{bench} printed {len(found)} summary lines, expected one")
    return {name: int(value) for name, value in pattern.search(text).groupdict().items()}


def failure_lines(text, prefix="FAIL"):
    return [line for line in text.splitlines() if line.startswith(prefix)]


def show(lines, bench):
    for line in lines[:SHOWN_FAILURES]:
        print(line)
    if len(lines) > SHOWN_FAILURES:
        print(f"{bench}: {len(lines) - SHOWN_FAILURES} more lines in the log")


def regression(folder):
    logic_image = compile_bench(folder, "tb_logic", ["reference.sv", "tb_logic.sv"])
    reset_image = compile_bench(folder, "tb_reset", ["tb_reset.sv"])
    logic_text = simulate(logic_image, folder, "tb_logic.log")
    reset_text = simulate(reset_image, folder, "tb_reset.log")

    logic = summary(LOGIC_SUMMARY, logic_text, "tb_logic")
    reset = summary(RESET_SUMMARY, reset_text, "tb_reset")

    # every counted failure prints exactly one line
    logic_failed = failure_lines(logic_text)
    reset_failed = failure_lines(reset_text)
    unknown = failure_lines(reset_text, "UNKNOWN")
    if len(logic_failed) != logic["failures"]:
        raise RunError(f"tb_logic counted {logic['failures']} failures and printed {len(logic_failed)}")
    if len(reset_failed) != reset["values"] + reset["missed"]:
        raise RunError(f"tb_reset counted {reset['values'] + reset['missed']} failures "
                       f"and printed {len(reset_failed)}")
    if reset["unknown"] > 0 and not unknown:
        raise RunError("tb_reset counted unknown bits and printed none")

    for line in logic_text.splitlines():
        if line.startswith("case "):
            print(line)
    print(f"logic bench: {logic['calibrations']} calibrations, {logic['conversions']} conversions, "
          f"{logic['checks']} checks, {logic['failures']} failed")
    print(f"reset test: {reset['resets']} resets, {reset['observations']} observations of "
          f"{reset['bits']} output bits, {reset['unknown']} unknown, {reset['values']} wrong reset "
          f"values, {reset['missed']} points not reached")
    show(logic_failed, "tb_logic")
    show(reset_failed + unknown, "tb_reset")

    # a wrong reset value or a missed point of the reset test is a failed check too
    print(f"failures = {logic['failures'] + reset['values'] + reset['missed']}")
    print(f"reset_unknowns = {reset['unknown']}")


def vcd_times(path):
    """First and last time stamp of a VCD file, in ns."""
    text = Path(path).read_text()
    scale = re.search(r"\$timescale\s+(\d+)\s*(\w+)\s+\$end", text)
    if not scale or scale[2] not in TIMESCALE_S:
        raise RunError(f"{path} has no readable $timescale")
    unit = int(scale[1]) * TIMESCALE_S[scale[2]] / 1e-9
    stamps = re.findall(r"(?m)^#(\d+)\s*$", text)
    if not stamps:
        raise RunError(f"{path} has no time stamp")
    return int(stamps[0]) * unit, int(stamps[-1]) * unit


WORKLOADS = {
    "power": "conversions at 1 MS/s after calibration",
    "idle": "conversions, powered down with the clock running",
}


def power(folder, vcd, workload):
    image = compile_bench(folder, "tb_logic", ["reference.sv", "tb_logic.sv"])
    vcd.unlink(missing_ok=True)
    text = simulate(image, folder, f"tb_logic_{workload}.log", [f"+workload={workload}", f"+vcd={vcd}"])
    logic = summary(LOGIC_SUMMARY, text, "tb_logic")
    window = VCD_WINDOW.findall(text)
    if len(window) != 1:
        raise RunError("tb_logic printed no single vcd window line")
    start, end = float(window[0][0]), float(window[0][1])
    if not vcd.exists():
        raise RunError(f"tb_logic wrote no {vcd}")
    first, last = vcd_times(vcd)
    # the dump starts with the window and holds nothing after it
    if abs(first - start) > 1e-3 or last > end + 1e-3:
        raise RunError(f"{vcd} spans {first} to {last} ns, the conversions {start} to {end} ns")

    show(failure_lines(text), "tb_logic")
    print(f"{workload} workload: {logic['conversions']} {WORKLOADS[workload]}, "
          f"{logic['checks']} checks, {logic['failures']} failed")
    print(f"vcd: {vcd}")
    print(f"vcd_start_ns = {start:.3f}")
    print(f"vcd_end_ns = {end:.3f}")


def work(folder, arguments):
    if arguments.vcd:
        power(folder, arguments.vcd.resolve(), arguments.workload)
    else:
        regression(folder)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vcd", type=Path, help="run a power workload only and dump the controller here")
    parser.add_argument("--workload", choices=sorted(WORKLOADS), default="power",
                        help="with --vcd: 200 conversions of a sine (power), or powered down (idle)")
    arguments = parser.parse_args()

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"logic_run: {tool} is not on PATH")
            return 1

    try:
        if "SIGNOFF_DIR" in os.environ:
            folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
            folder.mkdir(parents=True, exist_ok=True)
            work(folder, arguments)
        else:
            with tempfile.TemporaryDirectory(prefix="logic_run_") as scratch:
                work(Path(scratch), arguments)
    except (RunError, OSError) as error:
        print(f"logic_run: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
