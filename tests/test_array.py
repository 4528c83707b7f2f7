"""Array bench: static linearity of known capacitor arrays through the model."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import array_run  # noqa: E402
from hazel import blocks, model  # noqa: E402

UNIT = 70e-15
SETUP = blocks.Setup(folder=ROOT, header=Path("none"), netlist=Path("none"), vdd=1.2, vref=1.0,
                     vcm=0.5, temp=27.0)


def arrays(units):
    fine = UNIT / 32 * 2.0 ** np.arange(model.FINE_PLATES)
    return blocks.Dac(units=units, fine=fine, top=units.sum() + fine.sum() + 150e-15)


def test_equal_units_give_a_straight_transfer():
    result = array_run.linearity(SETUP, arrays(np.full(model.UNITS, UNIT)))
    assert result.missing == []
    assert abs(result.worst_dnl) < 0.05 and abs(result.worst_inl) < 0.05


def test_half_unit_misses_codes():
    units = np.full(model.UNITS, UNIT)
    units[9] *= 0.5
    result = array_run.linearity(SETUP, arrays(units))
    # both sides carry the small unit, so 32 codes go missing where it comes on
    assert len(result.missing) == 32
    assert abs(result.worst_dnl) == 1.0 and abs(result.worst_inl) > 8
