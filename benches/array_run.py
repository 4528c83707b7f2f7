"""Array bench: static linearity of the extracted capacitor arrays, through the model with an ideal comparator."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from hazel import blocks, inl, model  # noqa: E402
from hazel.records import RecordError  # noqa: E402


def ideal_comparator():
    """No offset, noise, supply coupling or trim shift: only the arrays are judged."""
    return blocks.Comparator(trim_codes=[model.TRIM_START], trim_trips=[0.0], cal_done_shift=0.0,
                             supply_slope=0.0, offset_mean=0.0, offset_sigma=0.0)


def linearity(setup, dac):
    """INL, DNL and missing codes of a slow noiseless ramp through both arrays at their extracted values."""
    params = blocks.parameters(setup, dac, ideal_comparator())
    return inl.from_histogram(model.ramp_record(params, model.nominal(params)), kind="ramp")


def main():
    try:
        setup = blocks.Setup.from_environment()
        result = linearity(setup, blocks.dac(setup))
    except (blocks.SimulationError, RecordError, OSError, RuntimeError, ValueError) as error:
        print(f"array: {error}")
        return 1

    print(f"array_inl_lsb = {abs(result.worst_inl):.4f}")
    print(f"array_dnl_lsb = {abs(result.worst_dnl):.4f}")
    print(f"array_missing_codes = {len(result.missing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
