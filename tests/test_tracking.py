"""Offset tracking, conversion on request and the model's parameters from block results."""

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hazel import blocks, model  # noqa: E402

CASES = ROOT / "tests" / "cases"
KNOWN = CASES / "blocks_tt.txt"
SETUP = blocks.Setup(folder=ROOT, header=Path("none"), netlist=Path("none"), vdd=1.2, vref=1.0,
                     vcm=0.5, temp=27.0)


def known(text=None):
    """Parameters from the block figures in blocks_tt.txt, ideal switch, no mismatch draws."""
    figures = blocks.read_figures(text if text is not None else KNOWN.read_text(), "blocks_tt")
    dac = blocks.Dac.from_figures(figures)
    comparator = blocks.comparator_from(figures, SETUP.vdd, SETUP.vref, ripple=0.025)
    return blocks.parameters(SETUP, dac, comparator)


def run_votes(start, votes):
    tracker = model.Tracker(start)
    probes, codes = [], []
    for vote in votes:
        probes.append(tracker.probe())
        codes.append(tracker.vote(vote))
    return tracker, probes, codes


# counter rule

def test_steady_votes_step_every_sixteen():
    tracker, probes, codes = run_votes(10, [1] * 40)
    assert probes[:4] == [11, 9, 11, 9]
    assert codes == [10] * 15 + [11] * 16 + [12] * 9
    assert tracker.steps == 2 and tracker.reversals == 0


def test_alternating_votes_never_step():
    # zero between the two probes: c+1 answers 0 and c-1 answers 1
    tracker, _, codes = run_votes(20, [0, 1] * 100)
    assert set(codes) == {20} and tracker.steps == 0


def test_one_disagreeing_vote_restarts_the_count():
    votes = [0] * 15 + [1] + [0] * 16
    _, _, codes = run_votes(7, votes)
    assert codes == [7] * 31 + [6]


def test_noisy_votes_around_zero():
    # worked by hand: the counts run 1..5, 1, 1..12 and 1..4; no run reaches 16
    votes = [1] * 5 + [0] + [1] * 12 + [0] * 4
    tracker, _, codes = run_votes(16, votes)
    assert set(codes) == {16} and tracker.count == 4 and tracker.last is False


def test_one_sided_votes_stop_at_the_end_of_the_range():
    tracker, probes, codes = run_votes(1, [0] * 48)
    assert codes == [1] * 15 + [0] * 33
    # the probe below code 0 is clipped, and the blocked step still clears the counter
    assert probes[16:20] == [1, 0, 1, 0]
    assert tracker.steps == 1 and tracker.count == 0
    tracker, _, codes = run_votes(30, [1] * 40)
    assert codes[-1] == 31 and tracker.steps == 1


def test_reversal_is_counted():
    tracker, _, codes = run_votes(12, [1] * 16 + [0] * 16)
    assert codes[15] == 13 and codes[-1] == 12
    assert tracker.steps == 2 and tracker.reversals == 1


# tracking on the known block figures

def test_offset_step_recovers_within_bound():
    params = known()
    dac = model.nominal(params)
    rng = np.random.default_rng(3)
    tracker = model.Tracker(model.calibrate(params, dac, rng))
    model.track(params, dac, tracker, 100, rng)
    for sign in (1, -1):
        stepped = replace(tracker)
        dac.offset = sign * 3e-3
        codes = model.track(params, dac, stepped, 400, rng)
        offsets = model.trimmed_offset(params, dac, codes)
        conversions = model.recovery(offsets)
        assert conversions is not None and 1 <= conversions <= 200
        assert np.all(np.abs(offsets[200:]) <= 1)


@pytest.mark.parametrize("offset_mv", np.linspace(-6, 6, 25))
def test_no_step_at_dc_without_noise(offset_mv):
    params = replace(known(), comparator_noise=0.0, ktc_noise=0.0)
    dac = model.nominal(params)
    dac.offset = offset_mv * 1e-3
    found = model.calibrate(params, dac, np.random.default_rng(0), noisy=False)
    tracker = model.Tracker(found)
    vin = np.full(1000, 0.5)
    codes, trims = model.tracked_record(params, dac, tracker, vin + 0.1, vin - 0.1,
                                        np.random.default_rng(0), noisy=False)
    assert tracker.steps == 0 and set(trims) == {found}
    assert np.ptp(codes) == 0


def test_recovery_count():
    assert model.recovery(np.array([0.2, -0.5, 0.9])) == 0
    assert model.recovery(np.array([3.0, 1.5, 0.5, 1.2, 0.4, 0.3])) == 4
    assert model.recovery(np.array([0.1, 0.2, 1.5])) is None


# conversion on request

def test_request_timing_and_energy():
    # start just after a rising edge: two synchroniser clocks, six wake clocks, one frame
    assert model.request_latency(phase=1.0) == pytest.approx(28 * model.CLOCK)
    assert model.request_latency(phase=0.1) == pytest.approx(27.1 * model.CLOCK)
    params = replace(known(), bias_power=20e-6)
    assert model.request_energy(params, 5e-12) == pytest.approx(5e-12 + 20e-6 * 300e-9)


# block results

def test_known_figures_give_the_parameters():
    params = known()
    assert params.units.shape == (16,) and params.fine.shape == (6,)
    assert params.attenuation == pytest.approx(0.885, abs=0.005)
    assert params.trim_codes == [0, 16, 31]
    assert params.trim_step() / (model.LSB * params.attenuation) == pytest.approx(0.5756, abs=1e-4)
    assert params.comparator_noise == pytest.approx(187.254e-6)
    assert params.cal_done_shift == pytest.approx(0.468750e-3)
    assert params.bias_power == pytest.approx(1.0 * 4.04565e-6 + 1.2 * 18.9002e-6)


@pytest.mark.parametrize("change", [
    ("c_u3_ff = 71.1852\n", ""),
    ("trip_code31_mv = ", "trip_code_31_mv = "),
    ("noise_uv = ", "noise_uv_total = "),
    ("c_top_ff = 1443.36", "c_top_ff = 1443,36"),
    ("trip_done16_mv = 0.410156", "trip_done16_mv = nan"),
    ("vref_ua = 4.04565", "vref_ua = -inf"),
], ids=["missing unit", "misnamed trip", "misnamed noise", "garbled value", "nan", "infinite"])
def test_missing_or_garbled_figure_fails(change):
    text = KNOWN.read_text()
    assert change[0] in text
    with pytest.raises(blocks.SimulationError):
        known(text.replace(change[0], change[1], 1))


def test_falling_trim_transfer_fails():
    figures = blocks.read_figures(KNOWN.read_text(), "blocks_tt")
    comparator = blocks.comparator_from(figures, SETUP.vdd, SETUP.vref, ripple=0.025)
    comparator.trim_trips = comparator.trim_trips[::-1]
    with pytest.raises(blocks.SimulationError, match="do not rise"):
        blocks.parameters(SETUP, blocks.Dac.from_figures(figures), comparator)


def test_short_dac_fails():
    figures = blocks.read_figures(KNOWN.read_text(), "blocks_tt")
    dac = blocks.Dac.from_figures(figures)
    dac.fine = dac.fine[:5]
    comparator = blocks.comparator_from(figures, SETUP.vdd, SETUP.vref, ripple=0.025)
    with pytest.raises(blocks.SimulationError, match="fine plates"):
        blocks.parameters(SETUP, dac, comparator)
