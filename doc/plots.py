"""Datasheet curves of padchop, drawn from the output files of a signoff run and of make transfer."""

import argparse
import io
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import converter  # noqa: E402
import measure  # noqa: E402
import noise_budget  # noqa: E402

CORNER_TEMPERATURES = {"tt": 27.0, "ss_cold": -20.0, "ff_hot": 85.0}
TRANSFER_BENCHES = ("loop_dc_0p00", "loop_dc_0p05", "loop_dc_0p10", "loop_dc_0p20", "loop_dc_0p25",
                    "loop_dc_0p30")
LOOP_DC_PF = 0.15
DECISIONS = 48
BAND_HZ = 10.0
NYQUIST_HZ = 30e3
LOOP_STATES = (("sp", "SNS on SP"), ("open", "SNS open"), ("reset", "reset closed"))
BUDGET_TERMS = (("opening_af", "transfer openings"), ("tie_af", "tie samples"),
                ("quantisation_af", "quantisation"), ("total_af", "total"))
SPECTRUM_HEADER = "frequency_hz psd_f2_per_hz"
TRANSFER_HEADER = "delta_c_f density"
SIZE = (6.0, 3.5)
DPI = 100
TITLE_SIZE = 9


class PlotError(ValueError):
    pass


# readers

def _lines(path):
    try:
        return Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise PlotError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: unreadable ({error})") from None


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: not finite: {text!r}")
    return value


def read_rows(path, fields, header=None):
    """Columns of a table of `fields` numbers a row, after the '# header' line if one is given."""
    lines = _lines(path)
    start = 0
    if header is not None:
        if not lines or not lines[0].startswith("#") or lines[0][1:].strip() != header:
            raise PlotError(f"{path}:1: expected the header '# {header}'")
        start = 1
    rows = []
    for number, line in enumerate(lines[start:], start + 1):
        words = line.split()
        if not words:
            continue
        if len(words) != fields:
            raise PlotError(f"{path}:{number}: expected {fields} columns, got {len(words)}")
        rows.append([_number(word, f"{path}:{number}") for word in words])
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    return np.array(rows).T


def _rising(path, values, what):
    if values[0] <= 0 or np.any(np.diff(values) <= 0):
        raise PlotError(f"{path}: {what} is not positive and rising")


def read_spectrum(path):
    """(frequency in Hz, one-sided density in F^2/Hz) of the model's output."""
    frequency, density = read_rows(path, 2, SPECTRUM_HEADER)
    _rising(path, frequency, "frequency")
    if np.any(density <= 0):
        raise PlotError(f"{path}: density is not positive")
    return frequency, density


def read_model_transfer(path):
    """(dC in F, noiseless mean density) of the model."""
    delta, density = read_rows(path, 2, TRANSFER_HEADER)
    if np.any(np.diff(delta) <= 0):
        raise PlotError(f"{path}: dC is not rising")
    if np.any((density < 0) | (density > 1)):
        raise PlotError(f"{path}: density outside 0 to 1")
    return delta, density


def read_loop_gain(path):
    """(frequency in Hz, gain in dB, phase in degrees) from ngspice wrdata of two vectors."""
    frequency, gain, again, phase = read_rows(path, 4)
    if not np.array_equal(frequency, again):
        raise PlotError(f"{path}: the two frequency columns differ")
    _rising(path, frequency, "frequency")
    return frequency, gain, phase


def read_figure(path, name):
    """Value of the one line 'name = value' in a bench log."""
    lines = _lines(path)
    try:
        return converter.printed(lines, [name])[name]
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}") from None


def transfer_dc(name):
    """dC in pF that a transfer bench's name carries (loop_dc_0p05 is 0.05 pF)."""
    match = re.fullmatch(r"loop_dc_(\d+)p(\d+)", name)
    if not match:
        raise PlotError(f"{name}: not a transfer bench name of the form loop_dc_0p05")
    return float(f"{match.group(1)}.{match.group(2)}")


# figures from the run folders

def transfer_points(runs, transfer):
    """Rows of dC in pF, transistor density and the model's density over the same decisions."""
    logs = [(transfer_dc(bench), Path(transfer) / bench / "tt" / "command.log") for bench in TRANSFER_BENCHES]
    logs.append((LOOP_DC_PF, Path(runs) / "loop" / "tt" / "command.log"))
    points = sorted((dc, read_figure(log, "density"), read_figure(log, "density_model")) for dc, log in logs)
    return np.array(points).T


def corner_budgets(runs):
    """Terms of the noise budget at each corner, with the model's SNDR as model_sndr_db."""
    runs = Path(runs)
    budgets = {}
    for corner, temperature in CORNER_TEMPERATURES.items():
        noise_log = runs / "ota_noise" / corner / "run.log"
        gain_log = runs / "ota_ac" / corner / "run.log"
        sigma = read_figure(noise_log, "sns_noise_uv")
        gain = read_figure(gain_log, "gain_db")
        try:
            terms = noise_budget.budget(sigma, gain, temperature)
        except noise_budget.BudgetError as error:
            raise PlotError(f"{noise_log} and {gain_log}: {error}") from None
        terms["model_sndr_db"] = read_figure(runs / "model" / corner / "command.log", "sndr_db")
        budgets[corner] = terms
    return budgets


def gather(runs, transfer):
    runs = Path(runs)
    model = runs / "model" / "tt"
    loop_gain = runs / "ota_ac" / "ss_cold"
    return {
        "spectrum": read_spectrum(model / "model_spectrum.txt"),
        "model_transfer": read_model_transfer(model / "model_transfer.txt"),
        "points": transfer_points(runs, transfer),
        "loop_gain": {state: read_loop_gain(loop_gain / f"loop_gain_{state}.txt") for state, _ in LOOP_STATES},
        "budgets": corner_budgets(runs),
    }


def amplitude_af(density):
    """Density in F^2/Hz as aF/sqrt(Hz)."""
    return np.sqrt(density) * 1e18


# plots

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def _png(pyplot, figure):
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    pyplot.close(figure)
    return buffer.getvalue()


def spectrum_plot(pyplot, spectrum):
    frequency, density = spectrum
    shown = frequency <= NYQUIST_HZ
    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.loglog(frequency[shown], amplitude_af(density[shown]), linewidth=0.8, label="model output")
    axes.axvline(BAND_HZ, color="black", linestyle="--", linewidth=0.8, label=f"{BAND_HZ:g} Hz band edge")
    axes.set_xlim(frequency[0], NYQUIST_HZ)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel(r"Input-referred density (aF/$\sqrt{\mathrm{Hz}}$)")
    axes.set_title("Model output spectrum, full-span sine, tt (an estimate: noise from .noise)",
                   fontsize=TITLE_SIZE)
    axes.grid(True, which="major")
    axes.legend(fontsize=8)
    return _png(pyplot, figure)


def transfer_plot(pyplot, model_transfer, points):
    delta, density = model_transfer
    dc, transistors, modelled = points
    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.plot(delta * 1e12, density, linewidth=1, label="model, noiseless mean")
    axes.plot(dc, transistors, "o", markersize=5, label=f"transistors, {DECISIONS} decisions")
    axes.plot(dc, modelled, "o", markerfacecolor="none", markersize=9, label=f"model, {DECISIONS} decisions")
    axes.set_xlabel("Input dC (pF)")
    axes.set_ylabel("Bitstream density")
    axes.set_title("Transfer curve, tt (model, and extracted OTA core with schematic blocks)",
                   fontsize=TITLE_SIZE)
    axes.grid(True)
    axes.legend(fontsize=8)
    return _png(pyplot, figure)


def loop_gain_plot(pyplot, loop_gain):
    figure, (magnitude, phase) = pyplot.subplots(2, 1, sharex=True, figsize=SIZE)
    for state, label in LOOP_STATES:
        frequency, gain, degrees = loop_gain[state]
        magnitude.semilogx(frequency, gain, linewidth=1, label=label)
        # ngspice's ph() wraps at -180 degrees, so the phase is unwrapped to keep each curve whole
        phase.semilogx(frequency, np.degrees(np.unwrap(np.radians(degrees))), linewidth=1, label=label)
    magnitude.axhline(0, color="black", linewidth=0.8)
    magnitude.set_ylabel("Gain (dB)")
    magnitude.set_title("Differential loop gain, extracted OTA core, ss_cold", fontsize=TITLE_SIZE)
    magnitude.legend(fontsize=7)
    phase.set_xlabel("Frequency (Hz)")
    phase.set_ylabel("Phase (deg)")
    phase.yaxis.set_major_locator(pyplot.MultipleLocator(180))
    for axes in (magnitude, phase):
        axes.grid(True)
    return _png(pyplot, figure)


def budget_plot(pyplot, budgets):
    corners = list(budgets)
    width = 0.2
    figure, axes = pyplot.subplots(figsize=SIZE)
    for index, (key, label) in enumerate(BUDGET_TERMS):
        offsets = np.arange(len(corners)) + (index - (len(BUDGET_TERMS) - 1) / 2) * width
        axes.bar(offsets, [budgets[corner][key] for corner in corners], width, label=label)

    top = max(budgets[corner]["total_af"] for corner in corners)
    for position, corner in enumerate(corners):
        terms = budgets[corner]
        axes.text(position, terms["total_af"] + 0.04 * top,
                  f"SNDR {terms['sndr_db']:.1f} dB budget\n{terms['model_sndr_db']:.1f} dB model",
                  ha="center", va="bottom", fontsize=7)

    axes.set_ylim(0, 1.6 * top)
    axes.set_xticks(range(len(corners)), corners)
    axes.set_ylabel("aF rms in band")
    axes.set_title("Noise budget per corner, extracted OTA core (estimates from .noise)", fontsize=TITLE_SIZE)
    axes.grid(True, axis="y")
    axes.legend(fontsize=7, ncol=len(BUDGET_TERMS), loc="upper center")
    return _png(pyplot, figure)


def write_plots(runs, transfer, out):
    """Reads every input, then draws and writes all four plots; returns their paths."""
    data = gather(runs, transfer)
    pyplot = _pyplot()
    images = {
        "model_spectrum.png": spectrum_plot(pyplot, data["spectrum"]),
        "transfer_curve.png": transfer_plot(pyplot, data["model_transfer"], data["points"]),
        "ota_loop_gain.png": loop_gain_plot(pyplot, data["loop_gain"]),
        "noise_budget.png": budget_plot(pyplot, data["budgets"]),
    }
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, image in images.items():
        (out / name).write_bytes(image)
        written.append(out / name)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves of padchop as PNG files.")
    parser.add_argument("--runs", required=True, help="spec folder of a signoff run on signoff/padchop.toml")
    parser.add_argument("--transfer", required=True, help="spec folder of the make transfer runs")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    try:
        written = write_plots(arguments.runs, arguments.transfer, arguments.out)
    except PlotError as error:
        sys.exit(f"plots: {error}")
    for path in written:
        print(path)


if __name__ == "__main__":
    main()
