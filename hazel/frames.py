"""Conversion-frame figures from a transistor run of the whole converter."""

import os

import numpy as np

from hazel import readout
from hazel.records import RecordError, crossings, load_wrdata

FULL_SCALE = 2.0
LSB = FULL_SCALE / 1024
FINE_STEP_LSB = 32


def ideal_code(vin):
    return int(np.clip(np.floor(vin / LSB) + 512, 0, 1023))


def trim_code(t, sig, instant, vdd):
    """The code on the trim lines t4 to t0 at an instant."""
    return sum(int(np.interp(instant, t, sig[f"t{bit}"]) > vdd / 2) << bit for bit in range(5))


def decisions_after_search(t, sig, vdd):
    """End of the start-up search, and the rising clock edges after it with the comparator enabled."""
    half = vdd / 2
    done = crossings(t, sig["cal_done"], half, rising=True)
    if len(done) == 0:
        raise RecordError("the start-up search never ends")
    rises = crossings(t, sig["clk"], half, rising=True)
    return done[0], rises[(rises > done[0]) & (np.interp(rises, t, sig["en"]) > half)]


def frame_figures(t, sig, strobes, vdd, expected):
    """Pairs each sampling instant with its code and measures the frame.

    sig maps probe names (clk, rst_n, en, smpt, topp, topn, fbp5, fbn5,
    inp_src, inn_src) to arrays on the time base t; strobes is the
    readout's list of (time, code).
    """
    half = vdd / 2
    release = crossings(t, sig["rst_n"], half, rising=True)
    if len(release) == 0:
        raise RecordError("reset is never released")
    release = release[0]

    samples = crossings(t, sig["smpt"], half, rising=False)
    samples = samples[samples > release]
    clock_rises = crossings(t, sig["clk"], half, rising=True)
    fine_moves = np.sort(np.concatenate([
        crossings(t, sig[name], half, rising=r)
        for name in ("fbp5", "fbn5") for r in (True, False)]))

    conversions = []
    for instant in samples:
        later = [(tv, code) for tv, code in strobes if tv > instant]
        if not later:
            break
        strobe_time, code = later[0]
        vin = float(np.interp(instant, t, sig["inp_src"] - sig["inn_src"]))

        in_frame = clock_rises[(clock_rises > instant) & (clock_rises < strobe_time)]
        enabled = np.interp(in_frame, t, sig["en"]) > half
        decision_times = in_frame[enabled]
        moves = fine_moves[(fine_moves > instant) & (fine_moves < strobe_time)]
        if len(moves) == 0:
            raise RecordError(f"the conversion sampled at {instant:.4g} s has no fine move")
        coarse = int(np.sum(decision_times < moves[0])) - 1

        conversions.append({
            "sample_time": instant,
            "strobe_time": strobe_time,
            "vin": vin,
            "code": code,
            "ideal": ideal_code(vin),
            "decisions": int(len(decision_times)),
            "coarse": coarse,
            "settle_lsb": _fine_settling(t, sig["topp"] - sig["topn"], moves, clock_rises),
        })
        if "op" in sig:
            conversions[-1]["settle_preamp_lsb"] = _fine_settling(
                t, sig["op"] - sig["on"], moves, clock_rises)
    if len(conversions) < expected:
        raise RecordError(f"{len(conversions)} conversions found, {expected} expected")

    first = samples[0]
    common = (sig["topp"] + sig["topn"]) / 2
    cm_step = np.interp(first + 20e-9, t, common) - np.interp(first - 1e-9, t, common)

    return {
        "conversions": conversions[:expected],
        "first_code_us": (strobes[0][0] - release) * 1e6,
        "topcm_step_mv": 1e3 * cm_step,
    }


def _fine_settling(t, diff, moves, clock_rises):
    # first fine step (Cu, 32 LSB): its lag at the next latch edge, in LSB
    # of the step itself, so the attenuation and the preamplifier's gain
    # divide out
    start = moves[0]
    edge = clock_rises[clock_rises > start]
    if len(edge) == 0:
        raise RecordError(f"no latch edge after the fine move at {start:.4g} s")
    edge = edge[0]
    before = np.interp(start - 1e-9, t, diff)
    at_edge = np.interp(edge, t, diff)
    final = np.interp(edge + 24e-9, t, diff)
    step = final - before
    if abs(step) < 1e-6:
        raise RecordError(f"the fine move at {start:.4g} s does not move the measured pair")
    return FINE_STEP_LSB * abs(at_edge - final) / abs(step)


def converter_run(folder, stem, probes, vdd, expected):
    """Reads a converter bench's two records and measures its frames."""
    strobes = readout.codes(os.path.join(folder, f"{stem}_record.txt"), vdd=vdd)
    t, sig = load_wrdata(os.path.join(folder, f"{stem}_probe.txt"), probes)
    return t, sig, frame_figures(t, sig, strobes, vdd, expected)
