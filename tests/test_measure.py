import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

UNIT = 9.8e-15
BINARY = [UNIT * (1 << bit) for bit in range(7)]
VDD = 1.8
TCLK = 1 / 960e3


def test_nearest_code_rounds_to_the_nearer_code():
    assert measure.nearest_code(51.4 * UNIT, BINARY)[0] == 51
    assert measure.nearest_code(51.6 * UNIT, BINARY)[0] == 52


def test_nearest_code_residual_has_the_sign_of_the_baseline_left():
    code, residual = measure.nearest_code(51.3 * UNIT, BINARY)
    assert code == 51
    assert residual == pytest.approx(0.3 * UNIT)
    code, residual = measure.nearest_code(51.7 * UNIT, BINARY)
    assert residual == pytest.approx(-0.3 * UNIT)


def test_nearest_code_follows_the_unit():
    doubled = [2 * weight for weight in BINARY]
    assert measure.nearest_code(52 * UNIT, BINARY)[0] == 52
    assert measure.nearest_code(52 * UNIT, doubled)[0] == 26


def test_nearest_code_clamps_at_both_ends():
    assert measure.nearest_code(-5 * UNIT, BINARY) == (0, -5 * UNIT)
    code, residual = measure.nearest_code(140 * UNIT, BINARY)
    assert code == 127
    assert residual == pytest.approx(13 * UNIT)


def test_nearest_code_finds_the_best_code_of_a_non_monotonic_array():
    # msb 3 units short: 64 reads less than 63, so a bit-by-bit search would stop early
    weights = list(BINARY)
    weights[6] = 60.5 * UNIT
    assert measure.nearest_code(62.9 * UNIT, weights)[0] == 63
    assert measure.nearest_code(60.4 * UNIT, weights)[0] == 64


@pytest.mark.parametrize("weights", [BINARY[:6], BINARY + [UNIT], [float("nan")] + BINARY[1:],
                                     [-UNIT] + BINARY[1:], ["garbled"] + BINARY[1:]])
def test_nearest_code_refuses_bad_weights(weights):
    with pytest.raises(measure.MeasureError):
        measure.nearest_code(10 * UNIT, weights)


def test_nearest_code_refuses_a_missing_baseline():
    with pytest.raises(measure.MeasureError):
        measure.nearest_code(None, BINARY)


def waveform(bits, lag=0.0):
    """Clocked feedback and valid pulses as the sequencer drives them, fb changing with valid."""
    times, feedback, valid = [0.0], [0.0], [0.0]
    level = 0.0
    edge = 2e-9
    for frame, bit in enumerate(bits):
        start = (frame + 1) * 16 * TCLK
        for when, fb_level, valid_level in ((start, level, 0.0), (start + edge, bit * VDD, VDD),
                                            (start + TCLK, bit * VDD, VDD), (start + TCLK + edge, bit * VDD, 0.0)):
            times.append(when + lag)
            feedback.append(fb_level)
            valid.append(valid_level)
        level = bit * VDD
    times.append(times[-1] + 16 * TCLK)
    feedback.append(level)
    valid.append(0.0)
    return times, feedback, valid


def test_decisions_read_back_a_known_bitstream():
    bits = [1, 0, 1, 1, 0, 0, 0, 1] * 6
    assert measure.decisions(*waveform(bits), VDD) == bits
    assert measure.density(measure.decisions(*waveform(bits), VDD), 48) == pytest.approx(0.5)


def test_decisions_keep_the_sign_of_the_feedback():
    bits = [1, 1, 1, 0] * 12
    result = measure.density(measure.decisions(*waveform(bits), VDD), 48)
    assert result == pytest.approx(0.75)
    inverted = [1 - bit for bit in bits]
    assert measure.density(measure.decisions(*waveform(inverted), VDD), 48) == pytest.approx(0.25)


def test_decisions_take_the_new_bit_not_the_one_before():
    # the bit is set on the valid edge; sampling at the edge itself would read the previous one
    bits = [1, 0] * 24
    assert measure.decisions(*waveform(bits), VDD) == bits


def test_density_of_a_short_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.density([1, 0] * 10, 48)


def test_density_refuses_a_non_bit():
    with pytest.raises(measure.MeasureError):
        measure.density([1, 0, 2] * 16, 48)


def test_decisions_refuse_a_mid_rail_feedback():
    times, feedback, valid = waveform([1, 0] * 24)
    feedback = [VDD / 2 for _ in feedback]
    with pytest.raises(measure.MeasureError):
        measure.decisions(times, feedback, valid, VDD)


def test_read_columns(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("0 0.1 0 1.0\n1e-6 0.2 1e-6 1.5\n")
    times, (first, second) = measure.read_columns(path, 2)
    assert times == [0.0, 1e-6]
    assert first == [0.1, 0.2]
    assert second == [1.0, 1.5]


@pytest.mark.parametrize("text", ["0 0.1 0\n1 2 3\n", "0 0.1 0 x\n1e-6 0.2 1e-6 1.5\n",
                                  "1e-6 0.1 1e-6 1\n0 0.2 0 1.5\n", ""])
def test_read_columns_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, 2)


def test_read_columns_refuses_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        measure.read_columns(tmp_path / "absent.txt", 2)


def test_timed_decisions_give_the_middle_of_each_valid_pulse():
    bits = [1, 0, 0, 1]
    timed = measure.timed_decisions(*waveform(bits), VDD)
    assert [bit for _, bit in timed] == bits
    for frame, (time, _) in enumerate(timed):
        assert time == pytest.approx((frame + 1) * 16 * TCLK + (TCLK + 2e-9) / 2, abs=1e-9)


def test_decisions_after_a_time_keep_only_the_later_ones():
    bits = [1] * 16 + [0, 1] * 24
    timed = measure.timed_decisions(*waveform(bits), VDD)
    switch = (16 * 16 + 8.5) * TCLK
    assert measure.decisions_after(timed, switch) == [0, 1] * 24
    assert measure.density(measure.decisions_after(timed, switch), 48) == pytest.approx(0.5)
    assert measure.decisions_after(timed, 0.0) == bits
    assert measure.decisions_after(timed, 1.0) == []


def test_decisions_after_refuse_a_missing_time():
    timed = measure.timed_decisions(*waveform([1, 0]), VDD)
    with pytest.raises(measure.MeasureError):
        measure.decisions_after(timed, None)
    with pytest.raises(measure.MeasureError):
        measure.decisions_after(timed, float("nan"))


@pytest.mark.parametrize("value", [1, 0])
def test_repeats_count_the_leading_run_of_either_level(value):
    other = 1 - value
    assert measure.repeats([value] * 12 + [other, value] * 18, value) == 12
    assert measure.repeats([other] + [value] * 5, value) == 0


def test_repeats_refuse_a_run_that_never_ends_or_garbled_decisions():
    with pytest.raises(measure.MeasureError):
        measure.repeats([1] * 48, 1)
    with pytest.raises(measure.MeasureError):
        measure.repeats([], 1)
    with pytest.raises(measure.MeasureError):
        measure.repeats([1, 2, 0], 1)
    with pytest.raises(measure.MeasureError):
        measure.repeats([1, 0], None)
