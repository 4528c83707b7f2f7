"""Behavioural model of the converter: the controller's algorithm on a charge-redistribution DAC.

Each side holds a charge on its top plate from the sampling instant on, so
its voltage at a decision is

    v_top = vcm + (sum_k C_k (b_k - v_sampled) + sum_j F_j (f_j - vref)) / C_top

with units C_k at bottom level b_k, fine plates F_j at f_j, and C_top the whole
top-plate node. The comparator answers 1 when v_top,p - v_top,n plus its
noise lies above its trip point, which depends on the trim code, on cal_done
and on VDD. The controller's search runs on those answers as in the RTL.

With offset tracking on, each frame first takes one vote at zero input on a
probe code p, c+1 in even frames and c-1 in odd ones,

    vote = 1 when noise > trip(p, cal_done high) + offset,

and sixteen equal votes in a row step the conversions' code c by one
towards the votes (up for ones).
"""

from dataclasses import dataclass, replace

import numpy as np

from hazel.frames import FULL_SCALE, LSB

BITS = 10
CODES = 1 << BITS
UNITS = 16
FINE_PLATES = 6
START_UNITS = 8
LAST_COARSE = 7
UNIT_LSB = 64
TRIM_START = 16
TRIM_BITS = 5
VOTES = 3

# kit constant, not a simulation: the cap_cmim mismatch model draws each
# capacitor with a relative sigma of 1 % divided by the square root of its
# area in square micrometres
CAP_MISMATCH_UM = 0.01

# conversion timing at 20 MHz: decisions on the rising edges after five
# sampling clocks
CLOCK = 50e-9
FIRST_DECISION = 5.5 * CLOCK
FRAME_CLOCKS = 20
FRAME = FRAME_CLOCKS * CLOCK

# tracking: the vote is decided in the second of the frame's two vote clocks
VOTE_DECISION = 1.5 * CLOCK
TRACK_COUNT = 16
TRIM_MAX = (1 << TRIM_BITS) - 1

# conversion on request
SYNC_STAGES = 2
WAKE_CLOCKS = 6


@dataclass
class Parameters:
    """Every figure the model uses, at one corner. Voltages in volts, capacitances in farad."""

    vref: float
    vcm: float
    units: np.ndarray               # one side's unit capacitors
    fine: np.ndarray                # fine plates, Cu/32 up to Cu
    top: float                      # whole top-plate node of one side
    unit_areas: np.ndarray          # drawn areas in um2, for the mismatch draw
    fine_areas: np.ndarray
    trim_codes: list                # trip point at the comparator against trim code, cal_done low
    trim_trips: list
    cal_done_shift: float           # trip with cal_done high minus low
    supply_slope: float             # trip shift per volt of VDD
    offset_mean: float              # mismatch offset at the comparator
    offset_sigma: float
    comparator_noise: float         # rms at the comparator input, estimate from .noise
    ktc_noise: float                # rms at the converter input, differential, estimate
    switch_volts: np.ndarray        # sampling switch on resistance against input
    switch_ohms: np.ndarray
    ripple: float = 0.0             # VDD ripple amplitude (half of peak to peak)
    ripple_frequency: float = 3e6
    bias_power: float = 0.0         # comparator's static power from vref and VDD, in watt

    @property
    def attenuation(self):
        return (self.units.sum() + self.fine.sum()) / self.top

    def trip(self, code, cal_done=True):
        level = np.interp(code, self.trim_codes, self.trim_trips)
        return level + (self.cal_done_shift if cal_done else 0.0)

    def trim_step(self):
        codes = np.arange(32)
        return float(np.max(np.abs(np.diff(self.trip(codes, cal_done=False)))))


@dataclass
class Draw:
    """One mismatch draw: both sides' capacitors and the comparator offset."""

    units_p: np.ndarray
    units_n: np.ndarray
    fine_p: np.ndarray
    fine_n: np.ndarray
    top_p: float
    top_n: float
    offset: float
    seed: int = 0
    trim: int = TRIM_START
    trim_limit: bool = False


def nominal(params):
    return Draw(params.units.copy(), params.units.copy(), params.fine.copy(), params.fine.copy(),
                params.top, params.top, 0.0)


def draw(params, seed):
    """Capacitor mismatch from the kit's area law, comparator offset from the block draws."""
    rng = np.random.default_rng(seed)
    parasitic = params.top - params.units.sum() - params.fine.sum()

    def side():
        units = params.units * (1 + rng.normal(0, CAP_MISMATCH_UM / np.sqrt(params.unit_areas)))
        fine = params.fine * (1 + rng.normal(0, CAP_MISMATCH_UM / np.sqrt(params.fine_areas)))
        return units, fine, parasitic + units.sum() + fine.sum()

    units_p, fine_p, top_p = side()
    units_n, fine_n, top_n = side()
    offset = rng.normal(params.offset_mean, params.offset_sigma)
    return Draw(units_p, units_n, fine_p, fine_n, top_p, top_n, offset, seed=seed)


# comparator

def supply_offset(params, time):
    """VDD step of a square ripple at each decision time, zero without ripple."""
    if params.ripple == 0:
        return np.zeros_like(time)
    phase = np.mod(time * params.ripple_frequency, 1.0)
    return np.where(phase < 0.5, params.ripple, -params.ripple)


def decide(params, dac, difference, trip, time, rng, noisy):
    noise = rng.normal(0, params.comparator_noise, difference.shape) if noisy else 0.0
    shift = params.supply_slope * supply_offset(params, time)
    return difference + noise > trip + dac.offset + shift


# start-up calibration

def calibrate(params, dac, rng, noisy=True):
    """Trim search with both top plates at vcm: three votes a bit, majority kept."""
    trim = TRIM_START
    bit = TRIM_START
    zero = np.zeros(1)
    comparisons = 0
    while bit:
        votes = 0
        for _ in range(VOTES):
            time = np.array([comparisons * CLOCK])
            votes += int(decide(params, dac, zero, params.trip(trim, cal_done=False),
                                time, rng, noisy)[0])
            comparisons += 1
        keep = votes >= 2
        trim = (trim if keep else trim & ~bit) | (bit >> 1)
        bit >>= 1
    dac.trim = trim
    dac.trim_limit = trim in (0, 31)
    return trim


# conversion

def top_plate(params, units, fine, top, levels, fine_bits, sampled):
    """Top-plate voltage of one side for unit counts at vref and fine plates at vref."""
    at_vref = np.arange(UNITS)[None, :] < levels[:, None]
    unit_charge = (units[None, :] * (params.vref * at_vref - sampled[:, None])).sum(axis=1)
    fine_on = (fine_bits[:, None] >> np.arange(FINE_PLATES)[None, :]) & 1
    fine_charge = (fine[None, :] * params.vref * (fine_on - 1)).sum(axis=1)
    return params.vcm + (unit_charge + fine_charge) / top


def tracking(params, vin, slope):
    """Bottom-plate lag behind a moving input, one first-order switch and unit each."""
    tau = np.interp(vin, params.switch_volts, params.switch_ohms) * params.units.mean()
    return vin - tau * slope


def convert(params, dac, vinp, vinn, rng=None, start_times=None, slopes=None, noisy=True,
            states=None, trims=None):
    """Codes for sampled single-ended inputs, as the controller finds them.

    slopes gives dv/dt of (vinp, vinn) at the sampling instant for the switch's
    tracking error; start_times the sampling instants for the ripple's phase.
    states, a list, receives the unit counts and fine plates of both sides
    after sampling and after every decision. trims gives each conversion's
    trim code where tracking moves it, else all use dac.trim. Returns codes
    and the number of coarse and of all decisions.
    """
    vinp = np.asarray(vinp, dtype=float)
    vinn = np.asarray(vinn, dtype=float)
    count = len(vinp)
    rng = rng or np.random.default_rng(0)
    if start_times is None:
        start_times = np.zeros(count)
    if slopes is not None:
        vinp = tracking(params, vinp, slopes[0])
        vinn = tracking(params, vinn, slopes[1])
    if noisy and params.ktc_noise > 0:
        sampled_noise = rng.normal(0, params.ktc_noise / np.sqrt(2), (2, count))
        vinp = vinp + sampled_noise[0]
        vinn = vinn + sampled_noise[1]

    trip = params.trip(dac.trim if trims is None else np.asarray(trims), cal_done=True)
    units_p = np.full(count, START_UNITS)
    units_n = np.full(count, START_UNITS)
    fine_p = np.full(count, (1 << FINE_PLATES) - 1)
    fine_n = np.full(count, (1 << FINE_PLATES) - 1)
    level = np.zeros(count, dtype=int)
    coarse = np.ones(count, dtype=bool)
    coarse_step = np.zeros(count, dtype=int)
    last = np.zeros(count, dtype=bool)
    fine_step = np.zeros(count, dtype=int)
    done = np.zeros(count, dtype=bool)
    codes = np.zeros(count, dtype=int)
    if states is not None:
        states.append((units_p.copy(), units_n.copy(), fine_p.copy(), fine_n.copy()))
    coarse_count = np.zeros(count, dtype=int)
    decisions = np.zeros(count, dtype=int)

    for index in range(LAST_COARSE + 1 + FINE_PLATES + 1):
        active = ~done
        if not active.any():
            break
        difference = (top_plate(params, dac.units_p, dac.fine_p, dac.top_p, units_p, fine_p, vinp)
                      - top_plate(params, dac.units_n, dac.fine_n, dac.top_n, units_n, fine_n, vinn))
        time = start_times + FIRST_DECISION + index * CLOCK
        answer = decide(params, dac, difference, trip, time, rng, noisy)
        decisions += active
        coarse_count += active & coarse

        # unit search, then the half-unit move
        stop = coarse & ((coarse_step != 0) & (answer != last) | (coarse_step == LAST_COARSE))
        step = active & coarse & ~stop
        units_p += np.where(step, np.where(answer, -1, 1), 0)
        units_n += np.where(step, np.where(answer, 1, -1), 0)
        level += np.where(step, np.where(answer, -UNIT_LSB, UNIT_LSB), 0)
        coarse_step += step
        last = np.where(active & coarse, answer, last)

        half = active & stop
        units_n += half & answer
        units_p += half & ~answer
        level += np.where(half, np.where(answer, -UNIT_LSB // 2, UNIT_LSB // 2), 0)
        fine_step = np.where(half, 1 << (FINE_PLATES - 1), fine_step)

        # binary fine decisions, the last one gives the code
        fine = active & ~coarse
        move = fine & (fine_step != 0)
        fine_p = np.where(move & answer, fine_p & ~fine_step, fine_p)
        fine_n = np.where(move & ~answer, fine_n & ~fine_step, fine_n)
        level += np.where(move, np.where(answer, -fine_step, fine_step), 0)
        fine_step = np.where(move, fine_step >> 1, fine_step)

        last_decision = fine & ~move
        codes = np.where(last_decision, np.clip(CODES // 2 + level - answer, 0, CODES - 1), codes)
        done |= last_decision
        coarse = coarse & ~stop
        if states is not None:
            states.append((units_p.copy(), units_n.copy(), fine_p.copy(), fine_n.copy()))

    if not done.all():
        raise RuntimeError("a conversion did not finish within 15 decisions")
    return codes, coarse_count, decisions


# background offset tracking

@dataclass
class Tracker:
    """The controller's tracking state: trim code c, frame parity and the vote counter.

    Each frame's vote probes c+1 (even frames) or c-1 (odd frames). The
    counter counts consecutive equal votes, and at 16 it clears and c steps
    one code up for votes of 1 or down for votes of 0, within 0 to 31. The
    two probes alternate, so a step needs both neighbours on one side of zero.
    """

    code: int
    frame: int = 0
    count: int = 0
    last: bool = False
    steps: int = 0
    reversals: int = 0
    direction: int = 0

    def probe(self):
        return int(np.clip(self.code + (1 if self.frame % 2 == 0 else -1), 0, TRIM_MAX))

    def vote(self, answer):
        """Takes one vote and returns the trim code for the frame's conversion."""
        answer = bool(answer)
        self.count = self.count + 1 if self.count and answer == self.last else 1
        self.last = answer
        self.frame += 1
        if self.count == TRACK_COUNT:
            self.count = 0
            direction = 1 if answer else -1
            code = int(np.clip(self.code + direction, 0, TRIM_MAX))
            if code != self.code:
                self.steps += 1
                self.reversals += self.direction == -direction
                self.direction = direction
                self.code = code
        return self.code


def track(params, dac, tracker, frames, rng, start=0.0, noisy=True):
    """Trim code of each of the next frames' conversions with tracking on.

    The vote is taken with cal_done high, the DAC still and both top plates
    at vcm, so the comparator sees no input, only its trip point at the probe
    code, its offset, the supply and its noise. The frame's conversion uses
    the code after its vote.
    """
    codes = np.empty(frames, dtype=int)
    zero = np.zeros(1)
    for frame in range(frames):
        time = np.array([start + frame * FRAME + VOTE_DECISION])
        trip = params.trip(tracker.probe(), cal_done=True)
        codes[frame] = tracker.vote(decide(params, dac, zero, trip, time, rng, noisy)[0])
    dac.trim = tracker.code
    dac.trim_limit = tracker.code in (0, TRIM_MAX)
    return codes


def trimmed_offset(params, dac, codes):
    """Offset left at the comparator on each conversion's code, in converter LSB."""
    return (params.trip(np.asarray(codes), cal_done=True) + dac.offset) / (LSB * params.attenuation)


def recovery(offsets, bound=1.0):
    """Conversions until the offset is within the bound for the rest of the record.

    0 when it never leaves the bound, None when the last conversion is still outside.
    """
    outside = np.flatnonzero(np.abs(offsets) > bound)
    if len(outside) == 0:
        return 0
    if outside[-1] == len(offsets) - 1:
        return None
    return int(outside[-1]) + 1


# conversion on request

def request_latency(phase=1.0, clock=CLOCK):
    """Time from a rising start to valid, with the clock's next rising edge phase clocks later.

    The edge passes the two-flip-flop synchroniser (busy rises and pd falls as
    the second stage takes it), the wake wait lets the preamplifier's bias
    settle, and one frame converts, valid rising at its end. phase near 1 is
    the worst case, start just after a rising edge.
    """
    return (phase + SYNC_STAGES - 1 + WAKE_CLOCKS + FRAME_CLOCKS) * clock


def request_energy(params, conversion_energy, clock=CLOCK):
    """Energy of one requested conversion: one frame's conversion energy plus the wake.

    conversion_energy is one frame's energy (from reference_energy and the
    comparator's bias for the frame); the wake wait adds the bias alone.
    """
    return conversion_energy + params.bias_power * WAKE_CLOCKS * clock


def ideal_code(vin):
    return np.clip(np.floor(np.asarray(vin) / LSB) + CODES // 2, 0, CODES - 1).astype(int)


# records for the figures

def sine_inputs(samples, frequency, rate=1e6, amplitude_dbfs=-0.5):
    """Sampled single-ended inputs of a sine about 0.5 V, their slopes and sampling times."""
    amplitude = FULL_SCALE / 2 * 10 ** (amplitude_dbfs / 20)
    times = np.arange(samples) / rate
    phase = 2 * np.pi * frequency * times
    vin = amplitude * np.sin(phase)
    slope = amplitude * 2 * np.pi * frequency * np.cos(phase)
    common = 0.5
    return common + vin / 2, common - vin / 2, (slope / 2, -slope / 2), times


def sine_record(params, dac, samples=4096, cycles=2039, rate=1e6, amplitude_dbfs=-0.5, seed=0,
                noisy=True):
    """Codes of a coherent sine, centred on vcm of the input (0.5 V)."""
    rng = np.random.default_rng(seed)
    frequency = cycles * rate / samples
    vinp, vinn, slopes, times = sine_inputs(samples, frequency, rate, amplitude_dbfs)
    codes, _, _ = convert(params, dac, vinp, vinn, rng=rng, start_times=times, slopes=slopes,
                          noisy=noisy)
    return codes, frequency


def tracked_record(params, dac, tracker, vinp, vinn, rng, slopes=None, noisy=True):
    """Codes and trim codes of consecutive frames at 1 MS/s with tracking on."""
    trims = track(params, dac, tracker, len(vinp), rng, noisy=noisy)
    times = np.arange(len(vinp)) * FRAME
    codes, _, _ = convert(params, dac, vinp, vinn, rng=rng, start_times=times, slopes=slopes,
                          noisy=noisy, trims=trims)
    return codes, trims


def ramp_record(params, dac, per_code=32):
    """Codes of a slow, noiseless ramp over a little more than full scale."""
    vin = np.arange(-(CODES // 2 + 4) * per_code, (CODES // 2 + 4) * per_code) * LSB / per_code
    vin = vin + LSB / (2 * per_code)
    quiet = replace(params, ripple=0.0)
    codes, _, _ = convert(quiet, dac, 0.5 + vin / 2, 0.5 - vin / 2, noisy=False)
    return codes


# reference energy

def reference_charge(capacitors, parasitic, vref, vcm, held, bottoms):
    """Charge that vref delivers to one side's array over a sequence of bottom-plate states.

    held gives each plate's bottom voltage when the top plate is released at
    vcm; bottoms[k] is 1 where a plate sits on vref and 0 where it sits on
    ground after step k. A plate's charge is C (v_bottom - v_top), and vref
    supplies the change of charge on the plates it connects.
    """
    top = capacitors.sum() + parasitic
    frozen = parasitic * vcm + (capacitors[None, :] * (vcm - held)).sum(axis=1)
    before = capacitors[None, :] * (held - vcm)
    delivered = np.zeros(len(held))
    for state in bottoms:
        v_bottom = vref * state
        v_top = (frozen + (capacitors[None, :] * v_bottom).sum(axis=1)) / top
        charge = capacitors[None, :] * (v_bottom - v_top[:, None])
        delivered += (state * (charge - before)).sum(axis=1)
        before = charge
    return delivered


def reference_energy(params, vin):
    """Energy from vref in one conversion of each differential input, nominal array, no noise."""
    vin = np.asarray(vin, dtype=float)
    dac = nominal(params)
    states = []
    convert(replace(params, ripple=0.0), dac, 0.5 + vin / 2, 0.5 - vin / 2, noisy=False,
            states=states)
    capacitors = np.concatenate([params.units, params.fine])
    parasitic = params.top - capacitors.sum()
    energy = np.zeros(len(vin))
    for side, sampled in ((0, 0.5 + vin / 2), (1, 0.5 - vin / 2)):
        bottoms = []
        for state in states:
            unit_on = np.arange(UNITS)[None, :] < state[side][:, None]
            fine_on = (state[2 + side][:, None] >> np.arange(FINE_PLATES)[None, :]) & 1
            bottoms.append(np.hstack([unit_on, fine_on]).astype(float))
        # fine plates stay on vref while the units sample
        held = np.hstack([np.tile(sampled[:, None], UNITS),
                          np.full((len(vin), FINE_PLATES), params.vref)])
        energy += params.vref * reference_charge(capacitors, parasitic, params.vref, params.vcm,
                                                 held, bottoms)
    return energy


def conventional_energy(params, vin, bits=9):
    """The same figure for a binary array of the same capacitance and smallest plate.

    Each side has plates of 256 down to 1 times Cu/32 and a dummy, and the
    two sides switch in complement (conventional trial-and-reset search,
    ideal comparator).
    """
    vin = np.asarray(vin, dtype=float)
    plate = params.fine[0]
    capacitors = np.append(plate * 2.0 ** np.arange(bits - 1, -1, -1), plate)
    parasitic = params.top - params.units.sum() - params.fine.sum()
    sides = [0.5 + vin / 2, 0.5 - vin / 2]
    frozen = [parasitic * params.vcm + capacitors.sum() * params.vcm
              - np.outer(held, capacitors).sum(axis=1) for held in sides]
    top = capacitors.sum() + parasitic

    def states(code):
        bits_on = (code[:, None] >> np.arange(bits - 1, -1, -1)[None, :]) & 1
        p = np.hstack([bits_on, np.zeros((len(code), 1))]).astype(float)
        n = np.hstack([1 - bits_on, np.zeros((len(code), 1))]).astype(float)
        return p, n

    code = np.zeros(len(vin), dtype=int)
    history = []
    for bit in range(bits - 1, -1, -1):
        trial = code | (1 << bit)
        history.append(states(trial))
        p, n = history[-1]
        v_p = (frozen[0] + (capacitors * params.vref * p).sum(axis=1)) / top
        v_n = (frozen[1] + (capacitors * params.vref * n).sum(axis=1)) / top
        code = np.where(v_p - v_n > 0, code, trial)
    history.append(states(code))

    energy = np.zeros(len(vin))
    for side, held in enumerate(sides):
        bottoms = [state[side] for state in history]
        energy += params.vref * reference_charge(capacitors, parasitic, params.vref, params.vcm,
                                                 np.tile(held[:, None], len(capacitors)), bottoms)
    return energy
