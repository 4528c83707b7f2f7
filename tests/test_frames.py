"""Frame figures of a converter run, on synthetic records with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hazel import frames  # noqa: E402
from hazel.records import RecordError, load_wrdata  # noqa: E402

VDD = 1.2
STEP = 0.1e-9
PERIOD = 50e-9
RELEASE = 0.21e-6
LSB = 2 / 1024


def clock(t, period, first_rise):
    # 0.2 ns edges, so the interpolated crossings land on the edge times
    edges = np.arange(first_rise, t[-1], period / 2)
    times = np.ravel(np.column_stack([edges - 0.1e-9, edges + 0.1e-9]))
    levels = np.ravel([(0.0, VDD) if i % 2 == 0 else (VDD, 0.0) for i in range(len(edges))])
    return np.interp(t, np.concatenate([[0.0], times]), np.concatenate([[0.0], levels]))


def ramp_to(t, start, length, low, high):
    return low + (high - low) * np.clip((t - start) / length, 0, 1)


def synthetic_run(frames_spec, cm_step=0.0, lag=0.0):
    """A record with one frame per entry of (vin, code, decisions, coarse).

    Frames start at 0.3 us + k us. The top plates open 225 ns in, the
    decisions follow at each rising clock edge, and the first fine move
    (fbp5 falling) comes after coarse + 1 decisions. That move steps the
    top-plate difference by 10 mV, linearly over 25 ns plus the given lag
    as a share of the step left at the next rising edge.
    """
    t = np.arange(0, 0.3e-6 + len(frames_spec) * 1e-6 + 0.2e-6, STEP)
    clk = clock(t, PERIOD, 25e-9)
    rst_n = np.where(t > RELEASE, VDD, 0.0)
    smpt = np.full_like(t, VDD)
    en = np.zeros_like(t)
    fbp5 = np.full_like(t, VDD)
    fbn5 = np.full_like(t, VDD)
    vin = np.zeros_like(t)
    diff = np.zeros_like(t)
    common = np.full_like(t, 0.5)
    strobes = []

    for k, (x, code, decisions, coarse) in enumerate(frames_spec):
        start = 0.3e-6 + k * 1e-6
        sample = start + 225e-9
        in_frame = (t >= start) & (t < start + 1e-6)
        smpt[in_frame & (t > sample) & (t < start + 0.95e-6)] = 0.0
        vin[(t >= start - 0.4e-6) & (t < start + 0.6e-6)] = x
        first_decision = start + 250e-9
        en[(t > first_decision) & (t < first_decision + decisions * PERIOD)] = VDD
        move = first_decision + (coarse + 1) * PERIOD
        fbp5[in_frame & (t > move)] = 0.0
        # 10 mV step: (1 - lag) of it done by the next rising edge at move + 25 ns
        partial = ramp_to(t, move, 25e-9, 0.0, 0.010 * (1 - lag))
        full = ramp_to(t, move + 25e-9, 2e-9, 0.0, 0.010 * lag)
        diff = np.where(in_frame, partial + full, diff)
        strobes.append((start + 1e-6, code))

    common = common + np.where(t > 0.3e-6 + 225e-9 + 1e-9, cm_step, 0.0)
    sig = {
        "clk": clk, "rst_n": rst_n, "en": en, "smpt": smpt,
        "topp": common + diff / 2, "topn": common - diff / 2,
        "fbp5": fbp5, "fbn5": fbn5,
        "inp_src": 0.5 + vin / 2, "inn_src": 0.5 - vin / 2,
    }
    return t, sig, strobes


def test_known_frames():
    spec = [(-0.9, 51, 15, 8), (-0.0006, 511, 9, 2), (0.2496, 640, 11, 4)]
    t, sig, strobes = synthetic_run(spec, cm_step=-0.004, lag=0.01)
    result = frames.frame_figures(t, sig, strobes, VDD, expected=3)

    conversions = result["conversions"]
    assert [c["code"] for c in conversions] == [51, 511, 640]
    assert [c["ideal"] for c in conversions] == [51, 511, 639]
    assert [c["decisions"] for c in conversions] == [15, 9, 11]
    assert [c["coarse"] for c in conversions] == [8, 2, 4]
    assert conversions[2]["vin"] == pytest.approx(0.2496, abs=1e-9)
    assert result["first_code_us"] == pytest.approx(1.3 - 0.21, abs=1e-3)
    assert result["topcm_step_mv"] == pytest.approx(-4.0, abs=1e-6)
    # 1 % of a 32 LSB step left at the latch edge
    for conv in conversions:
        assert conv["settle_lsb"] == pytest.approx(0.32, abs=0.01)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_frame_in_either_order(order):
    # errors of 3 and 12 LSB, decisions 10 and 14, coarse 3 and 7
    pair = [(0.1, 566, 10, 3), (0.5, 780, 14, 7)]
    spec = [pair[i] for i in order]
    t, sig, strobes = synthetic_run(spec)
    conversions = frames.frame_figures(t, sig, strobes, VDD, expected=2)["conversions"]
    assert max(c["decisions"] for c in conversions) == 14
    assert max(c["coarse"] for c in conversions) == 7
    errors = [abs(c["code"] - c["ideal"]) for c in conversions]
    assert max(errors) == 12


def test_ideal_code_edges():
    assert frames.ideal_code(0.0) == 512
    assert frames.ideal_code(-LSB * 0.5) == 511
    assert frames.ideal_code(LSB * 1.5) == 513
    assert frames.ideal_code(-5.0) == 0
    assert frames.ideal_code(5.0) == 1023


def test_missing_conversion_fails():
    t, sig, strobes = synthetic_run([(0.1, 563, 10, 3)])
    with pytest.raises(RecordError):
        frames.frame_figures(t, sig, strobes, VDD, expected=2)


def test_frame_without_fine_move_fails():
    t, sig, strobes = synthetic_run([(0.1, 563, 10, 3)])
    sig["fbp5"] = np.full_like(t, VDD)
    with pytest.raises(RecordError):
        frames.frame_figures(t, sig, strobes, VDD, expected=1)


def test_reset_never_released_fails():
    t, sig, strobes = synthetic_run([(0.1, 563, 10, 3)])
    sig["rst_n"] = np.zeros_like(t)
    with pytest.raises(RecordError):
        frames.frame_figures(t, sig, strobes, VDD, expected=1)


def test_garbled_probe_record_fails(tmp_path):
    record = tmp_path / "probe.txt"
    record.write_text("time v(clk) v(xdut.en)\n0 0 0\n1e-9 1.2 zero\n")
    with pytest.raises(RecordError):
        load_wrdata(record, ["clk", "en"])
    record.write_text("time v(clk) v(xdut.smpt)\n0 0 0\n1e-9 1.2 0\n")
    with pytest.raises(RecordError):
        load_wrdata(record, ["clk", "en"])
    record.write_text("time v(clk) v(xdut.en)\n0 0 0\n1e-9 1.2 0\n2e-9 1.2")
    with pytest.raises(RecordError):
        load_wrdata(record, ["clk", "en"])


@pytest.mark.parametrize("code", [0, 1, 6, 16, 19, 31])
def test_trim_code_reads_the_lines_from_t0_up(code):
    t = np.linspace(0, 10e-9, 101)
    sig = {f"t{bit}": np.full_like(t, VDD * (code >> bit & 1)) for bit in range(5)}
    assert frames.trim_code(t, sig, 5e-9, VDD) == code


def test_decisions_after_search_keep_enabled_edges_only():
    t = np.arange(0, 600e-9, STEP)
    sig = {"clk": clock(t, PERIOD, 25e-9),
           "cal_done": np.where(t >= 200e-9, VDD, 0.0),
           "en": np.where((t >= 300e-9) & (t < 400e-9), 0.0, VDD)}
    done, rises = frames.decisions_after_search(t, sig, VDD)
    assert done == pytest.approx(200e-9, abs=STEP)
    # rising edges at 225, 275, ... ns; those from 325 to 375 ns find the comparator off
    assert np.allclose(rises, [225e-9, 275e-9, 425e-9, 475e-9, 525e-9, 575e-9], atol=0.2e-9)


def test_decisions_after_search_need_the_search_to_end():
    t = np.arange(0, 300e-9, STEP)
    sig = {"clk": clock(t, PERIOD, 25e-9), "cal_done": np.zeros_like(t), "en": np.full_like(t, VDD)}
    with pytest.raises(RecordError):
        frames.decisions_after_search(t, sig, VDD)
