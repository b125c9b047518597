import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import noise_budget  # noqa: E402


def test_weights_without_anchors_match_the_hand_count():
    tie, opening = noise_budget.sample_weights(sense=13.3, anchor=0, integrator=25)
    assert tie == pytest.approx(0.500, abs=1e-3)
    assert opening == pytest.approx(0.633, abs=1e-3)


def test_anchors_lower_the_weight_of_an_opening_sample():
    _, bare = noise_budget.sample_weights(sense=13.3, anchor=0, integrator=25)
    _, anchored = noise_budget.sample_weights(sense=13.3, anchor=15, integrator=25)
    assert anchored == pytest.approx(0.583, abs=1e-3)
    assert anchored < bare


def test_quantisation_of_an_ideal_loop():
    terms = noise_budget.budget(sigma_uv=1e-6, gain_db=300, temp_c=27)
    expected = 0.9e-12 * math.sqrt(math.pi ** 2 / (3 * 3000 ** 3) / 12) * 1e18
    assert terms["quantisation_af"] == pytest.approx(expected, rel=1e-6)
    assert terms["quantisation_af"] == pytest.approx(2.868, abs=0.01)


def test_tie_kt_over_c_at_room_temperature():
    terms = noise_budget.budget(sigma_uv=1, gain_db=80, temp_c=27)
    expected = math.sqrt(2) * 0.5 * math.sqrt(1.380649e-23 * 300.15 * 14e-12) / 1.5 / math.sqrt(3000)
    assert terms["tie_af"] == pytest.approx(expected * 1e18, rel=1e-3)


def test_sense_noise_doubled_doubles_its_term():
    once = noise_budget.budget(sigma_uv=20, gain_db=80, temp_c=85)
    twice = noise_budget.budget(sigma_uv=40, gain_db=80, temp_c=85)
    assert twice["opening_af"] == pytest.approx(2 * once["opening_af"], rel=1e-9)
    assert twice["sndr_db"] < once["sndr_db"] - 1


def test_lower_gain_raises_the_quantisation_term():
    high = noise_budget.budget(sigma_uv=20, gain_db=90, temp_c=85)
    low = noise_budget.budget(sigma_uv=20, gain_db=60, temp_c=85)
    assert low["quantisation_af"] > 2 * high["quantisation_af"]


@pytest.mark.parametrize("sigma, gain, temp", [
    ("twenty", 80, 27), (-5, 80, 27), (20, float("nan"), 27), (20, 80, 900), (None, 80, 27),
])
def test_garbled_inputs_fail(sigma, gain, temp):
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.budget(sigma_uv=sigma, gain_db=gain, temp_c=temp)
