"""Converter model on ideal parameters, a planted unit error and the trim search."""

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hazel import blocks, fft, inl, model  # noqa: E402

UNIT = 70e-15
STEP = 1e-3
SETUP = blocks.Setup(folder=ROOT, header=Path("none"), netlist=Path("none"), vdd=1.2, vref=1.0,
                     vcm=0.5, temp=27.0)


def ideal(**changes):
    """Known numbers: 70 fF units with no parasitic, a trim of 1 mV a code, no noise, ideal switch."""
    dac = blocks.Dac(units=np.full(model.UNITS, UNIT),
                     fine=UNIT / 32 * 2.0 ** np.arange(model.FINE_PLATES),
                     top=16 * UNIT + 63 * UNIT / 32)
    comparator = blocks.Comparator(trim_codes=[0, 31], trim_trips=[-16 * STEP, 15 * STEP],
                                   cal_done_shift=0.0, supply_slope=0.0, offset_mean=0.0,
                                   offset_sigma=0.0)
    areas = np.full(model.UNITS, 46.0), np.full(model.FINE_PLATES, 46.0)
    params = blocks.parameters(SETUP, dac, comparator, areas=areas)
    return replace(params, ktc_noise=0.0, **changes)


def converted(params, dac, lsb):
    vin = lsb * model.LSB
    return model.convert(params, dac, 0.5 + vin / 2, 0.5 - vin / 2, noisy=False)


def test_full_scale_sweep_is_exact():
    params = ideal()
    lsb = np.arange(-520, 520) + 0.5
    codes, coarse, decisions = converted(params, model.nominal(params), lsb)

    assert np.array_equal(codes, model.ideal_code(lsb * model.LSB))
    assert coarse.max() == 8 and decisions.max() == 15 and decisions.min() == 9


def test_parasitic_only_scales_the_top_plate():
    params = ideal()
    loaded = replace(params, top=params.top + 400e-15)
    lsb = np.arange(-512, 512) + 0.5
    codes, _, _ = converted(loaded, model.nominal(loaded), lsb)
    assert np.array_equal(codes, model.ideal_code(lsb * model.LSB))


def test_small_unit_bends_the_transfer():
    params = ideal()
    dac = model.nominal(params)
    dac.units_p = dac.units_p.copy()
    dac.units_p[9] *= 0.5
    linearity = inl.from_histogram(model.ramp_record(params, dac), kind="ramp")
    # half a unit on one side is 16 LSB, missing where unit 9 comes on
    assert linearity.missing == list(range(576, 592))


@pytest.mark.parametrize("offset_steps, expected", [(0.0, 16), (-5.3, 21), (6.7, 9),
                                                    (-20.0, 31), (20.0, 0)])
def test_trim_search_finds_the_code(offset_steps, expected):
    # the comparator answers 1 where its trip point lies below zero, and a
    # higher code raises the trip point
    params = ideal(trim_trips=[-16.4 * STEP, 14.6 * STEP])
    dac = model.nominal(params)
    dac.offset = offset_steps * STEP
    assert model.calibrate(params, dac, np.random.default_rng(1), noisy=False) == expected
    assert dac.trim_limit == (expected in (0, 31))


def test_ideal_sine_gives_ideal_sndr():
    params = ideal()
    codes, _ = model.sine_record(params, model.nominal(params), noisy=False)
    # a full-scale sine at -0.5 dBFS quantised to 10 bits
    assert fft.figures(codes)["sndr_db"] == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.3)
