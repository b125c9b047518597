"""Measurements that the padchop benches make themselves."""

import math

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
