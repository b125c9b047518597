import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import frame_loop  # noqa: E402
import model_figures  # noqa: E402
import noise_budget  # noqa: E402

UNIT = 9.8e-15
CODE = 51
RATE = frame_loop.FRAME_RATE
OSR = RATE / 2 / model_figures.BAND


def typical(**changes):
    mapping = json.loads((ROOT / "tests" / "cases" / "model_typical.json").read_text())
    return frame_loop.Parameters.from_mapping({**mapping, **changes})


def ideal(**changes):
    # a microvolt threshold settles the exact ties of a noiseless loop the same way every time
    quiet = {"ota_gain": 1e15, "injection": [0, 0], "leak": [0, 0], "comparator_offset": 1e-6,
             "sense_noise": 0.0, "flicker_1hz": 0.0}
    return typical(**{**quiet, **changes})


def nulled(parameters, code=CODE):
    return parameters.c_reference + parameters.trim_capacitance(code)


def counted_bins():
    return model_figures.BAND_BIN - model_figures.DC_BINS + 1 - (2 * model_figures.SIGNAL_HALF_WIDTH + 1)


def in_band(density):
    return density[model_figures.DC_BINS:model_figures.BAND_BIN + 1].mean()


# spectrum

def test_record_constants():
    assert model_figures.BAND_BIN == 87
    assert OSR == 3000
    assert 3 * model_figures.TONE_BIN < model_figures.BAND_BIN
    assert model_figures.TONE_BIN * model_figures.BIN_WIDTH == pytest.approx(2.63, abs=0.01)


def test_sndr_of_a_sine_in_white_noise():
    count, tone, band = 2 ** 16, 101, 2000
    amplitude, known_db = 0.5, 60.0
    # white noise whose share in bins 0 .. band sits known_db under the sine
    sigma = math.sqrt(amplitude ** 2 / 2 / 10 ** (known_db / 10) * count / (2 * band))
    rng = np.random.default_rng(11)
    samples = amplitude * np.sin(2 * np.pi * tone * np.arange(count) / count + 0.3) \
        + sigma * rng.standard_normal(count)
    assert model_figures.spectrum_sndr(samples, tone, band) == pytest.approx(known_db, abs=0.5)
    assert model_figures.spectrum_sndr(samples + 0.4, tone, band) == pytest.approx(known_db, abs=0.5)


def test_psd_reads_back_a_white_level():
    rng = np.random.default_rng(12)
    frequency, density = model_figures.output_psd(2.0 * rng.standard_normal(2 ** 16), 1e-12)
    assert frequency[1] == pytest.approx(RATE / 2 ** 16)
    assert frequency[-1] == pytest.approx(RATE / 2)
    assert density[1:-1].mean() == pytest.approx((2.0 * 1e-12) ** 2 / (RATE / 2), rel=0.02)


@pytest.mark.parametrize("samples, tone, band", [
    (np.full(4096, np.nan), 23, 87),
    (np.zeros((2, 4096)), 23, 87),
    (np.ones(100), 23, 87),
    (np.ones(4096), 2, 87),
    (np.ones(4096), 86, 87),
    (np.sin(2 * np.pi * 23 * np.arange(4096) / 4096), 23, 87),
])
def test_garbled_spectrum_fails(samples, tone, band):
    with pytest.raises(frame_loop.ModelError):
        model_figures.spectrum_sndr(samples, tone, band)


def test_garbled_psd_fails():
    with pytest.raises(frame_loop.ModelError):
        model_figures.output_psd([0, 1, float("inf"), 1], 1e-12)
    with pytest.raises(frame_loop.ModelError):
        model_figures.output_psd(np.ones(64), "wide")


# loop figures

def test_ideal_loop_against_the_textbook_figure():
    parameters = ideal()
    amplitude = model_figures.MIDDLE / parameters.c_feedback
    textbook = 10 * math.log10((amplitude ** 2 / 2) / ((1 / 12) * (math.pi ** 2 / 3) / OSR ** 3))
    measured = model_figures.sndr_db(parameters, nulled(parameters), CODE, seed=1, noise=None)
    # a first-order loop is tonal, and undithered sines of 0.1 to 0.2 pF read from 3.2 dB under
    # to 3.8 dB over the white-noise figure (3.2 dB under at this one), so 4 dB is allowed
    assert measured == pytest.approx(textbook, abs=4.0)


def test_doubled_leak_raises_the_in_band_noise():
    # leaks of 0.02 and 0.04, far above the 0.001 of the band edge
    low, high = ideal(leak=[0.02, 0.02]), ideal(leak=[0.04, 0.04])
    frames = model_figures.SETTLING + model_figures.RECORD

    # a differenced dither reaches the comparator white, which turns the leak's locked densities into noise
    noise = [0.0, 0.0]
    for seed in (13, 14, 15):
        rng = np.random.default_rng(seed)
        delta = 0.1234e-12 + 0.5 * low.c_feedback * np.diff(rng.standard_normal(frames + 1))
        for index, parameters in enumerate((low, high)):
            bits = frame_loop.run(parameters, nulled(parameters), CODE, delta, frames)
            _, density = model_figures.output_psd(bits[model_figures.SETTLING:], parameters.c_feedback)
            noise[index] += in_band(density)

    bins = np.arange(model_figures.DC_BINS, model_figures.BAND_BIN + 1) / model_figures.RECORD
    shaped = [np.mean(leak ** 2 + 4 * (1 - leak) * np.sin(np.pi * bins) ** 2) for leak in (low.leak[0], high.leak[0])]
    expected = 10 * math.log10(shaped[1] / shaped[0])
    assert expected == pytest.approx(6.0, abs=0.1)
    # the loop reads about 0.6 dB under the linear figure, and three seeds of 85 bins scatter by 0.4 dB
    assert 10 * math.log10(noise[1] / noise[0]) == pytest.approx(expected, abs=1.5)


def test_doubled_sense_noise_costs_six_db():
    # twenty times the typical sense noise stands 25 dB over the quantisation and the tie samples
    once, twice = typical(sense_noise=432e-6, flicker_1hz=0.0), typical(sense_noise=864e-6, flicker_1hz=0.0)
    baseline = 5e-12
    code = model_figures.searched_code(once, baseline)
    first = model_figures.sndr_db(once, baseline, code, seed=2)
    second = model_figures.sndr_db(twice, baseline, code, seed=2)
    assert first - second == pytest.approx(20 * math.log10(2), abs=0.3)

    tie, opening = noise_budget.sample_weights(13e-12, 34e-12, 25e-12)
    variance = 2 * (13e-12 / 1.5) ** 2 * (opening ** 2 * 432e-6 ** 2 + tie ** 2 * 1.380649e-23 * 300.15 / 13e-12)
    signal = model_figures.MIDDLE ** 2 / 2
    expected = 10 * math.log10(signal / (variance * 2 * counted_bins() / model_figures.RECORD))
    # 80 bins of noise scatter by about 0.7 dB
    assert first == pytest.approx(expected, abs=1.5)


def test_chopping_leaves_white_noise_alone():
    parameters = typical(flicker_1hz=0.0)
    assert model_figures.chop_gain_db(parameters, 5e-12, (3, 4)).mean() == pytest.approx(0.0, abs=1.0)


def test_chopping_removes_the_flicker_at_one_hertz():
    parameters = typical(flicker_1hz=5.93e-6)
    tie, opening = noise_budget.sample_weights(13e-12, 34e-12, 25e-12)
    gain = 13e-12 / 1.5
    white = 2 * gain ** 2 * (opening ** 2 * 21.6e-6 ** 2 + tie ** 2 * 1.380649e-23 * 300.15 / 13e-12) / (RATE / 2)
    frequency = np.fft.rfftfreq(model_figures.RECORD, 1 / RATE)
    band = frequency[(frequency >= 0.5) & (frequency <= 2.0)]
    flicker = np.mean((2 * opening * gain * 5.93e-6) ** 2 / band)
    expected = 10 * math.log10((white + flicker) / white)
    assert expected == pytest.approx(34.2, abs=0.1)
    # 13 bins a run scatter by about 2 dB, so three seeds are averaged
    measured = model_figures.chop_gain_db(parameters, 5e-12, (1, 2, 3)).mean()
    assert measured == pytest.approx(expected, abs=2.5)


# baseline after trim

def test_half_a_unit_left_between_two_codes():
    parameters = ideal()
    baseline = parameters.c_reference + 51.5 * UNIT
    code = model_figures.searched_code(parameters, baseline)
    assert code in (51, 52)
    assert abs(model_figures.baseline_residual(parameters, baseline, code)) == pytest.approx(0.5 * UNIT)
    assert model_figures.worst_residual_pct(parameters, [baseline]) == pytest.approx(50 * UNIT / 0.3e-12)


def test_offset_moves_the_residual_and_the_code():
    parameters = ideal()
    raised = ideal(injection=[0.3 * UNIT * parameters.scale, 0.1 * UNIT * parameters.scale])
    assert model_figures.static_offset(raised) == pytest.approx(0.2 * UNIT)
    baseline = parameters.c_reference + 51.4 * UNIT
    assert model_figures.baseline_residual(parameters, baseline, 51) == pytest.approx(0.4 * UNIT)
    assert model_figures.baseline_residual(raised, baseline, 51) == pytest.approx(0.6 * UNIT)
    assert model_figures.searched_code(parameters, baseline) == 51
    assert model_figures.searched_code(raised, baseline) == 52
    assert model_figures.baseline_residual(raised, baseline, 52) == pytest.approx(-0.4 * UNIT)

    lowered = ideal(injection=[-0.3 * UNIT * parameters.scale, -0.1 * UNIT * parameters.scale])
    assert model_figures.baseline_residual(lowered, baseline, 51) == pytest.approx(0.2 * UNIT)


def test_worst_residual_in_both_orders():
    parameters = ideal()
    small = parameters.c_reference + 51.1 * UNIT
    large = parameters.c_reference + 20.4 * UNIT
    expected = 100 * 0.4 * UNIT / 0.3e-12
    assert model_figures.worst_residual_pct(parameters, [small, large]) == pytest.approx(expected)
    assert model_figures.worst_residual_pct(parameters, [large, small]) == pytest.approx(expected)
    untrimmed = 100 * 51.1 * UNIT / 0.3e-12
    assert model_figures.worst_residual_pct(parameters, [small, large], searched=False) == pytest.approx(untrimmed)
    assert model_figures.worst_residual_pct(parameters, [large, small], searched=False) == pytest.approx(untrimmed)


def test_garbled_baselines_fail():
    parameters = ideal()
    with pytest.raises(frame_loop.ModelError):
        model_figures.worst_residual_pct(parameters, [])
    with pytest.raises(frame_loop.ModelError):
        model_figures.worst_residual_pct(parameters, [5e-12, "five"])
    with pytest.raises(frame_loop.ModelError):
        model_figures.baseline_residual(parameters, 5e-12, 200)


# the sweep behind the row

def test_filled_bins_count_the_whole_band():
    count, tone, band = 2 ** 16, 101, 2000
    rng = np.random.default_rng(21)
    samples = 0.5 * np.sin(2 * np.pi * tone * np.arange(count) / count) + 1e-3 * rng.standard_normal(count)
    window = model_figures.hann(count)
    power = np.abs(np.fft.rfft(samples * window)) ** 2
    # white noise of variance s^2 puts s^2 sum(w^2) into each bin
    expected = 10 * math.log10(power[tone - 2:tone + 3].sum() / (1e-6 * np.sum(window ** 2) * (band + 1)))
    assert model_figures.spectrum_sndr(samples, tone, band) == pytest.approx(expected, abs=0.3)
    records = np.column_stack([samples, 2 * samples])
    assert model_figures.spectra_sndr(records, [tone, tone], band) == pytest.approx([expected] * 2, abs=0.3)


def test_worst_case_in_both_orders():
    cases = (model_figures.Case(4.5e-12, 13, 1), model_figures.Case(5.5e-12, 23, 2))
    for values in ([86.0, 84.0], [84.0, 86.0]):
        result = model_figures.Sweep(cases, np.array(values), np.array([3, 4]))
        assert result.worst == cases[int(np.argmin(values))]


def test_residuals_cover_a_whole_trim_step():
    parameters = ideal()
    unit = min(parameters.trim_weights)
    residuals = []
    for step in range(8):
        baseline = 5e-12 + step * unit / 8
        code = model_figures.searched_code(parameters, baseline)
        residuals.append(model_figures.baseline_residual(parameters, baseline, code))
    assert max(residuals) - min(residuals) == pytest.approx(7 / 8 * unit, rel=1e-6)
    assert max(abs(value) for value in residuals) <= unit / 2 + 1e-21


def test_sweep_finds_the_tone_of_a_locked_loop():
    # without noise or dither a first-order loop locks onto the tones of its residual
    parameters = typical(sense_noise=0.0, flicker_1hz=0.0, temperature=1e-6)
    dithered = typical(sense_noise=0.0, flicker_1hz=0.0, temperature=1e-6,
                       dither_weights=(200e-15 / 7, 400e-15 / 7, 800e-15 / 7))
    plain = model_figures.sweep(parameters, (5e-12,), 4, (13,), (None,), dither=False)
    shaped = model_figures.sweep(dithered, (5e-12,), 4, (13,), (None,))
    assert len(plain.cases) == 4
    assert plain.longest.max() < frame_loop.OVERLOAD_RUN
    assert shaped.sndr.min() > plain.sndr.min() + 3


def test_garbled_sweep_fails():
    with pytest.raises(frame_loop.ModelError):
        model_figures.simulate(ideal(), [])
    with pytest.raises(frame_loop.ModelError):
        model_figures.spectra_sndr(np.ones((4096, 2)), [23], 87)
