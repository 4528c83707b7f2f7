"""Model bench: block simulations at the corner, then the converter model's figures in every mode."""

import argparse
import os
import sys
from dataclasses import replace

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from hazel import blocks, fft, inl, model  # noqa: E402
from hazel.records import RecordError  # noqa: E402

DRAWS = 20
SAMPLES = 4096
STARTS = 1
OFFSET_SEEDS = range(1, 9)
RIPPLE = 0.025

# tracking records, in conversions at 1 MS/s
TRACK_RECORD = 1000
TRACK_SETTLE = 200
OFFSET_STEP = 3e-3
SINE_FREQUENCY = 1e6 / 3 + 500
DC_INPUT = 0.3
NEVER = 10000


def parameters(setup):
    """Every model parameter from this corner's block simulations."""
    dac = blocks.dac(setup)
    areas = blocks.cap_areas(setup)
    switch = blocks.switch(setup)
    comparator = blocks.comparator(setup, OFFSET_SEEDS, ripple=RIPPLE)
    params = blocks.parameters(setup, dac, comparator, switch=switch, areas=areas, ripple=RIPPLE)
    return params, comparator


def report_parameters(params, comparator):
    lsb_at_comparator = model.LSB * params.attenuation
    rows = [
        ("unit_cap_ff", 1e15 * params.units.mean()),
        ("unit_cap_spread_ff", 1e15 * np.ptp(params.units)),
        ("fine_cap_ff", " ".join(f"{1e15 * c:.3f}" for c in params.fine)),
        ("top_plate_ff", 1e15 * params.top),
        ("top_parasitic_ff", 1e15 * (params.top - params.units.sum() - params.fine.sum())),
        ("attenuation", params.attenuation),
        ("unit_sigma_pct", 100 * model.CAP_MISMATCH_UM / np.sqrt(params.unit_areas.mean())),
        ("trim_trip_mv", " ".join(f"{1e3 * t:.3f}" for t in params.trim_trips)),
        ("trim_step_lsb", params.trim_step() / lsb_at_comparator),
        ("cal_done_shift_lsb", params.cal_done_shift / lsb_at_comparator),
        ("supply_slope_lsb_per_v", params.supply_slope / lsb_at_comparator),
        ("ripple_offset_lsb", params.supply_slope * params.ripple / lsb_at_comparator),
        ("offset_mean_mv", 1e3 * params.offset_mean),
        ("offset_sigma_mv", 1e3 * params.offset_sigma),
        ("offset_draws", len(comparator.offset_draws)),
        ("preamp_gain", comparator.preamp_gain),
        ("comparator_noise_lsb", params.comparator_noise / lsb_at_comparator),
        ("comparator_bias_uw", 1e6 * params.bias_power),
        ("ktc_noise_lsb", params.ktc_noise / model.LSB),
        ("switch_max_ohm", float(np.max(params.switch_ohms))),
        ("switch_min_ohm", float(np.min(params.switch_ohms))),
    ]
    for name, value in rows:
        text = value if isinstance(value, str) else f"{value:.5g}"
        # vectors are printed for the log under names that are not figures
        print(f"{name} = {text}" if not isinstance(value, str) else f"{name}: {text}")


def coherent_cycles(samples):
    """Odd cycle count just below samples/2, so the tone is near Nyquist and coherent."""
    cycles = samples // 2 - 9
    return cycles if cycles % 2 else cycles - 1


def run(params, draws=DRAWS, samples=SAMPLES, starts=STARTS):
    """Worst figures over the mismatch draws, each calibrated from reset."""
    results = []
    for seed in range(1, draws + 1):
        dac = model.draw(params, seed)
        residues = []
        for start in range(starts):
            rng = np.random.default_rng(1000 * start + seed)
            model.calibrate(params, dac, rng)
            residues.append((params.trip(dac.trim) + dac.offset) / (model.LSB * params.attenuation))
        codes, frequency = model.sine_record(params, dac, samples=samples,
                                             cycles=coherent_cycles(samples), seed=seed)
        spectrum = fft.figures(codes)
        ramp = model.ramp_record(params, dac)
        linearity = inl.from_histogram(ramp, kind="ramp")
        results.append({
            "seed": seed,
            "codes": codes,
            "ramp": ramp,
            "trim": dac.trim,
            "trim_limit": dac.trim_limit,
            "sndr": spectrum["sndr_db"],
            "sfdr": spectrum["sfdr_db"],
            "enob": spectrum["enob"],
            "inl": linearity.worst_inl,
            "dnl": linearity.worst_dnl,
            "missing": len(linearity.missing),
            "residue_lsb": max(residues, key=abs),
        })
        print(f"draw {seed}: trim {dac.trim} residue {results[-1]['residue_lsb']:+.3f} LSB "
              f"sndr {spectrum['sndr_db']:.2f} dB sfdr {spectrum['sfdr_db']:.2f} dB "
              f"inl {linearity.worst_inl:+.3f} dnl {linearity.worst_dnl:+.3f} "
              f"missing {len(linearity.missing)}")
    return results, frequency


def tracking(params, draws=DRAWS):
    """Tracking from each draw's start-up search: a sine, a DC input and an offset step.

    Returns the worst figures over the draws and the recovery record with the
    most conversions (code and trimmed offset, from TRACK_SETTLE conversions
    before the step on).
    """
    worst = {"recovery": 0, "sine_steps": 0, "sine_reversals": 0, "dc_steps": 0,
             "dc_reversals": 0, "dc_spread": 0, "settled_lsb": 0.0}
    record = None
    sine = model.sine_inputs(TRACK_RECORD, SINE_FREQUENCY)
    dc = np.full(TRACK_RECORD, 0.5 + DC_INPUT / 2), np.full(TRACK_RECORD, 0.5 - DC_INPUT / 2)

    for seed in range(1, draws + 1):
        dac = model.draw(params, seed)
        rng = np.random.default_rng(7000 + seed)
        found = model.calibrate(params, dac, rng)

        tracker = model.Tracker(found)
        model.tracked_record(params, dac, tracker, sine[0], sine[1], rng, slopes=sine[2])
        worst["sine_steps"] = max(worst["sine_steps"], tracker.steps)
        worst["sine_reversals"] = max(worst["sine_reversals"], tracker.reversals)

        dac.trim = found
        tracker = model.Tracker(found)
        codes, _ = model.tracked_record(params, dac, tracker, *dc, rng)
        worst["dc_steps"] = max(worst["dc_steps"], tracker.steps)
        worst["dc_reversals"] = max(worst["dc_reversals"], tracker.reversals)
        worst["dc_spread"] = max(worst["dc_spread"], int(np.ptp(codes)))

        dac.trim = found
        settled = model.Tracker(found)
        before = model.track(params, dac, settled, TRACK_SETTLE, rng)
        offset = dac.offset
        for sign in (1, -1):
            tracker = replace(settled)
            dac.offset = offset + sign * OFFSET_STEP
            after = model.track(params, dac, tracker, TRACK_RECORD, rng)
            residue = model.trimmed_offset(params, dac, after)
            conversions = model.recovery(residue)
            conversions = NEVER if conversions is None else conversions
            worst["settled_lsb"] = max(worst["settled_lsb"],
                                       float(np.max(np.abs(residue[TRACK_RECORD // 2:]))))
            print(f"tracking draw {seed}: start {found} step {1e3 * sign * OFFSET_STEP:+.0f} mV "
                  f"codes {before[-1]} to {after[-1]} recovered in {conversions} conversions")
            if record is None or conversions > worst["recovery"]:
                dac.offset = offset
                trims = np.concatenate([before, after])
                residues = np.concatenate([model.trimmed_offset(params, dac, before),
                                           residue])
                record = np.column_stack([np.arange(-TRACK_SETTLE, TRACK_RECORD) + 1,
                                          trims, residues])
            worst["recovery"] = max(worst["recovery"], conversions)
        dac.offset = offset
    return worst, record


def request(params):
    """Latency and energy of one conversion on request."""
    vin = np.linspace(-0.995, 0.995, 399)
    conversion = model.reference_energy(params, vin).max() + params.bias_power * model.FRAME
    return {
        "request_latency_us": 1e6 * model.request_latency(),
        "conversion_energy_pj": 1e12 * conversion,
        "wake_energy_pj": 1e12 * (model.request_energy(params, conversion) - conversion),
        "request_energy_pj": 1e12 * model.request_energy(params, conversion),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    # longer records for a user's shell; CI runs the defaults
    parser.add_argument("--draws", type=int, default=int(os.environ.get("MODEL_DRAWS") or DRAWS))
    parser.add_argument("--samples", type=int,
                        default=int(os.environ.get("MODEL_SAMPLES") or SAMPLES))
    parser.add_argument("--starts", type=int, default=int(os.environ.get("MODEL_STARTS") or STARTS))
    arguments = parser.parse_args()

    try:
        setup = blocks.Setup.from_environment()
        params, comparator = parameters(setup)
    except (blocks.SimulationError, OSError, ValueError) as error:
        print(f"model: {error}")
        return 1
    report_parameters(params, comparator)

    try:
        results, frequency = run(params, arguments.draws, arguments.samples, arguments.starts)
        tracked, record = tracking(params, arguments.draws)
        requested = request(params)
    except (RecordError, RuntimeError, ValueError) as error:
        print(f"model: {error}")
        return 1

    worst = min(results, key=lambda r: (r["sndr"], r["seed"]))
    # the worst draw's records, for the datasheet's plots
    folder = os.environ["SIGNOFF_DIR"]
    np.savetxt(os.path.join(folder, "model_sine.txt"), worst["codes"], fmt="%d")
    np.savetxt(os.path.join(folder, "model_ramp.txt"), worst["ramp"], fmt="%d")
    print(f"worst_draw = {worst['seed']}")
    print(f"input_khz = {frequency / 1e3:.3f}")
    print(f"draws = {len(results)}")
    print(f"samples = {arguments.samples}")
    print(f"starts = {arguments.starts}")
    print(f"sndr_db = {worst['sndr']:.3f}")
    print(f"enob = {worst['enob']:.3f}")
    print(f"sfdr_db = {min(r['sfdr'] for r in results):.3f}")
    print(f"inl_lsb = {max(abs(r['inl']) for r in results):.3f}")
    print(f"dnl_lsb = {max(abs(r['dnl']) for r in results):.3f}")
    print(f"missing_codes = {max(r['missing'] for r in results)}")
    print(f"residue_lsb = {max(abs(r['residue_lsb']) for r in results):.3f}")
    print(f"trim_limits = {sum(r['trim_limit'] for r in results)}")

    # the slowest recovery, for the datasheet's plot
    np.savetxt(os.path.join(folder, "model_tracking.txt"), record, fmt=["%d", "%d", "%.5f"],
               header="conversion trim_code trimmed_offset_lsb (3 mV step after conversion 0)")
    print(f"track_recovery_conversions = {tracked['recovery']}")
    print(f"track_settled_offset_lsb = {tracked['settled_lsb']:.3f}")
    print(f"track_sine_steps = {tracked['sine_steps']}")
    print(f"track_sine_reversals = {tracked['sine_reversals']}")
    print(f"track_dc_steps = {tracked['dc_steps']}")
    print(f"track_dc_reversals = {tracked['dc_reversals']}")
    print(f"track_dc_code_spread = {tracked['dc_spread']}")
    for name, value in requested.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
