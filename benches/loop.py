"""Whole-converter run: trim search at the corner, then 48 decisions at dC = 0.15 pF."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import frame_loop  # noqa: E402
import measure  # noqa: E402
from converter import (FRAME, RESET_FRAMES, ROOT, TCLK, Ngspice, calibrate, comparator_offset,  # noqa: E402
                       converter_lines, converting_start, ota_figures, parameters, phase_sources,
                       search_trim, set_code)

DECISIONS = 48
# ngspice's own step limit is the 20 ns print step; 100 ns gave the same 48 decisions and summing
# common mode at tt in 15% less time, because the phase and clock edges are breakpoints anyway
MAX_STEP = 100e-9
SPAN_BASELINES = (4.5e-12, 4.75e-12, 5.0e-12, 5.25e-12, 5.5e-12)
OVERLOAD_BASELINE = 5.5e-12
# code 0 holds the loop for ten decisions, past the sequencer's restart at the eighth
OVERLOAD_FRAMES = 12


def write_decks(folder, vdd, dc, release, leak=None, sense_start=None, baseline=5e-12, rearm=1.0):
    """Two decks of one netlist: the trim search, with the board holding the reset state and
    then clocking the model's calibration frames, and the transient with the sequencer in
    d_cosim. Both add their logic after every device that draws mismatch, so the two sessions
    draw the same sample from one seed."""
    vvp = folder / "sequencer_cosim.vvp"
    if not vvp.exists():
        subprocess.run(
            ["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl/sequencer.sv"),
             str(ROOT / "benches/sequencer_cosim.sv")], check=True)

    top = ROOT / "cells/padchop.spice"
    if leak is not None:
        # leakage case: the top level with a current drawn from each summing node
        text, found = re.subn(r"^\.ends padchop$", f"i_leak_sp SP VSS {leak}\ni_leak_sn SN VSS {leak}\n.ends padchop",
                              top.read_text(), flags=re.MULTILINE)
        if found != 1:
            raise RuntimeError(f"{top}: no single '.ends padchop' to add the leakage before")
        top = folder / "padchop_leak.spice"
        top.write_text(text)

    common = converter_lines(dc, release, baseline=baseline, rearm=rearm, top=top)
    if sense_start is not None:
        common.append(f".ic v(sns)={sense_start}")
    name = "loop" if sense_start is None else f"loop_sense_{sense_start:g}"
    if baseline != 5e-12:
        name += f"_cb_{baseline * 1e12:g}p"

    search = folder / f"{name}_search.sp"
    search.write_text("\n".join(common + phase_sources(converting_start(release), vdd) + [".end", ""]))
    transient = folder / f"{name}.sp"
    transient.write_text("\n".join(common + [
        # ngspice lowers the case of the netlist, sim_args too, so the name is relative to the run folder
        f'.model seq d_cosim simulation="ivlng" sim_args=["{vvp.name}"]',
        f".include {ROOT / 'benches/loop_sequencer.spice'}", ".end", ""]))
    return search, transient


# capacitances that carry a mismatch draw, from the bench sensor to the last block of the top level
FINGERPRINT = ("@c.xcb1.c1[capacitance]", "@c.xcr5.c1[capacitance]",
               "@c.xdut.xexcite.xc_ref.c1[capacitance]", "@c.xdut.xtrim.xu0.xc.c1[capacitance]",
               "@c.xdut.xcomparator.xcpp.c1[capacitance]")


def fingerprint(spice):
    return [spice.value(probe) for probe in FINGERPRINT]


def summing_common_mode(spice, when, label):
    """Mean of SP and SN against VCM at `when`."""
    for node, probe in (("sp", "v(xdut.sp)"), ("sn", "v(xdut.sn)"), ("vcm", "v(vcm)")):
        spice.run(f"meas tran {node}_{label} find {probe} at={when:.6e}")
    return (spice.value(f"sp_{label}") + spice.value(f"sn_{label}")) / 2 - spice.value(f"vcm_{label}")


def sequencer_count(spice, vdd, when):
    """The sequencer's count of ones, read from its 16 output bits at `when`."""
    count = 0
    for bit in range(16):
        spice.run(f"meas tran count_bit{bit} find v(c{bit}) at={when:.6e}")
        count |= (spice.value(f"count_bit{bit}") > vdd / 2) << bit
    return count


def searched(folder, deck, vdd, release=None):
    """Trim search in a session of its own, with the fingerprint of its mismatch sample, and
    the model's calibration frames after it when a release time is given."""
    # d_cosim serves one analysis a session, so the AC runs of the search go in a session of their own
    with open(folder / "search.log", "w") as log:
        spice = Ngspice(folder, log)
        spice.run(f"source {deck}")
        drawn = fingerprint(spice)
        found = search_trim(spice, vdd)
        blocks = None if release is None else calibrate(spice, vdd, release, *found[:4])
        spice.close()
    return drawn, found, blocks


def model_decisions(folder, vdd, blocks):
    """The frame model's decisions over the same frames from the same start, noiseless, with
    the capacitances and calibration frames of this run and the OTA's gain at this corner."""
    model = parameters(blocks, ota_figures(folder, noise=False),
                       comparator_offset(folder, vdd, float(os.environ["SIGNOFF_VCM"])),
                       float(os.environ["SIGNOFF_VREF"]), float(os.environ["SIGNOFF_TEMP"]) + 273.15, noise=False)
    return frame_loop.run(model, blocks["c_sensor"], blocks["code"], blocks["c_delta"], DECISIONS + 1,
                          start=blocks["release"])[1:]


def transient_session(folder, deck, drawn, log):
    spice = Ngspice(folder, log)
    spice.run(f"source {deck}")
    if fingerprint(spice) != drawn:
        raise RuntimeError("the transient session drew another mismatch sample than the search")
    return spice


def convert(folder, vdd, dc, release, leak):
    """Trim search, then 48 decisions; prints the density figures."""
    search, transient = write_decks(folder, vdd, dc, release, leak=leak)
    converting = converting_start(release)
    stop = converting + (DECISIONS + 1) * FRAME * TCLK + 2 * TCLK

    # the model's agreement is held at the corners alone, so the leakage case and the
    # mismatch samples skip the calibration frames
    calibrated = leak is None and not os.environ.get("SIGNOFF_SEED")
    drawn, (sensor, reference, weights, code, residual), blocks = searched(
        folder, search, vdd, release=release if calibrated else None)

    with open(folder / "transient.log", "w") as log:
        spice = transient_session(folder, transient, drawn, log)
        set_code(spice, code, vdd)
        spice.run("save v(fb) v(valid) v(vcm) v(xdut.sp) v(xdut.sn) i(vdd_src) "
                  + " ".join(f"v(c{bit})" for bit in range(16)))
        spice.run(f"tran 20n {stop:.6e} 0 {MAX_STEP:.3e}")
        spice.run(f"meas tran idd_mean avg i(vdd_src) from={converting:.6e} to={stop:.6e}")
        idd = spice.value("idd_mean")
        end = stop - TCLK
        summing_cm = summing_common_mode(spice, end, "end")
        count = sequencer_count(spice, vdd, end)
        spice.run(f"wrdata {folder / 'decisions.txt'} v(fb) v(valid)")
        spice.close()

    times, (feedback, valid) = measure.read_columns(folder / "decisions.txt", 2)
    bits = measure.decisions(times, feedback, valid, vdd)
    if sum(bits) != count:
        raise RuntimeError(f"sequencer counted {count} ones, the feedback waveform shows {sum(bits)}")
    result = measure.density(bits, DECISIONS)

    print(f"trim_code = {code}")
    print(f"baseline_untrimmed_sch_pct = {100 * (sensor - reference) / measure.FULL_SCALE:.3f}")
    print(f"trim_residual_sch_pct = {100 * residual / measure.FULL_SCALE:.3f}")
    print(f"trim_unit_ff = {1e15 * weights[0]:.3f}")
    print(f"density = {result:.4f}")
    print(f"idd_ua = {-1e6 * idd:.3f}")
    print(f"summing_cm_mv = {1e3 * summing_cm:.2f}")
    print("bitstream: " + "".join(str(bit) for bit in bits[:DECISIONS]))
    if blocks is not None:
        modelled = [int(bit) for bit in model_decisions(folder, vdd, blocks)]
        density = measure.density(modelled, DECISIONS)
        print(f"density_model = {density:.4f}")
        print(f"density_gap_pct = {100 * abs(density - result):.3f}")
        print("bitstream of the model: " + "".join(str(bit) for bit in modelled))


def overload(folder, vdd, dc, release, reset=False):
    """Code 0 on a 5.5 pF baseline saturates the loop; the searched code is then set, with a
    one-clock rst_n pulse if `reset`, and the density is taken over the 48 decisions that follow."""
    converting = converting_start(release)
    # the code moves in clock 8, where EXT is low and the plates of set and cleared bits are both at 0 V
    switch = converting + (OVERLOAD_FRAMES * FRAME + 8.5) * TCLK
    # the sequencer restarts the integrator once the code change reaches it, for two frames
    stop = converting + (OVERLOAD_FRAMES + RESET_FRAMES + DECISIONS + 2) * FRAME * TCLK + 2 * TCLK
    rearm = 1.0
    if reset:
        rearm = switch
        stop += (RESET_FRAMES + 1) * FRAME * TCLK
    search, transient = write_decks(folder, vdd, dc, release, baseline=OVERLOAD_BASELINE, rearm=rearm)

    drawn, (_, _, _, code, residual), _ = searched(folder, search, vdd)

    with open(folder / "transient.log", "w") as log:
        spice = transient_session(folder, transient, drawn, log)
        spice.run("save v(fb) v(valid) v(vcm) v(xdut.sp) v(xdut.sn) v(overload) "
                  + " ".join(f"v(c{bit})" for bit in range(16)))
        spice.run(f"stop when time > {switch:.6e}")
        spice.run(f"tran 20n {stop:.6e} 0 {MAX_STEP:.3e}")
        paused = spice.value("time[length(time)-1]")
        # print gives the time to seven digits, so a pause at the code change may read up to 0.1 ns early
        if not switch - 1e-10 <= paused < switch + TCLK / 4:
            raise RuntimeError(f"the transient paused at {paused:.6e} s, not at the code change {switch:.6e} s")
        set_code(spice, code, vdd)
        spice.run("delete all")
        spice.run("resume")
        end = stop - TCLK
        if spice.value("time[length(time)-1]") < stop - TCLK / 100:
            raise RuntimeError("the transient did not run to its end after the code change")
        summing_cm = summing_common_mode(spice, end, "end")
        overload_cm = summing_common_mode(spice, switch, "switch")
        spice.run(f"meas tran flag_switch find v(overload) at={switch:.6e}")
        flagged = spice.value("flag_switch") > vdd / 2
        count = sequencer_count(spice, vdd, end)
        spice.run(f"wrdata {folder / 'decisions.txt'} v(fb) v(valid)")
        spice.close()

    times, (feedback, valid) = measure.read_columns(folder / "decisions.txt", 2)
    timed = measure.timed_decisions(times, feedback, valid, vdd)
    before = [bit for time, bit in timed if time < switch]
    after = measure.decisions_after(timed, switch)
    # a reset clears the sequencer's count too
    counted = after if reset else [bit for _, bit in timed]
    if sum(counted) != count:
        raise RuntimeError(f"sequencer counted {count} ones, the feedback waveform shows {sum(counted)}")
    # code 0 holds the loop at density 1, so the overload restart must have come at least once
    if len(before) < frame_loop.OVERLOAD_RUN or not flagged:
        raise RuntimeError(f"{len(before)} decisions before the code change and the overload flag "
                           f"{'set' if flagged else 'clear'}: code 0 did not overload the loop")

    print(f"trim_code = {code}")
    print(f"trim_residual_sch_pct = {100 * residual / measure.FULL_SCALE:.3f}")
    print(f"overload_density = {measure.density(before, len(before)):.4f}")
    print(f"overload_decisions = {len(before)}")
    print(f"overload_summing_cm_mv = {1e3 * overload_cm:.2f}")
    print(f"recovered_density = {measure.density(after, DECISIONS):.4f}")
    print(f"recovery_decisions = {measure.repeats(after, before[-1])}")
    print(f"summing_cm_mv = {1e3 * summing_cm:.2f}")
    print("bitstream before the code change: " + "".join(str(bit) for bit in before))
    print("bitstream after the code change: " + "".join(str(bit) for bit in after[:DECISIONS]))


def sense_reset(folder, vdd, release):
    """Sense node against VCM at the end of the integrator reset, from either rail."""
    released = converting_start(release)
    worst = 0.0
    for start in (0.0, vdd):
        _, deck = write_decks(folder, vdd, 0.15e-12, release, sense_start=start)
        with open(folder / f"sense_{start:g}.log", "w") as log:
            spice = Ngspice(folder, log)
            spice.run(f"source {deck}")
            spice.run("save v(sns) v(vcm)")
            spice.run(f"tran 20n {released + 4 * TCLK:.6e}")
            spice.run(f"meas tran sense_end find v(sns) at={released - 0.1e-6:.6e}")
            spice.run(f"meas tran vcm_end find v(vcm) at={released - 0.1e-6:.6e}")
            error = spice.value("sense_end") - spice.value("vcm_end")
            spice.close()
        print(f"sense_from_{'vss' if start == 0 else 'vdd'}_mv = {1e3 * error:.3f}")
        worst = max(worst, abs(error))
    print(f"sense_reset_mv = {1e3 * worst:.3f}")


def trim_span(folder, vdd):
    """Trim search alone over the sensor baselines that the trim must cancel."""
    worst = 0.0
    for baseline in SPAN_BASELINES:
        deck, _ = write_decks(folder, vdd, 0.15e-12, 25e-6, baseline=baseline)
        with open(folder / f"span_{baseline * 1e12:g}p.log", "w") as log:
            spice = Ngspice(folder, log)
            spice.run(f"source {deck}")
            sensor, reference, weights, code, residual = search_trim(spice, vdd)
            spice.close()
        label = f"{baseline * 1e12:.2f}".replace(".", "p")
        print(f"span_code_cb{label} = {code}")
        print(f"span_residual_cb{label}_pct = {100 * residual / measure.FULL_SCALE:.3f}")
        worst = max(worst, abs(residual))
    print(f"trim_span_residual_pct = {100 * worst / measure.FULL_SCALE:.3f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dc", type=float, default=0.15e-12, help="pressure signal in farads")
    parser.add_argument("--release", type=float, default=25e-6, help="reset release in seconds")
    parser.add_argument("--leak", help="current drawn from each summing node, as a SPICE value")
    parser.add_argument("--trim-span", action="store_true",
                        help="trim search alone at baselines of 4.5 to 5.5 pF")
    parser.add_argument("--sense-reset", action="store_true",
                        help="start the sense node at each rail and stop after the reset")
    parser.add_argument("--reset-after", action="store_true",
                        help="with --overload, pulse rst_n when the code changes")
    parser.add_argument("--overload", action="store_true",
                        help="code 0 on a 5.5 pF baseline, then the searched code and 48 decisions")
    arguments = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    if arguments.sense_reset:
        sense_reset(folder, vdd, arguments.release)
    elif arguments.trim_span:
        trim_span(folder, vdd)
    elif arguments.overload:
        overload(folder, vdd, arguments.dc, arguments.release, reset=arguments.reset_after)
    else:
        convert(folder, vdd, arguments.dc, arguments.release, arguments.leak)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu time: {used.ru_utime + used.ru_stime:.1f} s")


if __name__ == "__main__":
    main()
