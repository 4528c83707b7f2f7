"""Sweep summary: figures from run logs, limits, worst sample, broken runs."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import sweep_summary as summary  # noqa: E402

LOG = """\
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
tcr                 =  7.510217e-08
idd                 =  -7.125329e-06 from=  5.000000e-08 to=  1.000020e-07
resolve_ns = 1.51839
power_uw = 12.5129
"""

LIMITS = """\
[[spec]]
name = "convert_tt"
figure = "dc.error_lsb"
max = 3
[[spec]]
name = "dc_error"
figure = "dc.error_lsb"
max = 2
[[spec]]
name = "offset_trimmed"
figure = "offset.trimmed_lsb"
min = -1
max = 1
[[spec]]
name = "offset_untrimmed"
figure = "offset.untrimmed_mv"
stretch = true
"""

CONFIG = """\
[[corner]]
name = "ss_1p08V_m40C"
process = "ss"
cap = "wcs"
[[corner]]
name = "ff_1p32V_85C"
process = "ff"
cap = "bcs"
[[bench]]
name = "dc"
[[spec]]
figure = "dc.error_lsb"
"""


def deck(process, cap, seed):
    return (f".lib /kit/cornerMOSlv.lib mos_{process}_mismatch\n"
            f".lib /kit/cornerCAP.lib cap_{cap}_mismatch\n"
            f".option seed={seed} method=gear\n")


def make_sweep(root, errors, broken_deck=False):
    """A dc sweep of two samples a corner with the given largest errors."""
    corners = [("ss_1p08V_m40C", "ss", "wcs"), ("ff_1p32V_85C", "ff", "bcs")]
    for (corner, process, cap), pair in zip(corners, errors):
        for seed, error in zip((10001, 10002), pair):
            run = root / "spec" / "dc" / f"{corner}_sample_{seed}"
            run.mkdir(parents=True)
            (run / "run.log").write_text("simulated_us = 7.66\n")
            (run / "post.log").write_text(f"conversion 0: code 3\nerror_lsb = {error}\n"
                                          f"trim_code = {seed - 9990}\ntrim_limit = 0\n")
            text = deck(process, cap, seed)
            if broken_deck:
                text = text.replace(f"cap_{cap}_mismatch", f"cap_{cap}")
            (run / "run.sp").write_text(text)
    (root.parent / "config.toml").write_text(CONFIG)
    (root.parent / "limits.toml").write_text(LIMITS)


def run_samples(root):
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "sweep_summary.py"), "samples",
         str(root.parent / "config.toml"), str(root), "--samples", "2",
         "--limits", str(root.parent / "limits.toml")],
        capture_output=True, text=True, cwd=ROOT, timeout=60,
    )


def test_echo_lines_only():
    assert summary.read_figures(LOG) == {"resolve_ns": 1.51839, "power_uw": 12.5129}


@pytest.mark.parametrize("text", ["resolve_ns = 1.5.2\n", "step_lsb = 0.4\nstep_lsb = 0.5\n"])
def test_garbled_log_raises(text):
    with pytest.raises(summary.SweepError):
        summary.read_figures(text)


def test_tightest_binding_bound(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    found = summary.bounds(path)
    assert found["dc.error_lsb"] == (None, 2)
    assert found["offset.trimmed_lsb"] == (-1, 1)
    assert "offset.untrimmed_mv" not in found


@pytest.mark.parametrize("values, bound, expected", [
    ([1, 3, 2], (None, 2), 3),
    ([3, 1], (None, 2), 3),
    ([1, 3], (None, 2), 3),
    ([54.2, 55.0], (54, None), 54.2),
    ([55.0, 54.2], (54, None), 54.2),
    ([-0.9, 0.5], (-1, 1), -0.9),
    ([0.5, -0.9], (-1, 1), -0.9),
])
def test_worst(values, bound, expected):
    assert values[summary.worst(values, bound)] == expected


def test_worst_needs_a_bound():
    with pytest.raises(summary.SweepError):
        summary.worst([1, 2], (None, None))


def test_samples_table(tmp_path):
    root = tmp_path / "mismatch"
    make_sweep(root, [(1, 2), (1, 0)])
    result = run_samples(root)
    assert result.returncode == 0, result.stdout
    lines = result.stdout.splitlines()
    assert lines[1].split() == ["ss_1p08V_m40C", "10001", "1", "11", "0", "max", "2"]
    assert "ss_1p08V_m40C  worst   2 (#10002)" in result.stdout
    assert "ff_1p32V_85C   worst   1 (#10001)" in result.stdout
    assert lines[-1] == "4 runs, 0 failed, 0 rows outside the limits"


def test_sample_outside_limit_fails(tmp_path):
    root = tmp_path / "mismatch"
    make_sweep(root, [(1, 3), (1, 0)])
    result = run_samples(root)
    assert result.returncode == 1
    assert "FAIL" in result.stdout


def drop_sample(root):
    run = root / "spec" / "dc" / "ff_1p32V_85C_sample_10002"
    for path in run.iterdir():
        path.unlink()
    run.rmdir()


def abort_sample(root):
    run = root / "spec" / "dc" / "ff_1p32V_85C_sample_10002"
    (run / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1.5e-09\n"
                                 "tran simulation(s) aborted\n")


@pytest.mark.parametrize("broken_deck, damage, messages", [
    (True, None, ["cap_wcs_mismatch"]),
    (False, drop_sample, ["1 samples at ff_1p32V_85C"]),
    (False, abort_sample,
     ["RUN FAILED: ngspice aborted (doAnalyses: TRAN:  Timestep too small",
      "ff_1p32V_85C   worst   1 (#10001)"]),
], ids=["deck_without_mismatch", "missing_sample", "aborted_run_despite_its_figures"])
def test_broken_sweep_fails(tmp_path, broken_deck, damage, messages):
    root = tmp_path / "mismatch"
    make_sweep(root, [(1, 2), (1, 0)], broken_deck=broken_deck)
    if damage:
        damage(root)
    result = run_samples(root)
    assert result.returncode == 2
    for message in messages:
        assert message in result.stdout


def test_missing_figure_fails_and_keeps_the_rest(tmp_path):
    root = tmp_path / "mismatch"
    make_sweep(root, [(1, 2), (1, 0)])
    run = root / "spec" / "dc" / "ss_1p08V_m40C_sample_10001"
    (run / "post.log").unlink()
    (run / "run.log").write_text("Error: measure  tv6  when(WHEN) : out of interval\n")
    result = run_samples(root)
    assert result.returncode == 2
    assert "RUN FAILED: no error_lsb printed (Error: measure  tv6" in result.stdout
    assert "ss_1p08V_m40C  worst   2 (#10002)" in result.stdout
    assert result.stdout.splitlines()[-1] == "4 runs, 1 failed, 0 rows outside the limits"
