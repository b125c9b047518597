import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import converter  # noqa: E402
import measure  # noqa: E402

SCALE = 1.1e11
FEEDBACK = 0.9e-12
PLATES = 0.45e-12
START = 60e-6


def calibration_states(injection, release, scale=SCALE, plates=PLATES, leak=(0.0, 0.0), memory=(0.0, 0.0)):
    """OP - ON before the release and after each calibration frame, from a frame model with
    known figures."""
    states = [0.0]
    steps = [0.0, 0.0]
    for frame, (moves, feedback) in enumerate(converter.CALIBRATION):
        step = injection[frame % 2] - leak[frame % 2] * states[-1]
        step += memory[0] * steps[-1] + memory[1] * steps[-2]
        if frame == 0:
            step += release
        if moves:
            step += scale * (plates - feedback * FEEDBACK)
        states.append(states[-1] + step)
        steps.append(step)
    return states


def test_frame_steps_read_back_known_figures():
    found = converter.frame_steps(calibration_states((-7e-5, 2e-5), 3e-4), FEEDBACK)
    assert found["injection"] == pytest.approx((-7e-5, 2e-5), rel=1e-9)
    assert found["scale"] == pytest.approx(SCALE, rel=1e-9)
    assert found["release"] == pytest.approx(3e-4, rel=1e-9)
    assert found["plate_input"] == pytest.approx(PLATES, rel=1e-9)


def test_frame_steps_read_back_a_leak_and_memory():
    states = calibration_states((-7e-5, 2e-5), 3e-4, leak=(1.1e-3, 2e-4), memory=(0.008, 0.002))
    found = converter.frame_steps(states, FEEDBACK)
    assert found["leak"] == pytest.approx((1.1e-3, 2e-4), rel=1e-6)
    assert found["memory"] == pytest.approx((0.008, 0.002), rel=1e-6)
    assert found["injection"] == pytest.approx((-7e-5, 2e-5), rel=1e-6)
    assert found["scale"] == pytest.approx(SCALE, rel=1e-9)
    assert found["plate_input"] == pytest.approx(PLATES, rel=1e-9)
    swapped = converter.frame_steps(calibration_states((-7e-5, 2e-5), 3e-4, leak=(2e-4, 1.1e-3)), FEEDBACK)
    assert swapped["leak"] == pytest.approx((2e-4, 1.1e-3), rel=1e-6)


def test_frame_steps_read_the_walk_with_its_tail():
    states = [0.0]
    steps = [0.0] * 3
    further = 0.0
    for frame, (moves, feedback) in enumerate(converter.CALIBRATION):
        further = steps[-3] + 0.8 * further
        step = (-7e-5, 2e-5)[frame % 2] - (3e-4, -1e-4)[frame % 2] * states[-1]
        step += 0.01 * steps[-1] + 0.002 * steps[-2] + 5e-4 * further
        if moves:
            step += SCALE * (PLATES - feedback * FEEDBACK)
        states.append(states[-1] + step)
        steps.append(step)
    found = converter.frame_steps(states, FEEDBACK, converter.CALIBRATION, 0.8)
    assert found["leak"] == pytest.approx((3e-4, -1e-4), rel=1e-6)
    assert found["drift"] == pytest.approx((0.0, 0.0), abs=1e-12)
    assert 0 < found["leak_resolution"] < 1e-3
    assert found["memory"] == pytest.approx((0.01, 0.002), rel=1e-6)
    assert found["tail"] == pytest.approx(5e-4, rel=1e-6)
    assert found["scale"] == pytest.approx(SCALE, rel=1e-9)
    assert found["halves"]["leak_positive"] == pytest.approx((3e-4, -1e-4), rel=1e-6)


def test_tail_decay_falls_with_a_larger_sense_node():
    assert converter.tail_decay(25e-12, 34e-12, 13e-12) == pytest.approx((118 / 131) ** 2)
    assert converter.tail_decay(25e-12, 34e-12, 26e-12) < converter.tail_decay(25e-12, 34e-12, 13e-12)


def test_frame_steps_keep_the_chop_phases_apart_in_both_orders():
    forward = converter.frame_steps(calibration_states((-7e-5, 2e-5), 0.0), FEEDBACK)
    backward = converter.frame_steps(calibration_states((2e-5, -7e-5), 0.0), FEEDBACK)
    assert forward["injection"] == pytest.approx((-7e-5, 2e-5), rel=1e-9)
    assert backward["injection"] == pytest.approx((2e-5, -7e-5), rel=1e-9)


def test_frame_steps_halve_the_scale_for_twice_the_feedback():
    states = calibration_states((0.0, 0.0), 0.0)
    assert converter.frame_steps(states, 2 * FEEDBACK)["scale"] == pytest.approx(SCALE / 2, rel=1e-9)


def test_frame_steps_refuse_feedback_that_adds_charge():
    with pytest.raises(measure.MeasureError, match="wrong way"):
        converter.frame_steps(calibration_states((0.0, 0.0), 0.0, scale=-SCALE), FEEDBACK)


def test_frame_steps_refuse_missing_and_garbled_states():
    states = calibration_states((0.0, 0.0), 0.0)
    with pytest.raises(measure.MeasureError, match="expected"):
        converter.frame_steps(states[:-1], FEEDBACK)
    with pytest.raises(measure.MeasureError, match="not finite"):
        converter.frame_steps(states[:3] + [math.nan] + states[4:], FEEDBACK)
    with pytest.raises(measure.MeasureError, match="not positive"):
        converter.frame_steps(states, 0.0)


def test_preamp_offset_has_the_sign_of_the_input_that_balances_it():
    # pn falls as INP rises, at a gain of 10
    assert converter.preamp_offset(0.01, 0.01 - 10 * 2e-3, 2e-3) == pytest.approx(1e-3)
    assert converter.preamp_offset(-0.01, -0.01 - 10 * 2e-3, 2e-3) == pytest.approx(-1e-3)


def test_preamp_offset_refuses_a_dead_preamplifier():
    with pytest.raises(measure.MeasureError, match="below 1"):
        converter.preamp_offset(0.01, 0.01 + 1e-4, 2e-3)


def test_printed_reads_each_figure_once():
    lines = ["op sp: output cm 0.75 V", "gain_db = 83.59", "noise", " pm_deg = 68.26 "]
    assert converter.printed(lines, ["gain_db", "pm_deg"]) == {"gain_db": 83.59, "pm_deg": 68.26}


def test_printed_refuses_missing_repeated_and_garbled_figures():
    with pytest.raises(measure.MeasureError, match="printed no pm_deg"):
        converter.printed(["gain_db = 83.59"], ["gain_db", "pm_deg"])
    with pytest.raises(measure.MeasureError, match="twice"):
        converter.printed(["gain_db = 83.59", "gain_db = 70"], ["gain_db"])
    with pytest.raises(measure.MeasureError, match="not"):
        converter.printed(["gain_db = nan"], ["gain_db"])


def edges(lines, name, vdd):
    """(clock of its start, level after it) of each edge of one PWL source."""
    line = next(line for line in lines if line.startswith(f"v_{name}_a "))
    numbers = [float(value) for value in re.search(r"pwl\((.*)\)", line).group(1).split()]
    points = list(zip(numbers[::2], numbers[1::2]))
    return [(round((earlier[0] - START) / converter.TCLK, 3), later[1] / vdd)
            for earlier, later in zip(points, points[1:]) if later[1] != earlier[1]]


def test_phase_sources_clock_the_frame_as_the_sequencer_does():
    lines = converter.phase_sources(START, 1.8)
    assert edges(lines, "rsti", 1.8) == [(0.0, 0.0)]
    p2 = edges(lines, "p2", 1.8)
    p1 = edges(lines, "p1", 1.8)
    assert p2[:2] == [(2.0, 1.0), (8.0, 0.0)]
    assert p1[:2] == [(9.0, 1.0), (15.0, 0.0)]
    assert edges(lines, "strobe", 1.8)[:2] == [(15.0, 1.0), (16.0, 0.0)]
    assert edges(lines, "chop", 1.8)[:2] == [(16.0, 1.0), (32.0, 0.0)]


def test_phase_sources_move_the_plates_only_in_the_plate_frames():
    lines = converter.phase_sources(START, 1.8)
    first = 3 * converter.FRAME
    assert edges(lines, "plate", 1.8)[:2] == [(first + 3.0, 1.0), (first + 10.0, 0.0)]
    # the walk steps down in frames 11, 15, 18, 19, 23 and 26
    down = [(11, 12), (15, 16), (18, 20), (23, 24), (26, 27)]
    assert edges(lines, "fb", 1.8) == [(frame * converter.FRAME, level) for span in down
                                       for frame, level in zip(span, (1.0, 0.0))]


def test_phase_sources_hold_the_reset_state_for_the_ac_runs():
    lines = converter.phase_sources(START, 1.8)
    assert re.search(r"^v_rsti_a rsti_a 0 dc 1\.8 ", next(line for line in lines if "rsti_a" in line))
    assert all(" dc 0 " in line for line in lines if "rsti_a" not in line)


CORNER = {"SIGNOFF_DIR": "/tmp/run", "SIGNOFF_VDD": "1.62", "SIGNOFF_VREF": "1.5", "SIGNOFF_VCM": "0.75",
          "SIGNOFF_TEMP": "-20"}


def test_run_reads_the_corner_from_the_environment(monkeypatch):
    for name, value in CORNER.items():
        monkeypatch.setenv(name, value)
    run = converter.Run.from_environment()
    assert run == converter.Run(Path("/tmp/run"), 1.62, 1.5, 0.75, pytest.approx(253.15))


@pytest.mark.parametrize("broken", [("SIGNOFF_VREF", None), ("SIGNOFF_TEMP", "cold")])
def test_run_refuses_a_missing_or_garbled_setting(monkeypatch, broken):
    for name, value in CORNER.items():
        monkeypatch.setenv(name, value)
    name, value = broken
    if value is None:
        monkeypatch.delenv(name)
    else:
        monkeypatch.setenv(name, value)
    with pytest.raises((KeyError, ValueError)):
        converter.Run.from_environment()
