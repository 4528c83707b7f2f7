"""Block simulations in ngspice that give the converter model its parameters.

Each deck includes the sign-off header (corner models, options, supply and
bench parameters) and the cell netlists that the bench was given, so the
figures belong to the corner of the run and to the drawn comparator where
it is drawn.
"""

import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from hazel import model

BOLTZMANN = 1.380649e-23
UNITS = 16
FINE_PLATES = 6

# comparator decision window of one bisection trial (trim bench timing)
TRIAL = "tran 200p 8n 0 100p"

FIGURE = re.compile(r"^(?P<name>[a-z_0-9]+) = (?P<value>\S+)\s*$")
# a singular matrix that gmin stepping resolves is only a warning
FAILURE = re.compile(r"^\s*error|error:|simulation interrupted|timestep too small|"
                     r"could not|cannot|aborted", re.IGNORECASE)


class SimulationError(RuntimeError):
    """An ngspice run failed or did not print a figure it must print."""


@dataclass
class Setup:
    """Where and at which corner the block simulations run."""

    folder: Path
    header: Path
    netlist: Path
    vdd: float
    vref: float
    vcm: float
    temp: float

    @classmethod
    def from_environment(cls, folder=None):
        try:
            return cls(
                folder=Path(folder or os.environ["SIGNOFF_DIR"]),
                header=Path(os.environ["SIGNOFF_HEADER"]),
                netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                vdd=float(os.environ["SIGNOFF_VDD"]),
                vref=float(os.environ["SIGNOFF_VREF"]),
                vcm=float(os.environ["SIGNOFF_VCM"]),
                temp=float(os.environ["SIGNOFF_TEMP"]),
            )
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set; run under signoff") from None


def run_ngspice(folder, name, text, expect=()):
    """Runs a whole deck in folder and returns the figures it printed as 'name = number'."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    failures = [line for line in log.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or failures:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}: "
                              + "; ".join(failures[:3]))
    return read_figures(log, name, expect)


def read_figures(text, name, expect=()):
    """The 'name = number' lines of a log, each expected one present and finite."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match["name"]] = float(match["value"])
            except ValueError:
                raise SimulationError(f"{name}: unreadable figure line '{line.strip()}'") from None
    missing = [key for key in expect if key not in figures]
    if missing:
        raise SimulationError(f"{name}: no figure {', '.join(missing)} in {name}.log")
    for key in expect:
        if not math.isfinite(figures[key]):
            raise SimulationError(f"{name}: {key} = {figures[key]}")
    return figures


def run_deck(setup, name, body, header=None, expect=()):
    """Runs a block deck on the corner's header and cell netlists."""
    text = (f"hazel_sar model block: {name}\n"
            f".include {header or setup.header}\n"
            f".include {setup.netlist}\n"
            f"{body}\n.end\n")
    return run_ngspice(setup.folder, name, text, expect)


# DAC capacitances

def _dac_body(setup):
    bottoms = [f"u{k}" for k in range(UNITS)] + [f"f{k}" for k in range(FINE_PLATES)]
    lines = [
        f"vdd vdd 0 {setup.vdd}",
        f"vref vref 0 {setup.vref}",
        f"vcm vcm 0 {setup.vcm}",
        f"vtop topp 0 dc {setup.vcm} ac 0",
        f"vtopn topn 0 dc {setup.vcm}",
        f"vbn bn 0 dc {setup.vref}",
    ]
    lines += [f"vb{b} b{b} 0 dc {setup.vref} ac 0" for b in bottoms]
    lines += [
        "xdacp topp " + " ".join(f"b{b}" for b in bottoms) + " 0 cdac_array",
        "xdacn topn " + " bn" * len(bottoms) + " 0 cdac_array",
        # the rest of the top-plate node: open top switches, comparator at rest
        "xtp topp vcm 0 vdd 0 top_switch",
        "xtn topn vcm 0 vdd 0 top_switch",
        "xcmp topp topn 0 vdd 0 vdd 0 0 0 0 vdd out vref vdd 0 comparator",
        "cout out 0 5f",
        ".control",
        "set num_threads=1",
        "let w = 2*pi*1e6",
    ]
    for b in bottoms:
        lines += [
            f"alter @vb{b}[acmag] = 1",
            "ac lin 1 1meg 1meg",
            f"let c = 1e15*abs(imag(vtop#branch))/w",
            f"echo \"c_{b}_ff = $&c\"",
            "destroy all",
            f"alter @vb{b}[acmag] = 0",
        ]
    lines += [
        "alter @vtop[acmag] = 1",
        "ac lin 1 1meg 1meg",
        "let c = 1e15*abs(imag(vtop#branch))/w",
        "echo \"c_top_ff = $&c\"",
        ".endc",
    ]
    return "\n".join(lines), [f"c_{b}_ff" for b in bottoms] + ["c_top_ff"]


@dataclass
class Dac:
    """Capacitances of one side's array in farad, as simulated at the corner."""

    units: np.ndarray
    fine: np.ndarray
    top: float

    @property
    def array(self):
        return float(self.units.sum() + self.fine.sum())

    @classmethod
    def from_figures(cls, figures):
        names = [f"c_u{k}_ff" for k in range(UNITS)] + [f"c_f{k}_ff" for k in range(FINE_PLATES)]
        values = _figures(figures, "dac", names + ["c_top_ff"])
        return cls(
            units=np.array(values[:UNITS]) * 1e-15,
            fine=np.array(values[UNITS:-1]) * 1e-15,
            top=values[-1] * 1e-15,
        )


def _figures(figures, name, keys):
    """Values of keys in a figure table, failing on a missing or unreadable one."""
    missing = [key for key in keys if key not in figures]
    if missing:
        raise SimulationError(f"{name}: no figure {', '.join(missing)}")
    values = [figures[key] for key in keys]
    bad = [key for key, value in zip(keys, values)
           if not isinstance(value, (int, float)) or not math.isfinite(value)]
    if bad:
        raise SimulationError(f"{name}: {', '.join(f'{key} = {figures[key]}' for key in bad)}")
    return values


def dac(setup):
    body, expect = _dac_body(setup)
    return Dac.from_figures(run_deck(setup, "dac", body, expect=expect))


# sampling switch

@dataclass
class Switch:
    """On resistance of one sampling switch against its input voltage."""

    volts: np.ndarray
    ohms: np.ndarray

    def resistance(self, v):
        return np.interp(v, self.volts, self.ohms)


def switch(setup):
    body = "\n".join([
        f"vref vref 0 {setup.vref}",
        "vin vin 0 0",
        "vprobe bot vin 1m",
        "xsw vin bot vref 0 vref 0 sample_switch",
        ".control",
        "set num_threads=1",
        f"dc vin 0 {setup.vref} 0.025",
        "let r = 1m/abs(vprobe#branch)",
        "let vin_level = v(vin)",
        "set wr_singlescale",
        "wrdata switch_r.txt vin_level r",
        "let rmax = vecmax(r)",
        "echo \"r_max_ohm = $&rmax\"",
        ".endc",
    ])
    run_deck(setup, "switch", body, expect=["r_max_ohm"])
    table = np.loadtxt(setup.folder / "switch_r.txt")
    if table.ndim != 2 or table.shape[1] < 3 or len(table) < 10:
        raise SimulationError("switch: switch_r.txt is not a table of voltage and resistance")
    return Switch(volts=table[:, 1], ohms=table[:, 2])


# comparator noise

NOISE_FIGURES = ["preamp_gain", "noise_uv", "vref_ua", "vdd_ua"]


def comparator_noise(setup):
    """Input-referred rms noise of the comparator from .noise of its preamplifier.

    ngspice has no periodic noise analysis, so this is the preamplifier's
    output noise at rest, integrated over its whole band and divided by its
    low-frequency gain. The latch's own noise is left out, which is an estimate.
    The same deck reads the bias currents from vref and VDD at the operating
    point, latch clock low.
    """
    body = "\n".join([
        # With equal inputs the output latch would settle midway at the operating
        # point and draw a crowbar current, so it is set to one state.
        f".nodeset v(xcmp.q)=0 v(xcmp.qb)={setup.vdd}",
        f"vdd vdd 0 {setup.vdd}",
        f"vref vref 0 {setup.vref}",
        f"vinp inp 0 dc {setup.vcm} ac 0.5",
        f"vinn inn 0 dc {setup.vcm} ac 0.5 180",
        "xcmp inp inn 0 vdd 0 vdd 0 0 0 0 vdd out vref vdd 0 comparator",
        "cout out 0 5f",
        ".control",
        "set num_threads=1",
        "ac lin 1 1k 1k",
        "let gain = abs(v(xcmp.op) - v(xcmp.on))",
        "set gain_kept = $&gain",
        "destroy all",
        "op",
        "let vref_ua = -1e6*vref#branch",
        "let vdd_ua = -1e6*vdd#branch",
        "echo \"vref_ua = $&vref_ua\"",
        "echo \"vdd_ua = $&vdd_ua\"",
        "destroy all",
        "noise v(xcmp.op,xcmp.on) vinp dec 10 1k 100g",
        "setplot noise2",
        "let out_rms = onoise_total",
        "let in_rms = 1e6*out_rms/$gain_kept",
        "echo \"preamp_gain = $gain_kept\"",
        "echo \"noise_uv = $&in_rms\"",
        ".endc",
    ])
    return run_deck(setup, "noise", body, expect=NOISE_FIGURES)


# comparator trip points

@dataclass
class Condition:
    """One trip-point search: trim code, cal_done level, supply offset."""

    name: str
    code: int
    cal_done: bool = True
    supply_offset: float = 0.0
    window: float = 20e-3
    steps: int = 10


def _trip_body(setup, conditions):
    lines = [
        f"vdd vdd 0 {setup.vdd}",
        f"vref vref 0 {setup.vref}",
        # top plates biased far slower than one decision, as in the trim bench
        f"vinp srcp 0 {setup.vcm}",
        f"vinn srcn 0 {setup.vcm}",
        "rbp srcp topp 10meg",
        "rbn srcn topn 10meg",
        "rhp vref hp 1k",
        "rhn vref hn 1k",
        "xdacp topp" + " hp" * (UNITS + FINE_PLATES) + " 0 cdac_array",
        "xdacn topn" + " hn" * (UNITS + FINE_PLATES) + " 0 cdac_array",
        f"vclk clksrc 0 pulse(0 {setup.vdd} 0.5n 200p 200p 20n 50n)",
        "rclk clksrc clk 1k",
        "vt4 t4 0 0", "vt3 t3 0 0", "vt2 t2 0 0", "vt1 t1 0 0", "vt0 t0 0 0",
        "vcd cal_done 0 0",
        "xcmp topp topn clk vdd 0 t4 t3 t2 t1 t0 cal_done out vref vdd 0 comparator",
        "cout out 0 5f",
        f".nodeset v(xcmp.q)=0 v(xcmp.qb)={setup.vdd}",
        ".control",
        "set num_threads=1",
        "save out",
    ]
    for condition in conditions:
        vdd = setup.vdd + condition.supply_offset
        lines += [f"alter vdd dc = {vdd}", f"alter vclk pulse = [ 0 {vdd} 0.5n 200p 200p 20n 50n ]",
                  f"alter vcd dc = {vdd if condition.cal_done else 0}"]
        for bit in range(5):
            level = vdd if condition.code >> bit & 1 else 0
            lines.append(f"alter vt{bit} dc = {level}")
        lines += [
            f"let lo = {-condition.window}",
            f"let hi = {condition.window}",
            "let step = 0",
            f"while step < {condition.steps}",
            "  let vd = (lo + hi)/2",
            f"  alter vinp dc = {setup.vcm} + vd/2",
            f"  alter vinn dc = {setup.vcm} - vd/2",
            f"  {TRIAL}",
            "  let n = length(time)",
            f"  if v(out)[n-1] > {vdd / 2}",
            "    let hi = vd",
            "  else",
            "    let lo = vd",
            "  end",
            "  destroy all",
            "  let step = step + 1",
            "end",
            # a trip point on the window's edge is not a trip point
            f"if lo = {-condition.window} | hi = {condition.window}",
            f"  echo \"trip_{condition.name}_edge = 1\"",
            "end",
            "let trip = 1e3*(lo + hi)/2",
            f"echo \"trip_{condition.name}_mv = $&trip\"",
        ]
    lines.append(".endc")
    return "\n".join(lines)


def trip_figures(setup, conditions, name="trip", header=None):
    """The trip deck's printed figures, trip_NAME_mv for each condition."""
    expect = [f"trip_{condition.name}_mv" for condition in conditions]
    figures = run_deck(setup, name, _trip_body(setup, conditions), header=header, expect=expect)
    edges = [c.name for c in conditions if figures.get(f"trip_{c.name}_edge")]
    if edges:
        raise SimulationError(f"{name}: trip point at the window's edge for {', '.join(edges)}")
    return figures


def trip_points(setup, conditions, name="trip", header=None):
    """Comparator trip points in volts at its inputs, loaded by both arrays."""
    figures = trip_figures(setup, conditions, name, header)
    return {c.name: figures[f"trip_{c.name}_mv"] * 1e-3 for c in conditions}


MISMATCH_SECTIONS = re.compile(r"^(\.lib\s+\S+cornerMOS(?:lv|hv)\.lib\s+mos_\w+?)\s*$|"
                               r"^(\.lib\s+\S+cornerRES\.lib\s+res_\w+?)\s*$|"
                               r"^(\.lib\s+\S+cornerCAP\.lib\s+cap_\w+?)\s*$", re.MULTILINE)


def mismatch_header(setup, seed):
    """The corner's header with the kit's mismatch sections and a fixed seed."""
    text = setup.header.read_text()
    text, count = MISMATCH_SECTIONS.subn(lambda m: next(g for g in m.groups() if g) + "_mismatch",
                                         text)
    if count != 4:
        raise SimulationError(f"header: {count} model sections found for mismatch, 4 expected")
    text, seeds = re.subn(r"seed=\d+", f"seed={seed}", text)
    if seeds != 1:
        raise SimulationError("header: no '.option seed=' line to set")
    path = setup.folder / f"header_seed{seed}.spice"
    path.write_text(text)
    return path


@dataclass
class Comparator:
    """Comparator figures at its inputs, in volts."""

    trim_codes: list
    trim_trips: list           # trip point against trim code while cal_done is low
    cal_done_shift: float      # trip with cal_done high minus low, at code 16
    supply_slope: float        # trip shift per volt of VDD, cal_done high, code 16
    offset_mean: float         # mismatch draws, code 16, cal_done low, minus nominal
    offset_sigma: float
    offset_draws: list = field(default_factory=list)
    noise: float = 0.0         # input-referred rms, estimate from .noise
    preamp_gain: float = 0.0
    bias_power: float = 0.0    # static power from vref and VDD, latch clock low


TRIM_CODES = [0, 16, 31]


def comparator_conditions(ripple):
    return [
        Condition("code0", 0, cal_done=False, window=40e-3),
        Condition("code16", 16, cal_done=False),
        Condition("code31", 31, cal_done=False, window=40e-3),
        Condition("done16", 16),
        Condition("high16", 16, supply_offset=ripple, steps=12),
        Condition("low16", 16, supply_offset=-ripple, steps=12),
    ]


def comparator_from(figures, vdd, vref, ripple, draws=()):
    """Comparator figures from the trip and noise decks' printed figures (mV, uV, uA).

    draws are the mismatch draws' trip points at code 16, cal_done low, in volts.
    """
    names = [f"trip_{condition.name}_mv" for condition in comparator_conditions(ripple)]
    trips = {condition.name: value * 1e-3 for condition, value
             in zip(comparator_conditions(ripple), _figures(figures, "trip", names))}
    gain, noise_uv, vref_ua, vdd_ua = _figures(figures, "noise", NOISE_FIGURES)
    offsets = [draw - trips["code16"] for draw in draws]
    return Comparator(
        trim_codes=TRIM_CODES,
        trim_trips=[trips[f"code{code}"] for code in TRIM_CODES],
        cal_done_shift=trips["done16"] - trips["code16"],
        supply_slope=(trips["high16"] - trips["low16"]) / (2 * ripple),
        offset_mean=float(np.mean(offsets)) if offsets else 0.0,
        offset_sigma=float(np.std(offsets, ddof=1)) if len(offsets) > 1 else 0.0,
        offset_draws=offsets,
        noise=noise_uv * 1e-6,
        preamp_gain=gain,
        bias_power=1e-6 * (vref * vref_ua + vdd * vdd_ua),
    )


def comparator(setup, seeds, ripple=0.025):
    conditions = comparator_conditions(ripple)
    figures = trip_figures(setup, conditions)
    draws = []
    for seed in seeds:
        header = mismatch_header(setup, seed)
        draw = trip_points(setup, [Condition("mc", 16, cal_done=False, window=12e-3)],
                           name=f"trip_seed{seed}", header=header)
        draws.append(draw["mc"])
    figures.update(comparator_noise(setup))
    return comparator_from(figures, setup.vdd, setup.vref, ripple, draws)


def ktc_noise(setup, dac_figures):
    """Input-referred rms of the sampled charge's kT/C noise, differential, an estimate.

    The charge frozen on each top plate when its switch opens has a variance of
    kT times the top node's capacitance; referred to the input through the
    array it is sqrt(kT Ctop)/Carray on each side.
    """
    kelvin = setup.temp + 273.15
    side = math.sqrt(BOLTZMANN * kelvin * dac_figures.top) / dac_figures.array
    return math.sqrt(2) * side


# model parameters

def parameters(setup, dac, comparator, switch=None, areas=None, ripple=0.0):
    """The model's parameters at the setup's corner from block results.

    Without a switch the sampling switch is ideal, and without areas every
    plate has 1 um2 (for runs that draw no mismatch).
    """
    switch = switch or Switch(volts=np.array([0.0, setup.vref]), ohms=np.zeros(2))
    unit_areas, fine_areas = areas if areas is not None else (np.ones(UNITS), np.ones(FINE_PLATES))
    _check_blocks(dac, comparator, switch, unit_areas, fine_areas)
    return model.Parameters(
        vref=setup.vref,
        vcm=setup.vcm,
        units=np.asarray(dac.units, dtype=float),
        fine=np.asarray(dac.fine, dtype=float),
        top=float(dac.top),
        unit_areas=np.asarray(unit_areas, dtype=float),
        fine_areas=np.asarray(fine_areas, dtype=float),
        trim_codes=list(comparator.trim_codes),
        trim_trips=list(comparator.trim_trips),
        cal_done_shift=comparator.cal_done_shift,
        supply_slope=comparator.supply_slope,
        offset_mean=comparator.offset_mean,
        offset_sigma=comparator.offset_sigma,
        comparator_noise=comparator.noise,
        ktc_noise=ktc_noise(setup, dac),
        switch_volts=np.asarray(switch.volts, dtype=float),
        switch_ohms=np.asarray(switch.ohms, dtype=float),
        ripple=ripple,
        bias_power=comparator.bias_power,
    )


def _check_blocks(dac, comparator, switch, unit_areas, fine_areas):
    problems = []

    def finite(name, values, positive=False, least=None):
        values = np.atleast_1d(np.asarray(values, dtype=float))
        if not np.all(np.isfinite(values)):
            problems.append(f"{name} is not finite")
        elif positive and not np.all(values > 0):
            problems.append(f"{name} is not positive")
        elif least is not None and not np.all(values >= least):
            problems.append(f"{name} is below {least}")

    if np.shape(dac.units) != (UNITS,) or np.shape(dac.fine) != (FINE_PLATES,):
        problems.append(f"the DAC has {np.size(dac.units)} units and "
                        f"{np.size(dac.fine)} fine plates")
    else:
        finite("a DAC capacitance", np.concatenate([dac.units, dac.fine, [dac.top]]), positive=True)
        if dac.top < dac.array * (1 - 1e-9):
            problems.append("the top plate is smaller than its plates")

    codes, trips = list(comparator.trim_codes), list(comparator.trim_trips)
    if not codes or len(codes) != len(trips):
        problems.append(f"{len(codes)} trim codes for {len(trips)} trip points")
    elif any(code not in range(32) for code in codes) or np.any(np.diff(codes) <= 0):
        problems.append(f"trim codes {codes} are not rising within 0 to 31")
    else:
        finite("a trip point", trips)
        # a higher code raises the trip point, and both trim loops rely on it
        if np.any(np.diff(trips) <= 0):
            problems.append(f"trip points {trips} do not rise with the trim code")
    finite("the cal_done shift, supply slope or offset mean",
           [comparator.cal_done_shift, comparator.supply_slope, comparator.offset_mean])
    finite("the offset sigma, noise or bias power",
           [comparator.offset_sigma, comparator.noise, comparator.bias_power], least=0.0)

    if np.size(switch.volts) < 2 or np.size(switch.volts) != np.size(switch.ohms):
        problems.append("the switch table has fewer than two rows or ragged columns")
    else:
        finite("a switch voltage", switch.volts)
        finite("a switch resistance", switch.ohms, least=0.0)
    if np.shape(unit_areas) != (UNITS,) or np.shape(fine_areas) != (FINE_PLATES,):
        problems.append("the capacitor areas do not match the DAC")
    else:
        finite("a capacitor area", np.concatenate([unit_areas, fine_areas]), positive=True)

    if problems:
        raise SimulationError("model parameters: " + "; ".join(problems))


# drawn capacitor areas, for the kit's mismatch law

CAPACITOR = re.compile(r"^x\S*\s+top\s+(?P<plate>bot|fp)(?P<index>\d+)\s+cap_cmim\s+(?P<params>.*)$",
                       re.IGNORECASE)
SIZE = re.compile(r"\b(?P<key>[wl])\s*=\s*(?P<value>[0-9.eE+-]+)(?P<unit>u?)", re.IGNORECASE)


def _netlist_lines(path, seen=None):
    seen = seen or set()
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    lines = []
    for line in path.read_text().splitlines():
        include = re.match(r"^\.include\s+\"?([^\"\s]+)\"?", line.strip(), re.IGNORECASE)
        if include:
            lines += _netlist_lines(path.parent / include.group(1), seen)
        else:
            lines.append(line)
    return lines


def cap_areas(setup):
    """Areas in um2 of one array's units and fine plates, read from the netlist."""
    inside = False
    units, fine = {}, {}
    for line in _netlist_lines(setup.netlist):
        words = line.split()
        if words[:2] == [".subckt", "cdac_array"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside:
            match = CAPACITOR.match(line.strip())
            if match:
                size = {m["key"].lower(): float(m["value"]) * (1e-6 if m["unit"] else 1)
                        for m in SIZE.finditer(match["params"])}
                if set(size) != {"w", "l"}:
                    raise SimulationError(f"netlist: no w and l in '{line.strip()}'")
                target = units if match["plate"].lower() == "bot" else fine
                target[int(match["index"])] = size["w"] * size["l"] * 1e12
    if sorted(units) != list(range(UNITS)) or sorted(fine) != list(range(FINE_PLATES)):
        raise SimulationError(f"netlist: cdac_array has units {sorted(units)} and fine plates "
                              f"{sorted(fine)}")
    return (np.array([units[k] for k in range(UNITS)]),
            np.array([fine[k] for k in range(FINE_PLATES)]))
