"""Whole-converter run: trim search at the corner, then 48 decisions at dC = 0.15 pF."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TCLK = 1 / 960e3
FIRST_EDGE = 0.5e-6
FRAME = 16
RESET_FRAMES = 2
DECISIONS = 48
AC_FREQUENCY = 1e3
SPAN_BASELINES = (4.5e-12, 4.75e-12, 5.0e-12, 5.25e-12, 5.5e-12)
OVERLOAD_BASELINE = 5.5e-12
OVERLOAD_DECISIONS = 16
SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class Ngspice:
    """ngspice in pipe mode, one command at a time."""

    MARK = "padchop-command-done"

    def __init__(self, folder, log):
        self.log = log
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
                    or "mismatched xspice/co-simulator" in lowered:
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


def write_decks(folder, dc, release, leak=None, sense_start=None, baseline=5e-12, rearm=1.0):
    """Two decks of one netlist: the trim search with the board holding the reset state,
    and the transient with the sequencer in d_cosim. Both add their logic after every
    device that draws mismatch, so the two sessions draw the same sample from one seed."""
    vvp = folder / "sequencer_cosim.vvp"
    if not vvp.exists():
        subprocess.run(
            ["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl/sequencer.sv"),
             str(ROOT / "benches/sequencer_cosim.sv")], check=True)
        (folder / ".spiceinit").write_text(SPICE_INIT)

    top = ROOT / "cells/padchop.spice"
    if leak is not None:
        # leakage case: the top level with a current drawn from each summing node
        text, found = re.subn(r"^\.ends padchop$", f"i_leak_sp SP VSS {leak}\ni_leak_sn SN VSS {leak}\n.ends padchop",
                              top.read_text(), flags=re.MULTILINE)
        if found != 1:
            raise RuntimeError(f"{top}: no single '.ends padchop' to add the leakage before")
        top = folder / "padchop_leak.spice"
        top.write_text(text)

    common = [
        "padchop whole converter",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'cells/integrator.spice'}",
        f".include {top}",
        f".param cb={baseline} delta_c={dc} t_release={release} t_rearm={rearm}",
        f".include {ROOT / 'benches/loop.spice'}",
    ]
    if sense_start is not None:
        common.append(f".ic v(sns)={sense_start}")
    name = "loop" if sense_start is None else f"loop_sense_{sense_start:g}"
    if baseline != 5e-12:
        name += f"_cb_{baseline * 1e12:g}p"

    search = folder / f"{name}_search.sp"
    search.write_text("\n".join(common + [f".include {ROOT / 'benches/loop_reset.spice'}", ".end", ""]))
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


def converting_start(release):
    """Start of the first converting frame, where rst_int falls."""
    return first_edge_after(release) + (FRAME * RESET_FRAMES - 1) * TCLK


def set_code(spice, code, vdd):
    for bit in range(measure.TRIM_BITS):
        spice.run(f"alter v_t{bit} dc={vdd if code >> bit & 1 else 0}")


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


def searched(folder, deck, vdd):
    """Trim search in a session of its own, with the fingerprint of its mismatch sample."""
    # d_cosim serves one analysis a session, so the AC runs of the search go in a session of their own
    with open(folder / "search.log", "w") as log:
        spice = Ngspice(folder, log)
        spice.run(f"source {deck}")
        drawn = fingerprint(spice)
        found = search_trim(spice, vdd)
        spice.close()
    return drawn, found


def transient_session(folder, deck, drawn, log):
    spice = Ngspice(folder, log)
    spice.run(f"source {deck}")
    if fingerprint(spice) != drawn:
        raise RuntimeError("the transient session drew another mismatch sample than the search")
    return spice


def convert(folder, vdd, dc, release, leak):
    """Trim search, then 48 decisions; prints the density figures."""
    search, transient = write_decks(folder, dc, release, leak=leak)
    converting = converting_start(release)
    stop = converting + (DECISIONS + 1) * FRAME * TCLK + 2 * TCLK

    drawn, (sensor, reference, weights, code, residual) = searched(folder, search, vdd)

    with open(folder / "transient.log", "w") as log:
        spice = transient_session(folder, transient, drawn, log)
        set_code(spice, code, vdd)
        spice.run("save v(fb) v(valid) v(vcm) v(xdut.sp) v(xdut.sn) i(vdd_src) "
                  + " ".join(f"v(c{bit})" for bit in range(16)))
        spice.run(f"tran 20n {stop:.6e}")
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


def overload(folder, vdd, dc, release, reset=False):
    """Code 0 on a 5.5 pF baseline saturates the loop; the searched code is then set, with a
    one-clock rst_n pulse if `reset`, and the density is taken over the 48 decisions that follow."""
    converting = converting_start(release)
    # the code moves in clock 8, where EXT is low and the plates of set and cleared bits are both at 0 V
    switch = converting + (OVERLOAD_DECISIONS * FRAME + 8.5) * TCLK
    stop = converting + (OVERLOAD_DECISIONS + DECISIONS + 1) * FRAME * TCLK + 2 * TCLK
    rearm = 1.0
    if reset:
        rearm = switch
        stop += (RESET_FRAMES + 1) * FRAME * TCLK
    search, transient = write_decks(folder, dc, release, baseline=OVERLOAD_BASELINE, rearm=rearm)

    drawn, (_, _, _, code, residual) = searched(folder, search, vdd)

    with open(folder / "transient.log", "w") as log:
        spice = transient_session(folder, transient, drawn, log)
        spice.run("save v(fb) v(valid) v(vcm) v(xdut.sp) v(xdut.sn) "
                  + " ".join(f"v(c{bit})" for bit in range(16)))
        spice.run(f"stop when time > {switch:.6e}")
        spice.run(f"tran 20n {stop:.6e}")
        paused = spice.value("time[length(time)-1]")
        if not switch <= paused < switch + TCLK / 4:
            raise RuntimeError(f"the transient paused at {paused:.6e} s, not at the code change {switch:.6e} s")
        set_code(spice, code, vdd)
        spice.run("delete all")
        spice.run("resume")
        end = stop - TCLK
        if spice.value("time[length(time)-1]") < stop - TCLK / 100:
            raise RuntimeError("the transient did not run to its end after the code change")
        summing_cm = summing_common_mode(spice, end, "end")
        overload_cm = summing_common_mode(spice, switch, "switch")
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
    if len(before) != OVERLOAD_DECISIONS:
        raise RuntimeError(f"{len(before)} decisions before the code change, {OVERLOAD_DECISIONS} expected")

    print(f"trim_code = {code}")
    print(f"trim_residual_sch_pct = {100 * residual / measure.FULL_SCALE:.3f}")
    print(f"overload_density = {measure.density(before, OVERLOAD_DECISIONS):.4f}")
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
        _, deck = write_decks(folder, 0.15e-12, release, sense_start=start)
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
        deck, _ = write_decks(folder, 0.15e-12, 25e-6, baseline=baseline)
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
