import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import converter  # noqa: E402
import measure  # noqa: E402

LEAK = (1.2e-3, 0.3e-3)
INJECTION = (40e-6, -25e-6)
MEMORY = (0.009, 0.003)
STEP = 51e-3

WALK = converter.CALIBRATION
MOVES = [moves for moves, _ in WALK]


def record(schedule=WALK, leak=LEAK, injection=INJECTION, memory=MEMORY, release=2e-3, tail=(0.0, 0.0),
           drift=(0.0, 0.0)):
    """OP - ON of a frame model with a known leak of each chop phase, injection, memory, tail and
    drift of the injection over the record."""
    states = [0.0]
    steps = [0.0] * (len(memory) + 1)
    further = 0.0
    share_of_tail, decay = tail
    for frame, (moves, feedback) in enumerate(schedule):
        phase = frame % 2
        further = steps[-len(memory) - 1] + decay * further
        step = injection[phase] - leak[phase] * states[-1] + share_of_tail * further
        step += sum(value * (frame / len(schedule)) ** power for power, value in enumerate(drift, 1))
        step += sum(share * steps[-back] for back, share in enumerate(memory, 1))
        if frame == 0:
            step += release
        if moves:
            step += -STEP if feedback else STEP
        states.append(states[-1] + step)
        steps.append(step)
    return states


def fit(states, moves=MOVES, **options):
    return measure.held_fit(states, moves, positions=2, **options)


def test_walk_holds_every_state_in_both_phases_from_both_sides():
    assert MOVES.count(True) == 12
    starts = [frame for frame in range(1, len(WALK)) if not WALK[frame][0] and WALK[frame - 1][0]]
    assert all(frame % 2 == 0 for frame in starts)


def test_known_leak_injection_and_memory():
    found = fit(record())
    assert found["leak"] == pytest.approx(LEAK, rel=1e-6)
    assert found["injection"] == pytest.approx(INJECTION, rel=1e-6)
    assert found["memory"] == pytest.approx(MEMORY, rel=1e-5)
    assert found["residual"] < 1e-9


def test_phases_stay_apart_in_both_orders():
    swapped = fit(record(leak=LEAK[::-1], injection=INJECTION[::-1]))
    assert swapped["leak"] == pytest.approx(LEAK[::-1], rel=1e-6)
    assert swapped["injection"] == pytest.approx(INJECTION[::-1], rel=1e-6)


def test_negative_leak_keeps_its_sign():
    found = fit(record(leak=(-1.5e-4, -2e-4)))
    assert found["leak"] == pytest.approx((-1.5e-4, -2e-4), rel=1e-6)


def test_memory_alone_reads_no_leak():
    found = fit(record(leak=(0.0, 0.0), memory=(0.012, 0.004)))
    assert found["leak"] == pytest.approx((0.0, 0.0), abs=1e-9)
    assert found["memory"] == pytest.approx((0.012, 0.004), rel=1e-5)


def test_tail_at_its_decay_reads_back_the_leak():
    states = record(tail=(4e-4, 0.8))
    found = fit(states, decay=0.8)
    assert found["leak"] == pytest.approx(LEAK, rel=1e-6)
    assert found["tail"] == pytest.approx(4e-4, rel=1e-5)
    # left out, the same tail moves the leak that the walk reads
    assert fit(states)["leak"] != pytest.approx(LEAK, rel=0.05)


def test_drift_of_the_injection_reads_back_the_leak():
    states = record(tail=(4e-4, 0.8), drift=(-30e-6, 20e-6))
    found = fit(states, decay=0.8, drift=2)
    assert found["leak"] == pytest.approx(LEAK, rel=1e-6)
    assert found["drift"] == pytest.approx((-30e-6, 20e-6), rel=1e-5)
    # the injection is the one at the end of the record
    assert found["injection"] == pytest.approx((INJECTION[0] - 10e-6, INJECTION[1] - 10e-6), rel=1e-5)
    assert fit(states, decay=0.8)["leak"] != pytest.approx(LEAK, rel=0.05)


def test_bad_tail_decay_fails():
    with pytest.raises(measure.MeasureError, match="tail decay"):
        fit(record(), decay=1.0)


def test_halves_read_a_leak_that_acts_on_positive_states_only():
    states = [0.0]
    for moves, feedback in WALK:
        step = (-STEP if feedback else STEP) if moves else 0.0
        states.append(states[-1] + step - 2e-3 * max(states[-1], 0.0))
    found = fit(states, halves=True)
    # the memory of the whole record, which the halves take, reads the bend as a little memory
    assert found["leak_positive"] == pytest.approx((2e-3, 2e-3), rel=0.1)
    assert found["leak_negative"] == pytest.approx((0.0, 0.0), abs=1e-4)


@pytest.mark.parametrize("states, moves, message", [
    (record()[:-1], MOVES, "states for"),
    ([math.nan] + record()[1:], MOVES, "state 0"),
    (record()[:1] + ["garbled"] + record()[2:], MOVES, "state 1"),
    (record(), [False] * len(MOVES), "no held frame follows"),
    (record(schedule=[(False, 0)] * 4 + [(True, 0), (False, 0), (False, 0)]), [False] * 4 + [True, False, False],
     "fewer than two states"),
])
def test_bad_records_fail(states, moves, message):
    with pytest.raises(measure.MeasureError, match=message):
        fit(states, moves)
