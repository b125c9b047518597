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

POSITIVE = ("vref", "temperature", "c_reference", "c_offset", "c_feedback", "c_sense", "c_integrator")
NOT_NEGATIVE = ("c_anchor", "sense_noise", "flicker_1hz")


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
    comparator_offset: float
    sense_noise: float
    flicker_1hz: float

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.name == "trim_weights":
                value = numbers(value, TRIM_BITS, field.name)
            elif field.name == "injection":
                value = numbers(value, CHOP_PHASES, field.name)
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
        if not 0 < self.share <= 1:
            raise ModelError(f"share must lie in (0, 1]: {self.share!r}")
        if not 0 <= self.settle < 1:
            raise ModelError(f"settle must lie in [0, 1): {self.settle!r}")
        if self.ota_gain <= 1:
            raise ModelError(f"ota_gain must exceed 1: {self.ota_gain!r}")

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
    def leak(self):
        """lambda, the share of OP - ON lost each frame.

        Each half frame the tie dumps the sense node's copy of the virtual-ground error."""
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


def frame_noise(parameters, frames, chopped, rng):
    """nu_n, the input-referred noise of each frame (F)."""
    p = parameters
    tie_weight, opening_weight = noise_budget.sample_weights(p.c_sense, p.c_anchor, p.c_integrator)
    white = rng.standard_normal((4, frames))
    flicker = flicker_noise(frames, p.flicker_1hz, rng)
    sign = 1 - 2 * chop_phases(frames, chopped)

    # the two openings see +d and -d on opposite summing nodes, so they add
    opening = p.sense_noise * (white[0] - white[1]) + 2 * sign * flicker
    tie = math.sqrt(BOLTZMANN * p.temperature / p.c_sense) * (white[2] - white[3])
    return p.c_sense / p.vref * (opening_weight * opening + tie_weight * tie)


def run(parameters, baseline, code, delta, frames, chopped=True, noise=None, seed=1, start=0.0,
        first_feedback=0):
    """Decisions b_0 .. b_{frames-1} of the loop.

    noise None (or False) leaves every noise term out, and True draws them from a generator seeded
    with `seed`. start is OP - ON at the first strobe, and first_feedback is b_0."""
    frames = positive_count(frames, "frame count")
    if noise not in (None, False, True):
        raise ModelError(f"noise must be None, False or True: {noise!r}")
    if first_feedback not in (0, 1):
        raise ModelError(f"first feedback is not a bit: {first_feedback!r}")
    start = number(start, "start")
    p = parameters
    k = p.scale

    # everything but the feedback, ahead of the loop
    capacitance = input_capacitance(p, baseline, code, delta, frames)
    if noise:
        capacitance = capacitance + frame_noise(p, frames, chopped, np.random.default_rng(seed))
    drive = k * capacitance + np.asarray(p.injection)[chop_phases(frames, chopped)]

    keep = 1 - p.leak
    step = k * p.c_feedback
    threshold = p.comparator_offset
    bits = [0] * frames
    x, bit = start, first_feedback
    for n, push in enumerate(drive.tolist()):
        bits[n] = bit
        x = keep * x + push - step * bit
        bit = 1 if x > threshold else 0
    return np.array(bits, dtype=int)


def density(parameters, baseline, code, delta, decisions=48, chopped=True, start=0.0):
    """Mean of b_1 .. b_decisions, noiseless, from reset, which leaves OP - ON at `start`."""
    decisions = positive_count(decisions, "decision count")
    bits = run(parameters, baseline, code, delta, decisions + 1, chopped=chopped, start=start)
    return float(bits[1:].mean())
