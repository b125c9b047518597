"""Frame-by-frame model of the converter's loop, with its errors and noise."""

import dataclasses
import math
import operator
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import noise_budget  # noqa: E402

BOLTZMANN = noise_budget.BOLTZMANN
CLOCK = 960e3
FRAME_CLOCKS = 16
FRAME_RATE = CLOCK / FRAME_CLOCKS
TRIM_BITS = measure.TRIM_BITS
CHOP_PHASES = 2
# the memory reaches this many frames back
MEMORY_TERMS = 2
BRANCH_TERMS = 3

# dither sequence of the sequencer: x^23 + x^18 + 1, stepped three times a converting frame
DITHER_BITS = 3
LFSR_WIDTH = 23
LFSR_TAPS = (22, 17)
LFSR_SEED = 0x5A5A5A
LFSR_STEPS = 3

# a run of equal decisions this long restarts the integrator reset
OVERLOAD_RUN = 8


def longest_run(bits):
    """Longest run of equal values in one record of bits."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0:
        raise ModelError(f"expected one record of bits, got shape {bits.shape}")
    if not np.isin(bits, (0, 1)).all():
        raise ModelError("record holds a value that is not a bit")
    changes = np.flatnonzero(np.diff(bits))
    return int(np.diff(np.concatenate(([-1], changes, [len(bits) - 1]))).max())

BLOCK = 4096

POSITIVE = ("vref", "temperature", "c_reference", "c_offset", "c_feedback", "c_sense", "c_integrator")
NOT_NEGATIVE = ("c_anchor", "sense_noise", "flicker_1hz", "vref_noise", "vcm_noise")


class ModelError(ValueError):
    pass


def number(value, what):
    try:
        return measure.finite(value, what)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


def numbers(values, count, what):
    if isinstance(values, (str, bytes)):
        raise ModelError(f"{what} is not a list of numbers: {values!r}")
    try:
        values = list(values)
    except TypeError:
        raise ModelError(f"{what} is not a list of numbers: {values!r}") from None
    if len(values) != count:
        raise ModelError(f"{what} needs {count} values, got {len(values)}")
    return tuple(number(value, f"{what}[{index}]") for index, value in enumerate(values))


COUNTS = {"trim_weights": TRIM_BITS, "injection": CHOP_PHASES, "leak": CHOP_PHASES, "memory": MEMORY_TERMS,
          "dither_weights": DITHER_BITS,
          "branch_low": BRANCH_TERMS, "branch_high": BRANCH_TERMS}


@dataclasses.dataclass(frozen=True)
class Parameters:
    vref: float
    temperature: float
    c_reference: float
    trim_weights: tuple
    c_offset: float
    c_feedback: float
    c_sense: float
    c_integrator: float
    c_anchor: float
    share: float
    settle: float
    ota_gain: float
    injection: tuple
    leak: tuple
    memory: tuple
    tail: float
    tail_decay: float
    comparator_offset: float
    sense_noise: float
    flicker_1hz: float
    vref_noise: float
    vcm_noise: float
    c_plates: float
    dither_weights: tuple
    branch_low: tuple
    branch_high: tuple
    branch_origin: float

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.name in COUNTS:
                value = numbers(value, COUNTS[field.name], field.name)
            else:
                value = number(value, field.name)
            object.__setattr__(self, field.name, value)

        for name in POSITIVE:
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive: {getattr(self, name)!r}")
        for name in NOT_NEGATIVE:
            if getattr(self, name) < 0:
                raise ModelError(f"{name} must not be negative: {getattr(self, name)!r}")
        for bit, weight in enumerate(self.trim_weights):
            if weight <= 0:
                raise ModelError(f"trim_weights[{bit}] must be positive: {weight!r}")
        for bit, weight in enumerate(self.dither_weights):
            if weight < 0:
                raise ModelError(f"dither_weights[{bit}] must not be negative: {weight!r}")
        if self.c_plates < 0:
            raise ModelError(f"c_plates must not be negative: {self.c_plates!r}")
        if not 0 < self.share <= 1:
            raise ModelError(f"share must lie in (0, 1]: {self.share!r}")
        if not 0 <= self.settle < 1:
            raise ModelError(f"settle must lie in [0, 1): {self.settle!r}")
        if self.ota_gain <= 1:
            raise ModelError(f"ota_gain must exceed 1: {self.ota_gain!r}")
        for phase, leak in enumerate(self.leak):
            if not -0.1 < leak < 0.1:
                raise ModelError(f"leak[{phase}] must lie in (-0.1, 0.1): {leak!r}")
        for back, share in enumerate(self.memory):
            if not -0.5 < share < 0.5:
                raise ModelError(f"memory[{back}] must lie in (-0.5, 0.5): {share!r}")
        if not -0.1 < self.tail < 0.1:
            raise ModelError(f"tail must lie in (-0.1, 0.1): {self.tail!r}")
        if not 0 <= self.tail_decay < 1:
            raise ModelError(f"tail_decay must lie in [0, 1): {self.tail_decay!r}")

    @classmethod
    def from_mapping(cls, mapping):
        names = [field.name for field in dataclasses.fields(cls)]
        missing = [name for name in names if name not in mapping]
        if missing:
            raise ModelError(f"missing parameter: {', '.join(missing)}")
        unknown = sorted(str(key) for key in mapping if key not in names)
        if unknown:
            raise ModelError(f"unknown parameter: {', '.join(unknown)}")
        return cls(**{name: mapping[name] for name in names})

    def trim_capacitance(self, code):
        code = trim_code(code)
        return sum(weight for bit, weight in enumerate(self.trim_weights) if code >> bit & 1)

    @property
    def scale(self):
        """k, the step of OP - ON per frame for 1 F of net plate capacitance (V/F)."""
        return 2 * self.vref * self.share * (1 - self.settle) / self.c_integrator

    @property
    def gain_leak(self):
        """The share of OP - ON that the DC gain alone loses each frame: each half frame the tie
        dumps the sense node's copy of the virtual-ground error. Set beside the measured leak."""
        return self.c_sense / (self.ota_gain * self.c_integrator)


def positive_count(value, what):
    try:
        value = operator.index(value)
    except TypeError:
        raise ModelError(f"{what} is not an integer: {value!r}") from None
    if value < 1:
        raise ModelError(f"{what} must be positive: {value}")
    return value


def trim_code(code):
    try:
        code = operator.index(code)
    except TypeError:
        raise ModelError(f"trim code is not an integer: {code!r}") from None
    if not 0 <= code < 1 << TRIM_BITS:
        raise ModelError(f"trim code out of range: {code}")
    return code


def input_capacitance(parameters, baseline, code, delta, frames):
    """C_n = CB + dC_n + CO - CR - CT(code) for each frame (F)."""
    baseline = number(baseline, "baseline")
    delta = np.asarray(delta, dtype=float)
    if delta.ndim == 0:
        delta = np.full(frames, float(delta))
    elif delta.shape != (frames,):
        raise ModelError(f"delta needs one value or {frames} values, got shape {delta.shape}")
    if not np.all(np.isfinite(delta)):
        raise ModelError("delta is not finite")
    fixed = baseline + parameters.c_offset - parameters.c_reference - parameters.trim_capacitance(code)
    return fixed + delta


def chop_phases(frames, chopped):
    if chopped:
        return np.arange(frames) % CHOP_PHASES
    return np.zeros(frames, dtype=int)


def dither_codes(frames):
    """Dither bits D2..D0 of the converting frames 0 .. frames-1, as the sequencer sets them in clock 3."""
    frames = positive_count(frames, "frame count")
    mask = (1 << LFSR_WIDTH) - 1
    high, low = LFSR_TAPS
    state = LFSR_SEED
    codes = np.empty(frames, dtype=np.int64)
    for frame in range(frames):
        for _ in range(LFSR_STEPS):
            state = ((state << 1) | ((state >> high ^ state >> low) & 1)) & mask
        codes[frame] = state & ((1 << DITHER_BITS) - 1)
    return codes


def dither_charge(parameters, frames):
    """D(n) - D(n-1) for each frame (F): the plates move only while SNS sits on SP, from the level
    of the frame before, and they rest at code 0 through the reset."""
    codes = dither_codes(frames)
    level = np.zeros(frames)
    for bit, weight in enumerate(parameters.dither_weights):
        level += weight * (codes >> bit & 1)
    return np.diff(level, prepend=0.0)


def flicker_noise(count, density_1hz, rng, rate=FRAME_RATE):
    """`count` samples of a process with the one-sided density density_1hz^2 (1 Hz / f), none at dc.

    White noise of unit variance has the density 2 / rate, which the shaping lifts to the target."""
    if count < 2:
        raise ModelError(f"flicker record needs at least 2 samples, got {count}")
    density_1hz = number(density_1hz, "flicker density")
    if density_1hz < 0:
        raise ModelError(f"flicker density must not be negative: {density_1hz!r}")
    spectrum = np.fft.rfft(rng.standard_normal(count))
    frequency = np.fft.rfftfreq(count, 1 / rate)
    shape = np.zeros_like(frequency)
    shape[1:] = density_1hz * np.sqrt(rate / (2 * frequency[1:]))
    return np.fft.irfft(spectrum * shape, count)


def noise_scales(parameters):
    """(white, flicker): the input-referred noise of a frame (F) is white g_n + flicker s_n f_n,
    with g_n a unit normal sample, f_n a flicker sample of 1 V/sqrt(Hz) at 1 Hz and s_n the chop sign.

    Each frame takes two openings (the sense-node noise, and VCM as the summing nodes pass it),
    two tie samples (kT/C and VCM) and four VREF samples of about half the plate capacitance.
    The two openings see +d and -d of the differential flicker on opposite summing nodes, so it adds."""
    p = parameters
    tie, opening = noise_budget.sample_weights(p.c_sense, p.c_anchor, p.c_integrator)
    thermal = BOLTZMANN * p.temperature / p.c_sense
    sense = 2 * (p.c_sense / p.vref) ** 2 * (opening ** 2 * (p.sense_noise ** 2 + p.vcm_noise ** 2)
                                            + tie ** 2 * (thermal + p.vcm_noise ** 2))
    # a VREF sample on half the plates puts (c_plates / 2) v on one summing node, which is
    # (c_plates / 2) v / (2 VREF) at the input, four times a frame
    reference = (p.c_plates / 2 / p.vref) ** 2 * p.vref_noise ** 2
    return math.sqrt(sense + reference), 2 * opening * p.c_sense / p.vref * p.flicker_1hz


def noise_record(frames, seed):
    """(white, flicker) of unit scale for one seed: a unit normal and a 1 Hz-density flicker record."""
    rng = np.random.default_rng(seed)
    white = rng.standard_normal(frames)
    return white, flicker_noise(frames, 1.0, rng)


def frame_noise(parameters, frames, chopped, seed):
    """nu_n, the input-referred noise of each frame (F)."""
    white, flicker = noise_record(frames, seed)
    white_scale, flicker_scale = noise_scales(parameters)
    sign = 1 - 2 * chop_phases(frames, chopped)
    return white_scale * white + flicker_scale * sign * flicker


def branch_steps(parameters, capacitance, phase, static=None):
    """(low, difference): the change of OP - ON over a frame with FB low (V), for the net plate
    capacitance of each frame and its chop phase, and what FB high adds to it.

    The measured branches add k e_b(S - C0) to the straight step k (C - b (CREF + CHR)), with S
    the static part of the net plate capacitance (the sensor, the trim and the input, without the
    dither and the noise), the whole of it when static is None, because the branches were fitted
    with the dither held still."""
    p = parameters
    k = p.scale
    low = k * capacitance + np.asarray(p.injection)[phase]
    difference = -k * p.c_feedback
    if any(p.branch_low) or any(p.branch_high):
        shifted = (capacitance if static is None else np.broadcast_to(static, low.shape)) - p.branch_origin
        errors = [offset + shifted * (slope + shifted * curve) for offset, slope, curve in (p.branch_low, p.branch_high)]
        low += k * errors[0]
        difference = difference + k * (errors[1] - errors[0])
    return low, np.broadcast_to(difference, low.shape)


def step_cases(blocks, cases, leak, threshold, start=0.0, first_feedback=0, memory=(0.0,) * MEMORY_TERMS,
               tail=(0.0, 0.0)):
    """Decisions of `cases` loops side by side.

    blocks yields (low, difference, phase), each (frames, cases): the change of OP - ON over each
    frame with FB low, what FB high adds to it, and the chop phase. leak holds lambda of each chop
    phase, (2,) or (cases, 2), and memory mu_j the share of a frame's step that the j-th frame
    after it adds again. tail holds (nu, rho): the frames further back add nu rho^(k - 1) of
    their step, k counted from the first frame past the memory. Returns the bits b_n (frames,
    cases), with b_0 = first_feedback, and each case's longest run of equal decisions."""
    keep = 1 - np.broadcast_to(np.asarray(leak, dtype=float), (cases, CHOP_PHASES))
    columns = np.arange(cases)
    state = np.full(cases, float(start))
    memory = [float(share) for share in memory]
    earlier = [np.zeros(cases) for _ in memory]
    share_of_tail, decay = (float(value) for value in tail)
    further = np.zeros(cases)
    remembers = any(memory) or share_of_tail != 0
    step = np.empty(cases)
    bit = np.full(cases, bool(first_feedback))
    decision = np.empty(cases, dtype=bool)
    same = np.empty(cases, dtype=bool)
    run = np.zeros(cases, dtype=np.int64)
    longest = np.zeros(cases, dtype=np.int64)
    chunks = []
    for low, difference, phase in blocks:
        bits = np.empty(low.shape, dtype=np.int8)
        phase = np.broadcast_to(phase, low.shape)
        for frame in range(low.shape[0]):
            bits[frame] = bit
            state *= keep[columns, phase[frame]]
            np.copyto(step, low[frame])
            np.add(step, difference[frame], out=step, where=bit)
            state += step
            if remembers:
                for share, before in zip(memory, earlier):
                    state += share * before
                state += share_of_tail * further
                earlier.insert(0, step)
                step = earlier.pop()
                further *= decay
                further += step
            np.greater(state, threshold, out=decision)
            np.equal(decision, bit, out=same)
            run *= same
            run += 1
            np.maximum(longest, run, out=longest)
            bit, decision = decision, bit
        chunks.append(bits)
    # the first decision has nothing before it to repeat
    return np.concatenate(chunks), longest


def frame_blocks(capacitance, phase, parameters, static, block=BLOCK):
    """(low, difference, phase) blocks of one capacitance record (frames,), its chop phases and
    its static part."""
    capacitance = np.asarray(capacitance, dtype=float)[:, None]
    static = np.asarray(static, dtype=float)[:, None]
    phase = np.asarray(phase)[:, None]
    for begin in range(0, capacitance.shape[0], block):
        span = slice(begin, begin + block)
        yield branch_steps(parameters, capacitance[span], phase[span], static[span]) + (phase[span],)


def run(parameters, baseline, code, delta, frames, chopped=True, noise=None, seed=1, start=0.0,
        first_feedback=0, dither=True):
    """Decisions b_0 .. b_{frames-1} of the loop.

    noise None (or False) leaves every noise term out, and True draws them from a generator seeded
    with `seed`. start is OP - ON at the first strobe, and first_feedback is b_0. A run of
    OVERLOAD_RUN equal decisions, which would restart the integrator reset, fails the call."""
    frames = positive_count(frames, "frame count")
    if noise not in (None, False, True):
        raise ModelError(f"noise must be None, False or True: {noise!r}")
    if first_feedback not in (0, 1):
        raise ModelError(f"first feedback is not a bit: {first_feedback!r}")
    start = number(start, "start")
    p = parameters

    static = input_capacitance(p, baseline, code, delta, frames)
    capacitance = static
    if dither:
        capacitance = capacitance + dither_charge(p, frames)
    if noise:
        capacitance = capacitance + frame_noise(p, frames, chopped, seed)
    bits, _ = step_cases(frame_blocks(capacitance, chop_phases(frames, chopped), p, static), 1,
                         p.leak, p.comparator_offset, start, first_feedback, p.memory, (p.tail, p.tail_decay))
    return bits[:, 0].astype(int)


def density(parameters, baseline, code, delta, decisions=48, chopped=True, start=0.0):
    """Mean of b_1 .. b_decisions, noiseless, from reset, which leaves OP - ON at `start`."""
    decisions = positive_count(decisions, "decision count")
    bits = run(parameters, baseline, code, delta, decisions + 1, chopped=chopped, start=start)
    return float(bits[1:].mean())
