# ============================================================================
# test_model.py -- behavioural model, counts, trim and command line
# ============================================================================

import json

import numpy as np
import pytest

from ribit import model

CHARGE = 1e-13


def linear_params(coarse_sigma=0.0, fine_sigma=0.0, slope_hz=0.25e6):
    """f = 50 MHz + slope per C: 1000 + 5 T coarse counts at the default slope."""
    temps = np.arange(0, 101, 1.0)
    frequency = 50e6 + slope_hz * temps
    return {
        "source": {"run": "test", "corner": "tt"},
        "sense": {"temp_c": temps.tolist(), "current_a": (frequency * CHARGE).tolist()},
        "ring": {"temp_c": [0, 50, 100], "frequency_hz": [50e6, 50e6 + 50 * slope_hz, 50e6 + 100 * slope_hz]},
        "noise": {"coarse_sigma_lsb": coarse_sigma, "fine_sigma_lsb": fine_sigma},
    }


# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------

def test_half_count_gives_both_neighbours():
    assert model.count_bounds(1100.5, 4095) == (1100, 1101)


def test_whole_count_gives_one_count():
    assert model.count_bounds(1100.0, 4095) == (1100, 1100)


def test_count_stops_at_full_scale():
    assert model.count_bounds(4200.3, 4095) == (4095, 4095)


# ----------------------------------------------------------------------------
# Errors and resolution
# ----------------------------------------------------------------------------

def test_frequency_follows_current_over_charge():
    params = linear_params()
    assert model.frequency(params, 40.0) == pytest.approx(60e6, rel=1e-9)


def test_exact_counts_give_no_error():
    rows = model.evaluate(linear_params(), "coarse", temps=np.array([10.0, 90.0]))
    assert [row["error_c"] for row in rows] == pytest.approx([0.0, 0.0], abs=1e-9)


def test_half_count_reading_errs_by_half_a_step():
    # 1050.5 counts at 10.1 C read 10.0 or 10.2 C
    rows = model.evaluate(linear_params(), "coarse", temps=np.array([10.1]))
    assert abs(rows[0]["error_c"]) == pytest.approx(0.1, abs=1e-9)


def test_resolution_of_each_range():
    coarse = model.evaluate(linear_params(), "coarse")
    fine = model.evaluate(linear_params(), "fine")
    assert model.worst(coarse, "resolution_c")[0] == pytest.approx(0.2, rel=1e-6)
    assert model.worst(fine, "resolution_c")[0] == pytest.approx(0.025, rel=1e-6)


def test_reading_noise_at_three_sigma():
    rows = model.evaluate(linear_params(coarse_sigma=1.0), "coarse", temps=np.array([10.0]))
    assert abs(rows[0]["error_c"]) == pytest.approx(0.6, abs=1e-9)


def test_trim_noise_carried_by_the_line():
    # At 10 C, x = -1/6: weights 7/6 and 1/6 on 1/8 count at 0.2 C a count
    rows = model.evaluate(linear_params(fine_sigma=1.0), "coarse", temps=np.array([10.0]))
    expected = 3 * 0.2 * (1 / 8) * ((7 / 6) ** 2 + (1 / 6) ** 2) ** 0.5
    assert abs(rows[0]["error_c"]) == pytest.approx(expected, rel=1e-6)


def test_noise_split_into_reading_and_trim_shares():
    # Reading 1 count and trim codes 8 fine counts (1 coarse count), both at 0.2 C a count
    rows = model.evaluate(linear_params(coarse_sigma=1.0, fine_sigma=8.0), "coarse", temps=np.array([10.0]))
    trim = 3 * 0.2 * ((7 / 6) ** 2 + (1 / 6) ** 2) ** 0.5
    assert rows[0]["noise_reading_c"] == pytest.approx(0.6, rel=1e-6)
    assert rows[0]["noise_trim_c"] == pytest.approx(trim, rel=1e-6)
    assert rows[0]["noise_c"] == pytest.approx((0.36 + trim ** 2) ** 0.5, rel=1e-6)


def test_falling_count_is_refused():
    with pytest.raises(model.ModelError):
        model.evaluate(linear_params(slope_hz=-0.25e6), "coarse")


@pytest.mark.parametrize("values", [[-0.5, 0.3], [0.3, -0.5]])
def test_worst_takes_the_largest_magnitude_in_either_order(values):
    rows = [{"temp_c": 0.0, "error_c": values[0]}, {"temp_c": 1.0, "error_c": values[1]}]
    assert model.worst(rows, "error_c")[0] == 0.5


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("trim", ["80,20", "20,20", "20,120", "-5,80", "20", "20,x"])
def test_bad_trim_is_refused(trim):
    with pytest.raises(model.ModelError):
        model.parse_trim(trim)


def test_unknown_range_is_refused():
    with pytest.raises(model.ModelError):
        model.check_range("medium")


def test_missing_parameter_file_is_refused(tmp_path):
    with pytest.raises(model.ModelError):
        model.load_params(tmp_path / "none.json")


def test_garbled_parameter_file_is_refused(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"sense": {"temp_c": [0, 1')
    with pytest.raises(model.ModelError):
        model.load_params(path)


@pytest.mark.parametrize("group, key, value", [
    ("ring", "frequency_hz", [50e6, float("nan"), 70e6]),
    ("ring", "temp_c", [0, 50]),
    ("sense", "current_a", [1.0]),
    ("noise", "coarse_sigma_lsb", "x"),
])
def test_bad_parameter_is_refused(tmp_path, group, key, value):
    params = linear_params()
    params[group][key] = value
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    with pytest.raises(model.ModelError):
        model.load_params(path)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_line_prints_the_worst(tmp_path, capsys):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(linear_params()))
    assert model.main(["--range", "fine", "--trim", "20,80", "--params", str(path)]) == 0
    out = capsys.readouterr().out
    assert "run test" in out
    assert "worst resolution 0.0250 C/LSB" in out


@pytest.mark.parametrize("argv", [
    ["--range", "medium"],
    ["--trim", "80,20"],
    ["--trim", "20,101"],
    ["--corner", "nokit"],
])
def test_command_line_refuses_bad_input(tmp_path, argv, capsys):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(linear_params()))
    assert model.main(argv + ["--params", str(path)]) == 2
    assert "ribit.model:" in capsys.readouterr().err


def test_command_line_refuses_garbled_parameters(tmp_path, capsys):
    path = tmp_path / "params.json"
    path.write_text("not json")
    assert model.main(["--params", str(path)]) == 2
    assert "unreadable" in capsys.readouterr().err


def test_command_line_without_parameters_stops(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert model.main(["--corner", "slow", "--no-sim"]) == 2
    assert "no parameter file at slow" in capsys.readouterr().err
