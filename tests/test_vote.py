"""Vote bench's reading of the first tracking votes, on synthetic records."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import vote_post  # noqa: E402
from hazel.records import RecordError  # noqa: E402

VDD = 1.2
STEP = 0.1e-9
CLOCK = 50e-9


def record(decisions, done_at=200e-9):
    """Clock from 0, cal_done rising at done_at, then one decision a clock.

    decisions is a list of (trim code, comparator answer), one for each
    clock after cal_done; the trim lines and the enable change in the
    clock's low half and the answer appears 5 ns after the rising edge.
    """
    t = np.arange(0, done_at + (len(decisions) + 2) * CLOCK, STEP)
    clk = np.where((t % CLOCK) >= CLOCK / 2, VDD, 0.0)
    sig = {name: np.zeros_like(t) for name in vote_post.PROBES}
    sig["clk"] = clk
    sig["rst_n"][:] = VDD
    sig["cal_done"] = np.where(t >= done_at, VDD, 0.0)
    first_rise = done_at + CLOCK / 2
    for k, (code, answer) in enumerate(decisions):
        rise = first_rise + k * CLOCK
        window = (t >= rise - CLOCK / 2) & (t < rise + CLOCK / 2)
        sig["en"][window] = VDD
        for bit in range(5):
            sig[f"t{bit}"][window] = VDD * (code >> bit & 1)
        sig["cmp"][(t >= rise + 5e-9) & (t < rise + CLOCK / 2 + 24e-9)] = VDD * answer
        sig["topp"][window] = 1e-3 * (code - 16)
    return t, sig


@pytest.mark.parametrize("order", [(14, 12), (12, 14)])
def test_votes_either_side_of_the_code(order):
    decisions = [(13, 0), (13, 1)] + [(order[0], int(order[0] < 13)), (13, 1),
                                      (order[1], int(order[1] < 13)), (13, 0)]
    t, sig = record(decisions)
    trim, found = vote_post.votes(t, sig, VDD)
    assert trim == 13
    assert [(probe, decision) for probe, decision, _ in found] == [
        (order[0], int(order[0] < 13)), (order[1], int(order[1] < 13))]
    assert found[0][2] == pytest.approx(1e-3 * (order[0] - 16))


def test_record_without_the_search_ending_fails():
    t, sig = record([(13, 0), (14, 0)])
    sig["cal_done"][:] = 0.0
    with pytest.raises(RecordError):
        vote_post.votes(t, sig, VDD)


@pytest.mark.parametrize("found, expected", [
    ([(14, 0, 0.0), (12, 1, 0.0)], True),
    ([(12, 1, 0.0), (14, 0, 0.0)], True),
    ([(14, 1, 0.0), (12, 1, 0.0)], False),
    ([(14, 0, 0.0), (12, 0, 0.0)], False),
    ([(14, 1, 0.0), (12, 0, 0.0)], False),
    ([(14, 0, 0.0)], False),
])
def test_agreement_needs_both_neighbours_pointing_back(found, expected):
    assert vote_post.agrees(13, found) is expected
