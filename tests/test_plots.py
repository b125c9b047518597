import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))
import noise_budget  # noqa: E402
import plots  # noqa: E402

# sense-node noise in uV, OTA gain in dB and model SNDR in dB, unequal at every corner
CORNER_FIGURES = {"tt": (21.6044, 83.59, 88.11), "ss_cold": (17.8, 83.1251, 89.02), "ff_hot": (26.1, 82.4, 86.47)}


def loop_log(density, modelled):
    return (f"trim_code = 62\ndensity = {density:.4f}\nidd_ua = 42.500\n"
            f"bitstream: 1010\ndensity_model = {modelled:.4f}\ndensity_gap_pct = 0.000\n")


def point_density(dc_pf):
    return round((dc_pf + 0.3) / 0.9, 4)


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def fake_tree(base):
    runs, transfer = base / "runs", base / "transfer"
    model = runs / "model" / "tt"
    model.mkdir(parents=True)
    frequency = np.geomspace(0.1144, 29990, 300)
    np.savetxt(model / "model_spectrum.txt", np.column_stack([frequency, 1e-36 * (1 + frequency)]),
               header=plots.SPECTRUM_HEADER)
    steps = np.linspace(0, 0.3e-12, 31)
    np.savetxt(model / "model_transfer.txt", np.column_stack([steps, (steps + 0.3e-12) / 0.9e-12]),
               header=plots.TRANSFER_HEADER)

    for corner, (sigma, gain, sndr) in CORNER_FIGURES.items():
        write(runs / "ota_noise" / corner / "run.log", f"Circuit: ota_noise\nsns_noise_uv = {sigma}\n")
        write(runs / "ota_ac" / corner / "run.log", f"gain_sp_db = {gain + 0.5}\ngain_db = {gain}\npm_deg = 68.26\n")
        write(runs / "model" / corner / "command.log", f"sndr_cb5p5p_db = {sndr}\nsndr_db = {sndr}\n")

    rows = "".join(f"{f:.6e} {80 - 20 * math.log10(1 + f / 10):.6e} {f:.6e} {-90 * f / (f + 10):.6e}\n"
                   for f in np.geomspace(0.1, 1e9, 41))
    for state, _ in plots.LOOP_STATES:
        write(runs / "ota_ac" / "ss_cold" / f"loop_gain_{state}.txt", rows)

    write(runs / "loop" / "tt" / "command.log", loop_log(point_density(0.15), point_density(0.15) + 0.01))
    for bench in plots.TRANSFER_BENCHES:
        dc = plots.transfer_dc(bench)
        write(transfer / bench / "tt" / "command.log", loop_log(point_density(dc), point_density(dc) + 0.01))
    return runs, transfer


# readers

def test_spectrum_reads_back_exactly():
    frequency, density = plots.read_spectrum(CASES / "plots_spectrum.txt")
    assert list(frequency) == [0.11444091796875, 0.2288818359375, 0.34332275390625]
    assert list(density) == [5.875644492656539067e-25, 7.576967531111792361e-37, 4e-36]


def test_density_as_af_per_root_hz():
    assert plots.amplitude_af(np.array([4e-36, 1e-38])) == pytest.approx([2.0, 0.1], rel=1e-12)


def test_loop_log_figures():
    log = CASES / "plots_command.log"
    assert plots.read_figure(log, "density") == 0.5417
    assert plots.read_figure(log, "density_model") == 0.5208


def test_figure_names_in_the_other_order(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("density_model = 0.4583\ndensity = 0.5000\n")
    assert plots.read_figure(log, "density") == 0.5
    assert plots.read_figure(log, "density_model") == 0.4583


@pytest.mark.parametrize("name, dc", [("loop_dc_0p25", 0.25), ("loop_dc_0p05", 0.05), ("loop_dc_0p00", 0.0),
                                      ("loop_dc_0p30", 0.3)])
def test_transfer_bench_names(name, dc):
    assert plots.transfer_dc(name) == dc


@pytest.mark.parametrize("name", ["loop_dc_25", "loop_dc_0p25x", "loop_0p25", "loop_dc_-0p25"])
def test_other_bench_names_fail(name):
    with pytest.raises(plots.PlotError):
        plots.transfer_dc(name)


def test_wrdata_reads_back():
    frequency, gain, phase = plots.read_loop_gain(CASES / "plots_loop_gain.txt")
    assert list(frequency) == [0.1, 1e5, 1e7]
    assert list(gain) == [83.140979203, 7.8299686253, -43.236261323]
    assert list(phase) == [-0.31998597268, -101.6836707, 155.92130285]


def test_missing_file_names_it(tmp_path):
    absent = tmp_path / "ota_ac" / "ss_cold" / "loop_gain_sp.txt"
    with pytest.raises(plots.PlotError, match="loop_gain_sp.txt"):
        plots.read_loop_gain(absent)
    with pytest.raises(plots.PlotError, match="command.log"):
        plots.read_figure(tmp_path / "command.log", "density")


def test_missing_figure_line_fails():
    with pytest.raises(plots.PlotError, match="sndr_db"):
        plots.read_figure(CASES / "plots_command.log", "sndr_db")


@pytest.mark.parametrize("text", ["density = 0.54l7\n", "density = nan\n", "density =\n",
                                  "density = 0.5417 0.5000\n", "density = 0.5417\ndensity = 0.5417\n"])
def test_garbled_or_doubled_figure_fails(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(plots.PlotError, match="command.log"):
        plots.read_figure(log, "density")


@pytest.mark.parametrize("text", [
    "1e-1 80 1e-1 -1\n1e0 79\n",
    "1e-1 80 1e-1 -1\n1e0 79 1e0 -2 5\n",
    "1e-1 80 1e-1 -1\n1e0 7g 1e0 -2\n",
    "1e-1 80 1e-1 -1\n1e0 79 2e0 -2\n",
    "1e0 80 1e0 -1\n1e-1 79 1e-1 -2\n",
    "1e-1 80 1e-1 -1\n",
    "",
])
def test_bad_wrdata_fails(tmp_path, text):
    path = tmp_path / "loop_gain_open.txt"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match="loop_gain_open.txt"):
        plots.read_loop_gain(path)


@pytest.mark.parametrize("text", [
    "1.0 1e-36\n2.0 1e-36\n",
    "# delta_c_f density\n1.0 1e-36\n2.0 1e-36\n",
    "# frequency_hz psd_f2_per_hz\n1.0 1e-36\n2.0\n",
    "# frequency_hz psd_f2_per_hz\n1.0 1e-36\n2.0 1e-3x\n",
    "# frequency_hz psd_f2_per_hz\n1.0 1e-36\n2.0 0\n",
    "# frequency_hz psd_f2_per_hz\n0.0 1e-36\n2.0 1e-36\n",
])
def test_bad_spectrum_fails(tmp_path, text):
    path = tmp_path / "model_spectrum.txt"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match="model_spectrum.txt"):
        plots.read_spectrum(path)


def test_model_transfer_outside_density_range_fails(tmp_path):
    path = tmp_path / "model_transfer.txt"
    path.write_text("# delta_c_f density\n0 0.33\n1.5e-13 1.2\n")
    with pytest.raises(plots.PlotError, match="model_transfer.txt"):
        plots.read_model_transfer(path)


# figures from a whole tree

def test_transfer_points_in_order(tmp_path):
    runs, transfer = fake_tree(tmp_path)
    dc, transistors, modelled = plots.transfer_points(runs, transfer)
    assert list(dc) == [0.0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3]
    assert list(transistors) == [point_density(value) for value in dc]
    assert transistors[3] == 0.5
    assert modelled == pytest.approx(transistors + 0.01, abs=1e-9)


def test_budgets_read_each_corner(tmp_path):
    runs, _ = fake_tree(tmp_path)
    budgets = plots.corner_budgets(runs)
    assert list(budgets) == ["tt", "ss_cold", "ff_hot"]
    for corner, (sigma, gain, sndr) in CORNER_FIGURES.items():
        temperature = plots.CORNER_TEMPERATURES[corner]
        assert budgets[corner]["total_af"] == noise_budget.budget(sigma, gain, temperature)["total_af"]
        assert budgets[corner]["model_sndr_db"] == sndr
    ratio = budgets["ff_hot"]["tie_af"] / budgets["ss_cold"]["tie_af"]
    assert ratio == pytest.approx(math.sqrt(358.15 / 253.15), rel=1e-9)


def test_budget_error_names_the_logs(tmp_path):
    runs, _ = fake_tree(tmp_path)
    write(runs / "ota_noise" / "ff_hot" / "run.log", "sns_noise_uv = -3.0\n")
    with pytest.raises(plots.PlotError, match="ota_noise/ff_hot/run.log"):
        plots.corner_budgets(runs)


@pytest.mark.parametrize("removed", ["runs/model/ff_hot/command.log", "runs/ota_ac/ss_cold/loop_gain_reset.txt",
                                     "transfer/loop_dc_0p20/tt/command.log", "runs/loop/tt/command.log"])
def test_missing_input_writes_no_plot(tmp_path, removed):
    runs, transfer = fake_tree(tmp_path)
    (tmp_path / removed).unlink()
    out = tmp_path / "doc"
    with pytest.raises(plots.PlotError, match=Path(removed).name):
        plots.write_plots(runs, transfer, out)
    assert not out.exists()


def test_whole_tree_writes_four_plots(tmp_path):
    runs, transfer = fake_tree(tmp_path)
    out = tmp_path / "doc"
    written = plots.write_plots(runs, transfer, out)
    names = ["model_spectrum.png", "transfer_curve.png", "ota_loop_gain.png", "noise_budget.png"]
    assert sorted(path.name for path in written) == sorted(names)
    for name in names:
        image = (out / name).read_bytes()
        assert image.startswith(b"\x89PNG")
        assert len(image) < 100_000
