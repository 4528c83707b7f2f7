"""Controller tests against an ideal DAC and comparator model."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hazel.readout import codes  # noqa: E402

SOURCES = [ROOT / "rtl" / "sar_ctrl.sv", ROOT / "tests" / "ctrl" / "tb_sar_ctrl.sv"]

# residual offset left small so that inputs half an LSB from a threshold convert exactly
NEAR_ZERO_OFFSET = 0.01

CONVERSION = re.compile(
    r"conv (?P<x>\S+) flip (?P<flip>-?\d+) flipped (?P<flipped>\d) natural (?P<natural>-?\d+) "
    r"code (?P<code>\d+) decisions (?P<decisions>\d+) counted (?P<counted>\d+) coarse (?P<coarse>\d+)"
)
TRIM = re.compile(r"trim (?P<trim>\d+) limit (?P<limit>\d) comparisons (?P<comparisons>\d+)")


def ideal_code(x):
    return min(max(math.floor(x) + 512, 0), 1023)


@pytest.fixture(scope="session")
def bench(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    folder = tmp_path_factory.mktemp("ctrl")
    image = folder / "tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in SOURCES],
        check=True,
    )
    return image


def run(bench, tmp_path, cases, offset=NEAR_ZERO_OFFSET, cal_flip=-1):
    case_file = tmp_path / "cases.txt"
    case_file.write_text("".join(f"{x:.4f} {flip}\n" for x, flip in cases))
    result = subprocess.run(
        ["vvp", "-n", str(bench), f"+cases={case_file}", f"+offset={offset}",
         f"+cal_flip={cal_flip}"],
        capture_output=True, text=True, check=True, cwd=tmp_path, timeout=120,
    )
    lines = result.stdout.splitlines()
    errors = [line for line in lines if line.startswith("ERROR")]
    assert not errors, "\n".join(errors)
    assert "done errors 0" in lines

    trim = next(TRIM.match(line) for line in lines if TRIM.match(line))
    conversions = [CONVERSION.match(line) for line in lines if CONVERSION.match(line)]
    assert len(conversions) == len(cases)
    for conversion in conversions:
        assert int(conversion["decisions"]) <= 15
        assert int(conversion["coarse"]) <= 8
        assert int(conversion["counted"]) == int(conversion["decisions"])
    return trim, conversions


def test_full_scale_sweep(bench, tmp_path):
    inputs = [k + 0.5 for k in range(-520, 520)]
    _, conversions = run(bench, tmp_path, [(x, -1) for x in inputs])

    wrong = [(x, int(c["code"])) for x, c in zip(inputs, conversions)
             if int(c["code"]) != ideal_code(x)]
    assert not wrong, f"{len(wrong)} wrong codes, first {wrong[:5]}"

    # both ends of the coarse search are reached
    assert max(int(c["coarse"]) for c in conversions) == 8
    assert min(int(c["decisions"]) for c in conversions) == 9


# decision 0 sits at mid-scale, so it has one threshold only
UPSETS = [(0, 1)] + [(step, sign) for step in range(1, 8) for sign in (1, -1)]


@pytest.mark.parametrize("step, sign", UPSETS)
def test_coarse_upset_corrected(bench, tmp_path, step, sign):
    threshold = sign * 64 * step
    inputs = [threshold + delta for delta in (-3.3, -1.7, -0.4, 0.3, 1.6, 3.4)]
    _, conversions = run(bench, tmp_path, [(x, step) for x in inputs])

    for x, conversion in zip(inputs, conversions):
        assert conversion["flipped"] == "1", f"decision {step} not reached for x={x}"
        assert abs(int(conversion["code"]) - ideal_code(x)) <= 1, (x, conversion.group(0))

    # the flip goes both ways across the threshold
    assert {conversion["natural"] for conversion in conversions} == {"0", "1"}


@pytest.mark.parametrize("offset, expected", [(NEAR_ZERO_OFFSET, 16), (5.3, 21), (-6.7, 9)])
def test_calibration_cancels_offset(bench, tmp_path, offset, expected):
    inputs = [-300.5, -0.5, 0.5, 77.5, 300.5]
    trim, conversions = run(bench, tmp_path, [(x, -1) for x in inputs], offset=offset)

    assert int(trim["trim"]) == expected
    assert trim["limit"] == "0"
    assert int(trim["comparisons"]) == 15
    for x, conversion in zip(inputs, conversions):
        assert abs(int(conversion["code"]) - ideal_code(x)) <= 1, (x, conversion.group(0))


@pytest.mark.parametrize("offset, expected", [(20.0, 31), (-20.0, 0)])
def test_trim_limit(bench, tmp_path, offset, expected):
    trim, _ = run(bench, tmp_path, [(0.5, -1)], offset=offset)
    assert int(trim["trim"]) == expected
    assert trim["limit"] == "1"


@pytest.mark.parametrize("comparison", range(15))
def test_calibration_outvotes_one_upset(bench, tmp_path, comparison):
    trim, _ = run(bench, tmp_path, [(0.5, -1)], offset=5.3, cal_flip=comparison)
    assert int(trim["trim"]) == 21
    assert trim["limit"] == "0"


def cosim(tmp_path, deck):
    """Runs a deck of tests/ctrl/ on the d_cosim subcircuit in tmp_path."""
    for tool in ("ngspice", "make"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    subprocess.run(["make", "-s", "ctrl"], cwd=ROOT, check=True, timeout=600)

    # signoff puts the project's root for $ROOT, so the run does the same
    netlist = (ROOT / "spice" / "hazel_sar_ctrl.spice").read_text()
    (tmp_path / "hazel_sar_ctrl.spice").write_text(netlist.replace("$ROOT", str(ROOT)))
    shutil.copy(ROOT / "tests" / "ctrl" / deck, tmp_path)
    result = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "Could not" not in result.stdout + result.stderr


def record(path):
    """Columns of a wrdata file with vector names, by name."""
    rows = [line.split() for line in path.read_text().splitlines()]
    names = rows[0]
    values = np.array([[float(value) for value in row] for row in rows[1:]])
    return {name: values[:, index] for index, name in enumerate(names)}


def test_cosim_netlist(tmp_path):
    """The d_cosim subcircuit in ngspice, with an ideal comparator in the deck."""
    cosim(tmp_path, "cosim.sp")

    found = codes(tmp_path / "codes.txt")
    assert [code for _, code in found] == [612, 311, 889]
    for frame, (time, _) in enumerate(found):
        assert time == pytest.approx(2.3755e-6 + frame * 1e-6, abs=1e-9)

    frame = [line.split() for line in (tmp_path / "frame.txt").read_text().splitlines()]
    names, last = frame[0], [float(value) for value in frame[-1]]
    assert round(last[names.index("v(trim)")]) == 19
    assert last[names.index("v(cal_done)")] > 1.0
    assert last[names.index("v(trim_limit)")] < 0.1
    assert last[names.index("v(busy)")] > 1.0
    assert last[names.index("v(pd)")] < 0.1


def test_cosim_request(tmp_path):
    """Two requests with tracking through the d_cosim subcircuit."""
    cosim(tmp_path, "cosim_request.sp")

    # start rises at 2 us and 4 us, 25 ns before a falling edge: two edges through the
    # synchroniser, six clocks of wake wait and one frame of 20 clocks
    found = codes(tmp_path / "codes.txt")
    assert [code for _, code in found] == [612, 311]
    for request, (time, _) in enumerate(found):
        assert time == pytest.approx(3.4255e-6 + request * 2e-6, abs=1e-9)

    lines = record(tmp_path / "modes.txt")
    time = lines["time"]

    def level(name, at):
        return float(np.interp(at, time, lines[f"v({name})"]))

    # powered down after the search and after each request, with the trim code kept
    for at in (1.8e-6, 3.5e-6, 5.55e-6):
        assert level("pd", at) > 1.1 and level("busy", at) < 0.1 and level("en", at) < 0.1
        assert level("smpt", at) > 1.1
        assert round(level("trim", at)) == 19
    # awake through each request, with the probe code on the trim lines in the vote clocks
    for at in (2.2e-6, 3.0e-6, 4.2e-6, 5.0e-6):
        assert level("pd", at) < 0.1 and level("busy", at) > 1.1
    assert round(level("trim", 2.5e-6)) == 20
    assert round(level("trim", 4.5e-6)) == 18
    assert round(level("trim", 2.6e-6)) == 19
