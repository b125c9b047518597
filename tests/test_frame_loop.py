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
    return typical(ota_gain=1e15, injection=[0, 0], leak=[0, 0], comparator_offset=1e-6, sense_noise=0.0,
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
    assert parameters.gain_leak == pytest.approx(13 / (14000 * 25), rel=1e-12)
    assert parameters.leak == (3.7e-5, 3.7e-5)
    assert parameters.trim_capacitance(0) == 0
    assert parameters.trim_capacitance(0b1010011) == pytest.approx(UNIT * (1 + 2 + 16 + 64))
    assert parameters.trim_capacitance(127) == pytest.approx(127 * UNIT)


def test_halving_the_gain_doubles_the_gain_leak():
    assert typical(ota_gain=7000).gain_leak == pytest.approx(2 * typical().gain_leak, rel=1e-12)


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
    ({**typical_mapping(), "leak": [1e-4]}, "leak"),
    ({**typical_mapping(), "leak": [1e-4, 0.5]}, "leak"),
    (without("memory"), "memory"),
    ({**typical_mapping(), "memory": [0.01]}, "memory"),
    ({**typical_mapping(), "memory": [0.01, 0.9]}, "memory"),
    ({**typical_mapping(), "tail_decay": 1.0}, "tail_decay"),
    ({**typical_mapping(), "tail": 0.5}, "tail"),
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
    noise = frame_loop.frame_noise(parameters, 200000, True, 3)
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
    flicker = frame_loop.frame_noise(parameters, 2 ** 16, True, 5)
    still = frame_loop.frame_noise(parameters, 2 ** 16, False, 5)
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


# dither

def lfsr_output(count):
    """Bits that the register shifts in, from the recurrence s[n] = s[n-23] ^ s[n-18] of x^23 + x^18 + 1."""
    bits = [frame_loop.LFSR_SEED >> (22 - index) & 1 for index in range(23)]
    while len(bits) < 23 + count:
        bits.append(bits[-23] ^ bits[-18])
    return bits[23:]


def test_dither_codes_follow_the_recurrence():
    shifted = lfsr_output(3 * 40)
    # after three shifts the register's three lowest bits are the three newest, newest lowest
    expected = [shifted[3 * frame + 2] | shifted[3 * frame + 1] << 1 | shifted[3 * frame] << 2 for frame in range(40)]
    assert frame_loop.dither_codes(40).tolist() == expected


def test_dither_levels_are_equally_likely_and_unrelated():
    codes = frame_loop.dither_codes(2 ** 16)
    counts = np.bincount(codes, minlength=8)
    assert counts.min() > 0.97 * 2 ** 13 and counts.max() < 1.03 * 2 ** 13
    centred = codes - codes.mean()
    assert abs(np.mean(centred[1:] * centred[:-1])) < 0.02 * np.var(codes)


def test_dither_charge_is_the_difference_of_levels():
    weights = (10e-15, 20e-15, 45e-15)
    parameters = typical(dither_weights=weights)
    codes = frame_loop.dither_codes(100)
    level = np.array([sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in codes])
    charge = frame_loop.dither_charge(parameters, 100)
    assert charge[0] == pytest.approx(level[0])
    assert np.allclose(charge[1:], np.diff(level))
    assert np.cumsum(charge)[-1] == pytest.approx(level[-1])


def test_dither_leaves_the_density_alone():
    plain = ideal()
    dithered = dataclasses.replace(plain, dither_weights=(200e-15 / 7, 400e-15 / 7, 800e-15 / 7))
    baseline = nulled(plain)
    frames = 4097
    quiet = frame_loop.run(plain, baseline, CODE, 0.2e-12, frames)[1:].mean()
    moved = frame_loop.run(dithered, baseline, CODE, 0.2e-12, frames)[1:].mean()
    # the dither's charge sums to the last level, under a third of a feedback step
    assert abs(moved - quiet) < 2 / frames
    assert moved == pytest.approx((0.2e-12 + plain.c_offset) / plain.c_feedback, abs=2 / frames)
    assert not np.array_equal(frame_loop.run(plain, baseline, CODE, 0.2e-12, 200),
                              frame_loop.run(dithered, baseline, CODE, 0.2e-12, 200))


# runs of equal decisions

def test_longest_run_in_both_orders():
    assert frame_loop.longest_run([0, 1, 1, 1, 0, 0]) == 3
    assert frame_loop.longest_run([0, 0, 1, 1, 1, 0]) == 3
    assert frame_loop.longest_run([1, 1, 1, 1, 1, 0, 1]) == 5
    assert frame_loop.longest_run([1, 0, 1, 1, 1, 1, 1]) == 5
    assert frame_loop.longest_run([1]) == 1


@pytest.mark.parametrize("bits", [[], [0, 2, 1], [[0, 1], [1, 0]]])
def test_garbled_bits_fail(bits):
    with pytest.raises(frame_loop.ModelError):
        frame_loop.longest_run(bits)


def test_side_by_side_loops_equal_single_runs():
    parameters = typical()
    baseline = 5e-12
    code = model_figures.searched_code(parameters, baseline)
    deltas = (0.05e-12, 0.25e-12)
    frames = 3000
    phase = frame_loop.chop_phases(frames, True)
    capacitance = np.column_stack([frame_loop.input_capacitance(parameters, baseline, code, delta, frames)
                                   + frame_loop.dither_charge(parameters, frames) for delta in deltas])
    blocks = (frame_loop.branch_steps(parameters, capacitance[begin:begin + 1000], phase[begin:begin + 1000, None])
              + (phase[begin:begin + 1000, None],) for begin in range(0, frames, 1000))
    bits, longest = frame_loop.step_cases(blocks, 2, parameters.leak, parameters.comparator_offset)
    for column, delta in enumerate(deltas):
        single = frame_loop.run(parameters, baseline, code, delta, frames)
        assert bits[:, column].tolist() == single.tolist()
        assert longest[column] == frame_loop.longest_run(single[1:])


# measured branches

def test_straight_branches_give_the_feedback_step():
    parameters = typical(injection=[0.0, 0.0])
    low, difference = frame_loop.branch_steps(parameters, np.array([[0.3e-12], [0.6e-12]]), np.zeros((2, 1), dtype=int))
    assert low[:, 0] == pytest.approx([0.3e-12 * parameters.scale, 0.6e-12 * parameters.scale])
    assert difference[:, 0] == pytest.approx([-parameters.scale * parameters.c_feedback] * 2)


def test_branch_errors_act_as_input_capacitance():
    origin = 0.45e-12
    parameters = typical(injection=[0.0, 0.0], branch_origin=origin, branch_low=[1e-15, 0.01, 0.0],
                         branch_high=[0.0, 0.0, 1e9])
    capacitance = np.array([[origin], [origin + 0.1e-12]])
    low, difference = frame_loop.branch_steps(parameters, capacitance, np.zeros((2, 1), dtype=int))
    k = parameters.scale
    assert low[:, 0] == pytest.approx([k * (origin + 1e-15), k * (origin + 0.1e-12 + 1e-15 + 0.01 * 0.1e-12)])
    high = low + difference
    assert high[:, 0] == pytest.approx([k * (origin - parameters.c_feedback),
                                        k * (origin + 0.1e-12 - parameters.c_feedback + 1e9 * 0.1e-12 ** 2)])


def test_branch_errors_follow_the_static_input_alone():
    # a 0.2 pF dither step on a curved branch takes the straight step; the branch reads the static input
    origin = 0.45e-12
    parameters = typical(injection=[0.0, 0.0], branch_origin=origin, branch_low=[0.0, 0.0, 1e9],
                         branch_high=[0.0, 0.0, 1e9])
    static = np.array([[origin + 0.1e-12]])
    dithered = static + 0.2e-12
    k = parameters.scale
    low, _ = frame_loop.branch_steps(parameters, dithered, np.zeros((1, 1), dtype=int), static)
    assert low[0, 0] == pytest.approx(k * (origin + 0.3e-12 + 1e9 * 0.1e-12 ** 2))
    whole, _ = frame_loop.branch_steps(parameters, dithered, np.zeros((1, 1), dtype=int))
    assert whole[0, 0] == pytest.approx(k * (origin + 0.3e-12 + 1e9 * 0.3e-12 ** 2))


# references

def test_reference_noise_adds_its_sampled_terms():
    quiet = typical(flicker_1hz=0.0)
    loud = typical(flicker_1hz=0.0, vref_noise=10e-6, vcm_noise=5e-6)
    tie, opening = noise_budget.sample_weights(13e-12, 34e-12, 25e-12)
    added = (11.5e-12 / 2 / 1.5 * 10e-6) ** 2 + 2 * (13e-12 / 1.5 * 5e-6) ** 2 * (tie ** 2 + opening ** 2)
    assert frame_loop.noise_scales(loud)[0] ** 2 - frame_loop.noise_scales(quiet)[0] ** 2 == pytest.approx(added)
    doubled = typical(flicker_1hz=0.0, vref_noise=20e-6, vcm_noise=5e-6)
    vref_term = (11.5e-12 / 2 / 1.5 * 10e-6) ** 2
    assert frame_loop.noise_scales(doubled)[0] ** 2 - frame_loop.noise_scales(loud)[0] ** 2 == pytest.approx(3 * vref_term)


# measured leak and memory

def held_blocks(frames, step=0.0, phase=None):
    low = np.full((frames, 1), step)
    phase = np.arange(frames)[:, None] % 2 if phase is None else phase
    yield low, np.zeros((frames, 1)), phase


def test_leak_acts_in_its_own_chop_phase():
    # from OP - ON = 1 a leak of 0.1 in phase 0 alone leaves 0.9, 0.9, 0.81, 0.81 after each
    # frame, and in phase 1 alone 1, 0.9, 0.9, 0.81
    bits, _ = frame_loop.step_cases(held_blocks(5), 1, [0.1, 0.0], 0.85, start=1.0, first_feedback=1)
    assert bits[1:, 0].tolist() == [1, 1, 0, 0]
    swapped, _ = frame_loop.step_cases(held_blocks(5), 1, [0.0, 0.1], 0.85, start=1.0, first_feedback=1)
    assert swapped[1:, 0].tolist() == [1, 1, 1, 0]


def test_negative_leak_grows_the_state():
    bits, _ = frame_loop.step_cases(held_blocks(3), 1, [-0.1, -0.1], 1.15, start=1.0)
    assert bits[1:, 0].tolist() == [0, 1]


def test_memory_adds_a_share_of_the_step_before():
    # steps of 1 with memory 0.5 give 1, 2.5, 4 after each frame
    for threshold, expected in ((2.4, [0, 1, 1]), (2.6, [0, 0, 1]), (4.1, [0, 0, 0])):
        bits, _ = frame_loop.step_cases(held_blocks(4, step=1.0), 1, [0.0, 0.0], threshold, memory=(0.5, 0.0))
        assert bits[1:, 0].tolist() == expected


def test_memory_reaches_back_in_its_own_order():
    # one step of 1, then nothing: (0.1, 0.3) leaves 1, 1.1, 1.4 and (0.3, 0.1) leaves 1, 1.3, 1.4
    steps = np.array([[1.0], [0.0], [0.0], [0.0]])
    for memory, expected in (((0.1, 0.3), [0, 0, 1]), ((0.3, 0.1), [0, 1, 1])):
        blocks = [(steps, np.zeros((4, 1)), np.zeros((4, 1), dtype=int))]
        bits, _ = frame_loop.step_cases(blocks, 1, [0.0, 0.0], 1.2, memory=memory)
        assert bits[1:, 0].tolist() == expected


def test_tail_adds_a_decaying_share_of_the_steps_further_back():
    # one step of 1 with memory (0, 0) and a tail of 0.1 decaying by 0.5: the third frame after
    # it adds 0.1 and the fourth 0.05, so the state reads 1, 1, 1, 1.1, 1.15
    steps = np.zeros((6, 1))
    steps[0] = 1.0
    blocks = [(steps, np.zeros((6, 1)), np.zeros((6, 1), dtype=int))]
    for threshold, expected in ((1.05, [0, 0, 0, 1, 1]), (1.12, [0, 0, 0, 0, 1]), (1.2, [0, 0, 0, 0, 0])):
        bits, _ = frame_loop.step_cases(blocks, 1, [0.0, 0.0], threshold, memory=(0.0, 0.0), tail=(0.1, 0.5))
        assert bits[1:, 0].tolist() == expected
