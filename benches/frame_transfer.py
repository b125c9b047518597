"""Steady-state frame steps of the whole converter against dC, with FB low and high, and the
SNDR that the frame model gives when it steps the loop with the measured branches."""

import dataclasses
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import converter  # noqa: E402
import frame_loop  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import model_figures  # noqa: E402
from converter import FRAME, TCLK  # noqa: E402

# out of order, so that a slow drift of the step over the run does not read as curvature in dC
VALUES = (0.15e-12, 0.0, 0.3e-12, 0.075e-12, 0.225e-12)
SPAN = 0.3e-12
# the first frames after reset still settle by several microvolts, so twelve go before the first read
WARMUP_FRAMES = 12
# the first frame at each new value settles the change, the other six are measured
FRAMES_PER_VALUE = 7
# dC changes in clock 0, where SNS is tied to VCM, so the capacitor's step of charge goes to VCM
ALTER_CLOCK = 0.5
GRID = 301

# transient settings, checked against a run with a 20 ns step limit at reltol 1e-4
MAX_STEP = 50e-9
RELTOL = 1e-4

BRANCH_TERMS = 3
# CREF and the two CHR plates in the excitation block
FEEDBACK_PLATES = ("xc_ref", "xc_hr1", "xc_hr2")


def ideal_bits(inputs):
    """FB of each frame from an ideal first-order loop that starts from reset (x = 0, FB low).

    inputs holds the net plate capacitance of each frame over the feedback capacitance."""
    bits, state, bit = [], 0.0, 0
    for index, value in enumerate(inputs):
        value = measure.finite(value, f"input of frame {index}")
        bits.append(bit)
        state += value - bit
        bit = int(state > 0)
    return bits


def frame_schedule(net, feedback, values=VALUES, warmup=WARMUP_FRAMES, per_value=FRAMES_PER_VALUE):
    """dC and FB of each converting frame: the warm-up at the first value, then `per_value`
    frames at each value, with FB from the ideal loop."""
    net = measure.finite(net, "net plate capacitance")
    feedback = measure.finite(feedback, "feedback capacitance")
    if feedback <= 0:
        raise measure.MeasureError(f"feedback capacitance is not positive: {feedback}")
    if not values or warmup < 0 or per_value < 1:
        raise measure.MeasureError("no frames to measure")
    deltas = [values[0]] * warmup
    for value in values:
        deltas += [measure.finite(value, "dC")] * per_value
    return deltas, ideal_bits([(net + delta) / feedback for delta in deltas])


def frame_points(states, deltas, bits, first=WARMUP_FRAMES):
    """(dC, FB, FB of the frame before, chop phase, OP - ON at the start, step of OP - ON) of each
    frame from `first` on whose dC is that of the frame before.

    states holds OP - ON in clock 15 of the frame before the first converting frame and of each
    converting frame after it."""
    if not len(deltas) == len(bits) == len(states) - 1:
        raise measure.MeasureError(f"{len(states)} states for {len(deltas)} frames and {len(bits)} bits")
    if first < 1:
        raise measure.MeasureError("the first frame measured needs a frame before it")
    states = [measure.finite(state, f"state {index}") for index, state in enumerate(states)]
    for frame, bit in enumerate(bits):
        if bit not in (0, 1):
            raise measure.MeasureError(f"FB {bit!r} of frame {frame} is not a bit")
    points = []
    for frame in range(first, len(deltas)):
        # the frame in which dC changes carries part of the change into the next frame, so only
        # frames with the dC of the frame before are taken, as a slow signal gives them
        if deltas[frame] != deltas[frame - 1]:
            continue
        points.append((float(deltas[frame]), bits[frame], bits[frame - 1], frame % 2, states[frame],
                       states[frame + 1] - states[frame]))
    return points


# unknowns besides the two branches: the chop ripple, the ripple's change with FB, the memory of
# the decision before and the leak of the state
NUISANCES = ("ripple", "ripple_fb", "memory", "leak")


def fit_branches(points):
    """Quadratic in dC for each FB level by least squares, with the terms that do not bend the
    transfer fitted beside them.

    Returns (offset, slope, curvature) of FB low and of FB high, a dict of the other terms and the
    rms residual. A frame in chop phase 0 steps by +(ripple + ripple_fb FB) and one in phase 1 by
    -(ripple + ripple_fb FB) about its branch, a frame after one with FB high steps by memory more
    than one after FB low, and the state x at the start of the frame adds -leak x."""
    rows, steps = [], []
    for index, (delta, bit, previous, chop, state, step) in enumerate(points):
        delta = measure.finite(delta, f"dC of point {index}")
        state = measure.finite(state, f"state of point {index}")
        step = measure.finite(step, f"step of point {index}")
        if bit not in (0, 1) or previous not in (0, 1) or chop not in (0, 1):
            raise measure.MeasureError(
                f"point {index} has FB {bit!r}, FB before {previous!r} and chop phase {chop!r}")
        powers = [delta ** order for order in range(BRANCH_TERMS)]
        sign = 1 - 2 * chop
        rows.append([(1 - bit) * term for term in powers] + [bit * term for term in powers]
                    + [sign, sign * bit, previous, -state])
        steps.append(step)
    matrix = np.array(rows, dtype=float)
    unknowns = 2 * BRANCH_TERMS + len(NUISANCES)
    # scale the dC columns to order one before the rank test
    scale = np.array([SPAN ** order for order in range(BRANCH_TERMS)] * 2 + [1.0] * len(NUISANCES))
    if len(rows) <= unknowns or np.linalg.matrix_rank(matrix / scale) < unknowns:
        raise measure.MeasureError("the points do not hold three values of dC on each branch, "
                                   "both chop phases on each branch and both previous decisions")
    solution, *_ = np.linalg.lstsq(matrix / scale, np.array(steps), rcond=None)
    solution = solution / scale
    residual = float(np.sqrt(np.mean((matrix @ solution - steps) ** 2)))
    low = tuple(float(term) for term in solution[:BRANCH_TERMS])
    high = tuple(float(term) for term in solution[BRANCH_TERMS:2 * BRANCH_TERMS])
    others = dict(zip(NUISANCES, (float(term) for term in solution[2 * BRANCH_TERMS:])))
    return low, high, others, residual


def branch_step(branch, delta):
    return sum(term * delta ** order for order, term in enumerate(branch))


def transfer_deviation(low, high, feedback, span=SPAN):
    """Largest deviation of rho(dC) CFB from its least-squares line over 0 to `span`, where the
    loop balances (1 - rho) low(dC) + rho high(dC) = 0."""
    deltas = np.linspace(0.0, span, GRID)
    down, up = branch_step(low, deltas), branch_step(high, deltas)
    if not (np.all(down > 0) and np.all(up < 0)):
        raise measure.MeasureError("FB low must step OP - ON up and FB high down over the whole span")
    transfer = down / (down - up) * feedback
    line = np.polyval(np.polyfit(deltas, transfer, 1), deltas)
    return float(np.max(np.abs(transfer - line)))


def deviations(low, high):
    """Input-referred deviation (offset, slope, curvature) of each branch from the one straight
    step that the model's calibration carries: the mean slope of the two branches scales both,
    and the offsets stay with the model's own calibration frames, so only the branches' shape is
    left, as e(u) = (s_b / s - 1) u + (c_b / s) u^2 in farads for u in farads."""
    slope = (measure.finite(low[1], "slope of FB low") + measure.finite(high[1], "slope of FB high")) / 2
    if slope <= 0:
        raise measure.MeasureError(f"the branches' mean slope is not positive: {slope}")
    return tuple((0.0, branch[1] / slope - 1, measure.finite(branch[2], "curvature") / slope)
                 for branch in (low, high))


def branch_share(branch, integrator, vref, span=SPAN):
    """Share of the plate charge integrated, from two plate charges on one branch."""
    integrator = measure.finite(integrator, "CINT")
    vref = measure.finite(vref, "VREF")
    if integrator <= 0 or vref <= 0:
        raise measure.MeasureError(f"CINT {integrator!r} and VREF {vref!r} must be positive")
    return (branch_step(branch, span) - branch_step(branch, 0.0)) * integrator / (2 * vref * span)


def worst_share(low, high, integrator, vref):
    """Shares of FB low and FB high, and the smaller of the two."""
    shares = (branch_share(low, integrator, vref), branch_share(high, integrator, vref))
    return shares + (min(shares),)


class NotIntegrating(Exception):
    """The converter does not integrate; share holds the share of the feedback charge measured."""

    def __init__(self, share, message):
        super().__init__(message)
        self.share = share


def feedback_share(steps, bits, feedback, integrator, vref):
    """Share of the feedback plates' charge 2 VREF CFB that moves OP - ON, from the mean step of
    the FB-low frames less that of the FB-high frames, over CFB / CINT."""
    low = [measure.finite(step, "step") for step, bit in zip(steps, bits) if bit == 0]
    high = [measure.finite(step, "step") for step, bit in zip(steps, bits) if bit == 1]
    if not low or not high:
        raise measure.MeasureError("the frames before the first change hold only one FB level")
    for name, value in (("CFB", feedback), ("CINT", integrator), ("VREF", vref)):
        if not measure.finite(value, name) > 0:
            raise measure.MeasureError(f"{name} {value!r} must be positive")
    return float(np.mean(low) - np.mean(high)) * integrator / (2 * vref * feedback), float(np.mean(low)), float(np.mean(high))


def check_integrates(steps, bits, feedback, integrator, vref, least=0.1):
    """Stop with NotIntegrating where the FB-low frames do not step OP - ON up and the FB-high
    frames down with at least `least` of the feedback charge between them, before the rest of
    the transient is spent on a broken converter."""
    share, low, high = feedback_share(steps, bits, feedback, integrator, vref)
    if not (low > 0 > high and share > least):
        raise NotIntegrating(share, f"the converter does not integrate: FB low steps OP - ON by {low * 1e3:.3f} mV "
                                    f"and FB high by {high * 1e3:.3f} mV, {share:.4f} of the feedback charge")


def frame_states(spice, start, frames):
    """OP - ON in clock 15 of the frame before the first converting frame and of each of `frames`
    converting frames after it."""
    spice.run("let integrated = v(xdut.op) - v(xdut.on)")
    states = []
    for frame in range(-1, frames):
        when = start + (frame * FRAME + converter.SAMPLE_CLOCK) * TCLK
        spice.run(f"meas tran state{frame + 1} find integrated at={when:.6e}")
        states.append(spice.value(f"state{frame + 1}"))
    return states


def unreadable_share(folder, lines, start, vdd, vref, feedback, integrator, reason):
    """Share of the feedback charge of a converter whose reset-state AC runs cannot be read, from
    the warm-up frames and one block more with FB alternating; raises NotIntegrating with it, or
    RuntimeError where such a converter integrates after all, since it then has no schedule."""
    frames = WARMUP_FRAMES + FRAMES_PER_VALUE
    bits = [frame % 2 for frame in range(frames)]
    deck = folder / "frame_transfer_unreadable.sp"
    deck.write_text("\n".join(lines + converter.phase_sources(start, vdd, schedule=tuple((True, bit) for bit in bits))
                              + [".end", ""]))
    with open(folder / "frame_transfer_unreadable.log", "w") as log:
        spice = converter.Ngspice(folder, log)
        spice.run(f"source {deck}")
        spice.run("alter @v_clk[pulse] = [ 0 0 1 1n 1n 1 2 ]")
        spice.run("option method=gear")
        spice.run(f"option reltol={RELTOL:g}")
        spice.run("save v(xdut.op) v(xdut.on)")
        spice.run(f"tran 20n {start + frames * FRAME * TCLK:.6e} 0 {MAX_STEP:.3e}")
        states = frame_states(spice, start, frames)
        spice.close()
    try:
        check_integrates(np.diff(states), bits, feedback, integrator, vref)
    except NotIntegrating as broken:
        raise NotIntegrating(broken.share, f"{broken} ({reason})") from None
    raise RuntimeError(f"the reset-state AC runs could not be read ({reason}), yet the converter integrates")


def measure_transfer(folder, vdd, vref_nominal, values=VALUES, deck_delta=None, per_value=FRAMES_PER_VALUE):
    """Frame steps of the whole converter on its board, in a session of its own.

    The deck's dC capacitor is built at `deck_delta` (the first value unless given) and altered
    to each value in turn. Returns the points (see frame_points, all SI), both branch fits as
    (offset V, slope V/F, curvature V/F^2), the other fitted terms, the rms fit residual, the
    net plate capacitance at dC = 0, the feedback capacitance, CB and CR from AC runs in the
    reset state, CINT, the mean VREF of the transient, the trim code and the range of OP - ON
    over the frames measured. Raises NotIntegrating after the warm-up frames where the converter
    does not integrate, with the share of the feedback charge that it measured at `vref_nominal`."""
    folder = Path(folder)
    deck_delta = values[0] if deck_delta is None else deck_delta
    start = converter.converting_start(converter.RELEASE)
    lines = converter.converter_lines(deck_delta, converter.RELEASE, baseline=converter.BASELINE)

    # the schedule needs the plate capacitances, so the AC runs use a deck whose phase sources
    # hold the reset state, and the transient a second deck of the same devices
    with open(folder / "frame_transfer_ac.log", "w") as log:
        deck = folder / "frame_transfer_ac.sp"
        deck.write_text("\n".join(lines + converter.phase_sources(start, vdd, schedule=()) + [".end", ""]))
        spice = converter.Ngspice(folder, log)
        spice.run(f"source {deck}")
        integrator = converter.integrator_capacitance(spice)
        try:
            sensor, reference, weights, code, _ = converter.search_trim(spice, vdd)
        except (RuntimeError, measure.MeasureError) as error:
            # a converter too broken to read its sensor in reset still gets its share measured,
            # with the feedback plates' own capacitance
            drawn = sum(spice.value(f"@c.xdut.xexcite.{name}.c1[capacitance]") for name in FEEDBACK_PLATES)
            spice.close()
            unreadable_share(folder, lines, start, vdd, vref_nominal, drawn, integrator, str(error))
        delta = converter.capacitance(spice, "v_meter_dc")
        without_feedback, feedback = converter.plate_capacitances(spice, vdd)
        spice.close()
    trim = sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
    net = without_feedback - delta - reference - trim

    deltas, bits = frame_schedule(net, feedback, values, per_value=per_value)
    frames = len(deltas)
    schedule = tuple((True, bit) for bit in bits)
    deck = folder / "frame_transfer.sp"
    deck.write_text("\n".join(lines + converter.phase_sources(start, vdd, schedule=schedule) + [".end", ""]))
    stop = start + frames * FRAME * TCLK
    changes = [(start + (frame * FRAME + ALTER_CLOCK) * TCLK, deltas[frame])
               for frame in range(WARMUP_FRAMES + per_value, frames, per_value)]

    with open(folder / "frame_transfer.log", "w") as log:
        spice = converter.Ngspice(folder, log)
        spice.run(f"source {deck}")
        converter.set_code(spice, code, vdd)
        # the board clock drives nothing here, but its edges are breakpoints that cut every
        # clock into short steps, so it is held still
        spice.run("alter @v_clk[pulse] = [ 0 0 1 1n 1n 1 2 ]")
        spice.run(f"alter @c.xcdc.c1[capacitance] = {deltas[0]:.6e}")
        spice.run("option method=gear")
        spice.run(f"option reltol={RELTOL:g}")
        spice.run("save v(xdut.op) v(xdut.on) v(vref)")
        if changes:
            spice.run(f"stop when time > {changes[0][0]:.6e}")
        spice.run(f"tran 20n {stop:.6e} 0 {MAX_STEP:.3e}")
        for index, (when, value) in enumerate(changes):
            paused = spice.value("time[length(time)-1]")
            # print gives the time to seven digits, so a pause at the change may read up to 0.1 ns early
            if not when - 1e-10 <= paused < when + TCLK / 4:
                raise RuntimeError(f"the transient paused at {paused:.6e} s, not at {when:.6e} s")
            if index == 0:
                before = WARMUP_FRAMES + per_value
                try:
                    check_integrates(np.diff(frame_states(spice, start, before)), bits[:before], feedback,
                                     integrator, vref_nominal)
                except NotIntegrating as broken:
                    spice.close()
                    raise NotIntegrating(broken.share, f"{broken} (the reset-state AC runs read CB = {sensor:.4e} F "
                                                       f"and CR = {reference:.4e} F)") from None
            spice.run(f"alter @c.xcdc.c1[capacitance] = {value:.6e}")
            spice.run("delete all")
            if index + 1 < len(changes):
                spice.run(f"stop when time > {changes[index + 1][0]:.6e}")
            spice.run("resume")
        if spice.value("time[length(time)-1]") < stop - TCLK / 100:
            raise RuntimeError("the transient did not run to its end")
        states = frame_states(spice, start, frames)
        first = start + WARMUP_FRAMES * FRAME * TCLK
        for name, function in (("lowest", "min"), ("highest", "max")):
            spice.run(f"meas tran {name} {function} integrated from={first:.6e} to={stop:.6e}")
        spice.run(f"meas tran vref_mean avg v(vref) from={first:.6e} to={stop:.6e}")
        lowest, highest, vref = (spice.value(name) for name in ("lowest", "highest", "vref_mean"))
        spice.close()

    points = frame_points(states, deltas, bits)
    low, high, others, residual = fit_branches(points)
    return {
        "points": tuple(points), "low": low, "high": high, "others": others, "residual": residual,
        "c_plates": net, "c_feedback": feedback, "c_integrator": integrator, "vref": vref,
        "c_sensor": sensor, "c_reference": reference,
        "code": code, "op_on_range": (lowest, highest),
    }


def transfer_sndr(found, run):
    """Worst and mean noiseless SNDR over the model's sweep, with one straight step and with the
    measured branches, from the model's own calibration at this corner."""
    ota = converter.ota_figures(run.folder, noise=False)
    offset = converter.comparator_offset(run.folder, run.vdd, run.vcm)
    blocks = converter.converter_figures(run.folder, run.vdd)
    nominal = blocks["c_sensor"]
    straight = converter.parameters(blocks, ota, offset, run.vref, run.temperature, noise=False)
    code = model_figures.searched_code(straight, nominal)
    origin = float(frame_loop.input_capacitance(straight, nominal, code, 0.0, 1)[0])
    low, high = deviations(found["low"], found["high"])
    measured = dataclasses.replace(straight, branch_low=low, branch_high=high, branch_origin=origin)
    figures = {}
    for name, parameters in (("straight", straight), ("measured", measured)):
        for dither in (True, False):
            found_sweep = model_figures.sweep(parameters, model.SNDR_BASELINES, model.RESIDUAL_STEPS, model.TONES,
                                              (None,), dither=dither, nominal=nominal)
            figures[name, dither] = (float(found_sweep.sndr.min()), float(found_sweep.sndr.mean()))
    return figures


def main():
    run = converter.Run.from_environment()
    try:
        found = measure_transfer(run.folder, run.vdd, run.vref)
    except NotIntegrating as stop:
        # the share row fails on the share that was measured; the branches of a converter that
        # does not integrate mean nothing, so none is taken
        print(f"transfer_share = {stop.share:.4f}")
        print(f"{stop}: the share is that of the feedback charge over the first frames, and no other figure is taken")
        return
    low, high = found["low"], found["high"]

    # the share first, so that a converter too broken for the other figures still fails its row
    shares = worst_share(low, high, found["c_integrator"], found["vref"])
    print(f"transfer_share_low = {shares[0]:.4f}")
    print(f"transfer_share_high = {shares[1]:.4f}")
    print(f"transfer_share = {shares[2]:.4f}")

    for label, branch in (("low", low), ("high", high)):
        print(f"offset_{label}_mv = {branch[0] * 1e3:.4f}")
        print(f"slope_{label}_mv_per_ff = {branch[1] * 1e-12:.6f}")
        print(f"curvature_{label}_uv_per_ff2 = {branch[2] * 1e-24:.3e}")
    print(f"slope_difference_pct = {200 * (high[1] - low[1]) / (high[1] + low[1]):.4f}")
    others = found["others"]
    print(f"chop_ripple_uv = {others['ripple'] * 1e6:.2f}")
    print(f"chop_ripple_fb_uv = {others['ripple_fb'] * 1e6:.2f}")
    print(f"memory_mv = {others['memory'] * 1e3:.4f}")
    print(f"leak_per_frame = {others['leak']:.3e}")
    print(f"fit_residual_uv = {found['residual'] * 1e6:.3f}")
    print(f"fit_residual_af = {found['residual'] / (0.5 * (low[1] + high[1])) * 1e18:.1f}")
    deviation = transfer_deviation(low, high, found["c_feedback"])
    print(f"transfer_dev_af = {deviation * 1e18:.2f}")
    print(f"op_on_min_mv = {found['op_on_range'][0] * 1e3:.2f}")
    print(f"op_on_max_mv = {found['op_on_range'][1] * 1e3:.2f}")
    print(f"c_sensor_ff = {found['c_sensor'] * 1e15:.3f}")
    print(f"c_reference_ff = {found['c_reference'] * 1e15:.3f}")
    print(f"c_plates_ff = {found['c_plates'] * 1e15:.3f}")
    print(f"c_feedback_ff = {found['c_feedback'] * 1e15:.3f}")
    print(f"trim_code = {found['code']}")
    for delta, bit, previous, chop, state, step in found["points"]:
        print(f"frame at {delta * 1e15:.1f} fF, FB {bit} after {previous}, chop {chop}, "
              f"from {state * 1e3:.2f} mV: step {step * 1e3:.5f} mV")

    figures = transfer_sndr(found, run)
    for name, label in (("straight", "straight"), ("measured", "transfer")):
        print(f"sndr_{label}_noiseless_db = {figures[name, True][0]:.2f}")
        print(f"sndr_{label}_noiseless_mean_db = {figures[name, True][1]:.2f}")
        print(f"sndr_{label}_noiseless_undithered_db = {figures[name, False][0]:.2f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu time: {used.ru_utime + used.ru_stime:.1f} s")


if __name__ == "__main__":
    main()
