"""Measurements that the padchop benches make themselves."""

import math

import numpy as np

TRIM_BITS = 7
FULL_SCALE = 0.3e-12


class MeasureError(ValueError):
    pass


def finite(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{what} is not finite: {value!r}")
    return number


def nearest_code(baseline, weights):
    """Trim code whose capacitance lies nearest the baseline CB - CR.

    Every code is tried, because a binary array with mismatch need not be monotonic.
    Returns (code, residual) with residual = baseline - CT(code)."""
    baseline = finite(baseline, "baseline")
    if len(weights) != TRIM_BITS:
        raise MeasureError(f"expected {TRIM_BITS} bit weights, got {len(weights)}")
    weights = [finite(weight, f"weight of bit {bit}") for bit, weight in enumerate(weights)]
    for bit, weight in enumerate(weights):
        if weight <= 0:
            raise MeasureError(f"weight of bit {bit} is not positive: {weight}")

    best_code, best_residual = 0, baseline
    for code in range(1 << TRIM_BITS):
        trimmed = sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
        residual = baseline - trimmed
        if abs(residual) < abs(best_residual):
            best_code, best_residual = code, residual
    return best_code, best_residual


def read_columns(path, count):
    """Read an ngspice wrdata file of `count` vectors into (time, [columns])."""
    times, columns = [], [[] for _ in range(count)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * count:
                raise MeasureError(f"{path}:{number}: expected {2 * count} fields, got {len(fields)}")
            values = [finite(field, f"{path}:{number}") for field in fields]
            times.append(values[0])
            for index in range(count):
                columns[index].append(values[2 * index + 1])
    if len(times) < 2:
        raise MeasureError(f"{path}: no waveform")
    for earlier, later in zip(times, times[1:]):
        if later < earlier:
            raise MeasureError(f"{path}: time runs backwards at {later}")
    return times, columns


def _crossings(times, values, level, rising):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (rising and before < 0 <= after) or (not rising and before >= 0 > after):
            fraction = before / (before - after)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def _value_at(times, values, when):
    for index in range(1, len(times)):
        if times[index] >= when:
            span = times[index] - times[index - 1]
            if span <= 0:
                return values[index]
            fraction = (when - times[index - 1]) / span
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    raise MeasureError(f"no sample at {when}")


def timed_decisions(times, feedback, valid, vdd):
    """(time, bit) of each decision: the feedback at the middle of each valid pulse."""
    vdd = finite(vdd, "vdd")
    if vdd <= 0:
        raise MeasureError(f"vdd is not positive: {vdd}")
    if not (len(times) == len(feedback) == len(valid)):
        raise MeasureError("waveforms of unequal length")
    level = vdd / 2
    rises = _crossings(times, valid, level, rising=True)
    falls = _crossings(times, valid, level, rising=False)
    found = []
    for rise in rises:
        fall = next((when for when in falls if when > rise), None)
        if fall is None:
            break
        middle = (rise + fall) / 2
        sample = _value_at(times, feedback, middle)
        if abs(sample - level) < 0.25 * vdd:
            raise MeasureError(f"feedback at {sample:.3f} V is no logic level at {middle:.4e} s")
        found.append((middle, 1 if sample > level else 0))
    return found


def decisions(times, feedback, valid, vdd):
    """Feedback bits taken at the middle of each valid pulse."""
    return [bit for _, bit in timed_decisions(times, feedback, valid, vdd)]


def decisions_after(timed, when):
    """Bits of the decisions that come after `when`."""
    when = finite(when, "time")
    return [bit for time, bit in timed if time > when]


def density(bits, count):
    """Share of ones in the first `count` decisions."""
    if count <= 0:
        raise MeasureError(f"decision count is not positive: {count}")
    if len(bits) < count:
        raise MeasureError(f"only {len(bits)} decisions, {count} needed")
    for bit in bits[:count]:
        if bit not in (0, 1):
            raise MeasureError(f"decision {bit!r} is not a bit")
    return sum(bits[:count]) / count


def repeats(bits, value):
    """How many decisions at the start of `bits` equal `value`."""
    if value not in (0, 1):
        raise MeasureError(f"decision {value!r} is not a bit")
    if not bits:
        raise MeasureError("no decisions")
    count = 0
    for bit in bits:
        if bit not in (0, 1):
            raise MeasureError(f"decision {bit!r} is not a bit")
        if bit != value:
            return count
        count += 1
    raise MeasureError(f"all {count} decisions equal {value}, so the run never left it")


def held_fit(states, moves, positions=2, decay=None, drift=0, release_frames=3, halves=False):
    """Leak, injection and memory of the integrator from OP - ON at the strobe of a record of
    frames, some of which move the plates and some of which hold them.

    states holds OP - ON before frame 0 and after each frame, moves one truth value a frame, and
    the chop phase of frame n of N is n % 2. A held frame n in phase p steps by

        a_p + sum_k d_k (n / N)^k - L_p x_n + sum_j mu_j s_(n-j) + nu T_n

    from the state x_n before it, with s_(n-j) the step of the j-th frame before it (j up to
    `positions`), k from 1 to `drift` and T_n = s_(n-positions-1) + rho T_(n-1), the tail of the
    frames further back, fitted only with a decay rho. Held frames more than `positions` frames
    after a plate frame are left out. The leak and the memory are told apart only where each
    state is reached both from below and from above, and the drift only where the states do not
    follow the frames' order. The first release_frames frames carry the reset's release and are
    left out. With halves, each phase's leak is also fitted on the states above and below zero
    alone, with the memory, tail and drift of the whole record. Returns a dict of leak
    (L_0, L_1), injection (a_0, a_1) at the end of the record, memory (mu_1 ...), tail nu
    (0 without a decay), drift (d_1 ...), residual (rms, V), tails (T_n of every frame) and, with
    halves, leak_positive and leak_negative."""
    states = [finite(state, f"state {index}") for index, state in enumerate(states)]
    moves = [bool(move) for move in moves]
    if len(states) != len(moves) + 1:
        raise MeasureError(f"{len(states)} states for {len(moves)} frames")
    steps = [after - before for before, after in zip(states, states[1:])]
    if decay is not None:
        decay = finite(decay, "tail decay")
        if not 0 <= decay < 1:
            raise MeasureError(f"tail decay must lie in [0, 1): {decay}")
    tails = [0.0] * len(steps)
    for frame in range(positions + 1, len(steps)):
        tails[frame] = steps[frame - positions - 1] + (decay or 0.0) * tails[frame - 1]

    held = []
    last = None
    for frame in range(len(moves)):
        if moves[frame]:
            last = frame
            if abs(steps[frame]) < 1e-6:
                raise MeasureError(f"plate frame {frame} moved OP - ON by under 1 uV")
        elif frame >= max(release_frames, positions) and last is not None and frame - last <= positions:
            held.append(frame)
    if not held:
        raise MeasureError("no held frame follows a plate frame")

    def regressors(frame):
        """(leak part, memory part): the columns of a held frame's row."""
        phase = frame % 2
        own = [phase == 0, phase == 1, -states[frame] * (phase == 0), -states[frame] * (phase == 1)]
        earlier = [steps[frame - back] for back in range(1, positions + 1)]
        earlier += [tails[frame]] if decay is not None else []
        earlier += [(frame / len(moves)) ** power for power in range(1, drift + 1)]
        return own, earlier

    def solve(rows, what, shared=None):
        for phase in (0, 1):
            if len({round(states[frame], 4) for frame in rows if frame % 2 == phase}) < 2:
                raise MeasureError(f"{what}: held frames of chop phase {phase} at fewer than two states")
        matrix, values = [], []
        for frame in rows:
            own, earlier = regressors(frame)
            if shared is None:
                matrix.append(own + earlier)
                values.append(steps[frame])
            else:
                matrix.append(own)
                values.append(steps[frame] - sum(value * column for value, column in zip(shared, earlier)))
        matrix = np.array(matrix, dtype=float)
        solution, _, rank, _ = np.linalg.lstsq(matrix, np.array(values), rcond=None)
        if rank < matrix.shape[1]:
            raise MeasureError(f"{what}: the held frames do not separate leak, injection, memory and drift")
        return [float(value) for value in solution], np.array(values) - matrix @ solution

    solution, residuals = solve(held, "leak")
    tail_at = 4 + positions
    drifts = solution[tail_at + (decay is not None):]
    found = {
        "leak": tuple(solution[2:4]),
        "injection": tuple(value + sum(drifts) for value in solution[0:2]),
        "memory": tuple(solution[4:tail_at]),
        "tail": solution[tail_at] if decay is not None else 0.0,
        "drift": tuple(drifts),
        "residual": float(np.sqrt(np.mean(residuals ** 2))),
        "tails": tuple(tails),
    }
    if halves:
        # states within 10 mV of zero belong to both halves
        for name, sign in (("leak_positive", 1), ("leak_negative", -1)):
            rows = [frame for frame in held if sign * states[frame] >= -10e-3]
            found[name] = tuple(solve(rows, name, solution[4:])[0][2:4])
    return found
