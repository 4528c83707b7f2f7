"""Code readout from recorded valid and data lines."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hazel.readout import RecordError, codes  # noqa: E402
CASES = ROOT / "tests" / "cases"

# Codes chosen so that a reversed bit order (153, 512, 259) or a shift by one
# bit gives other values. Data changes together with the rising edge of valid,
# which crosses half the 1.08 V level 50 ps after each microsecond.
KNOWN = [(1.00005e-6, 612), (2.00005e-6, 1), (3.00005e-6, 770)]

BROKEN = [
    "readout_garbled_names.txt",
    "readout_garbled_columns.txt",
    "readout_garbled_value.txt",
    "readout_truncated_row.txt",
    "readout_truncated_pulse.txt",
]


def check_known(found, tolerance=1e-12):
    assert [code for _, code in found] == [code for _, code in KNOWN]
    for (time, _), (expected, _) in zip(found, KNOWN):
        assert time == pytest.approx(expected, abs=tolerance)


def test_known_record():
    check_known(codes(CASES / "readout_known.txt"))


def test_known_record_with_given_vdd():
    # a 1.2 V threshold of 0.6 V meets the edge of the 1.08 V record 6 ps later
    check_known(codes(CASES / "readout_known.txt", vdd=1.08))
    check_known(codes(CASES / "readout_known.txt", vdd=1.2), tolerance=10e-12)


@pytest.mark.parametrize("name", BROKEN)
def test_broken_record_raises(name):
    with pytest.raises(RecordError):
        codes(CASES / name)


def run_command(name):
    return subprocess.run(
        [sys.executable, "-m", "hazel.readout", str(CASES / name)],
        capture_output=True, text=True, cwd=ROOT, timeout=60,
    )


def test_command_line_prints_codes():
    result = run_command("readout_known.txt")
    assert result.returncode == 0, result.stderr
    assert [int(line.split()[1]) for line in result.stdout.splitlines()] == [612, 1, 770]


@pytest.mark.parametrize("name", BROKEN)
def test_command_line_fails_on_broken_record(name):
    result = run_command(name)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "readout:" in result.stderr
