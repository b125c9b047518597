import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def dry_run(target, build):
    result = subprocess.run(["make", "-n", "-C", str(ROOT), target, f"BUILD={build}"],
                            capture_output=True, text=True, check=True)
    return result.stdout


@pytest.mark.parametrize("target", ["loop", "crossings", "mismatch", "transfer", "test"])
def test_simulating_targets_draw_the_layout_first(target, tmp_path):
    commands = dry_run(target, tmp_path / "build").splitlines()
    drawn = [index for index, line in enumerate(commands) if "layout/ota.py" in line]
    assert drawn, f"make {target} does not draw the OTA layout"
    simulated = [index for index, line in enumerate(commands) if "signoff" in line or "run.sh" in line]
    assert simulated and drawn[0] < simulated[0]


def test_the_plot_target_simulates_nothing(tmp_path):
    commands = dry_run("plots", tmp_path / "build")
    assert "layout/ota.py" not in commands
    assert "signoff" not in commands.split("plots.py")[0]
