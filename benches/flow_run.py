"""Runs the controller through the stock OpenROAD flow on ihp-sg13g2 and prints its figures."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = "ihp-sg13g2"
DESIGN = "sar_ctrl"
VARIANT = "base"
VCD_SCOPE = "tb_logic/dut"
TYPICAL_LIB = "sg13g2_stdcell_typ_1p20V_25C.lib"
TOOLS = ["make", "yosys", "openroad"]

TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
FORMATS = {"route_violations": "{:.0f}", "setup_slack_ns": "{:.3f}", "hold_slack_ns": "{:.3f}",
           "area_um2": "{:.1f}", "power_uw": "{:.2f}", "idle_power_uw": "{:.3f}",
           "cells": "{:.0f}", "flops": "{:.0f}",
           "clock_gates": "{:.0f}"}


class FlowError(Exception):
    pass


def run(command, log, cwd, env=None):
    """Runs a command with its output in log; a non-zero exit is an error."""
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} {' '.join(command[1:3])} exited with {done.returncode}, "
                        f"see {log}:\n" + "\n".join(tail))


def bit_names(stack, name, declared_range, width):
    full = ".".join(stack + [name])
    match = re.fullmatch(r"\[(-?\d+)(?::(-?\d+))?\]", declared_range or "")
    if not match:
        return [full] if width == 1 else None
    high = int(match.group(1))
    low = int(match.group(2) if match.group(2) is not None else high)
    step = -1 if high >= low else 1
    names = [f"{full}[{i}]" for i in range(high, low + step, step)]
    return names if len(names) == width else None


def read_activity(vcd, scope):
    """Toggle density (per second) and duty of every bit below scope, over the whole dump."""
    want = scope.split("/")
    stack, variables = [], {}
    scale = None
    with open(vcd) as text:
        lines = iter(text)
        for line in lines:
            words = line.split()
            if not words:
                continue
            if words[0] == "$timescale":
                spec = " ".join(words[1:]) if len(words) > 1 else next(lines).strip()
                match = re.match(r"(\d+)\s*(s|ms|us|ns|ps|fs)", spec)
                if not match:
                    raise FlowError(f"{vcd}: unreadable timescale '{spec}'")
                scale = int(match.group(1)) * TIME_UNITS[match.group(2)]
            elif words[0] == "$scope":
                stack.append(words[2])
            elif words[0] == "$upscope":
                stack.pop()
            elif words[0] == "$var" and stack[:len(want)] == want:
                width, ident, name = int(words[2]), words[3], words[4]
                declared = words[5] if len(words) > 6 else None
                names = bit_names(stack[len(want):], name, declared, width)
                if names:
                    variables.setdefault(ident, []).append(names)
            elif words[0] == "$enddefinitions":
                break
        if scale is None or not variables:
            raise FlowError(f"{vcd}: no timescale or no signal below {scope}")

        # per bit: value, transitions, time high, last rise
        state = {ident: [["x", 0, 0, None] for _ in groups[0]]
                 for ident, groups in variables.items()}
        now = first = None
        for line in lines:
            line = line.strip()
            if not line or line[0] == "$":
                continue
            if line[0] == "#":
                now = int(line[1:])
                first = now if first is None else first
                continue
            if line[0] in "bB":
                value, ident = line[1:].split()
            elif line[0] in "01xXzZ":
                value, ident = line[0], line[1:]
            else:
                continue
            bits = state.get(ident)
            if bits is None:
                continue
            value = value.lower()
            if len(value) < len(bits):
                value = ("0" if value[0] == "1" else value[0]) * (len(bits) - len(value)) + value
            for bit, new in zip(bits, value[-len(bits):]):
                old = bit[0]
                if new == old:
                    continue
                if old in "01" and new in "01":
                    bit[1] += 1
                if old == "1" and bit[3] is not None:
                    bit[2] += now - bit[3]
                bit[3] = now if new == "1" else None
                bit[0] = new

    if now is None or now <= first:
        raise FlowError(f"{vcd}: the dump spans no time")
    span = now - first
    activity = {}
    for ident, groups in variables.items():
        for index, bit in enumerate(state[ident]):
            high = bit[2] + (now - bit[3] if bit[3] is not None else 0)
            for names in groups:
                activity[names[index]] = (bit[1] / (span * scale), high / span)
    return activity, span * scale


def metrics(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"flow metrics unreadable: {error}")


def metric(table, key, source):
    if key not in table:
        raise FlowError(f"{source} has no {key}")
    try:
        return float(table[key])
    except (TypeError, ValueError):
        raise FlowError(f"{source}: {key} = {table[key]!r} is no number")


def power(results, vcd, out, flow_home, label):
    """Total power in watts and the lines that tell how it splits and how much the VCD covered."""
    activity, span = read_activity(vcd, VCD_SCOPE)
    script = out / f"{label}_activity.tcl"
    with open(script, "w") as tcl:
        for name, (density, duty) in sorted(activity.items()):
            # set_power_activity takes transitions per ns
            tcl.write(f"annotate_net {{{name}}} {density * 1e-9:.6g} {duty:.5f}\n")

    env = dict(os.environ,
               HAZEL_RESULTS=str(results), HAZEL_VCD=str(vcd), HAZEL_ACTIVITY=str(script),
               HAZEL_LIB=str(Path(flow_home) / "platforms" / PLATFORM / "lib" / TYPICAL_LIB))
    log = out / f"{label}.log"
    run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "power.tcl")],
        log, out, env)
    text = log.read_text(errors="replace")

    groups = {}
    for group in ("Sequential", "Combinational", "Clock", "Total"):
        match = re.search(rf"^{group}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s", text, re.M)
        if not match:
            raise FlowError(f"{log}: no {group} row in report_power")
        groups[group] = float(match.group(4))
    ports = re.search(r"^Annotated (\d+) pin activities", text, re.M)
    internal = re.search(r"^internal pins annotated (\d+)", text, re.M)
    unannotated = re.search(r"^unannotated\s+(\d+)", text, re.M)
    if not (ports and internal and unannotated):
        raise FlowError(f"{log}: activity annotation not reported")
    if int(ports.group(1)) == 0 or int(internal.group(1)) == 0:
        raise FlowError(f"{log}: the VCD below {VCD_SCOPE} matched no port or no register net")

    notes = [
        f"{label} split: clock tree {groups['Clock'] * 1e6:.2f} uW, registers "
        f"{groups['Sequential'] * 1e6:.2f} uW, logic {groups['Combinational'] * 1e6:.2f} uW",
        f"{label} activity: {span * 1e6:.2f} us of VCD, {ports.group(1)} port pins read by read_vcd, "
        f"{internal.group(1)} driver pins of named nets, {unannotated.group(1)} pins propagated",
    ]
    return groups["Total"], notes


def workload(given, name, out):
    """The VCD given, or a new one from the logic bench's workload of that name."""
    if given:
        vcd = given.resolve()
    else:
        vcd = out / f"logic_{name}.vcd"
        env = dict(os.environ, SIGNOFF_DIR=str(out / f"logic_{name}"))
        run([sys.executable, str(ROOT / "benches" / "logic_run.py"), "--vcd", str(vcd),
             "--workload", name], out / f"logic_{name}.log", ROOT, env)
    if not vcd.is_file():
        raise FlowError(f"no VCD at {vcd}")
    return vcd


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vcd", type=Path,
                        help="activity from this dump of tb_logic.dut, "
                             "in place of a new logic-bench run")
    parser.add_argument("--idle-vcd", type=Path,
                        help="idle activity from this dump of tb_logic.dut, "
                             "in place of a new logic-bench run")
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow")
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"not on PATH: {' '.join(missing)}")

    out = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="flow_run_")).resolve()
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # switching activity from the logic bench, at 1 MS/s after calibration and
    # powered down with the clock running
    vcd = workload(args.vcd, "power", out)
    idle_vcd = workload(args.idle_vcd, "idle", out)

    run(["make", "-f", str(Path(flow_home) / "Makefile"),
         f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"HAZEL_ROOT={ROOT}",
         f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}"],
        out / "flow.log", work)

    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    route = metrics(logs / "5_2_route.json")
    final = metrics(logs / "6_report.json")
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")

    figures = {
        "route_violations": metric(route, "detailedroute__route__drc_errors", "5_2_route.json"),
        # worst of the slow and fast corners, derated as the SDC asks
        "setup_slack_ns": metric(final, "finish__timing__setup__ws", "6_report.json"),
        "hold_slack_ns": metric(final, "finish__timing__hold__ws", "6_report.json"),
        "area_um2": metric(final, "finish__design__instance__area__stdcell", "6_report.json"),
    }
    total, notes = power(results, vcd, out, flow_home, "power")
    idle, idle_notes = power(results, idle_vcd, out, flow_home, "idle")
    notes += idle_notes
    figures["power_uw"] = total * 1e6
    figures["idle_power_uw"] = idle * 1e6
    figures["cells"] = metric(final, "finish__design__instance__count__stdcell", "6_report.json")
    figures["flops"] = metric(final, "finish__design__instance__count__class:sequential_cell",
                              "6_report.json")
    figures["clock_gates"] = metric(final, "finish__design__instance__count__class:clock_gate_cell",
                                    "6_report.json")

    print(f"flow: {work}")
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {FORMATS[name].format(value)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError) as error:
        print(f"flow_run: {error}", file=sys.stderr)
        sys.exit(1)
