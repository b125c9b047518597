import dataclasses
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


def typical_mapping():
    return json.loads((ROOT / "tests" / "cases" / "model_typical.json").read_text())


def typical(**changes):
    return frame_loop.Parameters.from_mapping({**typical_mapping(), **changes})


def ideal():
    # a microvolt threshold settles the exact ties of a noiseless loop the same way every time
    return typical(ota_gain=1e15, injection=[0, 0], comparator_offset=1e-6, sense_noise=0.0,
                   flicker_1hz=0.0)


def nulled(parameters, code=CODE):
    return parameters.c_reference + parameters.trim_capacitance(code)


def asking_for(parameters, share, baseline, code):
    """dC that puts the loop's mean at `share` of the feedback, residual baseline included."""
    residual = model_figures.baseline_residual(parameters, baseline, code)
    return share * parameters.c_feedback - parameters.c_offset - residual


# parameters

def test_typical_mapping_gives_the_derived_figures():
    parameters = typical()
    assert parameters.scale == pytest.approx(2 * 1.5 * 0.89 * 0.988 / 25e-12, rel=1e-12)
    assert parameters.leak == pytest.approx(13 / (14000 * 25), rel=1e-12)
    assert parameters.trim_capacitance(0) == 0
    assert parameters.trim_capacitance(0b1010011) == pytest.approx(UNIT * (1 + 2 + 16 + 64))
    assert parameters.trim_capacitance(127) == pytest.approx(127 * UNIT)


def test_halving_the_gain_doubles_the_leak():
    assert typical(ota_gain=7000).leak == pytest.approx(2 * typical().leak, rel=1e-12)


def without(key):
    mapping = typical_mapping()
    del mapping[key]
    return mapping


@pytest.mark.parametrize("mapping, key", [
    (without("vref"), "vref"),
    ({**typical_mapping(), "c_parasitic": 1e-15}, "c_parasitic"),
    ({**typical_mapping(), "c_sense": "13 pF"}, "c_sense"),
    ({**typical_mapping(), "ota_gain": float("nan")}, "ota_gain"),
    ({**typical_mapping(), "c_integrator": -25e-12}, "c_integrator"),
    ({**typical_mapping(), "trim_weights": [UNIT * (1 << bit) for bit in range(6)]}, "trim_weights"),
    ({**typical_mapping(), "injection": [1e-4]}, "injection"),
    ({**typical_mapping(), "trim_weights": [UNIT] * 6 + [0.0]}, "trim_weights"),
    ({**typical_mapping(), "share": 1.2}, "share"),
    ({**typical_mapping(), "settle": 1.0}, "settle"),
    ({**typical_mapping(), "ota_gain": 1.0}, "ota_gain"),
    ({**typical_mapping(), "sense_noise": -1e-6}, "sense_noise"),
])
def test_bad_mapping_fails_naming_the_key(mapping, key):
    with pytest.raises(frame_loop.ModelError, match=key):
        frame_loop.Parameters.from_mapping(mapping)


def test_direct_construction_is_checked_too():
    with pytest.raises(frame_loop.ModelError, match="c_feedback"):
        frame_loop.Parameters(**{**typical_mapping(), "c_feedback": 0.0})


def test_anchor_and_offsets_may_be_zero_or_negative():
    parameters = typical(c_anchor=0.0, comparator_offset=-2e-3, injection=[-1e-4, -3e-4])
    assert parameters.comparator_offset == -2e-3
    assert parameters.injection == (-1e-4, -3e-4)


# decisions

def test_density_reads_exactly_half_where_the_input_asks_for_half():
    parameters = ideal()
    baseline = nulled(parameters)
    assert frame_loop.density(parameters, baseline, CODE, 0.15e-12) == 0.5


def test_density_of_the_typical_loop():
    parameters = typical()
    baseline = 5e-12
    code = model_figures.searched_code(parameters, baseline)
    half = asking_for(parameters, 0.5, baseline, code)
    three_quarters = asking_for(parameters, 0.75, baseline, code)
    assert frame_loop.density(parameters, baseline, code, half) == 0.5
    assert abs(frame_loop.density(parameters, baseline, code, three_quarters) - 0.75) <= 1 / 48


def test_density_skips_the_first_frame_after_reset():
    parameters = ideal()
    bits = frame_loop.run(parameters, nulled(parameters), CODE, 0.375e-12, 9)
    assert bits.tolist() == [0, 1, 1, 1, 0, 1, 1, 1, 0]
    assert frame_loop.density(parameters, nulled(parameters), CODE, 0.375e-12, decisions=8) == 0.75


def test_injection_acts_as_input_capacitance():
    parameters = ideal()
    offset = 0.225e-12
    raised = dataclasses.replace(parameters, injection=(offset * parameters.scale,) * 2)
    baseline = nulled(parameters)
    assert frame_loop.density(parameters, baseline, CODE, 0.15e-12 - offset) == 0.25
    assert frame_loop.density(raised, baseline, CODE, 0.15e-12 - offset) == 0.5


def test_swapped_feedback_runs_away():
    # deliberate test bug: a copy of valid parameters gets a negative feedback capacitance,
    # forced past the checks, so that the feedback adds to the input instead of cancelling it
    parameters = ideal()
    swapped = dataclasses.replace(parameters)
    object.__setattr__(swapped, "c_feedback", -parameters.c_feedback)
    baseline = nulled(parameters)

    assert frame_loop.density(parameters, baseline, CODE, 0.15e-12) == 0.5
    assert frame_loop.density(swapped, baseline, CODE, 0.15e-12) == 1.0
    assert frame_loop.density(swapped, baseline, CODE, -0.6e-12) == 0.0
    bits = frame_loop.run(swapped, baseline, CODE, 0.15e-12, 4096, noise=True)
    assert bits[1:].min() == 1


def test_comparator_offset_holds_the_first_decision_low():
    parameters = typical(comparator_offset=0.5)
    bits = frame_loop.run(parameters, nulled(parameters), CODE, 0.15e-12, 6)
    # 0.45 pF a frame lifts OP - ON by 47 mV, so ten frames pass before it reaches 0.5 V
    assert bits.tolist() == [0] * 6


# noise

def test_a_fixed_seed_repeats_and_another_seed_differs():
    parameters = typical()
    baseline = 5e-12
    code = model_figures.searched_code(parameters, baseline)
    first = frame_loop.run(parameters, baseline, code, 0.15e-12, 4096, noise=True, seed=7)
    again = frame_loop.run(parameters, baseline, code, 0.15e-12, 4096, noise=True, seed=7)
    other = frame_loop.run(parameters, baseline, code, 0.15e-12, 4096, noise=True, seed=8)
    quiet = frame_loop.run(parameters, baseline, code, 0.15e-12, 4096)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert np.array_equal(quiet, frame_loop.run(parameters, baseline, code, 0.15e-12, 4096, noise=False))
    assert not np.array_equal(first, quiet)


def test_frame_noise_has_the_variance_of_its_samples():
    parameters = typical(flicker_1hz=0.0)
    tie, opening = noise_budget.sample_weights(13e-12, 34e-12, 25e-12)
    expected = 2 * (13e-12 / 1.5) ** 2 * (opening ** 2 * 21.6e-6 ** 2
                                         + tie ** 2 * 1.380649e-23 * 300.15 / 13e-12)
    noise = frame_loop.frame_noise(parameters, 200000, True, np.random.default_rng(3))
    assert np.var(noise) == pytest.approx(expected, rel=0.02)


def test_flicker_follows_its_density_over_two_decades():
    samples = frame_loop.flicker_noise(2 ** 18, 593e-9, np.random.default_rng(4))
    frequency, density = model_figures.output_psd(samples, 1.0)
    for low in (100.0, 1000.0):
        decade = (frequency >= low) & (frequency < 10 * low)
        target = np.mean(593e-9 ** 2 / frequency[decade])
        assert abs(10 * math.log10(density[decade].mean() / target)) < 1.0
    assert abs(samples.mean()) < 1e-20


def test_chopping_moves_the_flicker_to_half_the_frame_rate():
    parameters = typical(sense_noise=0.0, temperature=1e-3)
    flicker = frame_loop.frame_noise(parameters, 2 ** 16, True, np.random.default_rng(5))
    still = frame_loop.frame_noise(parameters, 2 ** 16, False, np.random.default_rng(5))
    frequency, chopped = model_figures.output_psd(flicker, 1.0)
    _, unchopped = model_figures.output_psd(still, 1.0)
    low = (frequency > 3) & (frequency < 30)
    high = frequency > 29000
    assert unchopped[low].mean() > 100 * chopped[low].mean()
    assert chopped[high].mean() > 100 * unchopped[high].mean()


# garbled calls

@pytest.mark.parametrize("change", [
    {"delta": np.zeros(10)},
    {"delta": float("nan")},
    {"code": 128},
    {"code": 1.5},
    {"frames": 0},
    {"noise": "yes"},
    {"first_feedback": 2},
    {"start": "low"},
])
def test_garbled_run_fails(change):
    call = {"baseline": 5e-12, "code": CODE, "delta": 0.15e-12, "frames": 100, **change}
    with pytest.raises(frame_loop.ModelError):
        frame_loop.run(typical(), **call)


def test_flicker_record_too_short_fails():
    with pytest.raises(frame_loop.ModelError):
        frame_loop.flicker_noise(1, 593e-9, np.random.default_rng(1))
