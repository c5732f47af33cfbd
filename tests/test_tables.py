# ============================================================================
# test_tables.py -- table reader and sizing arithmetic
# ============================================================================

import pathlib

import numpy as np
import pytest

from ribit import sizing, spice, tables

CASES = pathlib.Path(__file__).parent / "cases"


@pytest.fixture
def table():
    return sizing.read_table(CASES / "sizing_tables.csv")


def test_reads_numbers_and_names(table):
    assert len(table) == 11
    assert table[0]["model"] == "rppd"
    assert table[1]["ohm"] == 4100.0


def test_unit_length_known_line(table):
    # rppd rows: 100 ohm of ends and 200 ohm per um
    assert sizing.unit_length(table, "rppd", 7100) == pytest.approx(35.0)
    # rhigh rows: 500 ohm of ends and 300 ohm per um
    assert sizing.unit_length(table, "rhigh", 5000) == pytest.approx(15.0)
    # rsil rows: no ends and 14 ohm per um
    assert sizing.unit_length(table, "rsil", 3500) == pytest.approx(250.0)


def test_unit_sizes_split_the_full_string(table):
    # 210 kohm at the nominal code is 250 kohm at 3'b000, 10 kohm for each of 25 steps
    choice = {"resistor": "mix", "rhigh_share": 0.6, "rsil_share": 0.4, "rppd_share": 0.0,
              "ohm_tt": 210e3}
    sizes = sizing.unit_sizes(choice, table)
    assert set(sizes) == {"rhigh", "rsil"}
    assert sizes["rhigh"] == pytest.approx((6000.0, 4.0, 18.333333), rel=1e-6)
    assert sizes["rsil"] == pytest.approx((4000.0, 0.5, 4000 / 14), rel=1e-6)


def test_unit_sizes_without_a_share_fail(table):
    choice = sizing.read_table(CASES / "sizing_choice_noshare.csv")[0]
    with pytest.raises(sizing.TableError):
        sizing.unit_sizes(choice, table)


def test_switch_width_takes_worst(table):
    width, worst = sizing.switch_width(
        [row for row in table if row["model"] == "switch"], 150e3, length=0.13)
    assert worst == 1500
    assert width == pytest.approx(1500 / (0.005 * 150e3))


def test_switch_width_worst_in_either_order(table):
    rows = [row for row in table if row["model"] == "switch"]
    forward = sizing.switch_width(rows, 150e3)
    backward = sizing.switch_width(list(reversed(rows)), 150e3)
    assert forward == backward


def test_gm_over_id_interpolates_on_log_density(table):
    rows = [row for row in table if row["model"] == "gm"]
    assert sizing.gm_over_id(rows, "sg13_lv_pmos", 2.0, 1e-7) == pytest.approx(15.0)


def test_nominal_code_keeps_21_units():
    assert sizing.nominal_units() == 21


def test_short_row_fails():
    with pytest.raises(sizing.TableError):
        sizing.read_table(CASES / "sizing_garbled.csv")


def test_missing_table_fails(tmp_path):
    with pytest.raises(sizing.TableError):
        sizing.read_table(tmp_path / "absent.csv")


def test_text_in_a_number_column_fails(tmp_path):
    path = tmp_path / "bad.csv"
    path.write_text("model,l_um,ohm\nrppd,5,1100\nrppd,twenty,4100\n")
    with pytest.raises(sizing.TableError):
        sizing.unit_length(sizing.read_table(path), "rppd", 7100)


def test_missing_match_fails(table):
    with pytest.raises(sizing.TableError):
        sizing.unit_length(table, "nopoly", 7100)


# ----------------------------------------------------------------------------
# Resistor mixes
# ----------------------------------------------------------------------------

def test_series_conductance_of_equal_halves():
    data = {"g_rhigh": np.array([1.0, 2.0]), "g_rsil": np.array([1.0, 0.5])}
    mix = {"rhigh": 0.5, "rsil": 0.5}
    assert tables.series_conductance(data, mix) == pytest.approx([1.0, 0.8])


def test_relative_coefficients_known_answer():
    temps = np.arange(0.0, 101.0, 5.0)
    values = 2.0 * (1 + 3e-3 * (temps - 27) - 1e-6 * (temps - 27) ** 2)
    tc1, tc2 = tables.relative_coefficients(temps, values)
    assert tc1 == pytest.approx(3000.0, rel=1e-9)
    assert tc2 == pytest.approx(-1.0, rel=1e-9)


def test_resistor_lines_size_units_from_fits():
    fits = {"rhigh": (300.0, 500.0), "rsil": (14.0, 0.0)}
    lines = tables.resistor_lines({"rhigh": 0.6, "rsil": 0.4}, 50e3, fits=fits, units=2)
    assert len(lines) == 4
    assert lines[0].split()[1:3] == ["vb", "n0"] and lines[-1].split()[2] == "0"
    assert lines[0].endswith("rhigh w=4.0u l=48.3333u")
    assert lines[3].endswith("rsil w=0.5u l=714.2857u")


@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_the_steepest_within_the_aim(order):
    worst = {"flat": 0.3, "steep": 0.55, "bent": 0.9}
    weakest = {"flat": 500.0, "steep": 700.0, "bent": 1000.0}
    worst = dict(list(worst.items())[::order])
    assert tables.choose_mix(worst, weakest, aim=0.6) == "steep"


@pytest.mark.parametrize("order", [1, -1])
def test_choice_falls_back_to_the_straightest(order):
    worst = dict(list({"a": 0.9, "b": 0.7, "c": 1.2}.items())[::order])
    weakest = {"a": 900.0, "b": 600.0, "c": 1200.0}
    assert tables.choose_mix(worst, weakest, aim=0.6) == "b"


def test_choice_without_slopes_fails():
    with pytest.raises(ValueError):
        tables.choose_mix({"a": 0.5}, {})


def test_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "branch.txt"
    path.write_text("temp-sweep current0\n0 5e-6\n5 5.x-6\n")
    with pytest.raises(spice.SimulationError):
        tables.read_wrdata(path)
