"""Figures of the converter taken from the frame model."""

import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import frame_loop  # noqa: E402
import measure  # noqa: E402
from frame_loop import ModelError  # noqa: E402

RECORD = 2 ** 19
SETTLING = 4096
BIN_WIDTH = frame_loop.FRAME_RATE / RECORD
BAND = 10.0
BAND_BIN = math.floor(BAND / BIN_WIDTH)
TONE_BIN = 23
DC_BINS = 3
SIGNAL_HALF_WIDTH = 2
SPAN = measure.FULL_SCALE
MIDDLE = SPAN / 2
FLICKER_BAND = (0.5, 2.0)


def _samples(bits, least):
    samples = np.asarray(bits, dtype=float)
    if samples.ndim != 1:
        raise ModelError(f"expected one record, got shape {samples.shape}")
    if len(samples) < least:
        raise ModelError(f"record of {len(samples)} samples, at least {least} needed")
    if not np.all(np.isfinite(samples)):
        raise ModelError("record is not finite")
    return samples


def hann(count):
    """Periodic Hann window, so that a tone on a bin spreads over exactly three bins."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)


def spectrum_sndr(bits, tone_bin, band_bin):
    """SNDR in dB of a tone on bin tone_bin in bins 0 .. band_bin.

    The noise and distortion are read in bins 3 .. band_bin less the tone's five, and the bins
    that dc and the tone take are filled at the mean density of the others."""
    return spectra_sndr(_samples(bits, 2 * int(band_bin) + 2)[:, None], [tone_bin], band_bin)[0]


def spectra_sndr(records, tone_bins, band_bin, group=16):
    """spectrum_sndr of each column of records (samples, cases), with its own tone."""
    band_bin = int(band_bin)
    records = np.asarray(records)
    if records.ndim != 2 or records.shape[1] != len(tone_bins):
        raise ModelError(f"expected one record a tone, got shape {records.shape} for {len(tone_bins)} tones")
    if records.shape[0] < 2 * band_bin + 2:
        raise ModelError(f"record of {records.shape[0]} samples, at least {2 * band_bin + 2} needed")
    tones = [int(tone) for tone in tone_bins]
    for tone in tones:
        if tone - SIGNAL_HALF_WIDTH < DC_BINS or tone + SIGNAL_HALF_WIDTH > band_bin:
            raise ModelError(f"tone bin {tone} and its skirt must lie in bins {DC_BINS} .. {band_bin}")
    window = hann(records.shape[0])[:, None]
    result = []
    for begin in range(0, len(tones), group):
        chunk = records[:, begin:begin + group].astype(float)
        if not np.all(np.isfinite(chunk)):
            raise ModelError("record is not finite")
        power = np.abs(np.fft.rfft(chunk * window, axis=0)[:band_bin + 1]) ** 2
        for column, tone in enumerate(tones[begin:begin + group]):
            counted = np.ones(band_bin + 1, dtype=bool)
            counted[:DC_BINS] = False
            counted[tone - SIGNAL_HALF_WIDTH:tone + SIGNAL_HALF_WIDTH + 1] = False
            signal = power[tone - SIGNAL_HALF_WIDTH:tone + SIGNAL_HALF_WIDTH + 1, column].sum()
            noise = power[counted, column].mean() * (band_bin + 1)
            # rounding alone leaves a pure tone about 300 dB over its noise
            if signal <= 0 or noise <= signal * 1e-18:
                raise ModelError(f"no {'signal' if signal <= 0 else 'noise'} in the band")
            result.append(10 * math.log10(signal / noise))
    return np.array(result)


def output_psd(bits, c_feedback, rate=frame_loop.FRAME_RATE):
    """(frequency, one-sided density in F^2/Hz) of b_n c_feedback, through a Hann window."""
    samples = _samples(bits, 4) * frame_loop.number(c_feedback, "feedback capacitance")
    window = hann(len(samples))
    density = 2 * np.abs(np.fft.rfft(samples * window)) ** 2 / (rate * np.sum(window ** 2))
    density[0] /= 2
    if len(samples) % 2 == 0:
        density[-1] /= 2
    return np.fft.rfftfreq(len(samples), 1 / rate), density


def sine_delta(frames=SETTLING + RECORD, tone_bin=TONE_BIN):
    """dC_n of a sine across the whole span, coherent with the record."""
    phase = 2 * np.pi * tone_bin * np.arange(frames) / RECORD
    return MIDDLE + MIDDLE * np.sin(phase)


@dataclasses.dataclass(frozen=True)
class Case:
    """One loop of a sweep: tone 0 holds dC at mid-span, seed None leaves the noise out."""
    baseline: float
    tone: int = TONE_BIN
    seed: int = None
    chopped: bool = True
    dither: bool = True


def with_baseline(parameters, change):
    """The parameters of a sensor whose baseline is `change` larger: the sense node carries it, and
    the trim code that cancels it moves as many plates again."""
    return dataclasses.replace(parameters, c_sense=parameters.c_sense + change,
                               c_plates=parameters.c_plates + 2 * change)


def simulate(parameters, cases, frames=SETTLING + RECORD, nominal=None, block=frame_loop.BLOCK):
    """Bits (frames, cases) and longest runs of the cases side by side, each with its own searched
    code and, when `nominal` names the sensor of the measured C_SNS, its own C_SNS."""
    cases = list(cases)
    if not cases:
        raise ModelError("no cases")
    p = parameters
    each = [p if nominal is None else with_baseline(p, case.baseline - nominal) for case in cases]
    fixed = np.array([frame_loop.input_capacitance(q, case.baseline, searched_code(q, case.baseline), 0.0, 1)[0]
                      for q, case in zip(each, cases)])
    # the leak measured at the nominal sensor stands for every baseline
    leak = np.array([q.leak for q in each])

    # records are laid out (frames, one a tone or seed), so a block gathers rows
    tones = sorted({case.tone for case in cases})
    seeds = sorted({case.seed for case in cases if case.seed is not None})
    tone_index = np.array([tones.index(case.tone) for case in cases])
    sines = np.column_stack([sine_delta(frames, tone) if tone else np.full(frames, MIDDLE) for tone in tones])
    records = [frame_loop.noise_record(frames, seed) for seed in seeds] or [(np.zeros(frames),) * 2]
    whites = np.column_stack([white for white, _ in records])
    flickers = np.column_stack([flicker for _, flicker in records])
    seed_index = np.array([seeds.index(case.seed) if case.seed is not None else 0 for case in cases])
    scales = np.array([frame_loop.noise_scales(q) if case.seed is not None else (0.0, 0.0)
                       for q, case in zip(each, cases)])
    dither = frame_loop.dither_charge(p, frames)[:, None] * np.array([case.dither for case in cases])
    chopped = np.array([case.chopped for case in cases], dtype=int)

    def blocks():
        for begin in range(0, frames, block):
            span = slice(begin, min(begin + block, frames))
            phase = (np.arange(span.start, span.stop) % frame_loop.CHOP_PHASES)[:, None] * chopped
            static = np.take(sines[span], tone_index, axis=1) + fixed
            capacitance = static + dither[span]
            capacitance += np.take(whites[span], seed_index, axis=1) * scales[:, 0]
            capacitance += (1 - 2 * phase) * np.take(flickers[span], seed_index, axis=1) * scales[:, 1]
            yield frame_loop.branch_steps(p, capacitance, phase, static) + (phase,)

    return frame_loop.step_cases(blocks(), len(cases), leak, p.comparator_offset, memory=p.memory,
                                 tail=(p.tail, p.tail_decay))


def sndr_db(parameters, baseline, code, seed, noise=True):
    """SNDR of the full-span sine, chopped, after the settling frames."""
    bits = frame_loop.run(parameters, baseline, code, sine_delta(), SETTLING + RECORD,
                          chopped=True, noise=noise, seed=seed)
    return spectrum_sndr(bits[SETTLING:], TONE_BIN, BAND_BIN)


@dataclasses.dataclass(frozen=True)
class Sweep:
    cases: tuple
    sndr: np.ndarray
    longest: np.ndarray

    @property
    def worst(self):
        return self.cases[int(np.argmin(self.sndr))]


def sweep(parameters, baselines, steps, tones, seeds, dither=True, nominal=None, group=384):
    """SNDR of each case: every baseline moved in `steps` sub-unit steps over one trim unit, so its
    residual after the searched code covers a whole step, at every tone and seed (None: noiseless)."""
    unit = min(parameters.trim_weights)
    cases = tuple(Case(baseline + step * unit / steps, tone, seed, True, dither)
                  for baseline in baselines for step in range(steps) for tone in tones for seed in seeds)
    sndr, longest = [], []
    # a group's bits take a byte a frame and case, about 200 MB
    for begin in range(0, len(cases), group):
        bits, runs = simulate(parameters, cases[begin:begin + group], nominal=nominal)
        sndr.append(spectra_sndr(bits[SETTLING:], [case.tone for case in cases[begin:begin + group]], BAND_BIN))
        longest.append(runs)
    return Sweep(cases, np.concatenate(sndr), np.concatenate(longest))


def static_offset(parameters):
    """Input-referred offset of the loop (F): an injection that raises x adds input capacitance."""
    return sum(parameters.injection) / len(parameters.injection) / parameters.scale


def baseline_residual(parameters, baseline, code):
    baseline = frame_loop.number(baseline, "baseline")
    left = baseline - parameters.c_reference - parameters.trim_capacitance(code)
    return left + static_offset(parameters)


def searched_code(parameters, baseline):
    """Trim code that the search finds, which puts the zero with its offset on the nearest code."""
    target = frame_loop.number(baseline, "baseline") - parameters.c_reference + static_offset(parameters)
    try:
        code, _ = measure.nearest_code(target, parameters.trim_weights)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    return code


def worst_residual_pct(parameters, baselines, searched=True):
    """Largest residual baseline after trim as a share of the span (%), code 0 when not searched."""
    baselines = list(baselines)
    if not baselines:
        raise ModelError("no baselines")
    worst = 0.0
    for baseline in baselines:
        code = searched_code(parameters, baseline) if searched else 0
        worst = max(worst, abs(baseline_residual(parameters, baseline, code)))
    return 100 * worst / SPAN


def chop_gain_db(parameters, baseline, seeds, nominal=None):
    """Input-referred noise near 1 Hz, unchopped over chopped (dB), for each seed, at mid-span."""
    seeds = list(seeds)
    low, high = FLICKER_BAND
    cases = [Case(baseline, 0, seed, chopped) for seed in seeds for chopped in (False, True)]
    bits, _ = simulate(parameters, cases, nominal=nominal)
    gains = []
    for index in range(len(seeds)):
        spot = []
        for column in (2 * index, 2 * index + 1):
            frequency, density = output_psd(bits[SETTLING:, column], parameters.c_feedback)
            spot.append(density[(frequency >= low) & (frequency <= high)].mean())
        gains.append(10 * math.log10(spot[0] / spot[1]))
    return np.array(gains)
