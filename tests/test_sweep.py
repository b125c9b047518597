import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import frame_loop  # noqa: E402
import sweep  # noqa: E402


def test_saved_parameters_load_back(tmp_path):
    mapping = json.loads((ROOT / "tests" / "cases" / "model_typical.json").read_text())
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps({"nominal": 5e-12, "code": 51, "parameters": mapping}))
    parameters, nominal = sweep.load(path)
    assert nominal == 5e-12
    assert parameters == frame_loop.Parameters.from_mapping(mapping)


@pytest.mark.parametrize("saved", [{}, {"nominal": 5e-12}, {"nominal": "five", "parameters": {}},
                                   {"nominal": 5e-12, "parameters": {"vref": 1.5}}])
def test_garbled_parameters_fail(saved, tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(saved))
    with pytest.raises(frame_loop.ModelError):
        sweep.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        sweep.load(tmp_path / "none.json")
