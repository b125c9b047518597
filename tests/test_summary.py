import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "crossings"))
import summary  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
VALUES = "row,where,value,unit,netlist\n"


def spec_folder(path, table_rows, values):
    path.mkdir(parents=True, exist_ok=True)
    (path / "table.md").write_text(HEADER + "".join(line + "\n" for line in table_rows))
    (path / "values.csv").write_text(VALUES + "".join(line + "\n" for line in values))
    return path


STARTUP = ["startup,ff_hot_1v62,2.712772,us,schematic", "startup,ss_cold_1v98,24.5,us,schematic"]
STARTUP_ROW = "| Bias start-up time | at most 20 | 24.5 | us | ss_cold_1v98 | 2.7128 | 24.5 | missed on the schematic |"
SHARE = ["transfer_share,ff_hot_1v62,0.81,,schematic", "transfer_share,ss_cold_1v98,0.75,,schematic"]
SHARE_ROW = "| Share of the plate charge | at least 0.7 | 0.75 |  | ss_cold_1v98 | 0.75 | 0.81 | met on the schematic |"
GAIN_ROW = "| OTA gain | at least 70 |  | dB |  |  |  | not measured |"


def test_crossings_table_of_a_known_run(tmp_path):
    folder = spec_folder(tmp_path / "spec", [STARTUP_ROW, GAIN_ROW, SHARE_ROW], STARTUP + SHARE)
    assert summary.crossings_table([folder]) == [
        "| Row | Limit | ff_hot_1v62 | ss_cold_1v98 | Status |",
        "|---|---|---|---|---|",
        "| Bias start-up time (us) | at most 20 | 2.713 | 24.5 (missed) | missed |",
        "| OTA gain (dB) | at least 70 | no value | no value | not measured |",
        "| Share of the plate charge | at least 0.7 | 0.81 | 0.75 | met |",
    ]


def test_crossings_table_marks_a_corner_that_a_folder_did_not_run(tmp_path):
    blocks = spec_folder(tmp_path / "blocks", [SHARE_ROW], SHARE)
    loop = spec_folder(tmp_path / "loop", ["| Density | at least 0.44, at most 0.56 | 0.54167 |  | ff_hot_1v62 | 0.54167 | 0.54167 | met on the schematic |"],
                       ["density,ff_hot_1v62,0.5416666,,schematic"])
    lines = summary.crossings_table([blocks, loop])
    assert lines[-1] == "| Density | at least 0.44, at most 0.56 | 0.5417 | not run | met |"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_checked_in_either_order_of_the_values(tmp_path, order):
    folder = spec_folder(tmp_path / "spec", [STARTUP_ROW], STARTUP[::order])
    assert sorted(summary.read_spec(folder)[0].values) == [("ff_hot_1v62", 2.712772), ("ss_cold_1v98", 24.5)]
    wrong = STARTUP_ROW.replace("| 24.5 | us | ss_cold_1v98 |", "| 2.7128 | us | ff_hot_1v62 |")
    folder = spec_folder(tmp_path / "wrong", [wrong], STARTUP[::order])
    with pytest.raises(summary.SummaryError):
        summary.read_spec(folder)


def test_a_table_whose_worst_disagrees_with_its_values_fails(tmp_path):
    # the worst of an "at least" row is the smallest value; a table naming the largest is garbled
    wrong = SHARE_ROW.replace("| 0.75 |  | ss_cold_1v98 |", "| 0.81 |  | ff_hot_1v62 |")
    folder = spec_folder(tmp_path / "spec", [wrong], SHARE)
    with pytest.raises(summary.SummaryError):
        summary.read_spec(folder)


def test_mismatch_table_of_known_samples(tmp_path):
    values = ["density,ff_hot sample 1,0.50,,schematic", "density,ff_hot sample 2,0.54,,schematic",
              "density,ff_hot sample 3,0.58,,schematic", "density,ss_cold sample 1,0.5,,schematic",
              "density,ss_cold sample 2,0.5,,schematic"]
    row = "| Density with mismatch | at least 0.44, at most 0.56 | 0.58 |  | ff_hot sample 3 | 0.5 | 0.58 | missed on the schematic |"
    folder = spec_folder(tmp_path / "spec", [row], values)
    assert summary.mismatch_table([folder])[2:] == [
        "| Density with mismatch | at least 0.44, at most 0.56 | ff_hot | 3 | 0.54 | 0.04 | 0.5 | 0.58 | missed by 1 of 3 |",
        "| Density with mismatch | at least 0.44, at most 0.56 | ss_cold | 2 | 0.5 | 0 | 0.5 | 0.5 | met |",
    ]


def test_mismatch_table_of_a_statistic_row(tmp_path):
    values = ['offset,"ss_cold, 3sigma of 8 samples",-3.1,mV,schematic', 'offset,"ss_cold, 3sigma of 8 samples",3.5,mV,schematic']
    row = "| Offset | at most 10 | 3.5 | mV | ss_cold, 3sigma of 8 samples | -3.1 | 3.5 | met on the schematic |"
    folder = spec_folder(tmp_path / "spec", [row], values)
    assert summary.mismatch_table([folder])[2] == "| Offset (mV) | at most 10 | ss_cold, 3sigma | 8 |  |  | -3.1 | 3.5 | met |"


def test_mismatch_table_refuses_a_plain_run(tmp_path):
    folder = spec_folder(tmp_path / "spec", [STARTUP_ROW], STARTUP)
    with pytest.raises(summary.SummaryError):
        summary.mismatch_table([folder])


@pytest.mark.parametrize("missing", ["table.md", "values.csv"])
def test_a_missing_file_fails(tmp_path, missing):
    folder = spec_folder(tmp_path / "spec", [STARTUP_ROW], STARTUP)
    (folder / missing).unlink()
    with pytest.raises(OSError):
        summary.read_spec(folder)


@pytest.mark.parametrize("table_rows, values", [
    ([STARTUP_ROW], ["startup,ff_hot_1v62,fast,us,schematic", STARTUP[1]]),
    ([STARTUP_ROW], ["startup,ff_hot_1v62,2.712772,us", STARTUP[1]]),
    ([STARTUP_ROW], STARTUP + SHARE),
    ([STARTUP_ROW, SHARE_ROW], STARTUP),
    ([STARTUP_ROW.replace("at most 20", "below 20")], STARTUP),
    ([STARTUP_ROW.replace("missed on the schematic", "fine")], STARTUP),
    ([STARTUP_ROW.replace(" | us |", " |")], STARTUP),
    ([STARTUP_ROW.replace("| us |", "| ns |")], STARTUP),
    ([STARTUP_ROW], ["startup,ff_hot_1v62,nan,us,schematic", STARTUP[1]]),
    ([STARTUP_ROW], ["startup,,2.712772,us,schematic", STARTUP[1]]),
])
def test_garbled_inputs_fail(tmp_path, table_rows, values):
    folder = spec_folder(tmp_path / "spec", table_rows, values)
    with pytest.raises(summary.SummaryError):
        summary.read_spec(folder)


def test_a_table_without_its_header_fails(tmp_path):
    folder = spec_folder(tmp_path / "spec", [STARTUP_ROW], STARTUP)
    (folder / "table.md").write_text(STARTUP_ROW + "\n")
    with pytest.raises(summary.SummaryError):
        summary.read_spec(folder)


def test_failures_are_taken_from_the_log(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text("startup ff_hot_1v62: t_start_us=2.7\n"
                   "row startup, missed on the schematic: 24.5 us (at most 20) at ss_cold_1v98\n"
                   "row transfer_share, met on the schematic: 0.75 (at least 0.7) at ss_cold_1v98\n"
                   "row ota_gain, not measured: 1 of 4 runs gave no value\n")
    assert summary.failures([log]) == ["row startup, missed on the schematic: 24.5 us (at most 20) at ss_cold_1v98",
                                       "row ota_gain, not measured: 1 of 4 runs gave no value"]
    with pytest.raises(OSError):
        summary.failures([tmp_path / "absent.log"])


def test_main_fails_on_a_missing_folder(tmp_path):
    assert summary.main(["crossings", str(tmp_path / "absent"), "--commit", "0000000", "-o", str(tmp_path / "out.md")]) == 1
    assert not (tmp_path / "out.md").exists()


def test_corner_table_follows_includes(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "base.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    (tmp_path / "cross.toml").write_text('include = "base.toml"\n[[corner]]\nname = "ff_hot_1v62"\nprocess = "ff"\n'
                                         'vdd = 1.62\ntemp = 85\nres = "low"\ncap = "low"\n')
    assert summary.corner_table(tmp_path / "cross.toml", ["ff_hot_1v62", "tt vdd=1.62"])[2:] == [
        "| ff_hot_1v62 | ff | 85 C | 1.62 V | low |",
        "| tt vdd=1.62 | tt | 27 C | 1.62 V | typ |",
    ]
    with pytest.raises(summary.SummaryError):
        summary.corner_table(tmp_path / "cross.toml", ["ss_cold"])


def test_rows_stated_at_fewer_corners_are_marked(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "base.toml").write_text(
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'
        '[[corner]]\nname = "ss_cold"\nprocess = "ss"\nvdd = 1.62\ntemp = -20\n'
        '[[spec]]\nname = "transfer_share"\nmin = 0.7\n'
        '[[spec]]\nname = "startup"\nmax = 20\ncorners = ["tt"]\n'
        '[[spec]]\nname = "comparator_decisions"\nmax = 0\ncorners = ["tt", "ss_cold"]\n')
    (tmp_path / "cross.toml").write_text('include = "base.toml"\n[[corner]]\nname = "ff_hot_1v62"\nprocess = "ff"\n'
                                         'vdd = 1.62\ntemp = 85\n')
    assert summary.stated_corners(tmp_path / "cross.toml") == {"startup": ["tt"]}
    folder = spec_folder(tmp_path / "spec", [STARTUP_ROW, SHARE_ROW], STARTUP + SHARE)
    lines = summary.crossings_table([folder], summary.stated_corners(tmp_path / "cross.toml"))
    assert lines[2].endswith("| missed (row stated at tt) |")
    assert lines[3].endswith("| met |")


def test_a_row_not_measured_is_not_run_where_its_folder_did_not_run(tmp_path):
    blocks = spec_folder(tmp_path / "blocks", [SHARE_ROW], SHARE)
    loop = spec_folder(tmp_path / "loop", ["| Density | at least 0.44, at most 0.56 | 0.5 |  | ff_hot_1v62 | 0.5 | 0.5 | met on the schematic |",
                                           "| Agreement | at most 4 |  | % |  |  |  | not measured |"],
                       ["density,ff_hot_1v62,0.5,,schematic"])
    assert summary.crossings_table([blocks, loop])[-1] == "| Agreement (%) | at most 4 | no value | not run | not measured |"


def test_the_source_names_the_drawn_cells(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "base.toml").write_text('[[cell]]\nname = "ota"\nlayout = "build/ota.gds"\n'
                                        '[[cell]]\nname = "bias"\nschematic = "cells/bias.spice"\n')
    (tmp_path / "cross.toml").write_text('include = "base.toml"\n')
    assert summary.source(tmp_path / "cross.toml") == (
        "Figures come from the extracted layout of ota and the schematic of every other block.")
    (tmp_path / "plain.toml").write_text('[[cell]]\nname = "bias"\nschematic = "cells/bias.spice"\n')
    assert summary.source(tmp_path / "plain.toml") == "Figures come from the schematic."
