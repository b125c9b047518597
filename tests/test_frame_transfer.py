import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import frame_transfer  # noqa: E402
import measure  # noqa: E402

SCALE = 1.1e11
NET = 0.3e-12
FEEDBACK = 0.9e-12
CURVATURE = 4e20
RIPPLE = 8e-6
MEMORY = -4.6e-4
RIPPLE_FB = -3e-6
LEAK = 3e-4


def known_branches(curvature=CURVATURE):
    low = (SCALE * NET, SCALE, curvature)
    high = (SCALE * (NET - FEEDBACK), SCALE, curvature)
    return low, high


def known_points(low, high, ripple=RIPPLE, memory=MEMORY, ripple_fb=RIPPLE_FB, leak=LEAK):
    deltas, bits = frame_transfer.frame_schedule(NET, FEEDBACK)
    states = [0.0]
    for frame, (delta, bit) in enumerate(zip(deltas, bits)):
        branch = high if bit else low
        previous = bits[frame - 1] if frame else 0
        sign = 1 if frame % 2 == 0 else -1
        states.append(states[-1] + frame_transfer.branch_step(branch, delta) + sign * (ripple + ripple_fb * bit)
                      + memory * previous - leak * states[-1])
    return frame_transfer.frame_points(states, deltas, bits)


@pytest.mark.parametrize("density", [0.25, 1 / 3, 0.6, 0.75])
def test_ideal_bits_hold_the_input_density(density):
    bits = frame_transfer.ideal_bits([density] * 600)
    assert bits[0] == 0
    assert np.mean(bits) == pytest.approx(density, abs=2 / 600)


def test_ideal_bits_of_a_third_start_from_reset():
    assert frame_transfer.ideal_bits([1 / 3] * 7) == [0, 1, 0, 0, 1, 0, 0]


def test_ideal_bits_refuse_a_garbled_input():
    with pytest.raises(measure.MeasureError, match="not finite"):
        frame_transfer.ideal_bits([0.5, math.nan])


def test_schedule_holds_the_warmup_then_each_value():
    deltas, bits = frame_transfer.frame_schedule(NET, FEEDBACK, values=(0.0, 0.1e-12), warmup=8, per_value=3)
    assert deltas == [0.0] * 11 + [0.1e-12] * 3
    assert len(bits) == 14


def test_schedule_refuses_a_missing_feedback_capacitance():
    with pytest.raises(measure.MeasureError, match="not positive"):
        frame_transfer.frame_schedule(NET, 0.0)


def test_frame_points_take_each_step_with_its_chop_phase_and_the_decision_before():
    points = frame_transfer.frame_points([0.0, 1.0, 3.0, 6.0, 10.0], [0.0, 0.0, 0.0, 0.0], [0, 1, 1, 0],
                                         first=1)
    assert points == [(0.0, 1, 0, 1, 1.0, 2.0), (0.0, 1, 1, 0, 3.0, 3.0), (0.0, 0, 1, 1, 6.0, 4.0)]


def test_frame_points_leave_out_the_frames_where_dc_changes():
    points = frame_transfer.frame_points([0.0, 1.0, 3.0, 6.0, 10.0, 15.0], [0.0, 0.0, 1e-13, 1e-13, 1e-13],
                                         [0, 1, 1, 0, 1], first=1)
    assert points == [(0.0, 1, 0, 1, 1.0, 2.0), (1e-13, 0, 1, 1, 6.0, 4.0), (1e-13, 1, 0, 0, 10.0, 5.0)]


def test_frame_points_need_a_frame_before_the_first():
    with pytest.raises(measure.MeasureError, match="frame before"):
        frame_transfer.frame_points([0.0, 1.0, 2.0], [0.0, 0.0], [0, 1], first=0)


def test_frame_points_refuse_missing_and_garbled_states():
    with pytest.raises(measure.MeasureError, match="states"):
        frame_transfer.frame_points([0.0, 1.0], [0.0, 0.0], [0, 1], first=1)
    with pytest.raises(measure.MeasureError, match="not finite"):
        frame_transfer.frame_points([0.0, math.inf, 2.0], [0.0, 0.0], [0, 1], first=1)
    with pytest.raises(measure.MeasureError, match="not a bit"):
        frame_transfer.frame_points([0.0, 1.0, 2.0], [0.0, 0.0], [0, 2], first=1)


@pytest.mark.parametrize("sign", [1, -1])
def test_fit_reads_back_known_branches_and_the_other_terms(sign):
    low, high = known_branches()
    terms = {"ripple": sign * RIPPLE, "ripple_fb": sign * RIPPLE_FB, "memory": sign * MEMORY, "leak": LEAK}
    fitted_low, fitted_high, others, residual = frame_transfer.fit_branches(known_points(low, high, **terms))
    assert fitted_low == pytest.approx(low, rel=1e-6)
    assert fitted_high == pytest.approx(high, rel=1e-6)
    assert others == pytest.approx(terms, rel=1e-5)
    assert residual < 1e-9


def test_fit_keeps_the_branches_apart():
    low, high = known_branches()
    high = (high[0], 0.9 * SCALE, -CURVATURE)
    fitted_low, fitted_high, _, _ = frame_transfer.fit_branches(known_points(low, high))
    assert fitted_low[1] == pytest.approx(SCALE, rel=1e-6)
    assert fitted_high[1] == pytest.approx(0.9 * SCALE, rel=1e-6)
    assert fitted_high[2] == pytest.approx(-CURVATURE, rel=1e-6)


def test_fit_refuses_too_few_values_of_dc():
    bits = [0, 1, 0, 0, 1, 1, 0, 1, 1, 0]
    points = [(0.0, bit, bits[frame - 1], frame % 2, 0.0, 0.01 * (1 - 2 * bit)) for frame, bit in enumerate(bits)]
    with pytest.raises(measure.MeasureError, match="three values"):
        frame_transfer.fit_branches(points)


def test_fit_refuses_a_garbled_point():
    low, high = known_branches()
    points = known_points(low, high)
    points[3] = points[3][:5] + (math.nan,)
    with pytest.raises(measure.MeasureError, match="not finite"):
        frame_transfer.fit_branches(points)


def test_straight_branches_give_a_straight_transfer():
    low, high = known_branches(curvature=0.0)
    assert frame_transfer.transfer_deviation(low, high, FEEDBACK) < 1e-21


@pytest.mark.parametrize("curvature", [CURVATURE, -CURVATURE])
def test_curved_branches_give_the_quadratic_deviation(curvature):
    # rho CFB = NET + dC + (curvature / SCALE) dC^2, and x^2 lies within 1/6 of its best line on [0, 1]
    low, high = known_branches(curvature)
    expected = abs(curvature) / SCALE * frame_transfer.SPAN ** 2 / 6
    assert frame_transfer.transfer_deviation(low, high, FEEDBACK) == pytest.approx(expected, rel=1e-2)


def test_transfer_refuses_branches_that_step_the_wrong_way():
    low, high = known_branches()
    with pytest.raises(measure.MeasureError, match="FB low"):
        frame_transfer.transfer_deviation(high, low, FEEDBACK)


def test_share_of_a_known_slope():
    share = frame_transfer.branch_share((0.0, 1e11, 0.0), 25e-12, 1.5)
    assert share == pytest.approx(1e11 * 25e-12 / 3, rel=1e-9)


@pytest.mark.parametrize("slopes", [(1.0e11, 1.1e11), (1.1e11, 1.0e11)])
def test_worst_share_is_the_smaller_in_either_order(slopes):
    low, high = (0.0, slopes[0], 0.0), (0.0, slopes[1], 0.0)
    shares = frame_transfer.worst_share(low, high, 25e-12, 1.5)
    assert shares[2] == pytest.approx(1e11 * 25e-12 / 3, rel=1e-9)
    assert shares[0] == pytest.approx(slopes[0] * 25e-12 / 3, rel=1e-9)


def test_share_refuses_a_missing_integrator():
    with pytest.raises(measure.MeasureError, match="positive"):
        frame_transfer.branch_share((0.0, 1e11, 0.0), 0.0, 1.5)
    with pytest.raises(measure.MeasureError, match="not a number"):
        frame_transfer.branch_share((0.0, 1e11, 0.0), 25e-12, None)


@pytest.mark.parametrize("slopes", [(1.0e11, 1.02e11), (1.02e11, 1.0e11)])
def test_deviations_keep_the_shape_about_the_mean_slope(slopes):
    low, high = (0.03, slopes[0], 2e20), (-0.07, slopes[1], -1e20)
    mean = 1.01e11
    deviation_low, deviation_high = frame_transfer.deviations(low, high)
    assert deviation_low == pytest.approx((0.0, slopes[0] / mean - 1, 2e20 / mean), rel=1e-9)
    assert deviation_high == pytest.approx((0.0, slopes[1] / mean - 1, -1e20 / mean), rel=1e-9)
    assert deviation_low[1] == pytest.approx(-deviation_high[1], rel=1e-9)


def test_deviations_refuse_a_garbled_branch():
    with pytest.raises(measure.MeasureError, match="not finite"):
        frame_transfer.deviations((0.0, math.nan, 0.0), (0.0, 1e11, 0.0))
    with pytest.raises(measure.MeasureError, match="not positive"):
        frame_transfer.deviations((0.0, -1e11, 0.0), (0.0, -1e11, 0.0))


def test_a_converter_that_integrates_passes_the_early_check():
    # 2 VREF CFB / CINT = 108 mV for 0.9 pF on 25 pF at 1.5 V, and the steps are 94% of it
    frame_transfer.check_integrates([0.034, -0.067, 0.033], [0, 1, 0], FEEDBACK, 25e-12, 1.5)


def test_the_feedback_share_of_known_steps():
    share, low, high = frame_transfer.feedback_share([0.034, -0.067, 0.032], [0, 1, 0], FEEDBACK, 25e-12, 1.5)
    assert (low, high) == pytest.approx((0.033, -0.067))
    assert share == pytest.approx(0.1 * 25e-12 / (3 * FEEDBACK), rel=1e-9)


@pytest.mark.parametrize("steps", [[1e-5, -2e-5, 1.2e-5], [-0.034, 0.067, -0.033]])
def test_a_shorted_or_inverted_integrator_stops_with_its_share(steps):
    with pytest.raises(frame_transfer.NotIntegrating, match="does not integrate") as stop:
        frame_transfer.check_integrates(steps, [0, 1, 0], FEEDBACK, 25e-12, 1.5)
    assert stop.value.share < 0.1


def test_the_early_check_needs_both_levels_and_positive_capacitances():
    with pytest.raises(measure.MeasureError, match="one FB level"):
        frame_transfer.check_integrates([0.034, 0.033], [0, 0], FEEDBACK, 25e-12, 1.5)
    with pytest.raises(measure.MeasureError, match="CFB"):
        frame_transfer.check_integrates([0.034, -0.067], [0, 1], -FEEDBACK, 25e-12, 1.5)
