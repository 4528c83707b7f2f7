"""dc bench: the whole converter on six DC inputs, then the model on the same inputs."""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dc_post  # noqa: E402
from hazel import blocks, model  # noqa: E402
from hazel.records import RecordError, load_wrdata  # noqa: E402

DECK = ROOT / "benches" / "dc.sp"
FRAME = 1e-6


def expand(text):
    """Inlines the deck's own $ROOT includes and fills in $ROOT, as signoff does for a deck."""
    lines = []
    for line in text.splitlines():
        include = re.match(r"^\.include\s+\$ROOT/(\S+)\s*$", line.strip(), re.IGNORECASE)
        lines.append(expand((ROOT / include.group(1)).read_text()) if include else line)
    return "\n".join(lines).replace("$ROOT", str(ROOT))


def converter(setup):
    """The dc deck on the corner's header and cells."""
    title, body = DECK.read_text().split("\n", 1)
    text = f"{title}\n.include {setup.header}\n.include {setup.netlist}\n{expand(body)}\n"
    return blocks.run_ngspice(setup.folder, "dc", text, expect=["power_uw", "simulated_us"])


def dac_energy(setup, conversions):
    """Energy that vref delivers in each frame above its level while the units sample.

    The comparator's bias also runs from vref, so its steady current, read
    during sampling, is taken off.
    """
    t, supply = load_wrdata(setup.folder / "dc_supply.txt", ["iref"])
    current = supply["iref"]
    energies = []
    for conv in conversions:
        start = conv["sample_time"]
        quiet = (t > start - 200e-9) & (t < start - 20e-9)
        frame = (t >= start - 20e-9) & (t <= start - 20e-9 + FRAME)
        if quiet.sum() < 3 or frame.sum() < 10:
            raise RecordError(f"dc_supply.txt does not cover the frame sampled at {start:.4g} s")
        steady = np.trapezoid(current[quiet], t[quiet]) / (t[quiet][-1] - t[quiet][0])
        energies.append(setup.vref * np.trapezoid(current[frame] - steady, t[frame]))
    return np.array(energies)


def model_codes(setup, conversions, trim):
    """Model codes for the sampled inputs, nominal capacitors, trim code from the transistors."""
    dac = blocks.dac(setup)
    trip = blocks.trip_points(setup, [blocks.Condition("found", trim)])["found"]
    params = model.Parameters(
        vref=setup.vref, vcm=setup.vcm, units=dac.units, fine=dac.fine, top=dac.top,
        unit_areas=np.ones(model.UNITS), fine_areas=np.ones(model.FINE_PLATES),
        trim_codes=[trim], trim_trips=[trip], cal_done_shift=0.0, supply_slope=0.0,
        offset_mean=0.0, offset_sigma=0.0, comparator_noise=0.0, ktc_noise=0.0,
        switch_volts=np.array([0.0, setup.vref]), switch_ohms=np.zeros(2))
    nominal = model.nominal(params)
    nominal.trim = trim
    vin = np.array([conv["vin"] for conv in conversions])
    codes, _, _ = model.convert(params, nominal, 0.5 + vin / 2, 0.5 - vin / 2, noisy=False)
    return codes, trip / (model.LSB * params.attenuation), params


def energy_curve(setup, params):
    """The model's reference energy against input beside a binary array's, for the datasheet."""
    vin = np.linspace(-0.995, 0.995, 399)
    table = np.column_stack([vin, 1e12 * model.reference_energy(params, vin),
                             1e12 * model.conventional_energy(params, vin)])
    np.savetxt(setup.folder / "energy_curve.txt", table, fmt="%.6g",
               header="vin_v model_pj binary_array_pj (model, nominal array at this corner)")


def main():
    try:
        setup = blocks.Setup.from_environment()
        figures = converter(setup)
        print(f"simulated_us = {figures['simulated_us']:g}")
        print(f"power_uw = {figures['power_uw']:.4f}")
        conversions, trim = dc_post.report(setup.folder, setup.vdd)
        energies = dac_energy(setup, conversions)
        codes, trip_lsb, params = model_codes(setup, conversions, trim)
        energy_curve(setup, params)
    except (blocks.SimulationError, RecordError, OSError) as error:
        print(f"dc: {error}")
        return 1

    vin = np.array([conv["vin"] for conv in conversions])
    for conv, energy, modelled in zip(conversions, energies, model.reference_energy(params, vin)):
        print(f"energy: vin {conv['vin']:+.4f} V transistors {1e12 * energy:.4f} pJ "
              f"model {1e12 * modelled:.4f} pJ")
    print(f"dac_energy_pj = {1e12 * energies.max():.4f}")

    print(f"model_trip_lsb = {trip_lsb:.4f}")
    for k, (conv, code) in enumerate(zip(conversions, codes)):
        print(f"model {k}: vin {conv['vin']:+.4f} V transistors {conv['code']} model {code} "
              f"difference {code - conv['code']:+d}")
    print(f"model_lsb = {max(abs(int(code) - conv['code']) for conv, code in zip(conversions, codes))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
