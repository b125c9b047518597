"""The converter on its board in ngspice: sessions, decks and the block simulations of the model."""

import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import frame_loop  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TCLK = 1 / 960e3
FIRST_EDGE = 0.5e-6
FRAME = 16
RESET_FRAMES = 2
AC_FREQUENCY = 1e3
SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
RELEASE = 25e-6
BASELINE = 5e-12
DELTA = 0.15e-12
# The calibration frames step at up to 200 ns at a reltol of 1e-3, because no decision of the
# comparator is read in them. Against 20 ns and 1e-4 the walk at tt gave the same leak within
# 1e-6 a frame, the injection within 0.3 uV and the memory within 4e-5, in about half the time.
MAX_STEP = 200e-9
RELTOL = 1e-3
# the held frames drift slowly after the reset, and a quadratic in time took the residual of the
# walk's fit from 4.1 to 0.4 uV at tt; a cubic follows the walk's own shape and takes the leak too
DRIFT_TERMS = 2

class Ngspice:
    """ngspice in pipe mode, one command at a time."""

    MARK = "padchop-command-done"

    def __init__(self, folder, log):
        self.log = log
        (Path(folder) / ".spiceinit").write_text(SPICE_INIT)
        self.process = subprocess.Popen(
            ["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1)

    def run(self, command):
        self.process.stdin.write(f"{command}\necho {self.MARK}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == self.MARK:
                break
            lines.append(line.rstrip("\n"))
        else:
            raise RuntimeError(f"ngspice ended during: {command}")
        for line in lines:
            lowered = line.lower()
            if ("error" in lowered and "no error" not in lowered) or "unable to open" in lowered \
                    or "mismatched xspice/co-simulator" in lowered or "timestep too small" in lowered:
                raise RuntimeError(f"ngspice: {line.strip()} (during: {command})")
        return lines

    def value(self, expression):
        for line in self.run(f"print {expression}"):
            name, _, number = line.partition(" = ")
            if name.strip() == expression.replace(" ", ""):
                return float(number.split(",")[0])
        raise RuntimeError(f"ngspice printed no value for {expression}")

    def close(self):
        # drain what ngspice prints on its way out, or a full pipe holds it forever
        remaining, _ = self.process.communicate("quit\n")
        self.log.write(remaining)


def capacitance(spice, source):
    """Charge that a 1 V AC step on `source` moves into the sense node, as a capacitance."""
    spice.run(f"alter @{source}[acmag]=1")
    spice.run(f"ac lin 1 {AC_FREQUENCY} {AC_FREQUENCY}")
    current = complex(spice.value("real(i(v_vcm_meter))"), spice.value("imag(i(v_vcm_meter))"))
    # a meter's AC sits between the pin and the plate, so the plate moves by -1 V
    drive = -1.0
    if source == "vref_src":
        drive = complex(spice.value("real(v(vref))"), spice.value("imag(v(vref))"))
    spice.run(f"alter @{source}[acmag]=0")
    return -(current / drive).imag / (2 * math.pi * AC_FREQUENCY)


def search_trim(spice, vdd):
    """Sensor, baseline and bit weights from AC runs in the reset state, then the nearest code."""
    sensor = capacitance(spice, "v_meter_cb")
    reference = capacitance(spice, "v_meter_cr")
    if not (4e-12 < sensor < 6e-12 and 4.4e-12 < reference < 4.6e-12):
        raise RuntimeError(f"sensor reads CB = {sensor:.4e} F, CR = {reference:.4e} F")
    plates = capacitance(spice, "vref_src")
    weights = []
    for bit in range(measure.TRIM_BITS):
        spice.run(f"alter v_t{bit} dc={vdd}")
        weights.append(capacitance(spice, "vref_src") - plates)
        spice.run(f"alter v_t{bit} dc=0")
    code, residual = measure.nearest_code(sensor - reference, weights)
    return sensor, reference, weights, code, residual


def first_edge_after(time):
    return FIRST_EDGE + math.ceil((time - FIRST_EDGE) / TCLK) * TCLK


def converting_start(release):
    """Start of the first converting frame, where rst_int falls."""
    return first_edge_after(release) + (FRAME * RESET_FRAMES - 1) * TCLK


def set_code(spice, code, vdd):
    for bit in range(measure.TRIM_BITS):
        spice.run(f"alter v_t{bit} dc={vdd if code >> bit & 1 else 0}")


@dataclasses.dataclass(frozen=True)
class Run:
    """The run folder and the corner's settings that signoff gives a command bench."""
    folder: Path
    vdd: float
    vref: float
    vcm: float
    temperature: float

    @classmethod
    def from_environment(cls):
        return cls(Path(os.environ["SIGNOFF_DIR"]).resolve(), float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_VREF"]), float(os.environ["SIGNOFF_VCM"]),
                   float(os.environ["SIGNOFF_TEMP"]) + 273.15)


def converter_lines(dc, release, baseline=5e-12, rearm=1.0, top=ROOT / "cells/padchop.spice"):
    """Deck lines of the whole converter on its board, before the logic that drives it."""
    return [
        "padchop whole converter",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'cells/integrator.spice'}",
        f".include {top}",
        f".param cb={baseline} delta_c={dc} t_release={release} t_rearm={rearm}",
        f".include {ROOT / 'benches/loop.spice'}",
    ]


HELD, UP, DOWN = (False, 0), (True, 0), (True, 1)


def walk(steps, turns, hold):
    """Calibration frames, (plates move, feedback bit), that walk OP - ON through `steps` after
    the frame that carries the reset release and two held frames, with `hold` held frames after
    each step but the turns, and one held frame more where needed so that every hold starts in
    chop phase 0."""
    frames = [HELD] * 3
    for index, step in enumerate(steps):
        frames.append(step)
        if index in turns:
            continue
        if len(frames) % 2:
            frames.insert(-1, HELD)
        frames += [HELD] * hold
    return tuple(frames)


# Plate frames with FB low (up) and high (down) walk OP - ON to about +50, +100, (+150), +100,
# +50, (0), -50, -100, (-150), -100, -50 and 0 mV, and the plates are held at each state for as
# many frames as the memory reaches. Reaching every state from both sides tells the leak of each
# chop phase from the memory, across the integrator's swing, and the plate frames give the step.
# The states in parentheses turn the walk.
CALIBRATION = walk((UP, UP, UP, DOWN, DOWN, DOWN, DOWN, DOWN, DOWN, UP, UP, UP), (2, 5, 8), frame_loop.MEMORY_TERMS)
# OP - ON is read in clock 15, after both transfers, where the comparator reads it
SAMPLE_CLOCK = 15.5
PLATE_CLOCKS = range(3, 10)
P2_CLOCKS = range(2, 8)
P1_CLOCKS = range(9, 15)
STROBE_CLOCK = 15

INTEGRATOR_PLATES = 16
ANCHOR_PLATES = 22
DITHER_BITS = frame_loop.DITHER_BITS


def frame_levels(frame, clock, schedule=CALIBRATION):
    """Sequencer outputs, as 0 or 1, in one clock of a converting frame of `schedule`."""
    moves, feedback = schedule[frame] if frame < len(schedule) else (False, 0)
    return {
        "p1": int(clock in P1_CLOCKS),
        "p2": int(clock in P2_CLOCKS),
        "plate": int(moves and clock in PLATE_CLOCKS),
        "fb": feedback,
        "chop": frame % 2,
        "strobe": int(clock == STROBE_CLOCK),
        "rsti": 0,
        "valid": 0,
        "d0": 0,
        "d1": 0,
        "d2": 0,
    }


def phase_sources(start, vdd, edge=2e-9, schedule=CALIBRATION):
    """PWL sources for the *_a nodes of the board: the reset state, whose levels are also the
    sources' dc values for the AC runs, then the frames of `schedule` from `start`."""
    reset = {"p1": 0, "p2": 0, "plate": 0, "fb": 0, "chop": 0, "strobe": 0, "rsti": 1, "valid": 0,
             "d0": 0, "d1": 0, "d2": 0}
    points = {name: [(0.0, level)] for name, level in reset.items()}
    for index in range((len(schedule) + 1) * FRAME):
        when = start + index * TCLK
        for name, level in frame_levels(index // FRAME, index % FRAME, schedule).items():
            last = points[name][-1][1]
            if level != last:
                points[name] += [(when, last), (when + edge, level)]
    lines = []
    for name, wave in points.items():
        pairs = " ".join(f"{time:.9e} {level * vdd:g}" for time, level in wave)
        lines.append(f"v_{name}_a {name}_a 0 dc {reset[name] * vdd:g} pwl({pairs})")
    return lines


def plate_capacitances(spice, vdd):
    """Plate capacitance into SNS with PLATE set and FB high, and what FB low adds (CREF + CHR),
    from the reset state, in a session of the deck that phase_sources drives."""
    # plates at B: the sensor plate and CO follow VREF, and CREF with CHR unless FB is set
    spice.run(f"alter v_plate_a dc={vdd}")
    spice.run(f"alter v_fb_a dc={vdd}")
    without_feedback = capacitance(spice, "vref_src")
    spice.run("alter v_fb_a dc=0")
    with_feedback = capacitance(spice, "vref_src")
    spice.run("alter v_plate_a dc=0")
    return without_feedback, with_feedback - without_feedback


def integrator_capacitance(spice):
    """CINT, the mean of the two sides' MIM instances at the corner and sample."""
    return (instance_sum(spice, "xcint1_{}", INTEGRATOR_PLATES)
            + instance_sum(spice, "xcint2_{}", INTEGRATOR_PLATES)) / 2


def calibrate(spice, vdd, release, sensor, reference, weights, code, schedule=CALIBRATION):
    """CO, CREF + CHR and the integrator from the reset state, then the calibration frames
    of `schedule` in a transient, in a session of the deck that phase_sources drives."""
    delta = capacitance(spice, "v_meter_dc")
    parasitic = capacitance(spice, "v_meter_cp")
    without_feedback, feedback = plate_capacitances(spice, vdd)
    # dither plates, each bit set in turn from the reset state
    resting = capacitance(spice, "vref_src")
    dither = []
    for bit in range(DITHER_BITS):
        spice.run(f"alter v_d{bit}_a dc={vdd}")
        dither.append(capacitance(spice, "vref_src") - resting)
        spice.run(f"alter v_d{bit}_a dc=0")
    integrator = integrator_capacitance(spice)
    anchor = (instance_sum(spice, "xcanchp_{}", ANCHOR_PLATES)
              + instance_sum(spice, "xcanchn_{}", ANCHOR_PLATES)) / 2

    set_code(spice, code, vdd)
    states = clocked_states(spice, converting_start(release), len(schedule))

    offset = without_feedback - sensor - delta
    trimmed = sensor + delta + offset - reference - sum(w for bit, w in enumerate(weights) if code >> bit & 1)
    found = {
        "c_sensor": sensor, "c_delta": delta, "c_reference": reference, "c_parasitic": parasitic,
        "trim_weights": tuple(weights), "code": code, "c_offset": offset, "c_feedback": feedback,
        "c_integrator": integrator, "c_anchor": anchor, "dither_plates": tuple(dither),
    }
    found |= frame_steps(states, feedback, schedule, tail_decay(integrator, anchor, sense_capacitance(found)))
    return found | {"input_check": found["plate_input"] - trimmed, "states": tuple(states)}


def sense_capacitance(found):
    """C_SNS: every plate on the sense node, the whole trim array and the bench's parasitic."""
    return (found["c_sensor"] + found["c_delta"] + found["c_reference"] + sum(found["trim_weights"])
            + found["c_offset"] + found["c_feedback"] + found["c_parasitic"] + sum(found["dither_plates"]))


def tail_decay(integrator, anchor, sense):
    """rho, what a frame leaves of the summing nodes' common-mode error. Each transfer shares the
    tied sense node with one summing node, whose common mode sits on CINT and its anchor, and the
    OTA spreads the change over both nodes, twice a frame."""
    node = 2 * (integrator + anchor)
    return (node / (node + sense)) ** 2


def clocked_states(spice, start, frames):
    """OP - ON in clock 15 of the frame before `start` and of each of `frames` frames after it,
    from a transient of the deck that phase_sources drives."""
    # trapezoidal steps stopped at a phase edge in one mismatch sample (timestep too small at
    # the EXR meter), so the clocked frames integrate with gear
    spice.run(f"option method=gear reltol={RELTOL:g}")
    spice.run("save v(xdut.op) v(xdut.on)")
    spice.run(f"tran 20n {start + frames * FRAME * TCLK:.6e} 0 {MAX_STEP:.3e}")
    spice.run("let integrated = v(xdut.op) - v(xdut.on)")
    states = []
    for frame in range(-1, frames):
        when = start + (frame * FRAME + SAMPLE_CLOCK) * TCLK
        spice.run(f"meas tran state{frame + 1} find integrated at={when:.6e}")
        states.append(spice.value(f"state{frame + 1}"))
    return states


def frame_steps(states, feedback, schedule=CALIBRATION, decay=None):
    """Injection and leak of each chop phase, the memory and its tail, the step k per farad, the
    reset release and the net plate capacitance, from OP - ON before the release and after each
    frame of `schedule`; the tail decays by `decay` a frame, none when None."""
    states = [measure.finite(state, f"state {index}") for index, state in enumerate(states)]
    if len(states) != len(schedule) + 1:
        raise measure.MeasureError(f"{len(states)} states, {len(schedule) + 1} expected")
    feedback = measure.finite(feedback, "feedback capacitance")
    if feedback <= 0:
        raise measure.MeasureError(f"feedback capacitance is not positive: {feedback}")
    moves = [moves for moves, _ in schedule]
    held = measure.held_fit(states, moves, positions=frame_loop.MEMORY_TERMS, decay=decay, drift=DRIFT_TERMS,
                            halves=True)
    injection, leak, memory, tail, drift = (held[name] for name in ("injection", "leak", "memory", "tail", "drift"))
    # the leak that a tail decaying 0.05 faster or slower would give
    resolution = 0.0
    if decay is not None:
        for other in (decay - 0.05, min(decay + 0.05, 0.99)):
            refit = measure.held_fit(states, moves, positions=frame_loop.MEMORY_TERMS, decay=other, drift=DRIFT_TERMS)
            resolution = max(resolution, *(abs(a - b) for a, b in zip(refit["leak"], leak)))
    steps = np.diff(states)
    further = held["tails"]

    # a plate frame's own plate charge, without its injection and its drift, the leak of its state
    # and the memory of the frames before
    def own(frame):
        drifted = injection[frame % 2] + sum(value * ((frame / len(schedule)) ** power - 1)
                                             for power, value in enumerate(drift, 1))
        earlier = sum(share * steps[frame - back] for back, share in enumerate(memory, 1))
        return steps[frame] + leak[frame % 2] * states[frame] - drifted - earlier - tail * further[frame]

    low, high = (float(np.mean([own(frame) for frame, (moves, bit) in enumerate(schedule)
                                if moves and bit == level])) for level in (0, 1))
    scale = (low - high) / feedback
    if scale <= 0:
        raise measure.MeasureError(f"the feedback charge moved OP - ON the wrong way ({scale:.3e} V/F)")
    first = injection[0] - sum(drift)
    return {
        "injection": injection,
        "leak": leak,
        "leak_resolution": resolution,
        "memory": memory,
        "tail": tail,
        "tail_decay": decay or 0.0,
        "drift": drift,
        "halves": {name: held[name] for name in ("leak_positive", "leak_negative") if name in held},
        "held_residual": held["residual"],
        "scale": scale,
        "release": float(steps[0]) - first,
        "plate_input": low / scale,
    }


def preamp_offset(balanced, driven, step):
    """Input offset from the preamplifier output at zero input and at a differential input `step`."""
    slope = (measure.finite(driven, "driven output") - measure.finite(balanced, "balanced output")) / step
    if abs(slope) < 1:
        raise measure.MeasureError(f"comparator preamplifier gain {slope:.3g} is below 1")
    return -balanced / slope


def plain_deck(folder, bench, name):
    """A plain bench deck with the corner's header and netlist, its includes made absolute."""
    text = (ROOT / "benches" / bench).read_text().splitlines()
    lines = [text[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    for line in text[1:]:
        found = re.match(r"^\.include\s+(\S+)\s*$", line, flags=re.IGNORECASE)
        if found and not Path(found.group(1)).is_absolute():
            line = f".include {(ROOT / 'benches' / found.group(1)).resolve()}"
        lines.append(line)
    deck = folder / name
    deck.write_text("\n".join(lines) + "\n")
    return deck


def printed(lines, names):
    """Figures printed as 'name = value'; each must appear exactly once."""
    found = {}
    for line in lines:
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise measure.MeasureError(f"{match.group(1)} printed twice")
            found[match.group(1)] = measure.finite(match.group(2), match.group(1))
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasureError(f"the deck printed no {', '.join(missing)}")
    return found


def run_plain(folder, bench, names):
    deck = plain_deck(folder, bench, f"model_{Path(bench).stem}.sp")
    with open(folder / f"model_{Path(bench).stem}.log", "w") as log:
        spice = Ngspice(folder, log)
        lines = spice.run(f"source {deck}")
        spice.close()
    return printed(lines, names)


def ota_figures(folder, noise=True):
    """DC gain under the integrator load, and the noise that SNS samples, at the bias block's current."""
    found = run_plain(folder, "ota_ac.sp", ["gain_db"])
    if noise:
        found |= run_plain(folder, "ota_noise.sp", ["sns_noise_uv", "dm_spot_1hz_nv", "dm_chop_nv"])
    return found


def comparator_offset(folder, vdd, vcm):
    """Input offset of the comparator's preamplifier from two operating points; the latch is not included."""
    deck = folder / "model_comparator.sp"
    deck.write_text("\n".join([
        "comparator preamplifier offset",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f"vsupply vdd 0 {vdd}",
        "xbias vdd 0 ibota ibcmp bias",
        "xotaref ibota ibota vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        f"vinp inp 0 {vcm}",
        f"vinn inn 0 {vcm}",
        "vclk clk 0 0",
        "xdut vdd 0 ibcmp inp inn clk q qb comparator",
        ".end", ""]))
    with open(folder / "model_comparator.log", "w") as log:
        spice = Ngspice(folder, log)
        spice.run(f"source {deck}")
        spice.run("op")
        balanced = spice.value("v(xdut.pn)") - spice.value("v(xdut.pp)")
        spice.run(f"alter vinp dc={vcm + 1e-3}")
        spice.run(f"alter vinn dc={vcm - 1e-3}")
        spice.run("op")
        driven = spice.value("v(xdut.pn)") - spice.value("v(xdut.pp)")
        spice.close()
    return preamp_offset(balanced, driven, 2e-3)


def instance_sum(spice, pattern, count):
    return sum(spice.value(f"@c.xdut.xintegrator.xfeedback.{pattern.format(index)}.c1[capacitance]")
               for index in range(count))


def converter_figures(folder, vdd, schedule=CALIBRATION):
    """The whole converter's capacitances and calibration frames, in a deck of its own."""
    deck = folder / "model_converter.sp"
    deck.write_text("\n".join(converter_lines(DELTA, RELEASE, baseline=BASELINE)
                               + phase_sources(converting_start(RELEASE), vdd, schedule=schedule) + [".end", ""]))
    with open(folder / "model_converter.log", "w") as log:
        spice = Ngspice(folder, log)
        spice.run(f"source {deck}")
        found = calibrate(spice, vdd, RELEASE, *search_trim(spice, vdd)[:4], schedule=schedule)
        spice.close()
    return found


def parameters(converter, ota, offset, vref, temperature, noise=True, references=(0.0, 0.0), branches=None):
    """The frame model's parameters; without noise the OTA's noise figures are not needed.

    references holds the sampled noise of VREF and VCM (V rms), and branches the deviations of the
    measured frame steps from the straight step (low, high, origin), straight when None."""
    dither = converter["dither_plates"]
    trimmed = sum(weight for bit, weight in enumerate(converter["trim_weights"]) if converter["code"] >> bit & 1)
    sense = sense_capacitance(converter)
    plates = (converter["c_sensor"] + converter["c_delta"] + converter["c_offset"] + converter["c_reference"]
              + trimmed + converter["c_feedback"] + sum(dither))
    white = ota["dm_chop_nv"] * 1e-9 if noise else 0.0
    spot = ota["dm_spot_1hz_nv"] * 1e-9 if noise else 0.0
    low, high, origin = branches if branches is not None else ((0.0,) * 3, (0.0,) * 3, 0.0)
    return frame_loop.Parameters.from_mapping({
        "vref": vref,
        "temperature": temperature,
        "c_reference": converter["c_reference"],
        "trim_weights": converter["trim_weights"],
        "c_offset": converter["c_offset"],
        "c_feedback": converter["c_feedback"],
        "c_sense": sense,
        "c_integrator": converter["c_integrator"],
        "c_anchor": converter["c_anchor"],
        # the calibration frames measure the whole transfer, incomplete settling included
        "share": converter["scale"] * converter["c_integrator"] / (2 * vref),
        "settle": 0.0,
        "ota_gain": 10 ** (ota["gain_db"] / 20),
        "injection": converter["injection"],
        "leak": converter["leak"],
        "memory": converter["memory"],
        "tail": converter["tail"],
        "tail_decay": converter["tail_decay"],
        "comparator_offset": offset,
        "sense_noise": ota["sns_noise_uv"] * 1e-6 if noise else 0.0,
        "flicker_1hz": math.sqrt(max(spot ** 2 - white ** 2, 0.0)),
        "vref_noise": references[0] if noise else 0.0,
        "vcm_noise": references[1] if noise else 0.0,
        "c_plates": plates,
        # a dither plate moves only while SNS sits on SP, so half its charge is differential
        "dither_weights": tuple(plate / 2 for plate in dither),
        "branch_low": low,
        "branch_high": high,
        "branch_origin": origin,
    })
