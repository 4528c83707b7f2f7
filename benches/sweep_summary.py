"""Tables of a corner-crossing or mismatch sweep from its signoff sim run folders."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

LIMITS = "signoff/hazel_sar.limits.toml"
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
SAMPLE_FOLDER = re.compile(r"^(.+)_sample_(\d+)$")
SIMULATOR_ERROR = re.compile(r"timestep too small|aborted|^error", re.I)
# signoff voids a run in which ngspice gave up, even if the deck printed figures after it
ABORTED = re.compile(r"timestep too small|simulation\(s\) aborted", re.I)


class SweepError(ValueError):
    """A run is missing, garbled or incomplete."""


def read_figures(text, source="log"):
    """Figures printed as 'name = number', the form that the benches echo.

    ngspice's own measure lines pad the name with spaces, so they are left out.
    """
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise SweepError(f"{source}: {name} = {field} is not a number") from None
        if name in figures and figures[name] != value:
            raise SweepError(f"{source}: {name} printed twice, {figures[name]} and {value}")
        figures[name] = value
    return figures


def bounds(limits_path):
    """The tightest bound of the binding rows, by figure (bench.name)."""
    with open(limits_path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    found = {}
    for row in rows:
        if row.get("stretch") or ("min" not in row and "max" not in row):
            continue
        low, high = found.get(row["figure"], (None, None))
        if "min" in row:
            low = row["min"] if low is None else max(low, row["min"])
        if "max" in row:
            high = row["max"] if high is None else min(high, row["max"])
        found[row["figure"]] = (low, high)
    return found


def limit_text(bound):
    if bound is None:
        return ""
    low, high = bound
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"min {low:g}" if low is not None else f"max {high:g}"


def meets(value, bound):
    if math.isnan(value):
        return False
    if bound is None:
        return True
    low, high = bound
    return (low is None or value >= low) and (high is None or value <= high)


def worst(values, bound):
    """Index of the value nearest to failing its bound (the first on a tie)."""
    if not values:
        raise SweepError("no values to choose from")
    low, high = bound
    if low is not None and high is not None:
        middle = (low + high) / 2
        scores = [abs(value - middle) for value in values]
    elif high is not None:
        scores = list(values)
    elif low is not None:
        scores = [-value for value in values]
    else:
        raise SweepError("a worst value needs a bound")
    if any(math.isnan(score) for score in scores):
        return next(k for k, score in enumerate(scores) if math.isnan(score))
    return scores.index(max(scores))


def load_config(path):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    benches = [bench["name"] for bench in config.get("bench", [])]
    required = {}
    for row in config.get("spec", []):
        bench, name = row["figure"].split(".", 1)
        required.setdefault(bench, []).append(name)
    return corners, benches, required


def check_deck(deck, corner, seed):
    """The sample's deck loads the kit's mismatch sections for MOS and MIM and its own seed."""
    text = deck.read_text(errors="replace")
    process = corner["process"]
    wanted = [rf"cornerMOSlv\.lib mos_{process}_mismatch\b",
              rf"cornerCAP\.lib cap_{corner.get('cap', 'typ')}_mismatch\b",
              rf"^\.option seed={seed}\b"]
    for pattern in wanted:
        if not re.search(pattern, text, re.M):
            raise SweepError(f"{deck}: no line matches {pattern}")


def first_error(log, pattern=SIMULATOR_ERROR):
    if not log.exists():
        return "no log"
    for line in log.read_text(errors="replace").splitlines():
        if pattern.search(line.strip()):
            return line.strip()
    return ""


def collect(outs, corners, benches, required, samples=None):
    """Every run as (bench, corner, seed or None, figures, problem), in the configuration's order.

    A bench's runs may lie in any one of the out folders, never in two. A run
    that did not print every required figure is kept with its problem, so that
    the table still shows the others.
    """
    runs = []
    for bench in benches:
        folders = [Path(out) / "spec" / bench for out in outs]
        folders = [folder for folder in folders if folder.is_dir()]
        if len(folders) != 1:
            raise SweepError(f"bench {bench} ran in {len(folders)} of the folders {', '.join(outs)}")
        folder = folders[0]
        found = {}
        for run in sorted(folder.iterdir()):
            if not run.is_dir():
                continue
            match = SAMPLE_FOLDER.match(run.name)
            corner, seed = (match.group(1), int(match.group(2))) if match else (run.name, None)
            if corner not in corners:
                raise SweepError(f"{run}: corner {corner} is not in the configuration")
            found.setdefault(corner, []).append((seed, run))
        for corner in corners:
            if corner not in found:
                raise SweepError(f"{folder}: no run at {corner}")
            count = sum(seed is not None for seed, _ in found[corner])
            if samples is not None and count != samples:
                raise SweepError(f"{folder}: {count} samples at {corner}, {samples} expected")
            for seed, run in sorted(found[corner], key=lambda item: item[0] or 0):
                figures = {}
                for log in ("run.log", "post.log"):
                    path = run / log
                    if path.exists():
                        figures.update(read_figures(path.read_text(errors="replace"), str(path)))
                if seed is not None:
                    check_deck(run / "run.sp", corners[corner], seed)
                missing = [name for name in required.get(bench, []) if name not in figures]
                problem = ""
                aborted = first_error(run / "run.log", ABORTED)
                if aborted and aborted != "no log":
                    problem = f"ngspice aborted ({aborted})"
                elif missing:
                    problem = f"no {', '.join(missing)} printed"
                    error = first_error(run / "run.log")
                    if error:
                        problem += f" ({error})"
                runs.append((bench, corner, seed, figures, problem))
    return runs


def where(corner, seed):
    return corner if seed is None else f"{corner} #{seed}"


def crossings_table(runs, limits):
    rows = [("crossing", "bench", "figure", "value", "limit", "")]
    failed = 0
    for bench, corner, seed, figures, problem in runs:
        if problem:
            rows.append((where(corner, seed), bench, "-", "-", "", f"RUN FAILED: {problem}"))
        for name, value in figures.items():
            bound = limits.get(f"{bench}.{name}")
            ok = meets(value, bound)
            failed += not ok
            rows.append((where(corner, seed), bench, name, f"{value:.5g}",
                         limit_text(bound), "" if ok else "FAIL"))
    return rows, failed


def samples_table(runs, limits, names):
    rows = [("corner", "sample") + tuple(names) + ("limit", "")]
    failed = 0
    first = names[0]
    by_corner = {}
    for bench, corner, seed, figures, problem in runs:
        bound = limits.get(f"{bench}.{first}")
        missing = [name for name in names if name not in figures]
        if problem or missing:
            problem = problem or f"no {', '.join(missing)} printed"
            rows.append((corner, str(seed)) + ("-",) * len(names)
                        + (limit_text(bound), f"RUN FAILED: {problem}"))
            continue
        ok = all(meets(figures[name], limits.get(f"{bench}.{name}")) for name in names)
        failed += not ok
        rows.append((corner, str(seed)) + tuple(f"{figures[name]:.5g}" for name in names)
                    + (limit_text(bound), "" if ok else "FAIL"))
        by_corner.setdefault(corner, []).append((seed, figures[first], bound))
    for corner, entries in by_corner.items():
        bound = entries[0][2]
        if bound is None:
            continue
        pick = worst([value for _, value, _ in entries], bound)
        seed, value, _ = entries[pick]
        rows.append((corner, "worst", f"{value:.5g} (#{seed})") + ("",) * (len(names) - 1)
                    + (limit_text(bound), ""))
    return rows, failed


def print_table(rows):
    widths = [max(len(row[k]) for row in rows) for k in range(len(rows[0]))]
    for row in rows:
        print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["crossings", "samples"])
    parser.add_argument("config")
    parser.add_argument("out", nargs="+", help="signoff sim run folders")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--corners", help="only these corners of the configuration, with commas")
    parser.add_argument("--benches", help="only these benches of the configuration, with commas")
    parser.add_argument("--samples", type=int, help="samples expected at each corner")
    parser.add_argument("--figures", default="error_lsb,trim_code,trim_limit",
                        help="columns of the samples table, the first one judged for the worst")
    args = parser.parse_args(argv)

    try:
        corners, benches, required = load_config(args.config)
        if args.corners:
            unknown = [name for name in args.corners.split(",") if name not in corners]
            if unknown:
                raise SweepError(f"{args.config}: no corner {', '.join(unknown)}")
            corners = {name: corners[name] for name in args.corners.split(",")}
        if args.benches:
            chosen = [name for name in args.benches.split(",") if name]
            unknown = [name for name in chosen if name not in benches]
            if unknown:
                raise SweepError(f"{args.config}: no bench {', '.join(unknown)}")
            benches = chosen
        limits = bounds(args.limits)
        runs = collect(args.out, corners, benches, required, args.samples)
        if args.mode == "crossings":
            rows, failed = crossings_table(runs, limits)
        else:
            rows, failed = samples_table(runs, limits, args.figures.split(","))
    except (SweepError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"sweep_summary: {error}")
        return 2

    print_table(rows)
    broken = sum(1 for row in rows if row[-1].startswith("RUN FAILED"))
    print(f"{len(runs)} runs, {broken} failed, {failed} {'row' if failed == 1 else 'rows'} outside the limits")
    if broken:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
