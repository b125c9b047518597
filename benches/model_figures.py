"""Figures of the converter taken from the frame model."""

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
    """SNDR in dB of a tone on bin tone_bin, with the noise and distortion of bins 3 .. band_bin."""
    tone_bin, band_bin = int(tone_bin), int(band_bin)
    if tone_bin - SIGNAL_HALF_WIDTH < DC_BINS or tone_bin + SIGNAL_HALF_WIDTH > band_bin:
        raise ModelError(f"tone bin {tone_bin} and its skirt must lie in bins {DC_BINS} .. {band_bin}")
    samples = _samples(bits, 2 * band_bin + 2)
    power = np.abs(np.fft.rfft(samples * hann(len(samples)))) ** 2

    signal = power[tone_bin - SIGNAL_HALF_WIDTH:tone_bin + SIGNAL_HALF_WIDTH + 1].sum()
    noise = power[DC_BINS:band_bin + 1].sum() - signal
    if signal <= 0 or noise <= 0:
        raise ModelError(f"no {'signal' if signal <= 0 else 'noise'} in the band")
    return 10 * math.log10(signal / noise)


def output_psd(bits, c_feedback, rate=frame_loop.FRAME_RATE):
    """(frequency, one-sided density in F^2/Hz) of b_n c_feedback, through a Hann window."""
    samples = _samples(bits, 4) * frame_loop.number(c_feedback, "feedback capacitance")
    window = hann(len(samples))
    density = 2 * np.abs(np.fft.rfft(samples * window)) ** 2 / (rate * np.sum(window ** 2))
    density[0] /= 2
    if len(samples) % 2 == 0:
        density[-1] /= 2
    return np.fft.rfftfreq(len(samples), 1 / rate), density


def sine_delta(frames=SETTLING + RECORD):
    """dC_n of a sine across the whole span, coherent with the record."""
    phase = 2 * np.pi * TONE_BIN * np.arange(frames) / RECORD
    return MIDDLE + MIDDLE * np.sin(phase)


def sndr_db(parameters, baseline, code, seed, noise=True):
    """SNDR of the full-span sine, chopped, after the settling frames."""
    bits = frame_loop.run(parameters, baseline, code, sine_delta(), SETTLING + RECORD,
                          chopped=True, noise=noise, seed=seed)
    return spectrum_sndr(bits[SETTLING:], TONE_BIN, BAND_BIN)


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


def chop_gain_db(parameters, baseline, code, seed):
    """Input-referred noise near 1 Hz, unchopped over chopped (dB)."""
    low, high = FLICKER_BAND
    spot = []
    for chopped in (False, True):
        bits = frame_loop.run(parameters, baseline, code, MIDDLE, SETTLING + RECORD,
                              chopped=chopped, noise=True, seed=seed)
        frequency, density = output_psd(bits[SETTLING:], parameters.c_feedback)
        spot.append(density[(frequency >= low) & (frequency <= high)].mean())
    unchopped, chopped = spot
    return 10 * math.log10(unchopped / chopped)
