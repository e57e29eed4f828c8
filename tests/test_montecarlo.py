import numpy as np
import pytest

from stovik import montecarlo
from stovik.cli import InputError


def fitted():
    params = {}
    for name in ("low", "high"):
        scale = 4.0 if name == "high" else 1.0
        for cell in range(15):
            params[f"unary_{name}_{cell}"] = scale * 640e-9
        for cell in range(4):
            params[f"binary_{name}_{cell}"] = scale * (1 << cell) * 40e-9
        params[f"offset_{name}"] = 2e-11
    params["cell_node_tau"] = 9e-9
    return params


# UNIT SIGMA
def test_sigma_from_the_unit_row(case):
    assert montecarlo.read_sigma(case("montecarlo_values.csv"), "unit_sigma") == pytest.approx(0.0131)


@pytest.mark.parametrize("name, message", [
    ("montecarlo_values_missing.csv", "0 rows named unit_sigma, one needed"),
    ("montecarlo_values_garbled.csv", "unit_sigma holds '0.O131', not a number"),
    ("montecarlo_values_percent.csv", "unit_sigma = 1.31 is no unit sigma over mean"),
])
def test_bad_sigma_fails(case, name, message):
    with pytest.raises(InputError, match=message):
        montecarlo.read_sigma(case(name), "unit_sigma")


# DRAWS
def test_no_sigma_keeps_the_fit():
    drawn = montecarlo.draw(fitted(), 0.0, np.random.default_rng(1))
    assert drawn == pytest.approx(fitted(), rel=1e-12)


def test_cells_are_sums_of_their_units():
    # A 16-unit cell spreads by sigma / 4 of its current, a 1-unit cell by sigma itself
    generator = np.random.default_rng(7)
    draws = [montecarlo.draw(fitted(), 0.02, generator) for _ in range(4000)]
    unary = np.array([draw["unary_low_3"] for draw in draws]) / 640e-9
    single = np.array([draw["binary_low_0"] for draw in draws]) / 40e-9
    assert np.std(unary) == pytest.approx(0.02 / 4, rel=0.06)
    assert np.std(single) == pytest.approx(0.02, rel=0.06)
    assert np.mean(unary) == pytest.approx(1, abs=1e-3)


def test_only_the_low_range_is_drawn():
    drawn = montecarlo.draw(fitted(), 0.02, np.random.default_rng(3))
    assert drawn["unary_high_0"] == fitted()["unary_high_0"]
    assert drawn["unary_low_0"] != fitted()["unary_low_0"]
    assert drawn["cell_node_tau"] == fitted()["cell_node_tau"]


def test_same_seed_same_draws():
    first = montecarlo.draw(fitted(), 0.02, np.random.default_rng(5))
    second = montecarlo.draw(fitted(), 0.02, np.random.default_rng(5))
    assert first == second


# YIELD
@pytest.mark.parametrize("values", [[0.2, 0.5, 0.51, 0.1], [0.51, 0.1, 0.2, 0.5]])
def test_yield_counts_the_limit_as_met(values):
    assert montecarlo.yield_below(values, 0.5) == pytest.approx(0.75)


def test_yield_of_nothing_fails():
    with pytest.raises(InputError):
        montecarlo.yield_below([], 0.5)
    with pytest.raises(InputError):
        montecarlo.yield_below([0.1, float("nan")], 0.5)


# PARAMETER FILE
def test_params_round_trip(tmp_path):
    path = tmp_path / "p.params"
    montecarlo.write_params(path, fitted())
    assert montecarlo.read_params(path) == pytest.approx(fitted(), rel=1e-9)


def test_params_missing_cell_fails(case):
    with pytest.raises(InputError, match="no offset_high"):
        montecarlo.read_params(case("montecarlo_params_no_offset.txt"))


def test_params_garbled_fails(case):
    with pytest.raises(InputError, match="line 44: not one name and one number"):
        montecarlo.read_params(case("model_params_garbled.txt"))
